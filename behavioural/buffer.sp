* buffer stand-in: a sharp restoring stage with a fixed delay
.subckt buffer_behavioural vdd vss in out params: delay=20p
Bsharp sharp vss V={v(vdd,vss) * (1 + tanh(40 * (v(in,vss) - v(vdd,vss) / 2))) / 2}
Rsharp sharp late 1k
Clate late vss {delay / 1k / 0.693}
Bout out vss V={v(vdd,vss) * (1 + tanh(40 * (v(late,vss) - v(vdd,vss) / 2))) / 2}
.ends buffer_behavioural

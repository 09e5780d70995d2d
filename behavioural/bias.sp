* bias stand-in: thresholds as fractions of the supply
.subckt bias_behavioural vdd vss enable nbias pbias vfast vhigh vlow vhigh_in vlow_in
Bnbias nbias vss V={v(enable,vss) > v(vdd,vss)/2 ? 0.4 : 0}
Bpbias pbias vss V={v(enable,vss) > v(vdd,vss)/2 ? v(vdd,vss) - 0.4 : v(vdd,vss)}
Bvfast vfast vss V={v(vdd,vss) * 0.46 / 0.70}
Bvhigh vhigh vss V={v(vdd,vss) * 0.50 / 0.70}
Bvlow vlow vss V={v(vdd,vss) * 0.25 / 0.70}
Bvhigh_in vhigh_in vss V={v(vdd,vss) * 0.48 / 0.70}
Bvlow_in vlow_in vss V={v(vdd,vss) * 0.27 / 0.70}
.ends bias_behavioural

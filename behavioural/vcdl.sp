* line stand-in: eight slew-limited stages whose ramp current is a table of vctl
* The loop bench passes a table fitted to the transistor line at the same corner, so that the stand-in
* reproduces delay(vctl) of the chosen band. The defaults give about 540 ps at 0.375 V.
.subckt vcdl_ramp_stage vdd vss in out vctl params: v1=0.25 v2=0.5 i1=4u i2=8u
Btarget target vss V={v(vdd,vss) * (1 + tanh(40 * (v(in,vss) - v(vdd,vss) / 2))) / 2}
Bramp vss out I={pwl(v(vctl,vss), v1, i1, v2, i2) * tanh((v(target,vss) - v(out,vss)) / 0.02)}
Cramp out vss 1f
Rhold out target 1g
.ends vcdl_ramp_stage

.subckt vcdl_behavioural vdd vss in vctl nbias band1 band0 out params: v1=0.25 v2=0.5 i1=4u i2=8u
X1 vdd vss in s1 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X2 vdd vss s1 s2 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X3 vdd vss s2 s3 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X4 vdd vss s3 s4 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X5 vdd vss s4 s5 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X6 vdd vss s5 s6 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X7 vdd vss s6 s7 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
X8 vdd vss s7 s8 vctl vcdl_ramp_stage v1={v1} v2={v2} i1={i1} i2={i2}
Bout out vss V={v(vdd,vss) * (1 + tanh(40 * (v(s8,vss) - v(vdd,vss) / 2))) / 2}
.ends vcdl_behavioural

* ratstrobe voltage-controlled delay line

* A stage starves only its pull-down. Its output falls as a ramp until the next stage's pmos wins against
* that stage's own starved pull-down, and rises at once through its own pmos. So a rising clock edge ramps in
* the odd stages and a falling one in the even stages, each on the same kind of device and current.
.subckt vcdl_stage vdd vss in out vctl vfix b0 b1
* 16 fins lvt: ends the previous stage's ramp about 0.4 V below vdd, at 3.75 mV offset sigma
Npswitch out in vdd vdd pmos_lvt nfin=16 l=20n
* 12 fins: small drop in series with the starved devices
Nnswitch out in mid vss nmos_slvt nfin=12 l=20n
* 16 fins slvt, 40 nm for flicker: the tuned share. 4 kohm drops about 0.1 to 0.2 V, so that an offset
* moves the current less and the share grows about linearly with vctl
Ntune mid vctl tune_source vss nmos_slvt nfin=16 l=40n
Rtune tune_source vss {4k*rscale}
* 16 fins lvt, 40 nm: the fixed share, about 15 uA. 7 kohm, as the diode's 56 kohm scaled by 1/8, drops
* about 0.1 V and keeps the duty spread over seeds within budget in the cold
Nfixed mid vfix fixed_source vss nmos_lvt nfin=16 l=40n
Rfixed fixed_source vss {7k*rscale}
* 1.4 fF: the base load, which sets band 0 near 390 ps at vhigh at ss
Cload out vss {1.4f*cscale}
* band loads of 1 and 1.9 fF, each switched to vss by a 2-fin nmos from its band bit, so that bands step
* by 35 to 90 ps at vhigh and overlap by over 200 ps at every corner
Cband0 out load0 {1f*cscale}
Nband0 load0 b0 vss vss nmos_slvt nfin=2 l=20n
Cband1 out load1 {1.9f*cscale}
Nband1 load1 b1 vss vss nmos_slvt nfin=2 l=20n
C1 mid vss {cwire}
C2 tune_source vss {cwire}
C3 fixed_source vss {cwire}
C4 load0 vss {cwire}
C5 load1 vss {cwire}
.ends

* The first and last stages carry no load, so each adds a short ramp to one edge only: the first to the
* rising clock edge, ended by stage 2, and the last to the falling one, ended by the buffer.
.subckt vcdl_end vdd vss in out vctl vfix
* half a stage with twice its resistors: half the current at the same density, on no load but the next gates
Npswitch out in vdd vdd pmos_lvt nfin=8 l=20n
Nnswitch out in mid vss nmos_slvt nfin=6 l=20n
Ntune mid vctl tune_source vss nmos_slvt nfin=8 l=40n
Rtune tune_source vss {8k*rscale}
Nfixed mid vfix fixed_source vss nmos_lvt nfin=8 l=40n
Rfixed fixed_source vss {14k*rscale}
C1 mid vss {cwire}
C2 tune_source vss {cwire}
C3 fixed_source vss {cwire}
.ends

.subckt vcdl vdd vss in vctl nbias band1 band0 out
* fixed share from the bias current: 1 uA into an rvt diode, copied to the lvt fixed devices, whose copy
* grows as it gets colder and so offsets the deeper ramps of the cold corner
* 4 fins rvt, 60 nm: twice the bias's nbias diode
Nfcopy fmirror nbias vss vss nmos_rvt nfin=4 l=60n
Nfmirror fmirror fmirror vdd vdd pmos_rvt nfin=4 l=60n
* 2 fins: 1 uA into the diode
Nfsource vfix fmirror vdd vdd pmos_rvt nfin=2 l=60n
* 2 fins rvt with 56 kohm: a stage's fixed device and resistor scaled by 1/8
Nfdiode vfix vfix fixed_diode_source vss nmos_rvt nfin=2 l=40n
Rfdiode fixed_diode_source vss {56k*rscale}
* 1 pF: keeps the mirror's noise, which every stage shares, below a few MHz, about 0.35 ps at ss
Cfix vfix vss {1p*cscale}
* band drivers, 2 fins: static inputs, each buffered to the gates of twenty switches
Nb0invn bn0 band0 vss vss nmos_rvt nfin=2 l=20n
Nb0invp bn0 band0 vdd vdd pmos_rvt nfin=2 l=20n
Nb0bufn b0 bn0 vss vss nmos_rvt nfin=2 l=20n
Nb0bufp b0 bn0 vdd vdd pmos_rvt nfin=2 l=20n
Nb1invn bn1 band1 vss vss nmos_rvt nfin=2 l=20n
Nb1invp bn1 band1 vdd vdd pmos_rvt nfin=2 l=20n
Nb1bufn b1 bn1 vss vss nmos_rvt nfin=2 l=20n
Nb1bufp b1 bn1 vdd vdd pmos_rvt nfin=2 l=20n
X1 vdd vss in y1 vctl vfix vcdl_end
X2 vdd vss y1 y2 vctl vfix b0 b1 vcdl_stage
X3 vdd vss y2 y3 vctl vfix b0 b1 vcdl_stage
X4 vdd vss y3 y4 vctl vfix b0 b1 vcdl_stage
X5 vdd vss y4 y5 vctl vfix b0 b1 vcdl_stage
X6 vdd vss y5 y6 vctl vfix b0 b1 vcdl_stage
X7 vdd vss y6 y7 vctl vfix b0 b1 vcdl_stage
X8 vdd vss y7 y8 vctl vfix b0 b1 vcdl_stage
X9 vdd vss y8 y9 vctl vfix b0 b1 vcdl_stage
X10 vdd vss y9 y10 vctl vfix b0 b1 vcdl_stage
X11 vdd vss y10 y11 vctl vfix b0 b1 vcdl_stage
X12 vdd vss y11 y12 vctl vfix b0 b1 vcdl_stage
X13 vdd vss y12 y13 vctl vfix b0 b1 vcdl_stage
X14 vdd vss y13 y14 vctl vfix b0 b1 vcdl_stage
X15 vdd vss y14 y15 vctl vfix b0 b1 vcdl_stage
X16 vdd vss y15 y16 vctl vfix b0 b1 vcdl_stage
X17 vdd vss y16 y17 vctl vfix b0 b1 vcdl_stage
X18 vdd vss y17 y18 vctl vfix b0 b1 vcdl_stage
X19 vdd vss y18 y19 vctl vfix b0 b1 vcdl_stage
X20 vdd vss y19 y20 vctl vfix b0 b1 vcdl_stage
X21 vdd vss y20 y21 vctl vfix b0 b1 vcdl_stage
X22 vdd vss y21 out vctl vfix vcdl_end
C1 fmirror vss {cwire}
C2 fixed_diode_source vss {cwire}
C3 bn0 vss {cwire}
C4 bn1 vss {cwire}
C_b0 b0 vss {cwire}
C_b1 b1 vss {cwire}
C5 y1 vss {cwire}
C6 y2 vss {cwire}
C7 y3 vss {cwire}
C8 y4 vss {cwire}
C9 y5 vss {cwire}
C10 y6 vss {cwire}
C11 y7 vss {cwire}
C12 y8 vss {cwire}
C13 y9 vss {cwire}
C14 y10 vss {cwire}
C15 y11 vss {cwire}
C16 y12 vss {cwire}
C17 y13 vss {cwire}
C18 y14 vss {cwire}
C19 y15 vss {cwire}
C20 y16 vss {cwire}
C21 y17 vss {cwire}
C22 y18 vss {cwire}
C23 y19 vss {cwire}
C24 y20 vss {cwire}
C25 y21 vss {cwire}
.ends

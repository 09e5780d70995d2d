* ratstrobe voltage-controlled delay line

* An inverter starves only its pull-down. Its output falls as a ramp until the next inverter switches, and
* rises at once through its own pmos. Two of them make a stage, so a rising clock edge ramps in the first
* inverter of every stage and a falling one in the second, each on the same kind of device and current.
.subckt vcdl_inverter vdd vss in out next vctl vfix b0 b1
* 48 fins lvt: sets where the previous ramp ends, at 2.2 mV offset sigma
Npswitch out in vdd vdd pmos_lvt nfin=48 l=20n
* 36 fins: small drop in series with the starved devices
Nnswitch out in mid vss nmos_slvt nfin=36 l=20n
* Pulls the ramp's tail to ground once the next inverter has switched, so that a ramp of up to half a
* period still leaves its node at ground before the next edge. It is in series with the input switch, so
* it lets go as soon as the input falls.
Nhelper mid next vss vss nmos_slvt nfin=12 l=20n
* 48 fins slvt, 40 nm for flicker: the tuned share. 667 ohm leaves each band about 3:1 between the
* tracking thresholds, which the overlap at ss needs
Ntune mid vctl tune_source vss nmos_slvt nfin=48 l=40n
Rtune tune_source vss {667*rscale}
* 48 fins rvt, 40 nm: the fixed share, the diode's copy at about 22 times its current. The fins keep the duty
* spread over seeds within budget at ff with eight ramps an edge. An rvt copy of the rvt diode does not grow
* in the cold, which keeps band 3 slow enough at ff to hold both codes at 1.6 GHz
Nfixed mid vfix fixed_source vss nmos_rvt nfin=48 l=40n
Rfixed fixed_source vss {2.67k*rscale}
* 9.4 fF: the base load, which sets band 0 near 380 ps at vhigh at ss
Cload out vss {9.4f*cscale}
* band loads of 4.6 and 4.9 fF, each switched to vss by a 6-fin nmos from its band bit. Band 2 stays
* inside 1.5 periods of 1.6 GHz at the lower acceptance threshold at ss, and band 3, with both loads, holds
* T + TD at 1.6 GHz inside that threshold at ff, so bands 1 and 2 come out nearly alike
Cband0 out load0 {4.6f*cscale}
Nband0 load0 b0 vss vss nmos_slvt nfin=6 l=20n
Cband1 out load1 {4.9f*cscale}
Nband1 load1 b1 vss vss nmos_slvt nfin=6 l=20n
C1 mid vss {cwire}
C2 tune_source vss {cwire}
C3 fixed_source vss {cwire}
C4 load0 vss {cwire}
C5 load1 vss {cwire}
.ends

* The first inverter as the others, with small switches, since its gates load the clock net. With a pmos
* of 8 or 10 fins ngspice found no starting point for the line's runs at ff.
.subckt vcdl_input vdd vss in out next vctl vfix b0 b1
Npswitch out in vdd vdd pmos_lvt nfin=12 l=20n
Nnswitch out in mid vss nmos_slvt nfin=12 l=20n
Nhelper mid next vss vss nmos_slvt nfin=12 l=20n
Ntune mid vctl tune_source vss nmos_slvt nfin=48 l=40n
Rtune tune_source vss {667*rscale}
Nfixed mid vfix fixed_source vss nmos_rvt nfin=48 l=40n
Rfixed fixed_source vss {2.67k*rscale}
Cload out vss {9.4f*cscale}
Cband0 out load0 {4.6f*cscale}
Nband0 load0 b0 vss vss nmos_slvt nfin=6 l=20n
Cband1 out load1 {4.9f*cscale}
Nband1 load1 b1 vss vss nmos_slvt nfin=6 l=20n
C1 mid vss {cwire}
C2 tune_source vss {cwire}
C3 fixed_source vss {cwire}
C4 load0 vss {cwire}
C5 load1 vss {cwire}
.ends

* The line instantiates its inverters rather than stages, so that every ramp node is a net of the line.
.subckt vcdl vdd vss in vctl nbias band1 band0 out
* fixed share from the bias current: 1 uA into an rvt diode, copied to the rvt fixed devices
* 4 fins rvt, 60 nm: twice the bias's nbias diode
Nfcopy fmirror nbias vss vss nmos_rvt nfin=4 l=60n
Nfmirror fmirror fmirror vdd vdd pmos_rvt nfin=4 l=60n
* 2 fins: 1 uA into the diode
Nfsource vfix fmirror vdd vdd pmos_rvt nfin=2 l=60n
* 2 fins rvt with 56 kohm: a fixed device and its resistor scaled by 1/24 and 1/21
Nfdiode vfix vfix fixed_diode_source vss nmos_rvt nfin=2 l=40n
Rfdiode fixed_diode_source vss {56k*rscale}
* 1 pF: keeps the mirror's noise, which every inverter shares, below a few MHz
Cfix vfix vss {1p*cscale}

* band drivers, 2 fins: static inputs, each buffered to the gates of sixteen switches
Nb0invn bn0 band0 vss vss nmos_rvt nfin=2 l=20n
Nb0invp bn0 band0 vdd vdd pmos_rvt nfin=2 l=20n
Nb0bufn b0 bn0 vss vss nmos_rvt nfin=2 l=20n
Nb0bufp b0 bn0 vdd vdd pmos_rvt nfin=2 l=20n
Nb1invn bn1 band1 vss vss nmos_rvt nfin=2 l=20n
Nb1invp bn1 band1 vdd vdd pmos_rvt nfin=2 l=20n
Nb1bufn b1 bn1 vss vss nmos_rvt nfin=2 l=20n
Nb1bufp b1 bn1 vdd vdd pmos_rvt nfin=2 l=20n

* stage 1
X1 vdd vss in y1 y2 vctl vfix b0 b1 vcdl_input
X2 vdd vss y1 y2 y3 vctl vfix b0 b1 vcdl_inverter
* stage 2
X3 vdd vss y2 y3 y4 vctl vfix b0 b1 vcdl_inverter
X4 vdd vss y3 y4 y5 vctl vfix b0 b1 vcdl_inverter
* stage 3
X5 vdd vss y4 y5 y6 vctl vfix b0 b1 vcdl_inverter
X6 vdd vss y5 y6 y7 vctl vfix b0 b1 vcdl_inverter
* stage 4
X7 vdd vss y6 y7 y8 vctl vfix b0 b1 vcdl_inverter
X8 vdd vss y7 y8 y9 vctl vfix b0 b1 vcdl_inverter
* stage 5
X9 vdd vss y8 y9 y10 vctl vfix b0 b1 vcdl_inverter
X10 vdd vss y9 y10 y11 vctl vfix b0 b1 vcdl_inverter
* stage 6
X11 vdd vss y10 y11 y12 vctl vfix b0 b1 vcdl_inverter
X12 vdd vss y11 y12 y13 vctl vfix b0 b1 vcdl_inverter
* stage 7
X13 vdd vss y12 y13 y14 vctl vfix b0 b1 vcdl_inverter
X14 vdd vss y13 y14 y15 vctl vfix b0 b1 vcdl_inverter
* stage 8
X15 vdd vss y14 y15 out vctl vfix b0 b1 vcdl_inverter
X16 vdd vss y15 out out_bar vctl vfix b0 b1 vcdl_inverter

* The buffer ends the last ramp, and this small inverter only turns the last helper on.
Ntailn out_bar out vss vss nmos_rvt nfin=2 l=20n
Ntailp out_bar out vdd vdd pmos_rvt nfin=2 l=20n

C1 fmirror vss {cwire}
C2 fixed_diode_source vss {cwire}
C3 bn0 vss {cwire}
C4 bn1 vss {cwire}
C5 b0 vss {cwire}
C6 b1 vss {cwire}
C7 y1 vss {cwire}
C8 y2 vss {cwire}
C9 y3 vss {cwire}
C10 y4 vss {cwire}
C11 y5 vss {cwire}
C12 y6 vss {cwire}
C13 y7 vss {cwire}
C14 y8 vss {cwire}
C15 y9 vss {cwire}
C16 y10 vss {cwire}
C17 y11 vss {cwire}
C18 y12 vss {cwire}
C19 y13 vss {cwire}
C20 y14 vss {cwire}
C21 y15 vss {cwire}
C22 out_bar vss {cwire}
.ends

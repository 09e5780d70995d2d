* ratstrobe voltage-controlled delay line

.subckt vcdl_stage vdd vss in out vctl pbias vfix bn0 bp0 bn1 bp1
* 4 fins, 200 nm: as the replica mirror, so the rising edge is starved like the falling one
Npstarve vp pbias vdd vdd pmos_lvt nfin=4 l=200n
* 2 fins: switch drop stays small next to the starve device
Npswitch out in vp vdd pmos_slvt nfin=2 l=40n
* 2 fins: switch drop stays small next to the starve device
Nnswitch out in vn vss nmos_slvt nfin=2 l=40n
* 2 fins lvt, 200 nm for flicker: the tuned share, at 10.6 mV offset sigma
Nnstarve vn vctl vss vss nmos_lvt nfin=2 l=200n
* 2 fins slvt at vfix: the fixed share, about 3 uA at tt, 0.7 of that at ss and 1.5 at ff
Nnfixed vn vfix vss vss nmos_slvt nfin=2 l=200n
* 1 fin a side, 60 nm: band bit 0 adds about 55 ps at vhigh at ss, 40 ps at ff
Nload0n out bp0 out vss nmos_slvt nfin=1 l=60n
Nload0p out bn0 out vdd pmos_slvt nfin=1 l=60n
* 2 fins a side, 100 nm: band bit 1 adds about 175 ps at vhigh at ss, 125 ps at ff
Nload1n out bp1 out vss nmos_slvt nfin=2 l=100n
Nload1p out bn1 out vdd pmos_slvt nfin=2 l=100n
C1 vp vss {cwire}
C2 vn vss {cwire}
.ends

* Every second stage drives a plain inverter, so that a starved ramp reaches at most one more starved
* stage and a pulse-width error does not grow along the line. With the restorations placed so, the rising
* and the falling edge of the strobe each pass four pmos-starved and four nmos-starved ramps.
.subckt vcdl_restore vdd vss in out
* 2 fins a side: loads its stage like a stage's switches
Nn out in vss vss nmos_slvt nfin=2 l=20n
Np out in vdd vdd pmos_slvt nfin=2 l=20n
.ends

.subckt vcdl vdd vss in vctl nbias band1 band0 out
* replica of one stage's pull-down, same sizes, mirrored into every pmos starve device
Nrstarve pbias vctl vss vss nmos_lvt nfin=2 l=200n
Nrfixed pbias vfix vss vss nmos_slvt nfin=2 l=200n
Nrmirror pbias pbias vdd vdd pmos_lvt nfin=4 l=200n
* The fixed share is the bias current through an rvt diode, copied to slvt devices. The ratio follows
* the corner as the vctl device's current at vhigh does (ss 0.7, ff 1.4 of tt), so each band tunes about
* 2.5 to 3.5:1 at every corner, and it does not follow the supply.
* 2 fins, 60 nm: the bias's nbias geometry, 1 uA copied to a pmos diode and back
Nfcopy fmirror nbias vss vss nmos_rvt nfin=2 l=60n
Nfmirror fmirror fmirror vdd vdd pmos_rvt nfin=2 l=60n
Nfsource vfix fmirror vdd vdd pmos_rvt nfin=2 l=60n
* 9 fins rvt, 200 nm: sets vfix so that each slvt fixed device carries about 3 uA at tt
Nfdiode vfix vfix vss vss nmos_rvt nfin=9 l=200n
* band drivers, 2 fins: static inputs, each drives the gates of eight loads
Nb0invn bn0 band0 vss vss nmos_rvt nfin=2 l=20n
Nb0invp bn0 band0 vdd vdd pmos_rvt nfin=2 l=20n
Nb0bufn bp0 bn0 vss vss nmos_rvt nfin=2 l=20n
Nb0bufp bp0 bn0 vdd vdd pmos_rvt nfin=2 l=20n
Nb1invn bn1 band1 vss vss nmos_rvt nfin=2 l=20n
Nb1invp bn1 band1 vdd vdd pmos_rvt nfin=2 l=20n
Nb1bufn bp1 bn1 vss vss nmos_rvt nfin=2 l=20n
Nb1bufp bp1 bn1 vdd vdd pmos_rvt nfin=2 l=20n
X1 vdd vss in y1 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X2 vdd vss y1 y2 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X3 vdd vss y2 r1 vcdl_restore
X4 vdd vss r1 y3 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X5 vdd vss y3 y4 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X6 vdd vss y4 r2 vcdl_restore
X7 vdd vss r2 y5 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X8 vdd vss y5 y6 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X9 vdd vss y6 r3 vcdl_restore
X10 vdd vss r3 y7 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X11 vdd vss y7 y8 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X12 vdd vss y8 out vcdl_restore
C1 pbias vss {cwire}
C2 vfix vss {cwire}
C3 fmirror vss {cwire}
C4 bn0 vss {cwire}
C5 bp0 vss {cwire}
C6 bn1 vss {cwire}
C7 bp1 vss {cwire}
C8 y1 vss {cwire}
C9 y2 vss {cwire}
C10 r1 vss {cwire}
C11 y3 vss {cwire}
C12 y4 vss {cwire}
C13 r2 vss {cwire}
C14 y5 vss {cwire}
C15 y6 vss {cwire}
C16 r3 vss {cwire}
C17 y7 vss {cwire}
C18 y8 vss {cwire}
.ends

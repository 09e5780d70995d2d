* ratstrobe voltage-controlled delay line

.subckt vcdl_stage vdd vss in out vctl pbias vfix bn0 bp0 bn1 bp1
* 2 fins, as many as the replica mirror, so the rising edge is starved like the falling one
Npstarve vp pbias vdd vdd pmos_lvt nfin=2 l=100n
* 2 fins: switch drop stays small next to the starve device
Npswitch out in vp vdd pmos_slvt nfin=2 l=40n
* 2 fins: switch drop stays small next to the starve device
Nnswitch out in vn vss nmos_slvt nfin=2 l=40n
* 1 fin lvt, long for flicker: the tuned share of the current
Nnstarve vn vctl vss vss nmos_lvt nfin=1 l=100n
* 1 fin at vfix: the fixed share, which holds each band to about 2.7:1 over 0.25 to 0.5 V
Nnfixed vn vfix vss vss nmos_rvt nfin=1 l=100n
* 1 fin a side, 60 nm: band bit 0 adds about 55 ps to the line at vctl = 0.5 V, small enough for 150 ps of overlap at ff
Nload0n out bp0 out vss nmos_slvt nfin=1 l=60n
Nload0p out bn0 out vdd pmos_slvt nfin=1 l=60n
* 2 fins a side: band bit 1 adds about 175 ps to the line at vctl = 0.5 V
Nload1n out bp1 out vss nmos_slvt nfin=2 l=100n
Nload1p out bn1 out vdd pmos_slvt nfin=2 l=100n
C1 vp vss {cwire}
C2 vn vss {cwire}
.ends

.subckt vcdl vdd vss in vctl band1 band0 out
* replica of one stage's pull-down, same sizes, mirrored into every pmos starve device
Nrstarve pbias vctl vss vss nmos_lvt nfin=1 l=100n
Nrfixed pbias vfix vss vss nmos_rvt nfin=1 l=100n
Nrmirror pbias pbias vdd vdd pmos_lvt nfin=2 l=100n
* fixed-current reference: a 2 fin source into a 5 fin diode, so each fixed device carries 0.4 of the reference current
Nfsource vfix vss vdd vdd pmos_rvt nfin=2 l=100n
Nfdiode vfix vfix vss vss nmos_rvt nfin=5 l=100n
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
X3 vdd vss y2 y3 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X4 vdd vss y3 y4 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X5 vdd vss y4 y5 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X6 vdd vss y5 y6 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X7 vdd vss y6 y7 vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
X8 vdd vss y7 out vctl pbias vfix bn0 bp0 bn1 bp1 vcdl_stage
C1 pbias vss {cwire}
C2 vfix vss {cwire}
C3 bn0 vss {cwire}
C4 bp0 vss {cwire}
C5 bn1 vss {cwire}
C6 bp1 vss {cwire}
C7 y1 vss {cwire}
C8 y2 vss {cwire}
C9 y3 vss {cwire}
C10 y4 vss {cwire}
C11 y5 vss {cwire}
C12 y6 vss {cwire}
C13 y7 vss {cwire}
.ends

* ratstrobe pump: steered source and sink with balance servo
.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vfast vhigh vlow
+ vhigh_in vlow_in vctl above below

* Icp = 1 uA x Nb x Nf/28 x 26/Nd, Nb = 10 11 12 14 legs for band 0 to 3 (B = 0.71 0.79 0.86 1.0),
* Nf = 10 to 13 fins of the fine copy from trim1 and trim0, and Nd = 40 28 20 14 fins of the sink's diode
* from trim3 and trim2: 2.32 uA at band 0 trim 0, 8.62 uA at band 0 trim 15, and 1.4 times that at band 3.
* The sink copies the fine current by 1, 1.43, 2 and 2.86, so the table runs 1.0 1.1 1.2 1.3, 1.43 to 1.86,
* 2.0 to 2.6 and 2.86 to 3.71, in steps of at most 1.1. The line's gain at lock grows a little from band 0 to
* band 3, so the slower bands get the larger current.

* band select, thermometer: A from band 1, B from band 2, C at band 3 through B's switch
* legs as the nbias diode (nfin=2 l=60n, 1 uA): base 10, A 1, B 1, C 2
Nb0 band_0 nbias vss vss nmos_rvt nfin=20 l=60n
Nb1 band_a nbias vss vss nmos_rvt nfin=2 l=60n
Nb2 band_b nbias vss vss nmos_rvt nfin=2 l=60n
Nb3 band_c nbias vss vss nmos_rvt nfin=4 l=60n
* switches sized to their legs, so every leg sees the same drain voltage; base always on
Nb4 pmid vdd band_0 vss nmos_rvt nfin=9 l=20n
Nb5 pmid band1 band_a vss nmos_rvt nfin=1 l=20n
Nb6 pmid band0 band_a vss nmos_rvt nfin=1 l=20n
Nb7 pmid band1 band_b vss nmos_rvt nfin=3 l=20n
Nb8 band_b band0 band_c vss nmos_rvt nfin=2 l=20n
* 14 legs, 0.5 to 1 uA a leg
Nb9 pmid pmid vdd vdd pmos_rvt nfin=28 l=60n

* one fin: static
Nti0 trim3b trim3 vdd vdd pmos_rvt nfin=1 l=20n
Nti1 trim3b trim3 vss vss nmos_rvt nfin=1 l=20n
Nti2 trim2b trim2 vdd vdd pmos_rvt nfin=1 l=20n
Nti3 trim2b trim2 vss vss nmos_rvt nfin=1 l=20n
Nti4 trim1b trim1 vdd vdd pmos_rvt nfin=1 l=20n
Nti5 trim1b trim1 vss vss nmos_rvt nfin=1 l=20n
Nti6 trim0b trim0 vdd vdd pmos_rvt nfin=1 l=20n
Nti7 trim0b trim0 vss vss nmos_rvt nfin=1 l=20n

* fine copy of pmid, binary: base 10 fins, 1 from trim 0, 2 from trim 1
Nf0 fine_0 pmid vdd vdd pmos_rvt nfin=10 l=60n
Nf1 fine_a pmid vdd vdd pmos_rvt nfin=1 l=60n
Nf2 fine_b pmid vdd vdd pmos_rvt nfin=2 l=60n
* switches as large as their legs, so every leg sees the same drain voltage; base always on
Nf3 nsink vss fine_0 vdd pmos_rvt nfin=10 l=20n
Nf4 nsink trim0b fine_a vdd pmos_rvt nfin=1 l=20n
Nf5 nsink trim1b fine_b vdd pmos_rvt nfin=2 l=20n

* sink's diode, thermometer: A off at trim 12, B off from trim 8, C on below trim 4 through B's switch
* base 14, A 6, B 8, C 12 fins: 40, 28, 20 and 14 against the sink's 26
Nd0 diode_0 nsink vss vss nmos_rvt nfin=14 l=60n
Nd1 diode_a nsink vss vss nmos_rvt nfin=6 l=60n
Nd2 diode_b nsink vss vss nmos_rvt nfin=8 l=60n
Nd3 diode_c nsink vss vss nmos_rvt nfin=12 l=60n
* switches as large as the current they pass; base always on
Nd4 nsink vdd diode_0 vss nmos_rvt nfin=14 l=20n
Nd5 nsink trim3b diode_a vss nmos_rvt nfin=6 l=20n
Nd6 nsink trim2b diode_a vss nmos_rvt nfin=6 l=20n
Nd7 nsink trim3b diode_b vss nmos_rvt nfin=20 l=20n
Nd8 diode_b trim2b diode_c vss nmos_rvt nfin=12 l=20n

* sink: 26 fins for 2.3 to 12 uA, 0.09 to 0.47 uA a fin
Nk0 sink nsink vss vss nmos_rvt nfin=26 l=60n
* source, 64 fins: within 5 % of the current density of the earlier 48-fin source, which was saturated up to
* vctl = 0.5 V at ss, and a drain small enough to settle in a 40 ps pulse
Nk1 source pgate vdd vdd pmos_lvt nfin=64 l=60n

* switch drive: equal pass gates in all four paths, so enable adds no skew between up and dn
* 2 fins: under 1 ps into a 4-fin gate; one-fin keepers hold the pairs open in standby
Ne0 enableb enable vdd vdd pmos_rvt nfin=1 l=20n
Ne1 enableb enable vss vss nmos_rvt nfin=1 l=20n
Ne2 upb enable gate_up vss nmos_rvt nfin=2 l=20n
Ne3 upb enableb gate_up vdd pmos_rvt nfin=2 l=20n
Ne4 gate_up enable vdd vdd pmos_rvt nfin=1 l=20n
Ne5 up enable gate_upd vss nmos_rvt nfin=2 l=20n
Ne6 up enableb gate_upd vdd pmos_rvt nfin=2 l=20n
Ne7 gate_upd enableb vss vss nmos_rvt nfin=1 l=20n
Ne8 dn enable gate_dn vss nmos_rvt nfin=2 l=20n
Ne9 dn enableb gate_dn vdd pmos_rvt nfin=2 l=20n
Ne10 gate_dn enableb vss vss nmos_rvt nfin=1 l=20n
Ne11 dnb enable gate_dnd vss nmos_rvt nfin=2 l=20n
Ne12 dnb enableb gate_dnd vdd pmos_rvt nfin=2 l=20n
Ne13 gate_dnd enable vdd vdd pmos_rvt nfin=1 l=20n

* steering pairs, 4 fins
* LVT keeps each pair near triode at its end of the vctl range. An RVT pair ran as a cascode there, so the
* source or sink node jumped by the pair's threshold mismatch at each flip, a fixed charge each cycle.
Ns0 vctl gate_up source vdd pmos_lvt nfin=4 l=20n
Ns1 dump gate_upd source vdd pmos_lvt nfin=4 l=20n
Ns2 vctl gate_dn sink vss nmos_lvt nfin=4 l=20n
Ns3 dump gate_dnd sink vss nmos_lvt nfin=4 l=20n
* A one-fin pmos beside each sink switch keeps the sink node on vctl at the top of the range, where the nmos
* pair has under 0.2 V of drive at ss and a seed with a weak sink ran the servo to its rail.
Ns4 vctl gate_dnd sink vdd pmos_lvt nfin=1 l=20n
Ns5 dump gate_dn sink vdd pmos_lvt nfin=1 l=20n
* holds the dump within a few mV of vctl through the modulator's pattern
Cd dump vss {2p*cscale}

* balance servo: a high dump raises pgate and trims the source down
* 192 fins a side: about 2 mV offset sigma
* The source and sink nodes follow the dump between pulses and vctl during them, so the servo's offset
* moves their charge into vctl every cycle.
Nv0 servo_m dump servo_t vss nmos_rvt nfin=192 l=60n
Nv1 pgate vctl servo_t vss nmos_rvt nfin=192 l=60n
* l=100n and the degeneration at the end set the mirror near pgate, for little systematic offset
Nv2 servo_m servo_m mirror_source vdd pmos_rvt nfin=192 l=100n
Nv3 pgate servo_m copy_source vdd pmos_rvt nfin=192 l=100n
* 0.3 uA tail
Nv4 servo_t nbias vss vss nmos_rvt nfin=1 l=100n
* loop crossing 1 to 10 MHz, 69 to 81 degrees of margin over band, trim and corner with 48-fin servo devices
Rz pgate servo {70k*rscale}
Cs servo vdd {3p*cscale}
* holds pgate against the source's drain steps at each switch flip
Cp pgate vdd {150f*cscale}

* loop capacitor
Cl vctl vss {5p*cscale}

* preset: 128 fins settle 6 pF to 1 % in 5 ns at ss and leak under 1 nA there
Np0 presetb preset vdd vdd pmos_rvt nfin=2 l=20n
Np1 presetb preset vss vss nmos_rvt nfin=2 l=20n
Np2 vctl preset vfast vss nmos_rvt nfin=64 l=20n
Np3 vctl presetb vfast vdd pmos_rvt nfin=128 l=20n

* threshold select, static: one fin each
Nh0 searchb search vdd vdd pmos_rvt nfin=1 l=20n
Nh1 searchb search vss vss nmos_rvt nfin=1 l=20n
Nh2 high search vhigh vdd pmos_rvt nfin=1 l=20n
Nh3 high searchb vhigh_in vdd pmos_rvt nfin=1 l=20n
Nh4 low searchb vlow vss nmos_rvt nfin=1 l=20n
Nh5 low search vlow_in vss nmos_rvt nfin=1 l=20n

* above: nmos pair for the high common mode, vctl on the diode side, 32 fins a side for 5 mV offset sigma
Na0 above_m vctl above_t vss nmos_rvt nfin=32 l=60n
Na1 above_o high above_t vss nmos_rvt nfin=32 l=60n
Na2 above_m above_m vdd vdd pmos_rvt nfin=32 l=60n
Na3 above_o above_m vdd vdd pmos_rvt nfin=32 l=60n
* 0.5 uA tail and second stage: 64 fins carry twice the load's current at its density, for no systematic offset
Na4 above_t nbias vss vss nmos_rvt nfin=1 l=60n
Na5 above_s above_o vdd vdd pmos_rvt nfin=64 l=60n
Na6 above_s nbias vss vss nmos_rvt nfin=1 l=60n
Na7 above above_s vdd vdd pmos_rvt nfin=1 l=20n
Na8 above above_s vss vss nmos_rvt nfin=1 l=20n

* below: pmos pair for the low common mode, vctl on the output side
Nc0 below_m low below_t vdd pmos_rvt nfin=32 l=60n
Nc1 below_o vctl below_t vdd pmos_rvt nfin=32 l=60n
Nc2 below_m below_m vss vss nmos_rvt nfin=32 l=60n
Nc3 below_o below_m vss vss nmos_rvt nfin=32 l=60n
* 0.25 to 0.5 uA tail and second stage from pmid, matched as above
Nc4 below_t pmid vdd vdd pmos_rvt nfin=1 l=60n
Nc5 below_s below_o vss vss nmos_rvt nfin=64 l=60n
Nc6 below_s pmid vdd vdd pmos_rvt nfin=1 l=60n
Nc7 below below_s vdd vdd pmos_rvt nfin=1 l=20n
Nc8 below below_s vss vss nmos_rvt nfin=1 l=20n

C2 band_a vss {cwire}
C3 band_0 vss {cwire}
C4 band_b vss {cwire}
C5 band_c vss {cwire}
C6 pmid vss {cwire}
C7 trim1b vss {cwire}
C8 trim0b vss {cwire}
C9 fine_a vss {cwire}
C10 fine_0 vss {cwire}
C11 fine_b vss {cwire}
C12 diode_0 vss {cwire}
C13 nsink vss {cwire}
C14 sink vss {cwire}
C15 source vss {cwire}
C16 pgate vss {cwire}
C17 servo vss {cwire}
C18 enableb vss {cwire}
C19 gate_up vss {cwire}
C20 gate_upd vss {cwire}
C21 gate_dn vss {cwire}
C22 gate_dnd vss {cwire}
C23 dump vss {cwire}
C24 servo_m vss {cwire}
C25 servo_t vss {cwire}
C26 presetb vss {cwire}
C27 searchb vss {cwire}
C28 high vss {cwire}
C29 low vss {cwire}
C30 above_m vss {cwire}
C31 above_o vss {cwire}
C32 above_t vss {cwire}
C33 above_s vss {cwire}
C34 below_m vss {cwire}
C35 below_o vss {cwire}
C36 below_t vss {cwire}
C37 below_s vss {cwire}
* mirror degeneration, last in the list: placed beside the mirror, it left the mismatch bench's operating
* point without a solution for one seed at tt
* 50 mV at 0.15 uA: brings the wide mirror's diode back down to pgate and cuts its offset share
Rmirror vdd mirror_source {330k*rscale}
Rcopy vdd copy_source {330k*rscale}
C38 mirror_source vss {cwire}
C39 copy_source vss {cwire}
C40 trim3b vss {cwire}
C41 trim2b vss {cwire}
C42 diode_a vss {cwire}
C43 diode_b vss {cwire}
C44 diode_c vss {cwire}
.ends pump

* ratstrobe bias, beta multiplier with start-up and threshold ladders
.subckt bias vdd vss enable nbias pbias vfast vhigh vlow vhigh_in vlow_in

* beta multiplier
Ncore_n ncore ncore vss vss nmos_rvt nfin=8 l=60n $ 8 fins: 5 mV offset sigma against 60 mV on the resistor
Nratio pcore ncore source vss nmos_rvt nfin=64 l=60n $ 64 fins: 8 times Ncore_n
Rsource source vss {60k*rscale} $ 60 kohm: 1.0 uA at tt
Ncore_p pcore pcore vdd vdd pmos_rvt nfin=16 l=60n $ 16 fins: 4 mV offset sigma for the copies
Ncore_copy ncore pcore vdd vdd pmos_rvt nfin=16 l=60n $ as Ncore_p, one to one

* outputs, kept out of the core so that the 2-fin offsets and the mirror loads do not set the current
Nnbias_feed nbias pcore vdd vdd pmos_rvt nfin=16 l=60n $ as Ncore_p, one to one
Nnbias nbias nbias vss vss nmos_rvt nfin=2 l=60n $ 2 fins, 60 nm: the pump's mirror geometry
Npbias_feed pbias ncore vss vss nmos_rvt nfin=8 l=60n $ as Ncore_n, one to one
Npbias pbias pbias vdd vdd pmos_rvt nfin=2 l=60n $ 2 fins, 60 nm: pmos twin of Nnbias for mirror users
Cnbias nbias vss {0.5p*cscale} $ 0.5 pF: 20 mirror fins swinging a full vdd move nbias under 0.4 mV
Cpbias pbias vdd {0.5p*cscale} $ 0.5 pF: as Cnbias

* power-down
Nenable_up enable_n enable vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: drives three gates
Nenable_down enable_n enable vss vss nmos_rvt nfin=1 l=20n $ 1 fin: as the pull-up
Ncore_off pcore enable vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: holds pcore at vdd while disabled
Nnbias_off nbias enable_n vss vss nmos_rvt nfin=1 l=20n $ 1 fin: empties 0.5 pF in a few ns
Npbias_off pbias enable vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: as Nnbias_off

* start-up, a NOR of nbias and enable_n driving a kick from pcore into ncore
Nstart_enable start_stack enable_n vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: only a switch
Nstart_up start nbias start_stack vdd pmos_rvt nfin=1 l=100n $ 1 fin, 100 nm: weak, about 0.5 uA once running
Nstart_sense start nbias vss vss nmos_rvt nfin=8 l=60n $ 8 fins: start falls once nbias carries 0.3 uA, a third of Iref
Nstart_off start enable_n vss vss nmos_rvt nfin=1 l=20n $ 1 fin: holds start low while disabled
Nkick pcore start ncore vss nmos_rvt nfin=1 l=20n $ 1 fin: lifts ncore within 5 ns

* threshold ladder, 1 Mohm in steps of 10 mV at 0.70 V
* The ladders stay powered while disabled, so that vfast needs no recharge after enable.
Rladder1 vdd vhigh {285.7k*rscale}
Rladder2 vhigh vhigh_in {28.57k*rscale}
Rladder3 vhigh_in vlow_in {300k*rscale}
Rladder4 vlow_in vlow {28.57k*rscale}
Rladder5 vlow vss {357.1k*rscale}

* preset divider, apart from the thresholds so that a preset does not move them
Rfast_up vdd vfast {328.6k*rscale}
Rfast_down vfast vss {671.4k*rscale}
* 150 pF: a preset of 5 pF from vdd lands 3.2 % of the step high, under vhigh_in.
* It recovers through 221 kohm with a time constant of 33 us.
Cvfast vfast vss {150p*cscale}

C1 ncore vss {cwire}
C2 pcore vss {cwire}
C3 source vss {cwire}
C4 enable_n vss {cwire}
C5 start_stack vss {cwire}
C6 start vss {cwire}
.ends bias

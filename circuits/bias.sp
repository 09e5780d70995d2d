* ratstrobe bias, beta multiplier with start-up, threshold ladders and preset buffer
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
* The ladders stay powered while disabled and draw 1.4 uA there at tt.
Rladder1 vdd vhigh {285.7k*rscale}
Rladder2 vhigh vhigh_in {28.57k*rscale}
Rladder3 vhigh_in vlow_in {300k*rscale}
Rladder4 vlow_in vlow {28.57k*rscale}
Rladder5 vlow vss {357.1k*rscale}

* preset divider, apart from the thresholds so that a preset does not move them
* vfast sits 20 mV under vhigh_in, room for the comparator's and the buffer's 3-sigma offsets.
Rfast_up vdd fast_tap {342.9k*rscale}
Rfast_down fast_tap vss {657.1k*rscale}

* preset buffer, one stage: mirrored pair currents drive vfast, so the 5 pF load is its dominant pole
* Each mirror device has 70 mV across a source resistor, which cuts its share of the offset to about a third.
Nbuffer_tail tail nbias vss vss nmos_rvt nfin=2 l=60n $ as Nnbias: 1 uA
Nbuffer_tap raise fast_tap tail vss nmos_rvt nfin=64 l=60n $ 64 fins: 1.9 mV offset sigma
Nbuffer_vfast lower vfast tail vss nmos_rvt nfin=64 l=60n $ as Nbuffer_tap
Nraise_diode raise raise raise_diode_source vdd pmos_lvt nfin=8 l=60n $ lvt: drains high enough for the pair
Rraise_diode vdd raise_diode_source {140k*rscale}
Nraise vfast raise raise_source vdd pmos_lvt nfin=80 l=60n $ 10 times: 5 uA, a class-A output of 10 uA
Rraise vdd raise_source {14k*rscale}
Nlower_diode lower lower lower_diode_source vdd pmos_lvt nfin=8 l=60n $ as Nraise_diode
Rlower_diode vdd lower_diode_source {140k*rscale}
Nturn sink_gate lower turn_source vdd pmos_lvt nfin=8 l=60n $ one to one
Rturn vdd turn_source {140k*rscale}
Nsink_diode sink_gate sink_gate sink_diode_source vss nmos_rvt nfin=8 l=60n $ as the pmos mirrors
Rsink_diode sink_diode_source vss {140k*rscale}
Nsink vfast sink_gate sink_source vss nmos_rvt nfin=80 l=60n $ 10 times, as Nraise
Rsink sink_source vss {14k*rscale}
Cvfast vfast vss {0.8p*cscale} $ 0.8 pF: phase margin with the preset open

* slew boost, off within about 20 mV of balance
* boost_up rises once the tap side carries twice the vfast side, and boost_down falls in the opposite case.
Nup_sense boost_up raise up_sense_source vdd pmos_lvt nfin=8 l=60n $ the tap side, one to one
Rup_sense vdd up_sense_source {140k*rscale}
Nup_limit boost_up sink_gate up_limit_source vss nmos_rvt nfin=16 l=60n $ twice the vfast side
Rup_limit up_limit_source vss {70k*rscale}
Nboost_up vdd boost_up vfast vss nmos_slvt nfin=4 l=20n $ slvt follower: fades as vfast nears the tap
Ndown_sense boost_down raise down_sense_source vdd pmos_lvt nfin=16 l=60n $ twice the tap side
Rdown_sense vdd down_sense_source {70k*rscale}
Ndown_limit boost_down sink_gate down_limit_source vss nmos_rvt nfin=8 l=60n $ the vfast side, one to one
Rdown_limit down_limit_source vss {140k*rscale}
Nboost_down vss boost_down vfast vdd pmos_lvt nfin=2 l=20n $ follower to vss, strong down to the tap
Nboost_up_off boost_up enable_n vss vss nmos_rvt nfin=1 l=20n $ 1 fin: holds the boost off while disabled
Nboost_down_off boost_down enable vdd vdd pmos_rvt nfin=1 l=20n $ as Nboost_up_off
Nvfast_off vfast enable_n vss vss nmos_rvt nfin=1 l=20n $ 1 fin: a known start for vfast

C1 ncore vss {cwire}
C2 pcore vss {cwire}
C3 source vss {cwire}
C4 enable_n vss {cwire}
C5 start_stack vss {cwire}
C6 start vss {cwire}
C7 fast_tap vss {cwire}
C8 tail vss {cwire}
C9 raise vss {cwire}
C10 lower vss {cwire}
C11 sink_gate vss {cwire}
C12 boost_up vss {cwire}
C13 boost_down vss {cwire}
C14 raise_diode_source vss {cwire}
C15 raise_source vss {cwire}
C16 lower_diode_source vss {cwire}
C17 turn_source vss {cwire}
C18 sink_diode_source vss {cwire}
C19 sink_source vss {cwire}
C20 up_sense_source vss {cwire}
C21 up_limit_source vss {cwire}
C22 down_sense_source vss {cwire}
C23 down_limit_source vss {cwire}
.ends bias

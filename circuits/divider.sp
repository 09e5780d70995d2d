* ratstrobe clock divider, TSPC twisted ring by four
.subckt divider vdd vss clk clk4

* first flop, samples second_out
Nfirst_sample_up1 first_stack second_out vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: settles in the clk low half
Nfirst_sample_up2 first_sample clk first_stack vdd pmos_rvt nfin=1 l=20n $ 1 fin: least clk load
Nfirst_sample_down first_sample second_out vss vss nmos_rvt nfin=1 l=20n $ 1 fin: as the pull-up
Nfirst_evaluate_up first_evaluate clk vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: precharge has the clk low half
Nfirst_evaluate_down1 first_evaluate first_sample first_foot vss nmos_rvt nfin=2 l=20n $ 2 fins: falls fast, so first_out dips little
Nfirst_evaluate_down2 first_foot clk vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as the upper device
Nfirst_out_up first_out first_evaluate vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: light load on first_evaluate
Nfirst_out_down1 first_out clk first_tail vss nmos_rvt nfin=1 l=20n $ clk on top: first_tail never shares charge with first_out
Nfirst_out_down2 first_tail first_evaluate vss vss nmos_rvt nfin=1 l=20n $ 1 fin: light load on first_evaluate
Nfirst_keep_up first_out second_in vdd vdd pmos_rvt nfin=1 l=100n $ long: weak keeper that the stage overrides
Nfirst_keep_down first_out second_in vss vss nmos_rvt nfin=1 l=100n $ long: as the pull-up

* inverter closing the twisted ring
Nring_up second_in first_out vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: drives one flop input and a keeper
Nring_down second_in first_out vss vss nmos_rvt nfin=1 l=20n $ 1 fin: as the pull-up

* second flop, samples second_in
Nsecond_sample_up1 second_stack second_in vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: settles in the clk low half
Nsecond_sample_up2 second_sample clk second_stack vdd pmos_rvt nfin=1 l=20n $ 1 fin: least clk load
Nsecond_sample_down second_sample second_in vss vss nmos_rvt nfin=1 l=20n $ 1 fin: as the pull-up
Nsecond_evaluate_up second_evaluate clk vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: precharge has the clk low half
Nsecond_evaluate_down1 second_evaluate second_sample second_foot vss nmos_rvt nfin=2 l=20n $ 2 fins: falls fast, so second_out dips little
Nsecond_evaluate_down2 second_foot clk vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as the upper device
Nsecond_out_up second_out second_evaluate vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: light load on second_evaluate
Nsecond_out_down1 second_out clk second_tail vss nmos_rvt nfin=1 l=20n $ clk on top: second_tail never shares charge with second_out
Nsecond_out_down2 second_tail second_evaluate vss vss nmos_rvt nfin=1 l=20n $ 1 fin: light load on second_evaluate
Nsecond_keep_up second_out clk4 vdd vdd pmos_rvt nfin=1 l=100n $ long: weak keeper that the stage overrides
Nsecond_keep_down second_out clk4 vss vss nmos_rvt nfin=1 l=100n $ long: as the pull-up

* output inverter
Nclk4_up clk4 second_out vdd vdd pmos_rvt nfin=3 l=20n $ 3 fins: 50 ps edges into the 2 fF clock pin at ss
Nclk4_down clk4 second_out vss vss nmos_rvt nfin=3 l=20n $ 3 fins: as the pull-up

C1 first_stack vss {cwire}
C2 first_sample vss {cwire}
C3 first_evaluate vss {cwire}
C4 first_foot vss {cwire}
C5 first_out vss {cwire}
C6 first_tail vss {cwire}
C7 second_in vss {cwire}
C8 second_stack vss {cwire}
C9 second_sample vss {cwire}
C10 second_evaluate vss {cwire}
C11 second_foot vss {cwire}
C12 second_out vss {cwire}
C13 second_tail vss {cwire}
.ends divider

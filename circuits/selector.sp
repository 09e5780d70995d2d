* ratstrobe selector
.subckt selector vdd vss clk sel strobe ref fbk clkd early

* clock input
* Skewed to a low threshold, which starts the timed rising edge earlier on a slow port edge and offsets its later
* finish. Its delay moves by at most 0.7 ps over port edges of 3 to 14 ps (20 to 80 %), where an even inverter's
* moved by 4.3 ps and put the strobe 1.4 ps early behind a stiffer clock driver.
Nclk_in_n clk_bar clk vss vss nmos_slvt nfin=6 l=20n $ 6 fins slvt: line and mux driver, as the strobe input
Nclk_in_p clk_bar clk vdd vdd pmos_slvt nfin=2 l=20n $ 2 fins: the untimed edge as fast as before
C1 clk_bar vss {cwire}

* TD line
Nline1_n line1 clk_bar vss vss nmos_rvt nfin=2 l=60n $ 60 nm: about 12 ps a stage at tt
Nline1_p line1 clk_bar vdd vdd pmos_rvt nfin=2 l=60n
Nline2_n line2 line1 vss vss nmos_rvt nfin=2 l=60n $ 60 nm: about 12 ps a stage at tt
Nline2_p line2 line1 vdd vdd pmos_rvt nfin=2 l=60n
Nline3_n line3 line2 vss vss nmos_rvt nfin=2 l=60n $ 60 nm: about 12 ps a stage at tt
Nline3_p line3 line2 vdd vdd pmos_rvt nfin=2 l=60n
Nline4_n line4 line3 vss vss nmos_rvt nfin=2 l=60n $ 60 nm: about 12 ps a stage at tt
Nline4_p line4 line3 vdd vdd pmos_rvt nfin=2 l=60n
Nline5_n line5 line4 vss vss nmos_rvt nfin=2 l=120n $ 120 nm: brings TD to 80 ps at tt
Nline5_p line5 line4 vdd vdd pmos_rvt nfin=2 l=120n
* The last stage is short and as strong as the clock input, so that the clkd driver sees the edge that the clk
* driver sees. With the slow stage last, ref came 0.3 to 0.9 ps later after clkd_mux than after clk_mux.
Nline6_n line6 line5 vss vss nmos_rvt nfin=3 l=20n $ 3 fins: as the clock input
Nline6_p line6 line5 vdd vdd pmos_rvt nfin=3 l=20n
C2 line1 vss {cwire}
C3 line2 vss {cwire}
C4 line3 vss {cwire}
C5 line4 vss {cwire}
C6 line5 vss {cwire}
C7 line6 vss {cwire}

* mux input drivers, alike for clk, clkd and strobe
Nclk_drive_n clk_mux clk_bar vss vss nmos_rvt nfin=2 l=20n $ 2 fins: one NAND input, as the clkd driver
Nclk_drive_p clk_mux clk_bar vdd vdd pmos_rvt nfin=2 l=20n
Nclkd_drive_n clkd_mux line6 vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as the clk driver
Nclkd_drive_p clkd_mux line6 vdd vdd pmos_rvt nfin=2 l=20n
C8 clk_mux vss {cwire}
C9 clkd_mux vss {cwire}

* clkd output, its own driver so that both mux inputs carry equal loads
Nclkd_out_n clkd line6 vss vss nmos_rvt nfin=2 l=20n $ 2 fins: select flop clock and 0.3 fF outside
Nclkd_out_p clkd line6 vdd vdd pmos_rvt nfin=2 l=20n

* select flop, static C2MOS on the falling edge of clkd
* The slave opens on a buffered copy of clkd, so select moves only after clkd_mux is low.
Nsel_clock_bar_n select_clock_bar clkd vss vss nmos_rvt nfin=2 l=20n $ 2 fins: buffer and four clock gates
Nsel_clock_bar_p select_clock_bar clkd vdd vdd pmos_rvt nfin=2 l=20n
Nsel_clock_n select_clock select_clock_bar vss vss nmos_rvt nfin=3 l=20n $ 3 fins: drives the 3-fin slave pull-up gate
Nsel_clock_p select_clock select_clock_bar vdd vdd pmos_rvt nfin=3 l=20n
Nmaster_data_p master_pull_up sel vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: master has half a cycle
Nmaster_clock_p master select_clock_bar master_pull_up vdd pmos_rvt nfin=1 l=20n
Nmaster_clock_n master select_clock master_pull_down vss nmos_rvt nfin=1 l=20n
Nmaster_data_n master_pull_down sel vss vss nmos_rvt nfin=1 l=20n
Nslave_data_p slave_pull_up master vdd vdd pmos_rvt nfin=3 l=20n $ 3 fins: select rises 27 ps after clkd at ss
Nslave_clock_p select select_clock slave_pull_up vdd pmos_rvt nfin=3 l=20n
Nslave_clock_n select select_clock_bar slave_pull_down vss nmos_rvt nfin=2 l=20n $ 2 fins: select falls 25 ps after clkd at ss
Nslave_data_n slave_pull_down master vss vss nmos_rvt nfin=2 l=20n
Nkeep_data_p keep_pull_up select_bar vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: holds select while clkd is high
Nkeep_clock_p select select_clock_bar keep_pull_up vdd pmos_rvt nfin=1 l=20n
Nkeep_clock_n select select_clock keep_pull_down vss nmos_rvt nfin=1 l=20n
Nkeep_data_n keep_pull_down select_bar vss vss nmos_rvt nfin=1 l=20n
Nsel_bar_n select_bar select vss vss nmos_rvt nfin=2 l=20n $ 2 fins: NAND input and keeper, 10 ps at ss
Nsel_bar_p select_bar select vdd vdd pmos_rvt nfin=2 l=20n
C10 select_clock_bar vss {cwire}
C11 select_clock vss {cwire}
C12 master_pull_up vss {cwire}
C13 master vss {cwire}
C14 master_pull_down vss {cwire}
C15 slave_pull_up vss {cwire}
C16 select vss {cwire}
C17 slave_pull_down vss {cwire}
C18 keep_pull_up vss {cwire}
C19 keep_pull_down vss {cwire}
C20 select_bar vss {cwire}

* AND-OR mux as NAND-NAND, clock inputs on top and select below
Nmux_clk_top clk_pass clk_mux mux_clk_stack vss nmos_rvt nfin=2 l=20n $ 2 fins: drives the output NAND, as its stack partner
Nmux_clk_bottom mux_clk_stack select_bar vss vss nmos_rvt nfin=2 l=20n
Nmux_clk_p1 clk_pass clk_mux vdd vdd pmos_rvt nfin=2 l=20n
Nmux_clk_p2 clk_pass select_bar vdd vdd pmos_rvt nfin=2 l=20n
Nmux_clkd_top clkd_pass clkd_mux mux_clkd_stack vss nmos_rvt nfin=2 l=20n $ 2 fins: as the clk gate
Nmux_clkd_bottom mux_clkd_stack select vss vss nmos_rvt nfin=2 l=20n
Nmux_clkd_p1 clkd_pass clkd_mux vdd vdd pmos_rvt nfin=2 l=20n
Nmux_clkd_p2 clkd_pass select vdd vdd pmos_rvt nfin=2 l=20n
C21 clk_pass vss {cwire}
C22 mux_clk_stack vss {cwire}
C23 clkd_pass vss {cwire}
C24 mux_clkd_stack vss {cwire}

* output NAND with its stacks in both orders, so either input sees the same gate
Nref_a_top ref clk_pass ref_stack_a vss nmos_rvt nfin=1 l=20n $ 1 fin a stack: only the rising edge is timed
Nref_a_bottom ref_stack_a clkd_pass vss vss nmos_rvt nfin=1 l=20n
Nref_b_top ref clkd_pass ref_stack_b vss nmos_rvt nfin=1 l=20n
Nref_b_bottom ref_stack_b clk_pass vss vss nmos_rvt nfin=1 l=20n
Nref_p1 ref clk_pass vdd vdd pmos_rvt nfin=2 l=20n $ 2 fins: PFD clock input in 7 ps
Nref_p2 ref clkd_pass vdd vdd pmos_rvt nfin=2 l=20n
C25 ref_stack_a vss {cwire}
C26 ref_stack_b vss {cwire}

* strobe input, a copy of the clock input
Nstrobe_in_n strobe_bar strobe vss vss nmos_slvt nfin=6 l=20n $ as the clock input
Nstrobe_in_p strobe_bar strobe vdd vdd pmos_slvt nfin=2 l=20n
Nstrobe_line_n strobe_line strobe_bar vss vss nmos_rvt nfin=2 l=60n $ as line stage one, equal input load
Nstrobe_line_p strobe_line strobe_bar vdd vdd pmos_rvt nfin=2 l=60n
Nstrobe_drive_n strobe_mux strobe_bar vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as the clk driver
Nstrobe_drive_p strobe_mux strobe_bar vdd vdd pmos_rvt nfin=2 l=20n
C27 strobe_bar vss {cwire}
C28 strobe_line vss {cwire}
C29 strobe_mux vss {cwire}

* dummy AND-OR, the mux held on its clk input
Ndummy_top strobe_pass strobe_mux dummy_stack vss nmos_rvt nfin=2 l=20n $ as the mux clk gate
Ndummy_bottom dummy_stack vdd vss vss nmos_rvt nfin=2 l=20n
Ndummy_p1 strobe_pass strobe_mux vdd vdd pmos_rvt nfin=2 l=20n
Ndummy_p2 strobe_pass vdd vdd vdd pmos_rvt nfin=2 l=20n
Nidle_top idle_pass vss idle_stack vss nmos_rvt nfin=2 l=20n $ as the mux clkd gate, held off
Nidle_bottom idle_stack vss vss vss nmos_rvt nfin=2 l=20n
Nidle_p1 idle_pass vss vdd vdd pmos_rvt nfin=2 l=20n
Nidle_p2 idle_pass vss vdd vdd pmos_rvt nfin=2 l=20n
Nfbk_a_top fbk strobe_pass fbk_stack_a vss nmos_rvt nfin=1 l=20n $ as the output NAND
Nfbk_a_bottom fbk_stack_a idle_pass vss vss nmos_rvt nfin=1 l=20n
Nfbk_b_top fbk idle_pass fbk_stack_b vss nmos_rvt nfin=1 l=20n
Nfbk_b_bottom fbk_stack_b strobe_pass vss vss nmos_rvt nfin=1 l=20n
Nfbk_p1 fbk strobe_pass vdd vdd pmos_rvt nfin=2 l=20n
Nfbk_p2 fbk idle_pass vdd vdd pmos_rvt nfin=2 l=20n
C30 strobe_pass vss {cwire}
C31 dummy_stack vss {cwire}
C32 idle_pass vss {cwire}
C33 idle_stack vss {cwire}
C34 fbk_stack_a vss {cwire}
C35 fbk_stack_b vss {cwire}

* early sampler, static C2MOS on the rising edge of the sampling tap
* The tap is one stage past the middle of the line and a slow inverter later. That offsets the
* strobe's own line stage and the sampler's decision time, so early falls as strobe crosses clk + TD/2.
Nsample_tap_n sample_tap line4 vss vss nmos_rvt nfin=1 l=40n $ 40 nm: places the threshold at TD/2
Nsample_tap_p sample_tap line4 vdd vdd pmos_rvt nfin=1 l=40n
Nsample_clock_bar_n sample_clock_bar sample_tap vss vss nmos_rvt nfin=1 l=20n $ 1 fin: speed not critical
Nsample_clock_bar_p sample_clock_bar sample_tap vdd vdd pmos_rvt nfin=1 l=20n
Nsample_clock_n sample_clock sample_clock_bar vss vss nmos_rvt nfin=1 l=20n $ 1 fin: speed not critical
Nsample_clock_p sample_clock sample_clock_bar vdd vdd pmos_rvt nfin=1 l=20n
Nearly_master_data_p early_master_pull_up strobe_line vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: speed not critical
Nearly_master_clock_p early_master sample_clock early_master_pull_up vdd pmos_rvt nfin=1 l=20n
Nearly_master_clock_n early_master sample_clock_bar early_master_pull_down vss nmos_rvt nfin=1 l=20n
Nearly_master_data_n early_master_pull_down strobe_line vss vss nmos_rvt nfin=1 l=20n
Nearly_slave_data_p early_slave_pull_up early_master vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: speed not critical
Nearly_slave_clock_p early_slave sample_clock_bar early_slave_pull_up vdd pmos_rvt nfin=1 l=20n
Nearly_slave_clock_n early_slave sample_clock early_slave_pull_down vss nmos_rvt nfin=1 l=20n
Nearly_slave_data_n early_slave_pull_down early_master vss vss nmos_rvt nfin=1 l=20n
Nearly_keep_data_p early_keep_pull_up early_slave_bar vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: holds while the clock is low
Nearly_keep_clock_p early_slave sample_clock early_keep_pull_up vdd pmos_rvt nfin=1 l=20n
Nearly_keep_clock_n early_slave sample_clock_bar early_keep_pull_down vss nmos_rvt nfin=1 l=20n
Nearly_keep_data_n early_keep_pull_down early_slave_bar vss vss nmos_rvt nfin=1 l=20n
Nearly_slave_bar_n early_slave_bar early_slave vss vss nmos_rvt nfin=1 l=20n $ 1 fin: keeper and output stage
Nearly_slave_bar_p early_slave_bar early_slave vdd vdd pmos_rvt nfin=1 l=20n
Nearly_out_n early early_slave_bar vss vss nmos_rvt nfin=2 l=20n $ 2 fins: 1 fF to the synchroniser
Nearly_out_p early early_slave_bar vdd vdd pmos_rvt nfin=2 l=20n
C36 sample_tap vss {cwire}
C37 sample_clock_bar vss {cwire}
C38 sample_clock vss {cwire}
C39 early_master_pull_up vss {cwire}
C40 early_master vss {cwire}
C41 early_master_pull_down vss {cwire}
C42 early_slave_pull_up vss {cwire}
C43 early_slave vss {cwire}
C44 early_slave_pull_down vss {cwire}
C45 early_keep_pull_up vss {cwire}
C46 early_keep_pull_down vss {cwire}
C47 early_slave_bar vss {cwire}
.ends selector

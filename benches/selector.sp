* ratstrobe selector bench
.include ../circuits/selector.sp

.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_rvt nfin=3 l=20n
Np out in vdd vdd pmos_rvt nfin=3 l=20n
.ends bench_inverter

.param t0=100p per=500p high=250p edge=18p
.param strobe_offset=10p strobe_walk=2p
.param first_change=6 second_change=12 sel_delay=50p

* supplies
Vsupply vdd 0 {vdd}
Vblock vdd_block 0 {vdd}

* clock and strobe through two inverters each
Vclk clk_source 0 pulse(0 {vdd} {t0} {edge} {edge} {high-edge} {per})
Xclk1 clk_source clk_mid vdd 0 bench_inverter
Xclk2 clk_mid clk vdd 0 bench_inverter
Vstrobe strobe_source 0 pulse(0 {vdd} {t0+per+strobe_offset} {edge} {edge} {per/2-edge} {per+strobe_walk})
Xstrobe1 strobe_source strobe_mid vdd 0 bench_inverter
Xstrobe2 strobe_mid strobe vdd 0 bench_inverter

* sel from one inverter, changing shortly after clk rises
Vsel sel_source 0 pwl(0 {vdd}
+ {t0+first_change*per+sel_delay} {vdd} {t0+first_change*per+sel_delay+edge} 0
+ {t0+second_change*per+sel_delay} 0 {t0+second_change*per+sel_delay+edge} {vdd})
Xsel sel_source sel vdd 0 bench_inverter

Xdut vdd_block 0 clk sel strobe ref fbk clkd early selector

* loads: PFD flop clock inputs, release flop, synchroniser
Xref_load ref ref_load vdd 0 load_inverter
Xfbk_load fbk fbk_load vdd 0 load_inverter
Cclkd clkd 0 {0.3f*cscale}
Cearly early 0 {1f*cscale}
.subckt load_inverter in out vdd vss
Nn out in vss vss nmos_rvt nfin=2 l=20n
Np out in vdd vdd pmos_rvt nfin=2 l=20n
.ends load_inverter

* 70 pA a node at most, so that stack nodes between two off devices have a defined level
* and the operating point converges at -40 C
.option rshunt=1e10

.csparam supply={vdd} t_first={t0} period_first={per} walk_first={strobe_walk} offset_first={strobe_offset}

.control
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* 2 GHz: TD, matching, first-edge shift, early threshold, power
tran 0.5p 16.1n
let t0 = t_first
let per = period_first
let t4 = t0 + 4*per
let t7 = t0 + 7*per
let t10 = t0 + 10*per
let t13 = t0 + 13*per
let t16 = t0 + 16*per
let a.clk4 = -1
let a.clkm4 = -1
let a.clkdm4 = -1
let a.clkmf4 = -1
let a.clkdmf4 = -1
let a.clk7 = -1
let a.ref7 = -1
let a.clk10 = -1
let a.ref10 = -1
let a.clkdm10 = -1
let a.clk13 = -1
let a.ref13 = -1
let a.clk16 = -1
let a.ref16 = -1
let a.clkm16 = -1
let a.strobe16 = -1
let a.fbk16 = -1
let a.early = -1
meas tran a.clk4 when v(clk)=half rise=1 td=t4
meas tran a.clkm4 when v(xdut.clk_mux)=half rise=1 td=t4
meas tran a.clkdm4 when v(xdut.clkd_mux)=half rise=1 td=t4
meas tran a.clkmf4 when v(xdut.clk_mux)=half fall=1 td=t4
meas tran a.clkdmf4 when v(xdut.clkd_mux)=half fall=1 td=t4
meas tran a.clk7 when v(clk)=half rise=1 td=t7
meas tran a.ref7 when v(ref)=half rise=1 td=t7
meas tran a.clk10 when v(clk)=half rise=1 td=t10
meas tran a.ref10 when v(ref)=half rise=1 td=t10
meas tran a.clkdm10 when v(xdut.clkd_mux)=half rise=1 td=t10
meas tran a.clk13 when v(clk)=half rise=1 td=t13
meas tran a.ref13 when v(ref)=half rise=1 td=t13
meas tran a.clk16 when v(clk)=half rise=1 td=t16
meas tran a.ref16 when v(ref)=half rise=1 td=t16
meas tran a.clkm16 when v(xdut.clk_mux)=half rise=1 td=t16
meas tran a.strobe16 when v(strobe)=half rise=1 td=t16
meas tran a.fbk16 when v(fbk)=half rise=1 td=t16
let t2 = t0 + 2*per
meas tran a.early when v(early)=half fall=1 td=t2
let t22 = t0 + 22*per
let a.current = 1
meas tran a.current avg i(vblock) from=t2 to=t22
let bad = (a.clk4 le 0) + (a.clkm4 le 0) + (a.clkdm4 le 0) + (a.clkmf4 le 0) + (a.clkdmf4 le 0)
let bad = bad + (a.clk7 le 0) + (a.ref7 le 0)
let bad = bad + (a.clk10 le 0) + (a.ref10 le 0) + (a.clkdm10 le 0) + (a.clk13 le 0) + (a.ref13 le 0)
let bad = bad + (a.clk16 le 0) + (a.ref16 le 0) + (a.clkm16 le 0) + (a.strobe16 le 0) + (a.fbk16 le 0)
let bad = bad + (a.early le 0) + (a.current gt 0)

* TD at the mux inputs, and as ref sees it
let td = (a.clkdm4 - a.clkm4)*1e12
let td_fall = (a.clkdmf4 - a.clkmf4)*1e12
let clk_path = (a.ref16 - a.clk16)*1e12
let clkd_path = (a.ref10 - a.clk10)*1e12
let td_ref = clkd_path - clk_path
let mux_difference = ((a.ref10 - a.clkdm10) - (a.ref16 - a.clkm16))*1e12
let ref_fbk = ((a.ref16 - a.clk16) - (a.fbk16 - a.strobe16))*1e12
* first ref edge after each select change against a settled one
let shift_to_clkd = (a.ref7 - a.clk7)*1e12 - clkd_path
let shift_to_clk = (a.ref13 - a.clk13)*1e12 - clk_path
let first_edge_shift = max(abs(shift_to_clkd), abs(shift_to_clk))
* strobe walks 2 ps later each cycle, and early falls after the first sample that finds it low
let early_cycle = floor((a.early - t0)/per)
let bad = bad + (early_cycle lt 3)
let early_threshold = (offset_first + (early_cycle - 1.5)*walk_first)*1e12
let power = -a.current*supply*1e6
* keep the 2 GHz results across the next run
set bad_first = "$&bad"
set td_text = "$&td"
set td_fall_text = "$&td_fall"
set td_ref_text = "$&td_ref"
set mux_difference_text = "$&mux_difference"
set ref_fbk_text = "$&ref_fbk"
set first_edge_shift_text = "$&first_edge_shift"
set shift_to_clkd_text = "$&shift_to_clkd"
set shift_to_clk_text = "$&shift_to_clk"
set early_threshold_text = "$&early_threshold"
set power_text = "$&power"

* 2.4 GHz, clk high 8 ps longer than half a period: select window
alterparam per=416.667p
alterparam high=216.333p
alterparam strobe_offset=40p
alterparam strobe_walk=0
alterparam first_change=4
alterparam second_change=9
reset
tran 0.5p 5.95n
let t0 = t_first
let per = 416.667p
let t2 = t0 + 2*per
let t4 = t0 + 4*per
let t5 = t0 + 5*per
let t8 = t0 + 8*per
let t9 = t0 + 9*per
let t10 = t0 + 10*per
let t13 = t0 + 13*per
let tnext4 = t4 + per/2
let tnext9 = t9 + per/2
let b.clk2 = -1
let b.clkf2 = -1
let b.clkm2 = -1
let b.clkdm2 = -1
let b.kf4 = -1
let b.dl4 = -1
let b.ss4 = -1
let b.sm4 = -1
let b.se4 = -1
let b.bs4 = -1
let b.bm4 = -1
let b.be4 = -1
let b.st4 = -1
let b.cn4 = -1
let b.kf9 = -1
let b.dl9 = -1
let b.ss9 = -1
let b.sm9 = -1
let b.se9 = -1
let b.bs9 = -1
let b.bm9 = -1
let b.be9 = -1
let b.st9 = -1
let b.cn9 = -1
let b.clk5 = -1
let b.ref5 = -1
let b.clk8 = -1
let b.ref8 = -1
let b.clk10 = -1
let b.ref10 = -1
let b.clk13 = -1
let b.ref13 = -1
meas tran b.clk2 when v(clk)=half rise=1 td=t2
meas tran b.clkf2 when v(clk)=half fall=1 td=t2
meas tran b.clkm2 when v(xdut.clk_mux)=half rise=1 td=t2
meas tran b.clkdm2 when v(xdut.clkd_mux)=half rise=1 td=t2
* select rises after the fall of clkd in cycle 4
meas tran b.kf4 when v(clkd)=half fall=1 td=t4
meas tran b.dl4 when v(xdut.clkd_mux)=low fall=1 td=t4
meas tran b.ss4 when v(xdut.select)=low rise=1 td=t4
meas tran b.sm4 when v(xdut.select)=half rise=1 td=t4
meas tran b.se4 when v(xdut.select)=high rise=1 td=t4
meas tran b.bs4 when v(xdut.select_bar)=high fall=1 td=t4
meas tran b.bm4 when v(xdut.select_bar)=half fall=1 td=t4
meas tran b.be4 when v(xdut.select_bar)=low fall=1 td=t4
meas tran b.st4 when v(xdut.mux_clkd_stack)=low fall=1 td=t4
meas tran b.cn4 when v(xdut.clk_mux)=low rise=1 td=tnext4
* select falls after the fall of clkd in cycle 9
meas tran b.kf9 when v(clkd)=half fall=1 td=t9
meas tran b.dl9 when v(xdut.clkd_mux)=low fall=1 td=t9
meas tran b.ss9 when v(xdut.select)=high fall=1 td=t9
meas tran b.sm9 when v(xdut.select)=half fall=1 td=t9
meas tran b.se9 when v(xdut.select)=low fall=1 td=t9
meas tran b.bs9 when v(xdut.select_bar)=low rise=1 td=t9
meas tran b.bm9 when v(xdut.select_bar)=half rise=1 td=t9
meas tran b.be9 when v(xdut.select_bar)=high rise=1 td=t9
meas tran b.st9 when v(xdut.mux_clk_stack)=low fall=1 td=t9
meas tran b.cn9 when v(xdut.clk_mux)=low rise=1 td=tnext9
meas tran b.clk5 when v(clk)=half rise=1 td=t5
meas tran b.ref5 when v(ref)=half rise=1 td=t5
meas tran b.clk8 when v(clk)=half rise=1 td=t8
meas tran b.ref8 when v(ref)=half rise=1 td=t8
meas tran b.clk10 when v(clk)=half rise=1 td=t10
meas tran b.ref10 when v(ref)=half rise=1 td=t10
meas tran b.clk13 when v(clk)=half rise=1 td=t13
meas tran b.ref13 when v(ref)=half rise=1 td=t13
let bad = $bad_first + (b.clk2 le 0) + (b.clkf2 le 0) + (b.clkm2 le 0) + (b.clkdm2 le 0)
let bad = bad + (b.kf4 le 0) + (b.dl4 le 0) + (b.ss4 le 0) + (b.sm4 le 0) + (b.se4 le 0)
let bad = bad + (b.bs4 le 0) + (b.bm4 le 0) + (b.be4 le 0) + (b.st4 le 0) + (b.cn4 le 0)
let bad = bad + (b.kf9 le 0) + (b.dl9 le 0) + (b.ss9 le 0) + (b.sm9 le 0) + (b.se9 le 0)
let bad = bad + (b.bs9 le 0) + (b.bm9 le 0) + (b.be9 le 0) + (b.st9 le 0) + (b.cn9 le 0)
let bad = bad + (b.clk5 le 0) + (b.ref5 le 0) + (b.clk8 le 0) + (b.ref8 le 0)
let bad = bad + (b.clk10 le 0) + (b.ref10 le 0) + (b.clk13 le 0) + (b.ref13 le 0)

* The window is the time both mux inputs are low. Select may start to move once clkd_mux is below
* 10 % and must have reached 90 %, with the enabled gate's stack node below 10 %, before clk_mux
* reaches 10 % again. The slack is the smaller margin at either end.
let tcq4 = max(b.sm4, b.bm4) - b.kf4
let tcq9 = max(b.sm9, b.bm9) - b.kf9
let tcq = max(tcq4, tcq9)*1e12
let start4 = min(b.ss4, b.bs4) - b.dl4
let start9 = min(b.ss9, b.bs9) - b.dl9
let start_margin = min(start4, start9)*1e12
let end4 = b.cn4 - max(max(b.se4, b.be4), b.st4)
let end9 = b.cn9 - max(max(b.se9, b.be9), b.st9)
let end_slack = min(end4, end9)*1e12
let slack = min(start_margin, end_slack)
let td_fast = (b.clkdm2 - b.clkm2)*1e12
let clk_high = (b.clkf2 - b.clk2)*1e12
let fast_shift_to_clkd = ((b.ref5 - b.clk5) - (b.ref8 - b.clk8))*1e12
let fast_shift_to_clk = ((b.ref10 - b.clk10) - (b.ref13 - b.clk13))*1e12

if bad gt 0
  echo "error: $&bad selector bench measurements failed"
else
  echo "td_ps = $td_text"
  echo "td_fall_ps = $td_fall_text"
  echo "td_ref_ps = $td_ref_text"
  echo "mux_path_difference_ps = $mux_difference_text"
  echo "ref_fbk_difference_ps = $ref_fbk_text"
  echo "first_edge_shift_ps = $first_edge_shift_text"
  echo "first_edge_shift_to_clkd_ps = $shift_to_clkd_text"
  echo "first_edge_shift_to_clk_ps = $shift_to_clk_text"
  echo "first_edge_shift_to_clkd_2g4_ps = $&fast_shift_to_clkd"
  echo "first_edge_shift_to_clk_2g4_ps = $&fast_shift_to_clk"
  echo "early_threshold_ps = $early_threshold_text"
  echo "selector_power_uw = $power_text"
  echo "td_2g4_ps = $&td_fast"
  echo "clk_high_2g4_ps = $&clk_high"
  echo "select_clock_to_output_ps = $&tcq"
  echo "select_start_margin_ps = $&start_margin"
  echo "select_end_slack_ps = $&end_slack"
  echo "select_slack_ps = $&slack"
end
.endc
.end

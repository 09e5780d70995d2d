* ratstrobe divider bench
.include ../circuits/divider.sp

.param vclk={vdd}
.param edge=18p
.param period_1g6=625p period_2g0=500p period_2g4=416.667p
.csparam vdd_control={vdd} period_control={period_2g0}

.subckt clock_driver vdd vss out period=500p
Vsource source vss pulse(0 {vclk} 60p {edge} {edge} {period/2-edge} {period})
Nfirst_up middle source vdd vdd pmos_rvt nfin=3 l=20n
Nfirst_down middle source vss vss nmos_rvt nfin=3 l=20n
Nsecond_up out middle vdd vdd pmos_rvt nfin=4 l=20n
Nsecond_down out middle vss vss nmos_rvt nfin=4 l=20n
Cmiddle middle vss {cwire}
Cout out vss {cwire}
.ends clock_driver

* about 2 fF of gate, the logic's clock pin
.subckt clock_pin vdd vss in
Nup out in vdd vdd pmos_rvt nfin=18 l=20n
Ndown out in vss vss nmos_rvt nfin=18 l=20n
Cin in vss {cwire}
Cout out vss {cwire}
.ends clock_pin

* 10 GOhm to ground on every node, since ngspice finds no operating point at -40 C while a stack node sits between two off devices
.option rshunt=1e10

Vdd vdd 0 {vdd}
Vdivider_2g0 vdd_2g0 0 {vdd}

Xclock_1g6 vdd 0 clk_1g6 clock_driver period={period_1g6}
Xdivider_1g6 vdd 0 clk_1g6 clk4_1g6 divider
Xpin_1g6 vdd 0 clk4_1g6 clock_pin

Xclock_2g0 vdd 0 clk_2g0 clock_driver period={period_2g0}
Vclk_sense_2g0 clk_2g0 clk_load_2g0 0
Xdivider_2g0 vdd_2g0 0 clk_load_2g0 clk4_2g0 divider
Xpin_2g0 vdd 0 clk4_2g0 clock_pin

Xclock_2g4 vdd 0 clk_2g4 clock_driver period={period_2g4}
Xdivider_2g4 vdd 0 clk_2g4 clk4_2g4 divider
Xpin_2g4 vdd 0 clk4_2g4 clock_pin

* self-start from other power-up states, at 2.4 GHz
Xclock_start_low vdd 0 clk_start_low clock_driver period={period_2g4}
Xdivider_start_low vdd 0 clk_start_low clk4_start_low divider
Xpin_start_low vdd 0 clk4_start_low clock_pin
.ic v(xdivider_start_low.first_out)=0 v(xdivider_start_low.second_in)=0 v(xdivider_start_low.second_out)=0
+ v(xdivider_start_low.first_evaluate)=0 v(xdivider_start_low.second_evaluate)=0 v(xdivider_start_low.first_sample)=0

Xclock_start_high vdd 0 clk_start_high clock_driver period={period_2g4}
Xdivider_start_high vdd 0 clk_start_high clk4_start_high divider
Xpin_start_high vdd 0 clk4_start_high clock_pin
.ic v(xdivider_start_high.first_out)={vdd} v(xdivider_start_high.second_in)={vdd} v(xdivider_start_high.second_out)={vdd}
+ v(xdivider_start_high.first_sample)={vdd} v(xdivider_start_high.second_sample)=0 v(xdivider_start_high.second_evaluate)=0

Xclock_start_middle vdd 0 clk_start_middle clock_driver period={period_2g4}
Xdivider_start_middle vdd 0 clk_start_middle clk4_start_middle divider
Xpin_start_middle vdd 0 clk4_start_middle clock_pin
.ic v(xdivider_start_middle.first_out)={vdd/2} v(xdivider_start_middle.second_in)={vdd/2} v(xdivider_start_middle.second_out)={vdd/2}
+ v(xdivider_start_middle.first_sample)={vdd/2} v(xdivider_start_middle.second_sample)={vdd/2}
+ v(xdivider_start_middle.first_evaluate)={vdd/2} v(xdivider_start_middle.second_evaluate)={vdd/2}

Xclock_start_mixed vdd 0 clk_start_mixed clock_driver period={period_2g4}
Xdivider_start_mixed vdd 0 clk_start_mixed clk4_start_mixed divider
Xpin_start_mixed vdd 0 clk4_start_mixed clock_pin
.ic v(xdivider_start_mixed.first_out)={vdd/2} v(xdivider_start_mixed.second_out)={vdd} v(xdivider_start_mixed.second_in)={vdd}
+ v(xdivider_start_mixed.first_evaluate)=0 v(xdivider_start_mixed.second_sample)={vdd}

.control
set noaskquit
tran 1p 10n
let half = vdd_control / 2
let failures = 0
if length(time) < 100
  echo "error: transient did not run"
  let failures = failures + 1
else
  if time[length(time) - 1] < 9.99n
    echo "error: transient stopped early"
    let failures = failures + 1
  end
end

* a start state outside the rails means the operating point failed
foreach name 1g6 2g0 2g4 start_low start_high start_middle start_mixed
  foreach node first_stack first_sample first_evaluate first_foot first_out first_tail second_in second_stack second_sample second_evaluate second_foot second_out second_tail
    let start_level = v(xdivider_{$name}.$node)[0]
    if start_level < -0.05 or start_level > vdd_control + 0.05
      echo "error: $name $node starts at $&start_level V"
      let failures = failures + 1
    end
  end
end

* each of two clk4 periods against the mean of eight clk periods, after start-up
foreach name 1g6 2g4 2g0 start_low start_high start_middle start_mixed
  let at.t_clk_a = -1
  let at.t_clk_b = -1
  let at.t_div_a = -1
  let at.t_div_b = -1
  let at.t_div_c = -1
  let at.t_fall = -1
  meas tran at.t_clk_a when v(clk_$name)=$&half rise=1 td=4n
  meas tran at.t_clk_b when v(clk_$name)=$&half rise=9 td=4n
  meas tran at.t_div_a when v(clk4_$name)=$&half rise=1 td=2n
  meas tran at.t_div_b when v(clk4_$name)=$&half rise=2 td=2n
  meas tran at.t_div_c when v(clk4_$name)=$&half rise=3 td=2n
  meas tran at.t_fall when v(clk4_$name)=$&half fall=1 td=$&at.t_div_a
  if at.t_clk_a < 0 or at.t_clk_b < 0 or at.t_div_a < 0 or at.t_div_b < 0 or at.t_div_c < 0 or at.t_fall < 0
    echo "error: divider ratio at $name not measured"
    let failures = failures + 1
  else
    let clk_period = (at.t_clk_b - at.t_clk_a) / 8
    let ratio_first = (at.t_div_b - at.t_div_a) / clk_period
    let ratio_second = (at.t_div_c - at.t_div_b) / clk_period
    let ratio = ratio_first
    if abs(ratio_second - 4) > abs(ratio_first - 4)
      let ratio = ratio_second
    end
    let duty = 100 * (at.t_fall - at.t_div_a) / (at.t_div_b - at.t_div_a)
    echo "divider_ratio_$name = $&ratio"
    echo "divider_duty_$name = $&duty"
    let ratio_$name = ratio
  end
end

* largest clk4 excursion toward the middle, half a clk period clear of its own edges
foreach name 1g6 2g0 2g4
  let at.t_rise = -1
  let at.t_fall = -1
  let at.t_next = -1
  meas tran at.t_rise when v(clk4_$name)=$&half rise=1 td=2n
  meas tran at.t_fall when v(clk4_$name)=$&half fall=1 td=$&at.t_rise
  meas tran at.t_next when v(clk4_$name)=$&half rise=1 td=$&at.t_fall
  if at.t_rise < 0 or at.t_fall < 0 or at.t_next < 0
    echo "error: clk4 levels at $name not measured"
    let failures = failures + 1
  else
    let clk_half = (at.t_next - at.t_rise) / 8
    let high_from = at.t_rise + clk_half
    let high_to = at.t_fall - clk_half
    let low_from = at.t_fall + clk_half
    let low_to = at.t_next - clk_half
    let at.high_min = -1
    let at.low_max = -1
    meas tran at.high_min min v(clk4_$name) from=$&high_from to=$&high_to
    meas tran at.low_max max v(clk4_$name) from=$&low_from to=$&low_to
    if at.high_min < 0 or at.low_max < 0
      echo "error: clk4 levels at $name not measured"
      let failures = failures + 1
    else
      let excursion = 100 * max(vdd_control - at.high_min, at.low_max) / vdd_control
      echo "divider_excursion_pct_$name = $&excursion"
    end
  end
end

* clk to clk4 delay and supply current at 2 GHz
let at.t_rise = -1
let at.t_fall = -1
meas tran at.t_rise when v(clk4_2g0)=$&half rise=1 td=4n
meas tran at.t_fall when v(clk4_2g0)=$&half fall=1 td=4n
if at.t_rise < 0 or at.t_fall < 0
  echo "error: clk4 edges at 2 GHz not measured"
  let failures = failures + 1
else
  let before_rise = at.t_rise - period_control / 2
  let before_fall = at.t_fall - period_control / 2
  let at.c_rise = -1
  let at.c_fall = -1
  meas tran at.c_rise when v(clk_2g0)=$&half rise=1 td=$&before_rise
  meas tran at.c_fall when v(clk_2g0)=$&half rise=1 td=$&before_fall
  let window_stop_current = at.t_rise + 8 * period_control
  let at.i_mean = 1
  meas tran at.i_mean avg i(vdivider_2g0) from=$&at.t_rise to=$&window_stop_current
  let window_start = at.c_rise - 100p
  let window_stop = at.c_rise + 150p
  let at.charge = -1
  meas tran at.charge integ i(vclk_sense_2g0) from=$&window_start to=$&window_stop
  if at.c_rise < 0 or at.c_fall < 0 or at.i_mean > 0 or at.charge < 0
    echo "error: delay or current at 2 GHz not measured"
    let failures = failures + 1
  else
    let delay_rise = (at.t_rise - at.c_rise) * 1e12
    let delay_fall = (at.t_fall - at.c_fall) * 1e12
    if delay_rise < 0 or delay_fall < 0
      echo "error: a clk4 edge at 2 GHz follows no clk rise within half a period"
      let failures = failures + 1
    else
      echo "divider_delay_rise_ps = $&delay_rise"
      echo "divider_delay_fall_ps = $&delay_fall"
    end
    let current = -at.i_mean * 1e6
    let power = -at.i_mean * vdd_control * 1e3
    echo "divider_current_ua = $&current"
    echo "divider_power_mw = $&power"
    let clk_load = at.charge / vdd_control * 1e15
    echo "divider_clk_load_ff = $&clk_load"
  end
end

* the row figure is the worse of 1.6 and 2.4 GHz
if failures = 0
  if abs(ratio_1g6 - 4) > abs(ratio_2g4 - 4)
    let ratio = ratio_1g6
  else
    let ratio = ratio_2g4
  end
  echo "divider_ratio = $&ratio"
end
if failures > 0
  echo "error: $&failures divider figures not measured"
end
.endc
.end

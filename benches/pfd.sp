* pfd bench
.include ../circuits/pfd.sp

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n
Nn y a vss vss nmos_rvt nfin=2 l=20n
.ends

.subckt bench_nand a b y vdd vss
Np1 y a vdd vdd pmos_rvt nfin=2 l=20n
Np2 y b vdd vdd pmos_rvt nfin=2 l=20n
Nn1 y a stack vss nmos_rvt nfin=2 l=20n
Nn2 stack b vss vss nmos_rvt nfin=2 l=20n
C1 stack vss {cwire}
.ends

.param period=500p edge=18p ref_at=100p clkd_delay=80p
.param offset_ps=0 fbk_lag=0 reset_fall=400p reset_rise=10n

Vdd vdd 0 {vdd}
Vpfd pfd_vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* clocks and reset through real gates
Vref ref_source 0 pulse(0 {vdd} {ref_at} {edge} {edge} {period/2-edge} {period})
Vfbk fbk_source 0 pulse(0 {vdd} {ref_at+fbk_lag+offset_ps*1p} {edge} {edge} {period/2-edge} {period})
Vclkd clkd_source 0 pulse(0 {vdd} {ref_at+clkd_delay} {edge} {edge} {period/2-edge} {period})
Vreset reset_source 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall+edge} 0 {reset_rise} 0 {reset_rise+edge} {vdd})
Xref_inv ref_source ref_n vdd 0 bench_inv
Xref_nand ref_n vdd ref vdd 0 bench_nand
Xfbk_inv fbk_source fbk_n vdd 0 bench_inv
Xfbk_nand fbk_n vdd fbk vdd 0 bench_nand
Xclkd_inv1 clkd_source clkd_n vdd 0 bench_inv
Xclkd_inv2 clkd_n clkd vdd 0 bench_inv
Xreset_inv1 reset_source reset_n vdd 0 bench_inv
Xreset_inv2 reset_n reset vdd 0 bench_inv

Xpfd pfd_vdd 0 ref fbk clkd reset up upb dn dnb pfd

* two pump switch gates on each output, drains at mid scale, alike on all four outputs
Nup_load1 mid up 0 0 nmos_rvt nfin=4 l=20n
Nup_load2 mid up 0 0 nmos_rvt nfin=4 l=20n
Nupb_load1 mid upb 0 0 nmos_rvt nfin=4 l=20n
Nupb_load2 mid upb 0 0 nmos_rvt nfin=4 l=20n
Ndn_load1 mid dn 0 0 nmos_rvt nfin=4 l=20n
Ndn_load2 mid dn 0 0 nmos_rvt nfin=4 l=20n
Ndnb_load1 mid dnb 0 0 nmos_rvt nfin=4 l=20n
Ndnb_load2 mid dnb 0 0 nmos_rvt nfin=4 l=20n

* Stack nodes between two off devices have no DC path at ff, since the device models add no gmin.
* 10 Gohm to ground, as in the loop decks, gives the operating point one.
.option rshunt=1e10

.control
let failures = 0
let ps = 1e12

* transfer: mean up width minus dn width over four cycles after the release
compose offsets values (-40) (-10) (-2) (-0.5) 0 0.5 2 10 40
let error_max = 0
let diff_m2 = 0
let diff_p2 = 0
let ref_up_saved = -1
let fbk_dn_saved = -1
let k = 0
foreach label m40 m10 m2 m0p5 0 p0p5 p2 p10 p40
  let o = offsets[k]
  alterparam offset_ps = $&o
  reset
  tran 1p 3n 0 1p
  let half = v(vdd)[0]/2
  let sum_up = 0
  let sum_dn = 0
  let n = 1
  while n le 4
    let up_width = -1
    let dn_width = -1
    meas tran up_width trig v(up) val=$&half rise=$&n td=900p targ v(up) val=$&half fall=$&n td=900p
    meas tran dn_width trig v(dn) val=$&half rise=$&n td=900p targ v(dn) val=$&half fall=$&n td=900p
    if up_width le 0 or dn_width le 0
      echo "error: pulse $&n of up or dn missing at offset $label ps"
      let failures = failures + 1
    end
    let sum_up = sum_up + up_width
    let sum_dn = sum_dn + dn_width
    let n = n + 1
  end
  let diff = (sum_up - sum_dn)/4*ps
  echo "width_diff_ps_$label = $&diff"
  let error = abs(diff - o)
  if error gt error_max
    let error_max = error
  end
  if k eq 2
    let diff_m2 = diff
  end
  if k eq 6
    let diff_p2 = diff
  end

  * zero offset: reset pulse, delays, full swing and complement skew
  if k eq 4
    let reset_width = -1
    let up_zero = -1
    let dn_zero = -1
    let ref_up = -1
    let fbk_dn = -1
    let up_fall_start = -1
    let dn_fall_start = -1
    let up_level = -1
    let dn_level = -1
    let up_set_skew = 1
    let up_clear_skew = 1
    let dn_set_skew = 1
    let dn_clear_skew = 1
    meas tran reset_width trig v(xpfd.clear) val=$&half rise=1 td=900p targ v(xpfd.clear) val=$&half fall=1 td=900p
    meas tran up_zero trig v(up) val=$&half rise=1 td=900p targ v(up) val=$&half fall=1 td=900p
    meas tran dn_zero trig v(dn) val=$&half rise=1 td=900p targ v(dn) val=$&half fall=1 td=900p
    meas tran ref_up trig v(ref) val=$&half rise=1 td=900p targ v(up) val=$&half rise=1 td=900p
    meas tran fbk_dn trig v(fbk) val=$&half rise=1 td=900p targ v(dn) val=$&half rise=1 td=900p
    let start = 0.1*v(vdd)[0]
    meas tran up_fall_start when v(xpfd.up_set_b)=$&start rise=1 td=900p
    meas tran dn_fall_start when v(xpfd.dn_set_b)=$&start rise=1 td=900p
    meas tran up_level find v(up) at=$&up_fall_start
    meas tran dn_level find v(dn) at=$&dn_fall_start
    let supply_charge = 1
    meas tran supply_charge integ i(Vpfd) from=900p to=2900p
    meas tran up_set_skew trig v(upb) val=$&half fall=1 td=900p targ v(up) val=$&half rise=1 td=900p
    meas tran up_clear_skew trig v(upb) val=$&half rise=1 td=900p targ v(up) val=$&half fall=1 td=900p
    meas tran dn_set_skew trig v(dnb) val=$&half fall=1 td=900p targ v(dn) val=$&half rise=1 td=900p
    meas tran dn_clear_skew trig v(dnb) val=$&half rise=1 td=900p targ v(dn) val=$&half fall=1 td=900p
    if reset_width le 0 or up_zero le 0 or dn_zero le 0 or ref_up le 0 or fbk_dn le 0 or up_level le 0 or dn_level le 0
      echo "error: zero-offset timing not measured"
      let failures = failures + 1
    end
    if abs(up_set_skew) ge 1 or abs(up_clear_skew) ge 1 or abs(dn_set_skew) ge 1 or abs(dn_clear_skew) ge 1
      echo "error: complement skew not measured"
      let failures = failures + 1
    end
    if supply_charge ge 0
      echo "error: supply charge not measured"
      let failures = failures + 1
    end
    let x = -supply_charge*v(vdd)[0]/2n*1e6
    echo "power_uw = $&x"
    let x = reset_width*ps
    echo "reset_pulse_ps = $&x"
    let x = up_zero*ps
    echo "up_width_at_zero_ps = $&x"
    let x = dn_zero*ps
    echo "dn_width_at_zero_ps = $&x"
    let x = up_level/v(vdd)[0]
    echo "up_level_at_clear_fraction = $&x"
    let x = dn_level/v(vdd)[0]
    echo "dn_level_at_clear_fraction = $&x"
    let x = ref_up*ps
    echo "ref_to_up_ps = $&x"
    let x = fbk_dn*ps
    echo "fbk_to_dn_ps = $&x"
    let x = (ref_up - fbk_dn)*ps
    echo "up_minus_dn_delay_ps = $&x"
    let x = up_set_skew*ps
    echo "up_set_skew_ps = $&x"
    let x = up_clear_skew*ps
    echo "up_clear_skew_ps = $&x"
    let x = dn_set_skew*ps
    echo "dn_set_skew_ps = $&x"
    let x = dn_clear_skew*ps
    echo "dn_clear_skew_ps = $&x"
  end

  * one input leading alone
  if k eq 0
    let fbk_dn_lead = -1
    meas tran fbk_dn_lead trig v(fbk) val=$&half rise=1 td=900p targ v(dn) val=$&half rise=1 td=900p
    if fbk_dn_lead le 0
      echo "error: fbk-to-dn delay not measured"
      let failures = failures + 1
    end
    let fbk_dn_saved = fbk_dn_lead
  end
  if k eq 8
    let ref_up_lead = -1
    meas tran ref_up_lead trig v(ref) val=$&half rise=1 td=900p targ v(up) val=$&half rise=1 td=900p
    if ref_up_lead le 0
      echo "error: ref-to-up delay not measured"
      let failures = failures + 1
    end
    let ref_up_saved = ref_up_lead
  end
  let k = k + 1
end
let x = (diff_p2 - diff_m2)/4
echo "transfer_gain_at_2ps = $&x"
echo "transfer_error_max_ps = $&error_max"
let x = ref_up_saved*ps
echo "ref_to_up_leading_ps = $&x"
let x = fbk_dn_saved*ps
echo "fbk_to_dn_leading_ps = $&x"
let x = (ref_up_saved - fbk_dn_saved)*ps
echo "up_minus_dn_leading_delay_ps = $&x"

* release: reset falls between clk edges, a fast line puts fbk 350 ps after clk
* The fbk edge at 950 ps comes after reset falls and before the clkd rise, so it must be ignored.
alterparam offset_ps = 0
alterparam fbk_lag = 350p
alterparam reset_fall = 900p
alterparam reset_rise = 2480p
reset
tran 1p 3.3n 0 1p
let half = v(vdd)[0]/2
let clkd_rise = -1
let release_fall = -1
let fbk_first = -1
let dn_first = -1
let up_first = -1
let reset_rise_at = -1
let dn_cleared = -1
let quiet_held = -1
let quiet_dn_held = -1
let quiet_waiting = -1
let quiet_dn_waiting = -1
let quiet_after = -1
let quiet_dn_after = -1
meas tran clkd_rise when v(clkd)=$&half rise=1 td=920p
meas tran release_fall when v(xpfd.clear)=$&half fall=1 td=920p
meas tran fbk_first when v(fbk)=$&half rise=1 td=1250p
meas tran dn_first when v(dn)=$&half rise=1 td=920p
meas tran up_first when v(up)=$&half rise=1 td=920p
meas tran reset_rise_at when v(reset)=$&half rise=1 td=2000p
meas tran dn_cleared when v(dn)=$&half fall=1 td=2470p
let t2 = clkd_rise + 10p
meas tran quiet_held max v(up) from=50p to=910p
meas tran quiet_dn_held max v(dn) from=50p to=910p
meas tran quiet_waiting max v(up) from=910p to=$&t2
meas tran quiet_dn_waiting max v(dn) from=910p to=$&t2
let t3 = dn_cleared + 30p
meas tran quiet_after max v(up) from=$&t3 to=3.3n
meas tran quiet_dn_after max v(dn) from=$&t3 to=3.3n
if clkd_rise le 0 or release_fall le 0 or fbk_first le 0 or dn_first le 0 or up_first le 0 or reset_rise_at le 0 or dn_cleared le 0
  echo "error: release timing not measured"
  let failures = failures + 1
end
compose quiet_peaks values quiet_held quiet_dn_held quiet_waiting quiet_dn_waiting quiet_after quiet_dn_after
if vecmin(quiet_peaks) lt -0.5
  echo "error: release quiet windows not measured"
  let failures = failures + 1
end
let quiet = vecmax(quiet_peaks)
let x = quiet*1000
echo "release_quiet_peak_mv = $&x"
let x = (release_fall - clkd_rise)*ps
echo "clkd_to_release_ps = $&x"
let x = (dn_first - fbk_first)*ps
echo "release_first_dn_delay_ps = $&x"
let x = (up_first - dn_first)*ps
echo "release_dn_before_up_ps = $&x"
let x = (dn_cleared - reset_rise_at)*ps
echo "reset_to_dn_low_ps = $&x"
let ok = (quiet lt 0.1*v(vdd)[0]) and (dn_first gt fbk_first) and (dn_first lt fbk_first + 50p) and (up_first gt dn_first)
echo "release_ok = $&ok"
if ok eq 0
  echo "error: release sequence wrong"
  let failures = failures + 1
end

echo "bench_failures = $&failures"
.endc
.end

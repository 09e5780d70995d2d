* ratstrobe bias bench: start-up, vfast, preset through the pump, load steps
.include ../circuits/bias.sp
.include ../circuits/pump.sp

.subckt drive in out vdd vss
N0 middle in vdd vdd pmos_rvt nfin=2 l=20n
N1 middle in vss vss nmos_rvt nfin=2 l=20n
N2 out middle vdd vdd pmos_rvt nfin=4 l=20n
N3 out middle vss vss nmos_rvt nfin=4 l=20n
C0 middle vss {cwire}
.ends drive

* Three copies of the bias, each loaded by a pump in standby with search high: ramp starts with its
* supply, zero and full start from enable and preset an empty and a full loop capacitor.
Vbench vdd 0 {vdd}

* power-up, 0 to vdd in 100 ns from 10 ns through 10 ohm
Vramp ramp_source 0 pwl(0 0 10n 0 110n {vdd})
Rramp ramp_source vdd_ramp 10
* a tie-high inverter, so enable rises with the supply
Nenable_ramp_up enable_ramp 0 vdd_ramp vdd_ramp pmos_rvt nfin=2 l=20n
Nenable_ramp_down enable_ramp 0 0 0 nmos_rvt nfin=2 l=20n
Xbias_ramp vdd_ramp 0 enable_ramp nbias_ramp pbias_ramp vfast_ramp vhigh_ramp vlow_ramp vhigh_in_ramp
+ vlow_in_ramp bias
Xpump_ramp vdd_ramp 0 0 vdd_ramp 0 vdd_ramp 0 0 0 0 0 vdd_ramp vdd_ramp nbias_ramp vfast_ramp vhigh_ramp
+ vlow_ramp vhigh_in_ramp vlow_in_ramp vctl_ramp above_ramp below_ramp pump
Vprobe_ramp probe_ramp 0 {0.48*vdd}
Nprobe_ramp probe_ramp nbias_ramp 0 0 nmos_rvt nfin=2 l=60n

* enable at 20 ns for zero and full
Venable enable_source 0 pulse(0 {vdd} 20n 20p 20p 10u 20u)
Xenable enable_source enable vdd 0 drive

* zero: preset from 0 V at 600 ns, held to the end, load step at 1300 ns with the preset closed
Vsupply_zero vdd_zero 0 {vdd}
Xbias_zero vdd_zero 0 enable nbias_zero pbias_zero vfast_zero vhigh_zero vlow_zero vhigh_in_zero
+ vlow_in_zero bias
Vpreset_zero preset_zero_source 0 pulse(0 {vdd} 600n 20p 20p 10u 20u)
Xpreset_zero preset_zero_source preset_zero vdd 0 drive
Xpump_zero vdd 0 0 vdd 0 vdd 0 preset_zero 0 0 0 vdd vdd nbias_zero vfast_zero vhigh_zero vlow_zero
+ vhigh_in_zero vlow_in_zero vctl_zero above_zero below_zero pump
Vprobe_zero probe_zero 0 {0.48*vdd}
Nprobe_zero probe_zero nbias_zero 0 0 nmos_rvt nfin=2 l=60n
Vprobe_pbias probe_pbias 0 {0.52*vdd}
Nprobe_pbias probe_pbias pbias_zero vdd vdd pmos_rvt nfin=2 l=60n
Vheld held 0 {0.5*vdd}
Npbias_load held pbias_zero vdd vdd pmos_rvt nfin=18 l=60n

* full: preset from vdd at 600 ns, released at 1100 ns, load step at 1300 ns with the preset open
Vsupply_full vdd_full 0 {vdd}
Xbias_full vdd_full 0 enable nbias_full pbias_full vfast_full vhigh_full vlow_full vhigh_in_full
+ vlow_in_full bias
Vpreset_full preset_full_source 0 pulse(0 {vdd} 600n 20p 20p 500n 20u)
Xpreset_full preset_full_source preset_full vdd 0 drive
Xpump_full vdd 0 0 vdd 0 vdd 0 preset_full 0 0 0 vdd vdd nbias_full vfast_full vhigh_full vlow_full
+ vhigh_in_full vlow_in_full vctl_full above_full below_full pump

* load steps of 0.5 uA into vfast, from no current before the step
Vstep step_source 0 pulse({0.6571*vdd} {0.6571*vdd+0.35} 1300n 20p 20p 10u 20u)
Rstep_zero step_source vfast_zero 700k
Rstep_full step_source vfast_full 700k

* a flat start, since the operating point of three pumps fails at -40 C, with the inverters settled so
* that enable and the presets do not pulse at the start
.ic v(vctl_zero)=0 v(vctl_full)={vdd} v(vctl_ramp)=0
.ic v(xenable.middle)={vdd} v(enable)=0 v(xpreset_zero.middle)={vdd} v(preset_zero)=0
.ic v(xpreset_full.middle)={vdd} v(preset_full)=0 v(xpump_zero.presetb)={vdd} v(xpump_full.presetb)={vdd}

* gear, since trap stops with 'Timestep too small' during the preset at ff and 125 C
.option method=gear

.control
tran 10p 1800n 0 0.1n uic

* a failed measure keeps its old value, so every figure starts at -1 and is checked below

* disabled state, before enable
let nbias_off = -1
let pbias_off = -1
let idd_off = -1
meas tran nbias_off find v(nbias_zero) at=15n
meas tran pbias_off find v(pbias_zero) at=15n
meas tran idd_off avg i(vsupply_zero) from=10n to=19n
let idd_off = -idd_off

* running state before the presets
let iref = -1
let ipbias = -1
let idd = -1
let nbias = -1
let pbias = -1
let vfast = -1
let tap = -1
let vhigh = -1
let vlow = -1
let vhigh_in = -1
let vlow_in = -1
let supply = -1
meas tran iref avg i(vprobe_zero) from=560n to=590n
meas tran ipbias avg i(vprobe_pbias) from=560n to=590n
meas tran idd avg i(vsupply_zero) from=560n to=590n
meas tran nbias avg v(nbias_zero) from=560n to=590n
meas tran pbias avg v(pbias_zero) from=560n to=590n
meas tran vfast avg v(vfast_zero) from=560n to=590n
meas tran tap avg v(xbias_zero.fast_tap) from=560n to=590n
meas tran vhigh avg v(vhigh_zero) from=560n to=590n
meas tran vlow avg v(vlow_zero) from=560n to=590n
meas tran vhigh_in avg v(vhigh_in_zero) from=560n to=590n
meas tran vlow_in avg v(vlow_in_zero) from=560n to=590n
meas tran supply avg v(vdd) from=560n to=590n
let iref = -iref
let idd = -idd
let power = idd * supply
let buffer_offset = vfast - tap

* start-up from enable, enable at half supply to 90 % of the current and to vfast within 1 %
let enable_edge = -1
let current_up = -1
let vfast_in = -1
let enable_half = v(enable) - 0.5 * v(vdd)
meas tran enable_edge when enable_half=0 rise=1 from=10n
let current_zero = -i(vprobe_zero) / iref
meas tran current_up when current_zero=0.9 rise=1
let vfast_error = abs(v(vfast_zero) / vfast - 1)
meas tran vfast_in when vfast_error=0.01 fall=last from=20n to=590n
let startup_time = current_up - enable_edge
let vfast_time = vfast_in - enable_edge
let enable_peak = -1
meas tran enable_peak max v(vfast_zero) from=20n to=590n
let vfast_overshoot = (enable_peak - vfast) / vfast

* start-up from power-up, from the ramp's start at 10 ns
let ramp_iref = -1
let ramp_vfast = -1
let ramp_up = -1
let ramp_vfast_in = -1
meas tran ramp_iref avg i(vprobe_ramp) from=560n to=590n
meas tran ramp_vfast avg v(vfast_ramp) from=560n to=590n
let ramp_iref = -ramp_iref
let current_ramp = -i(vprobe_ramp) / ramp_iref
meas tran ramp_up when current_ramp=0.9 rise=1
let ramp_error = abs(v(vfast_ramp) / ramp_vfast - 1)
meas tran ramp_vfast_in when ramp_error=0.01 fall=last from=10n to=590n
let powerup_time = ramp_up - 10n
let powerup_vfast_time = ramp_vfast_in - 10n
let ramp_peak = -1
meas tran ramp_peak max v(vfast_ramp) from=10n to=590n
let powerup_vfast_overshoot = (ramp_peak - ramp_vfast) / ramp_vfast

* preset from 0 V, landing after the sequencer's shortest hold of 427 ns
let zero_edge = -1
let zero_start = -1
let zero_land = -1
let zero_final = -1
let zero_settled = -1
let zero_peak = -1
let zero_above = -1
let zero_below = -1
let zero_half = v(preset_zero) - 0.5 * v(vdd)
meas tran zero_edge when zero_half=0 rise=1 from=500n
meas tran zero_start find v(vctl_zero) at=595n
meas tran zero_land find v(vctl_zero) at=1027n
meas tran zero_final find v(vctl_zero) at=1290n
meas tran zero_peak max v(vctl_zero) from=600n to=1290n
meas tran zero_above find v(above_zero) at=1027n
meas tran zero_below find v(below_zero) at=1027n
let zero_error = abs(v(vctl_zero) / zero_final - 1)
meas tran zero_settled when zero_error=0.01 fall=last from=600n to=1290n
let preset_zero_time = zero_settled - zero_edge
let preset_zero_overshoot = (zero_peak - zero_final) / zero_final

* preset from vdd
let full_edge = -1
let full_start = -1
let full_land = -1
let full_final = -1
let full_settled = -1
let full_dip = -1
let full_above = -1
let full_below = -1
let full_half = v(preset_full) - 0.5 * v(vdd)
meas tran full_edge when full_half=0 rise=1 from=500n
meas tran full_start find v(vctl_full) at=595n
meas tran full_land find v(vctl_full) at=1027n
meas tran full_final find v(vctl_full) at=1090n
meas tran full_dip min v(vctl_full) from=600n to=1090n
meas tran full_above find v(above_full) at=1027n
meas tran full_below find v(below_full) at=1027n
let full_error = abs(v(vctl_full) / full_final - 1)
meas tran full_settled when full_error=0.01 fall=last from=600n to=1090n
let preset_full_time = full_settled - full_edge
let preset_full_overshoot = (full_final - full_dip) / full_final

* acceptance window with the comparators, which read vhigh_in and vlow_in with search high
let margin_high = vhigh_in - max(zero_land, full_land)
let margin_low = min(zero_land, full_land) - vlow_in
let comparators_fired = (zero_above gt 0.5 * supply) + (zero_below gt 0.5 * supply) + (full_above gt 0.5 * supply) + (full_below gt 0.5 * supply)

* load steps, overshoot past the final deviation as a share of it
let closed_before = -1
let closed_final = -1
let closed_peak = -1
let open_before = -1
let open_final = -1
let open_peak = -1
meas tran closed_before find v(vfast_zero) at=1295n
meas tran closed_final find v(vfast_zero) at=1790n
meas tran closed_peak max v(vfast_zero) from=1300n to=1790n
meas tran open_before find v(vfast_full) at=1295n
meas tran open_final find v(vfast_full) at=1790n
meas tran open_peak max v(vfast_full) from=1300n to=1790n
let closed_step = closed_final - closed_before
let open_step = open_final - open_before
let step_closed_overshoot = (closed_peak - closed_final) / closed_step
let step_open_overshoot = (open_peak - open_final) / open_step

let measured = nbias_off gt -0.5 and pbias_off gt -0.5 and idd_off gt -0.5 and iref gt 0 and ipbias gt 0 and idd gt 0 and vfast gt 0 and tap gt 0 and vhigh gt 0 and vlow gt 0 and vhigh_in gt 0 and vlow_in gt 0 and supply gt 0
let measured = measured and enable_edge gt 0 and current_up gt enable_edge and vfast_in gt enable_edge and ramp_iref gt 0 and ramp_vfast gt 0 and ramp_up gt 10n and ramp_vfast_in gt 10n and enable_peak gt 0 and ramp_peak gt 0
let measured = measured and zero_edge gt 0 and zero_start gt -0.5 and zero_land gt 0 and zero_final gt 0 and zero_settled gt zero_edge and zero_peak gt 0 and zero_above gt -0.5 and zero_below gt -0.5
let measured = measured and full_edge gt 0 and full_start gt 0 and full_land gt 0 and full_final gt 0 and full_settled gt full_edge and full_dip gt 0 and full_above gt -0.5 and full_below gt -0.5
let measured = measured and closed_before gt 0 and closed_final gt 0 and closed_peak gt 0 and open_before gt 0 and open_final gt 0 and open_peak gt 0 and closed_step gt 0 and open_step gt 0
if measured
  print iref
  print ipbias
  print nbias
  print pbias
  print vfast
  print buffer_offset
  print vhigh
  print vlow
  print vhigh_in
  print vlow_in
  print idd
  print power
  print nbias_off
  print pbias_off
  print idd_off
  print startup_time
  print vfast_time
  print vfast_overshoot
  print powerup_time
  print powerup_vfast_time
  print ramp_vfast
  print powerup_vfast_overshoot
  print zero_start
  print zero_land
  print preset_zero_time
  print preset_zero_overshoot
  print full_start
  print full_land
  print preset_full_time
  print preset_full_overshoot
  print margin_high
  print margin_low
  print comparators_fired
  print step_closed_overshoot
  print step_open_overshoot
  print closed_step
  print open_step
else
  echo "error: a bias figure was not measured"
end
.endc
.end

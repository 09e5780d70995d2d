* ratstrobe bias bench: reference current, thresholds, start-up and preset
.include ../circuits/bias.sp

Vsupply vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vheld held 0 {vdd/2}

* enable at 20 ns through kit inverters
Venable enable_source 0 pulse(0 {vdd} 20n 20p 20p 1u 2u)
Nenable_mid_up enable_mid enable_source vdd_bench vdd_bench pmos_rvt nfin=2 l=20n
Nenable_mid_down enable_mid enable_source 0 0 nmos_rvt nfin=2 l=20n
Nenable_up enable enable_mid vdd_bench vdd_bench pmos_rvt nfin=2 l=20n
Nenable_down enable enable_mid 0 0 nmos_rvt nfin=2 l=20n

Xbias vdd 0 enable bias_n bias_p tap_fast tap_high tap_low tap_high_in tap_low_in bias

* mirror copies with their drains held at the diode voltages, 20 fins on each gate
Enbias_hold nbias_drain 0 bias_n 0 1
Nnbias_copy nbias_drain bias_n 0 0 nmos_rvt nfin=2 l=60n
Nnbias_load held bias_n 0 0 nmos_rvt nfin=18 l=60n
Epbias_hold pbias_drain 0 bias_p 0 1
Npbias_copy pbias_drain bias_p vdd_bench vdd_bench pmos_rvt nfin=2 l=60n
Npbias_load held bias_p vdd_bench vdd_bench pmos_rvt nfin=18 l=60n

* comparator inputs
Nvhigh_load held tap_high 0 0 nmos_rvt nfin=2 l=20n
Nvhigh_in_load held tap_high_in 0 0 nmos_rvt nfin=2 l=20n
Nvlow_in_load held tap_low_in 0 0 nmos_rvt nfin=2 l=20n
Nvlow_load held tap_low 0 0 nmos_rvt nfin=2 l=20n

* preset of an empty 5 pF loop capacitor at 300 ns
Vpreset preset_source 0 pulse(0 {vdd} 300n 20p 20p 1u 2u)
Npreset_n_up preset_n preset_source vdd_bench vdd_bench pmos_rvt nfin=4 l=20n
Npreset_n_down preset_n preset_source 0 0 nmos_rvt nfin=4 l=20n
Npreset_up preset preset_n vdd_bench vdd_bench pmos_rvt nfin=4 l=20n
Npreset_down preset preset_n 0 0 nmos_rvt nfin=4 l=20n
Npreset_pass_n vctl preset tap_fast 0 nmos_rvt nfin=48 l=20n
Npreset_pass_p vctl preset_n tap_fast vdd_bench pmos_rvt nfin=48 l=20n
Cvctl vctl 0 {5p*cscale}
.ic v(vctl)=0

.control
tran 10p 320n 0 0.2n

* disabled state
let nbias_off = -1
let pbias_off = -1
let idd_off = -1
meas tran nbias_off find v(bias_n) at=15n
meas tran pbias_off find v(bias_p) at=15n
meas tran idd_off avg i(vsupply) from=10n to=19n
let idd_off = -idd_off

* running state before the preset
let iref_copy = -i(enbias_hold)
let ipbias_copy = i(epbias_hold)
let iref = -1
let ipbias = -1
let idd = -1
let supply = -1
let nbias = -1
let pbias = -1
let vfast = -1
let vhigh = -1
let vlow = -1
let vhigh_in = -1
let vlow_in = -1
meas tran iref avg iref_copy from=270n to=290n
meas tran ipbias avg ipbias_copy from=270n to=290n
meas tran idd avg i(vsupply) from=270n to=290n
meas tran nbias avg v(bias_n) from=270n to=290n
meas tran pbias avg v(bias_p) from=270n to=290n
meas tran vfast avg v(tap_fast) from=270n to=290n
meas tran vhigh avg v(tap_high) from=270n to=290n
meas tran vlow avg v(tap_low) from=270n to=290n
meas tran vhigh_in avg v(tap_high_in) from=270n to=290n
meas tran vlow_in avg v(tap_low_in) from=270n to=290n
meas tran supply avg v(vdd) from=270n to=290n
let idd = -idd
let power = idd * supply

* start-up, enable at half supply to iref settled within 2 %
let enable_edge = -1
let iref_settled = -1
let startup_time = -1
let enable_half = v(enable) - 0.5 * v(vdd)
meas tran enable_edge when enable_half=0 rise=1
let iref_error = abs(iref_copy / iref - 1)
meas tran iref_settled when iref_error=0.02 cross=last
let startup_time = iref_settled - enable_edge

* preset, loop capacitor against vfast before it, thresholds moved by it
let preset_edge = -1
let vctl_final = -1
let vctl_settled = -1
let preset_time = -1
let vhigh_after = -1
let vlow_after = -1
let vhigh_in_after = -1
let vlow_in_after = -1
let preset_half = v(preset) - 0.5 * v(vdd)
meas tran preset_edge when preset_half=0 rise=1
meas tran vctl_final find v(vctl) at=318n
meas tran vhigh_after find v(tap_high) at=318n
meas tran vlow_after find v(tap_low) at=318n
meas tran vhigh_in_after find v(tap_high_in) at=318n
meas tran vlow_in_after find v(tap_low_in) at=318n
let preset_error = vctl_final - vfast
let vctl_error = abs(v(vctl) / vctl_final - 1)
meas tran vctl_settled when vctl_error=0.01 cross=last
let preset_time = vctl_settled - preset_edge
let threshold_shift = max(max(abs(vhigh_after - vhigh), abs(vlow_after - vlow)), max(abs(vhigh_in_after - vhigh_in), abs(vlow_in_after - vlow_in)))

let measured = nbias_off gt -0.5 and pbias_off gt -0.5 and idd_off gt -0.5 and iref gt 0 and ipbias gt 0 and idd gt 0 and supply gt 0 and nbias gt 0 and pbias gt 0 and vfast gt 0 and vhigh gt 0 and vlow gt 0 and vhigh_in gt 0 and vlow_in gt 0 and enable_edge gt 0 and iref_settled gt enable_edge and preset_edge gt 0 and vctl_final gt 0 and vctl_settled gt preset_edge and vhigh_after gt 0 and vlow_after gt 0 and vhigh_in_after gt 0 and vlow_in_after gt 0
if measured
  print iref
  print ipbias
  print nbias
  print pbias
  print vfast
  print vhigh
  print vlow
  print vhigh_in
  print vlow_in
  print idd
  print power
  print startup_time
  print nbias_off
  print pbias_off
  print idd_off
  print preset_error
  print preset_time
  print threshold_shift
else
  echo "error: a bias figure was not measured"
end
.endc
.end

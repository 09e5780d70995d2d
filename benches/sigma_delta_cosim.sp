* sigma_delta through d_cosim, mean of sel at codes 16 and 40

.param code_first=16 code_second=40
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}

.subckt bench_inverter in out vdd vss
* 3 fins: the kit's INVx1
Nn out in vss vss nmos_rvt nfin=3 l=20n
Np out in vdd vdd pmos_rvt nfin=3 l=20n
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk4 from a 500 MHz source through a kit inverter, loaded by the logic's clock pin
Vclock clock_source vss PULSE(0 {vdd} 1n 20p 20p 980p 2n)
Xclock clock_source clk4 vdd vss bench_inverter
Cclock clk4 vss {2f*cscale}

Vreset reset_n vss PWL(0 0 5n 0 5.02n {vdd})

* code bits, stepped halfway between clk4 edges
Vcode5 code5 vss PWL(0 {vdd*bit(code_first, 5)} 300.5n {vdd*bit(code_first, 5)} 300.52n {vdd*bit(code_second, 5)})
Vcode4 code4 vss PWL(0 {vdd*bit(code_first, 4)} 300.5n {vdd*bit(code_first, 4)} 300.52n {vdd*bit(code_second, 4)})
Vcode3 code3 vss PWL(0 {vdd*bit(code_first, 3)} 300.5n {vdd*bit(code_first, 3)} 300.52n {vdd*bit(code_second, 3)})
Vcode2 code2 vss PWL(0 {vdd*bit(code_first, 2)} 300.5n {vdd*bit(code_first, 2)} 300.52n {vdd*bit(code_second, 2)})
Vcode1 code1 vss PWL(0 {vdd*bit(code_first, 1)} 300.5n {vdd*bit(code_first, 1)} 300.52n {vdd*bit(code_second, 1)})
Vcode0 code0 vss PWL(0 {vdd*bit(code_first, 0)} 300.5n {vdd*bit(code_first, 0)} 300.52n {vdd*bit(code_second, 0)})

* modulator
* The d_cosim delay is about the kit's DFFHQNx1 clock-to-output at tt, 60 ps. The odd fractions of a
* picosecond on it and on the bridge delay keep every event off the time grid and off the sources'
* breakpoints, because ngspice stalled (timestep too small) when an event landed on either.
Ain [clk4 reset_n code5 code4 code3 code2 code1 code0]
+ [clk4_d reset_n_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_in
Asigma_delta [clk4_d reset_n_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sel_d overflow_d] sigma_delta_logic
Aout [sel_d overflow_d] [sel_bridge overflow] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10.13p fall_delay=10.13p
.model sigma_delta_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sigma_delta_cosim.vvp"] delay=60.31p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

* sel through two kit inverters into one more as the select flop's load
Xsel1 sel_bridge sel_bar vdd vss bench_inverter
Xsel2 sel_bar sel vdd vss bench_inverter
Xload sel sel_load vdd vss bench_inverter

.control
* 1 ps steps, since the kit's inverters stalled at 2.5 ps on sel's edges at ff
tran 1p 584n 0 1p
let finish = time[length(time) - 1]
if finish < 580n
  echo "sigma_delta_cosim: transient stopped at $&finish s"
else
  meas tran supply_level avg v(vdd) from=24n to=580n
  let half = supply_level / 2
  meas tran level_first avg v(sel) from=24n to=280n
  meas tran level_second avg v(sel) from=324n to=580n
  meas tran overflow_level max v(overflow) from=24n to=580n
  meas tran clock_rise when v(clk4)=$&half rise=1 from=24n
  meas tran sel_rise when v(sel)=$&half rise=1 td=$&clock_rise
  let sel_mean_first = level_first / supply_level
  let sel_mean_second = level_second / supply_level
  let sel_delay = sel_rise - clock_rise - 2n * floor((sel_rise - clock_rise) / 2n)
  echo "sel_mean_code16 = $&sel_mean_first"
  echo "sel_mean_code40 = $&sel_mean_second"
  echo "sel_delay = $&sel_delay"
  echo "overflow_peak = $&overflow_level"
end
.endc

.end

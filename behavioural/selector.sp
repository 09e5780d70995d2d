* selector stand-in: RC delays for the TD line, an XSPICE select flop on the fall of clkd, an analog mux
.subckt selector_behavioural vdd vss clk sel strobe ref fbk clkd early params: td=80p
Bsharp sharp vss V={v(vdd,vss) * (1 + tanh(40 * (v(clk,vss) - v(vdd,vss) / 2))) / 2}
Rfull sharp full 1k
Cfull full vss {td / 1k / 0.693}
Bclkd clkd vss V={v(vdd,vss) * (1 + tanh(40 * (v(full,vss) - v(vdd,vss) / 2))) / 2}
Rhalf sharp half 1k
Chalf half vss {td / 2 / 1k / 0.693}
Ain [clkd sel strobe half] [d_clkd d_sel d_strobe d_half] selector_in
.model selector_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Ainvert d_clkd d_clkd_bar selector_inverter
.model selector_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aselect d_sel d_clkd_bar d_zero d_zero d_selq d_selq_bar selector_flop
Aearly d_strobe d_half d_zero d_zero d_early d_early_bar selector_flop
Azero d_zero selector_zero
.model selector_zero d_pulldown
.model selector_flop d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [d_selq d_early] [selq early] selector_out
.model selector_out dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
Bref ref vss V={v(clk,vss) + (v(clkd,vss) - v(clk,vss)) * v(selq,vss) / v(vdd,vss)}
Bfbk fbk vss V={v(strobe,vss)}
Bclk_mux clk_mux vss V={v(clk,vss)}
Bclkd_mux clkd_mux vss V={v(clkd,vss)}
.ends selector_behavioural

* divider stand-in: a two-flop Johnson counter in XSPICE with a fitted clock-to-output delay
.subckt divider_behavioural vdd vss clk clk4 params: delay=30p
Ain [clk] [d_clk] divider_in
.model divider_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
Afirst d_second_bar d_clk d_zero d_zero d_first d_first_bar divider_flop
Asecond d_first d_clk d_zero d_zero d_second d_second_bar divider_flop
Azero d_zero divider_zero
.model divider_zero d_pulldown
.model divider_flop d_dff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [d_first] [clk4] divider_out
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends divider_behavioural

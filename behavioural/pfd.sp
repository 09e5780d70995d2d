* phase detector stand-in: two XSPICE flops with a delayed reset and a release on the rise of clkd
.subckt pfd_behavioural vdd vss ref fbk clkd reset up upb dn dnb
Ain [ref fbk clkd reset] [d_ref d_fbk d_clkd d_reset] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Arelease d_reset d_clkd d_zero d_zero d_held d_held_bar pfd_flop
Aup d_one d_ref d_zero d_clear d_up d_up_bar pfd_flop
Adn d_one d_fbk d_zero d_clear d_dn d_dn_bar pfd_flop
Aboth [d_up d_dn] d_both pfd_and
.model pfd_and d_and(rise_delay=25e-12 fall_delay=1e-12)
Aclear [d_both d_held] d_clear pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Aone d_one pfd_one
.model pfd_one d_pullup
Azero d_zero pfd_zero
.model pfd_zero d_pulldown
.model pfd_flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [d_up d_up_bar d_dn d_dn_bar] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_behavioural

# Logic: calibrate lost when written with enable

A single CTRL write of enable, band_override and calibrate left the sequencer in Ready with the pump open, and BAND
read back 0 instead of the written band and trim. The write reaches clk4 as one update, so enable and the
calibrate pulse arrive in the same cycle, and the sequencer left Off for Ready on enable and dropped the pulse. The
apb case of the logic bench showed it. Off now takes calibrate as Ready does, going straight to the band search or,
under band_override, to the cold start.

# Bias: vfast too close to vhigh_in

The preset divider set vfast at 0.6714 of vdd, 0.470 V at tt, which is 10 mV under vhigh_in. The comparators that read vhigh_in have about 5 mV of offset sigma, so a preset that lands at vfast could fire the acceptance comparator in a 2-sigma part, before the buffer's own offset is counted.

The divider now gives 0.657 of vdd, 0.460 V at tt, 20 mV under vhigh_in and still at the fast end of the band.

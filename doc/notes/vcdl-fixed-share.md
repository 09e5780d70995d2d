# vcdl: fixed share from the bias

The fixed share of each stage's current came from a PMOS with its gate at vss, so it rose with vdd, and at
ss the strobe moved by 0.45 ps/mV (rise) and 0.78 ps/mV (fall) at 1.6 GHz. It now comes from the bias's
nbias current, which is 1.08, 1.22 and 1.07 uA at tt, ss and ff on a copy of the nbias diode.

The first version copied the bias current three times into an rvt diode shaped like the fixed devices. The
PMOS it replaced gave 3.0, 1.7 and 5.6 uA a stage at tt, ss and ff and so followed the vctl device's
strength, while the bias current stays flat. On the line bench band 0 then tuned only 1.8:1 at ss (292 to
536 ps at 1.6 GHz) and 4.2:1 at ff (183 to 768 ps), where band 1 at vlow lost edges at 1.6 GHz.

The fixed devices are now slvt and take their gate from an rvt diode carrying the bias current. On a
two-device deck an slvt device at that gate carries 0.72, 1 and 1.40 times its tt current at ss, tt and ff,
close to the vctl device at vhigh (0.60, 1 and 1.76), so the band ratio holds across corners. A 3-fin diode
left band 0 at 213 to 405 ps at tt, and a 6-fin diode at 223 to 513 ps at tt and 170 to 421 ps at ff,
too fast for the slowest band to reach 800 ps at ff. The diode has 9 fins.

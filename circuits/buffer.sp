* ratstrobe strobe buffer with duty-cycle corrector

.subckt buffer vdd vss in nbias out
* The loop places only the rising edge, so the corrector moves only the falling one. Both edges of first
* are ramps, the fall on a fixed share of the bias current and the rise on a pmos set by vcorrect, so the
* falling edge of the strobe can move either way around its rising edge's delay. A slow amplifier sets
* vcorrect until the strobe and its complement have equal averages.
* 2 fins: switch drop stays small next to the starve devices
Nfirstn first in fixed vss nmos_slvt nfin=2 l=20n
Nfirstp first in starve vdd pmos_slvt nfin=2 l=20n
* 12 fins, 60 nm: six times the bias current, a ramp on first that the rise can match either way
Nfixed fixed nbias vss vss nmos_rvt nfin=12 l=60n
* 4 fins lvt: matches the fixed fall near 0.3 V below vdd, and can be 3 times faster or many times
* slower within the amplifier's output range
Nstarve starve vcorrect vdd vdd pmos_lvt nfin=4 l=40n
* 2 fins a side: restores the ramp
Nsecondn second first vss vss nmos_slvt nfin=2 l=20n
Nsecondp second first vdd vdd pmos_slvt nfin=2 l=20n
* 8 fins a side: fanout of about 3.5 into the output stage
Nthirdn third second vss vss nmos_slvt nfin=8 l=20n
Nthirdp third second vdd vdd pmos_slvt nfin=8 l=20n
* 28 fins a side: 10.3 fF with 20 to 80 % edges near the clock's, so the dummy path's input stage sees
* the same slew as the clock's and adds no offset
Nn2 out third vss vss nmos_slvt nfin=28 l=20n
Np2 out third vdd vdd pmos_slvt nfin=28 l=20n

* duty sense
* 4 fins a side: complement of the strobe, its high level within 1 mV under the filter's current
Ninvertn complement out vss vss nmos_slvt nfin=4 l=20n
Ninvertp complement out vdd vdd pmos_slvt nfin=4 l=20n
* 200 kohm and 12 fF: 2.4 ns, well inside the corrector's loop, about 45 mV of ripple at 1.6 GHz
Rhigh out high {200k*rscale}
Chigh high vss {12f*cscale}
Rlow complement low {200k*rscale}
Clow low vss {12f*cscale}

* amplifier
* 8 fins, 60 nm: 4 uA from the bias, vcorrect slews 20 mV/ns after power-up
Ntail tail nbias vss vss nmos_rvt nfin=8 l=60n
* 16 fins a side: 3.75 mV offset sigma each, 0.4 points of duty for the pair
Npairlow mirror low tail vss nmos_slvt nfin=16 l=40n
Npairhigh vcorrect high tail vss nmos_slvt nfin=16 l=40n
* 4 fins lvt, 200 nm: about 0.3 V of gate drive at 2 uA, which keeps the pair saturated at ss
Nloaddiode mirror mirror vdd vdd pmos_lvt nfin=4 l=200n
Nloadcopy vcorrect mirror vdd vdd pmos_lvt nfin=4 l=200n
* 0.2 pF to vdd: integrates the error, and vcorrect follows a supply step so the starve current holds
Ccorrect vcorrect vdd {0.2p*cscale}

C1 first vss {cwire}
C2 fixed vss {cwire}
C3 starve vss {cwire}
C4 second vss {cwire}
C5 third vss {cwire}
C6 complement vss {cwire}
C7 high vss {cwire}
C8 low vss {cwire}
C9 tail vss {cwire}
C10 mirror vss {cwire}
C11 vcorrect vss {cwire}
.ends

* vcdl and buffer: clk to strobe delay by band, tracking threshold and clock, duty, span and overlap
.include ../circuits/bias.sp
.include ../circuits/vcdl.sp
.include ../circuits/buffer.sp

.param frac=0 supply={vdd}
Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {supply}
* the loop decks' bench clock: 20 ps edges behind 50 ohm and two 6-fin inverters
Vunit unit 0 pulse(0 1 0.2n 20p 20p 230p 500p)
Eclock source 0 unit 0 {vdd}
Rclock source pad 50
Nclock1n clock1 pad 0 0 nmos_rvt nfin=6 l=20n
Nclock1p clock1 pad vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nclock2n clk clock1 0 0 nmos_rvt nfin=6 l=20n
Nclock2p clk clock1 vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
* selector input on the clock net
Cselector clk 0 {1f*cscale}

* the bias gives nbias and the tracking thresholds, and vctl sits at a fraction of the way between them
Xbias vdd_bench 0 vdd_bench nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Bvctl vctl 0 V=v(vlow)+{frac}*(v(vhigh)-v(vlow))
Vband1 bandunit1 0 0
Vband0 bandunit0 0 0
Eband1 band1 0 bandunit1 0 {vdd}
Eband0 band0 0 bandunit0 0 {vdd}

Xline vdd 0 clk vctl nbias band1 band0 line_out vcdl
Xbuffer vdd 0 line_out strobe buffer

* strobe load and the dummy AND-OR input of the selector
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd_bench vdd_bench pmos_slvt nfin=2 l=20n
C1 dummy 0 {cwire}
.option rshunt=1e9

.control
* Comparisons use lt and gt, since < and > redirect in control lines.
* Every band runs at both tracking thresholds and at 1.6, 2.0 and 2.4 GHz. A rising clk edge is followed
* through every node of the line and the buffer, each of which must swing to within a tenth of its rail
* inside half a period of its driver's crossing, so that every ramp has ended before its input turns, and
* the next rising edge must come out with the same delay. A run that stops early is repeated at 1 ps.
* delay_bB_lL_cC is band B, level L (0 at vlow, 1 at vhigh) and clock C (0, 1, 2 for 1.6, 2.0, 2.4 GHz).
let vdd0 = @vbench[dc]
let half = vdd0 / 2
let table = vector(24) * 0
let duties = vector(24) * 0
let clocks = vector(3)
let clocks[0] = 1.6e9
let clocks[1] = 2.0e9
let clocks[2] = 2.4e9
let lost = 0
let dutymin = 100
let dutymax = 0
let band = 0
while band lt 4
  let b1 = floor(band / 2)
  let b0 = band - 2 * b1
  let level = 0
  while level lt 2
    * reset restores every altered value, so the band is set after it
    alterparam frac = $&level
    reset
    alter vband1 dc = $&b1
    alter vband0 dc = $&b0
    let clock = 0
    while clock lt 3
      let per = 1 / clocks[clock]
      let width = per / 2 - 20p
      alter @vunit[pulse] = [ 0 1 0.2n 20p 20p $&width $&per ]
      let tstop = 0.2n + 7 * per + 1.5n
      tran 2p $&tstop 0 2p
      if time[length(time) - 1] lt tstop - 1p
        echo "note: the run stopped early at 2 ps, rerun at 1 ps"
        tran 1p $&tstop 0 1p
      end
      let edge = 0
      let ok = 1
      while edge lt 2
        let tfrom = 0.2n + (6 + edge) * per - per / 4
        let tclk = -1
        meas tran tclk when v(clk)=$&half rise=1 td=$&tfrom
        let tnow = tclk
        let up = 1
        let stage = 0
        foreach node xline.y1 xline.y2 xline.y3 xline.y4 xline.y5 xline.y6 xline.y7 xline.y8 xline.y9 xline.y10 xline.y11 xline.y12 xline.y13 xline.y14 xline.y15 line_out xbuffer.mid xbuffer.mid2 xbuffer.mid3 strobe
          if ok eq 1
            let up = 1 - up
            let tend = tnow + per / 2
            let vstart = -1
            let vmax = -1
            let vmin = 2
            let tbefore = tnow - 20p
            meas tran vstart find v($node) at=$&tbefore
            meas tran vmax max v($node) from=$&tnow to=$&tend
            meas tran vmin min v($node) from=$&tnow to=$&tend
            if up eq 1
              let ok = (vstart lt half) and (vmax gt 0.9 * vdd0)
            else
              let ok = (vstart gt half) and (vmin lt 0.1 * vdd0)
            end
          end
          if ok eq 1
            * a node driven by a slow edge may cross a few ps before its driver does
            let tnext = -1
            let tsearch = tnow - 20p
            if up eq 1
              meas tran tnext when v($node)=$&half rise=1 td=$&tsearch
            else
              meas tran tnext when v($node)=$&half fall=1 td=$&tsearch
            end
            if tnext le tsearch
              let ok = 0
            end
            let tnow = tnext
          end
        end
        if edge eq 0
          let first = tnow - tclk
          let strobehigh = tnow
        else
          let second = tnow - tclk
        end
        let edge = edge + 1
      end
      let index = band * 6 + level * 3 + clock
      let ghz = clocks[clock] / 1e9
      if ok eq 1
        let strobelow = -1
        let swinglow = 2
        let swinghigh = -1
        meas tran strobelow when v(strobe)=$&half fall=1 td=$&strobehigh
        let tlast = tstop - per
        meas tran swinglow min v(strobe) from=$&tlast to=$&tstop
        meas tran swinghigh max v(strobe) from=$&tlast to=$&tstop
        let duty = (strobelow - strobehigh) / per * 100
        let settle = abs(second - first)
        let full = (swinglow lt 0.05 * vdd0) and (swinghigh gt 0.95 * vdd0)
        if (settle gt 2p) or (full eq 0)
          let ok = 0
        end
      end
      if ok eq 1
        let table[index] = second
        let duties[index] = duty
        echo "delay_b{$&band}_l{$&level}_c{$&clock} = $&second"
        echo "duty_pct_b{$&band}_l{$&level}_c{$&clock} = $&duty"
        if duty lt dutymin
          let dutymin = duty
        end
        if duty gt dutymax
          let dutymax = duty
        end
      else
        let lost = lost + 1
        echo "lost: band $&band level $&level clock $&ghz GHz lost an edge, moved or did not swing full"
      end
      let clock = clock + 1
    end
    let level = level + 1
  end
  let band = band + 1
end
* level 0 is vlow (slow end), level 1 vhigh (fast end), both at 1.6 GHz. A lost point gives a figure that
* fails its row, never one that passes.
let span_min = table[3]
if span_min eq 0
  let span_min = 1
  echo "error: band 0 at vhigh has no delay at 1.6 GHz"
end
let span_max = table[18]
if span_max eq 0
  echo "error: band 3 at vlow has no delay at 1.6 GHz"
end
let overlap_min = 1
let pair = 0
while pair lt 3
  let overlap = table[pair * 6] - table[(pair + 1) * 6 + 3]
  if (table[pair * 6] eq 0) or (table[(pair + 1) * 6 + 3] eq 0)
    let overlap = -1
    echo "error: the overlap of band $&pair and the next has a point without a delay"
  end
  echo "overlap_b{$&pair}_s = $&overlap"
  if overlap lt overlap_min
    let overlap_min = overlap
  end
  let pair = pair + 1
end
let vlow0 = v(vlow)[0]
let vhigh0 = v(vhigh)[0]
echo "vlow_v = $&vlow0"
echo "vhigh_v = $&vhigh0"
echo "span_min_s = $&span_min"
echo "span_max_s = $&span_max"
echo "band_overlap_min_s = $&overlap_min"
echo "edges_lost = $&lost"
echo "duty_pct_min = $&dutymin"
echo "duty_pct_max = $&dutymax"
.endc
.end

* vcdl and buffer: delay by band, clock and vctl, duty at codes 0 and 63, supply sensitivity, power
.include ../circuits/bias.sp
.include ../circuits/vcdl.sp
.include ../circuits/buffer.sp

.param period=500p start=0 supply={vdd}
Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {supply}
Vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rclock clock_source clock_pad 50
Nclock1n clock_middle clock_pad 0 0 nmos_rvt nfin=6 l=20n
Nclock1p clock_middle clock_pad vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nclock2n clk clock_middle 0 0 nmos_rvt nfin=6 l=20n
Nclock2p clk clock_middle vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
* selector input on the clock net
Cselector clk 0 {1f*cscale}

Xbias vdd_bench 0 vdd_bench nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Vvctl vctl 0 0.5
Vband1 band1 0 0
Vband0 band0 0 0

Xline vdd 0 clk vctl nbias band1 band0 line vcdl
Xbuffer vdd 0 line nbias strobe buffer

* strobe load and the dummy AND-OR input of the selector
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd_bench vdd_bench pmos_slvt nfin=2 l=20n
C1 clock_pad 0 {cwire}
C2 clock_middle 0 {cwire}
C3 dummy 0 {cwire}
C4 line 0 {cwire}

* Transients start flat (uic), since the operating point of the starved line does not converge. nbias
* starts at the level the bias settles to at each corner (325, 335 and 341 mV at ss, tt and ff), and the
* corrector at start, a level relative to the supply: ngspice takes this initial condition as the voltage
* across the corrector's capacitor to vdd.
.ic v(nbias)={0.3251+(vdd-0.665)*0.223} v(xbuffer.vcorrect)={start}

.control
* Comparisons use lt and gt, since < and > redirect in control lines.
let vdd0 = @vbench[dc]
let half = vdd0 / 2
let vhigh = 0.50 * vdd0 / 0.70
let vlow = 0.25 * vdd0 / 0.70
let vhigh_in = 0.48 * vdd0 / 0.70
let vlow_in = 0.27 * vdd0 / 0.70
let levels = vector(5)
let levels[0] = vlow
let levels[1] = vlow_in
let levels[2] = 0.375 * vdd0 / 0.70
let levels[3] = vhigh_in
let levels[4] = vhigh
* delay table by band, clock (1.6, 2.0, 2.4 GHz) and level, 0 for an edge lost
let table = vector(80) * 0
let clocks = vector(3)
let clocks[0] = 1.6e9
let clocks[1] = 2.0e9
let clocks[2] = 2.4e9
* TD by corner, for the target delays of codes 0 and 63
let td = 80.7p
if vdd0 lt 0.69
  let td = 114.3p
end
if vdd0 gt 0.71
  let td = 58.8p
end
alterparam start = -0.35
reset

* sweep: the rising edge only, with the corrector held near its start
let band = 0
while band lt 4
  let b1 = floor(band / 2)
  let b0 = band - 2 * b1
  let vb1 = b1 * vdd0
  let vb0 = b0 * vdd0
  let clock = 0
  while clock lt 3
    let per = 1 / clocks[clock]
    alterparam period = $&per
    reset
    alter vband1 dc = $&vb1
    alter vband0 dc = $&vb0
    let level = 0
    while level lt 5
      let vc = levels[level]
      alter vvctl dc = $&vc
      let tstop = 5n + 3 * per
      tran 2p $&tstop 0 2p uic
      if time[length(time) - 1] lt tstop - 1p
        echo "note: the run stopped early at 2 ps, rerun at 1 ps"
        tran 1p $&tstop 0 1p uic
      end
      let tfirst = 5n - 2 * per
      let ok = 1
      let tclk = -1
      meas tran tclk when v(clk)=$&half rise=1 td=$&tfirst
      let tnow = tclk
      let up = 1
      * follow one rising clk edge through every inverting node, each crossing within a period
      foreach node xline.y1 xline.y2 xline.r1 xline.y3 xline.y4 xline.r2 xline.y5 xline.y6 xline.r3 xline.y7 xline.y8 line xbuffer.first xbuffer.second xbuffer.third strobe
        if ok eq 1
          let up = 1 - up
          let tend = tnow + per
          let vstart = -1
          let vmax = -1
          let vmin = 2
          meas tran vstart find v($node) at=$&tnow
          meas tran vmax max v($node) from=$&tnow to=$&tend
          meas tran vmin min v($node) from=$&tnow to=$&tend
          if up eq 1
            let ok = (vstart lt half) and (vmax gt half)
          else
            let ok = (vstart gt half) and (vmin lt half)
          end
        end
        if ok eq 1
          let tnext = -1
          if up eq 1
            meas tran tnext when v($node)=$&half rise=1 td=$&tnow
          else
            meas tran tnext when v($node)=$&half fall=1 td=$&tnow
          end
          if tnext le tnow
            let ok = 0
          end
          let tnow = tnext
        end
      end
      let delay = 0
      if ok eq 1
        let delay = tnow - tclk
        * the next edge must come one period later, or the line has not settled
        let tagain = -1
        let tclk2 = -1
        meas tran tclk2 when v(clk)=$&half rise=1 td=$&tclk
        meas tran tagain when v(strobe)=$&half rise=1 td=$&tnow
        if abs(tagain - tnow - per) gt 2p
          let delay = 0
        end
      end
      let ps = delay * 1e12
      set found = "$&ps"
      setplot const
      destroy all
      let table[20 * band + 5 * clock + level] = $found
      let ghz = clocks[clock] / 1e9
      let mv = vc * 1000
      echo "delay_ps band $&band clock $&ghz GHz vctl $&mv mV: $found"
      let level = level + 1
    end
    let clock = clock + 1
  end
  let band = band + 1
end
* figures of the sweep: span, overlap and line gain, at each clock where the points were carried
let clock = 0
while clock lt 3
  let ghz = clocks[clock] / 1e9
  let band = 0
  while band lt 4
    let base = 20 * band + 5 * clock
    if (table[base] gt 0) and (table[base + 2] gt 0)
      let gain = (table[base] - table[base + 2]) / (levels[2] - levels[0]) / 1000
      echo "gain_ns_per_v band $&band clock $&ghz GHz, vlow to middle: $&gain"
    end
    if (table[base + 2] gt 0) and (table[base + 4] gt 0)
      let gain = (table[base + 2] - table[base + 4]) / (levels[4] - levels[2]) / 1000
      echo "gain_ns_per_v band $&band clock $&ghz GHz, middle to vhigh: $&gain"
    end
    if band lt 3
      if (table[base] gt 0) and (table[base + 24] gt 0)
        let overlap = table[base] - table[base + 24]
        let overlap_in = table[base + 1] - table[base + 23]
        echo "overlap_ps bands $&band and next, clock $&ghz GHz: $&overlap tracking, $&overlap_in acceptance"
      end
    end
    let band = band + 1
  end
  let clock = clock + 1
end

* duty at codes 0 and 63 at 1.6 and 2.4 GHz and at code 32 at 2 GHz, in the fastest band that holds
* codes 0 and 63 at that clock, with the corrector settled from start
let cases = vector(10)
let cases[0] = 0
let cases[1] = 0
let cases[2] = 0
let cases[3] = 63
let cases[4] = 2
let cases[5] = 0
let cases[6] = 2
let cases[7] = 63
let cases[8] = 1
let cases[9] = 32
let case = 0
while case lt 5
  let clock = cases[2 * case]
  let code = cases[2 * case + 1]
  let per = 1 / clocks[clock]
  let ghz = clocks[clock] / 1e9
  let target = (per + code / 64 * td) * 1e12
  * A level whose edge was lost lies beyond the line's reach at this clock, so it counts as slower
  * than every carried level of the band.
  let chosen = -1
  let band = 3
  while band ge 0
    let base = 20 * band + 5 * clock
    let slowest = 0
    let lost = 0
    let level = 0
    while level lt 5
      if table[base + level] gt slowest
        let slowest = table[base + level]
      end
      if (table[base + level] eq 0) and (slowest eq 0)
        let lost = 1
      end
      let level = level + 1
    end
    if (table[base + 4] gt 0) and (table[base + 4] le per * 1e12)
      if (slowest ge (per + 63 / 64 * td) * 1e12) or (lost eq 1)
        let chosen = band
      end
    end
    let band = band - 1
  end
  if chosen lt 0
    echo "error: no band holds codes 0 and 63 at $&ghz GHz"
  else
    * vctl by interpolation between the carried levels that bracket the target, or by the gain of the
    * two slowest carried levels beyond them
    let base = 20 * chosen + 5 * clock
    let vc = -1
    let slope = 0
    let floor_level = 0
    let carried_level = 0
    let level = 0
    while level lt 4
      let upper = table[base + level]
      let lower = table[base + level + 1]
      if (vc lt 0) and (upper ge target) and (lower le target) and (lower gt 0)
        let vc = levels[level] + (upper - target) / (upper - lower) * (levels[level + 1] - levels[level])
      end
      if (vc lt 0) and (level lt 3) and (upper eq 0) and (lower gt 0) and (lower lt target) and (table[base + level + 2] gt 0)
        let slope = (lower - table[base + level + 2]) / (levels[level + 2] - levels[level + 1])
        let vc = levels[level + 1] - (target - lower) / slope
        if vc lt levels[level]
          let vc = levels[level]
        end
        let floor_level = levels[level]
        let carried_level = levels[level + 1]
      end
      let level = level + 1
    end
    let b1 = floor(chosen / 2)
    let b0 = chosen - 2 * b1
    let vb1 = b1 * vdd0
    let vb0 = b0 * vdd0
    if vc lt 0
      echo "error: no vctl found for code $&code at $&ghz GHz, taking the middle level"
      let vc = levels[2]
    end
    * one short run to correct an extrapolated vctl by the gain of the same two levels
    if vc gt 0
      if slope gt 0
        alterparam period = $&per
        alterparam start = -0.35
        alterparam supply = $&vdd0
        reset
        alter vband1 dc = $&vb1
        alter vband0 dc = $&vb0
        alter vvctl dc = $&vc
        let tstop = 5n + 3 * per
        tran 2p $&tstop 0 2p uic
        if time[length(time) - 1] lt tstop - 1p
          echo "note: the run stopped early at 2 ps, rerun at 1 ps"
          tran 1p $&tstop 0 1p uic
        end
        let tclk = -1
        let trise = -1
        let tlook = 5n - 2 * per
        meas tran tclk when v(clk)=$&half rise=1 td=$&tlook
        let tfrom = tclk + target * 1e-12 - per / 2
        meas tran trise when v(strobe)=$&half rise=1 td=$&tfrom
        let measured = (trise - tclk) * 1e12
        set found = "$&measured"
        setplot const
        destroy all
        if ($found gt 0) and ($found lt target + per * 5e11)
          let vc = vc + ($found - target) / slope
        else
          let vc = (vc + carried_level) / 2
        end
      end
    end
    alterparam period = $&per
    alterparam start = -0.35
    alterparam supply = $&vdd0
    reset
    alter vband1 dc = $&vb1
    alter vband0 dc = $&vb0
    alter vvctl dc = $&vc
    tran 2p 35n 0 2p uic
    if time[length(time) - 1] lt 35n - 1p
      echo "note: the run stopped early at 2 ps, rerun at 1 ps"
      tran 1p 35n 0 1p uic
    end
    let tclk = -1
    let trise = -1
    let tfall = -1
    let tnext = -1
    let tlook = 33n - 3 * per
    meas tran tclk when v(clk)=$&half rise=1 td=$&tlook
    let tfrom = tclk + target * 1e-12 - per / 2
    meas tran trise when v(strobe)=$&half rise=1 td=$&tfrom
    meas tran tfall when v(strobe)=$&half fall=1 td=$&trise
    meas tran tnext when v(strobe)=$&half rise=1 td=$&tfall
    let delay = (trise - tclk) * 1e12
    let duty = (tfall - trise) / (tnext - trise) * 100
    * the same ten periods earlier, which must agree for the corrector to count as settled
    let tback = trise - 10 * per - per / 4
    let rise_early = -1
    let fall_early = -1
    meas tran rise_early when v(strobe)=$&half rise=1 td=$&tback
    meas tran fall_early when v(strobe)=$&half fall=1 td=$&rise_early
    let duty_early = (fall_early - rise_early) / per * 100
    let vcorrect = v(xbuffer.vcorrect)[length(time) - 1]
    let power = -1
    meas tran power avg i(vsupply) from=$&tback to=$&tnext
    let power = -power * vdd0 * 1e3
    let mv = vc * 1000
    echo "duty band $&chosen clock $&ghz GHz code $&code vctl $&mv mV: delay $&delay ps, duty $&duty %, ten periods before $&duty_early %, vcorrect $&vcorrect V, power $&power mW"
    set vrelative = "$&vcorrect"
    let vrel = vcorrect - vdd0
    set relative = "$&vrel"
    setplot const
    destroy all

    * supply moved by 10 mV either way with vctl, nbias and the corrector's state held
    if code eq 63
      let rises = vector(2)
      let falls = vector(2)
      let side = 0
      while side lt 2
        let moved = vdd0 + (2 * side - 1) * 0.01
        alterparam supply = $&moved
        alterparam start = $relative
        reset
        alter vband1 dc = $&vb1
        alter vband0 dc = $&vb0
        alter vvctl dc = $&vc
        let tstop = 5n + 3 * per
        tran 2p $&tstop 0 2p uic
        if time[length(time) - 1] lt tstop - 1p
          echo "note: the run stopped early at 2 ps, rerun at 1 ps"
          tran 1p $&tstop 0 1p uic
        end
        let tclk = -1
        let trise = -1
        let tclkfall = -1
        let tfall = -1
        let tlook = 5n - 2 * per
        meas tran tclk when v(clk)=$&half rise=1 td=$&tlook
        let tfrom = tclk + target * 1e-12 - per / 2
        meas tran trise when v(strobe)=$&half rise=1 td=$&tfrom
        meas tran tclkfall when v(clk)=$&half fall=1 td=$&tclk
        let tfrom = tclkfall + target * 1e-12 - per / 2
        meas tran tfall when v(strobe)=$&half fall=1 td=$&tfrom
        set rise = "$&trise"
        set rise_clk = "$&tclk"
        set fall = "$&tfall"
        set fall_clk = "$&tclkfall"
        setplot const
        destroy all
        let rises[side] = $rise - $rise_clk
        let falls[side] = $fall - $fall_clk
        let side = side + 1
      end
      let rise_sensitivity = (rises[1] - rises[0]) / 0.02 * 1e9
      let fall_sensitivity = (falls[1] - falls[0]) / 0.02 * 1e9
      echo "supply_ps_per_mv clock $&ghz GHz code 63: rise $&rise_sensitivity, fall $&fall_sensitivity"
    end
  end
  let case = case + 1
end
.endc
.end

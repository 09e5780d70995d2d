* vcdl and buffer: clk to strobe delay over band and vctl, duty, line gain
.include ../circuits/vcdl.sp
.include ../circuits/buffer.sp

Vsupply vdd 0 {vdd}
* unit clock scaled to the supply, so the control block can retime it without knowing vdd
Vunit unit 0 pulse(0 1 0.2n 18p 18p 232p 500p)
Eclock src 0 unit 0 {vdd}
Nclock1n clock1 src 0 0 nmos_rvt nfin=2 l=20n
Nclock1p clock1 src vdd vdd pmos_rvt nfin=2 l=20n
Nclock2n clk clock1 0 0 nmos_rvt nfin=3 l=20n
Nclock2p clk clock1 vdd vdd pmos_rvt nfin=3 l=20n
* selector input on the clock net
Cselector clk 0 {1f*cscale}

Vvctl vctl 0 0.5
Vband1 bandunit1 0 0
Vband0 bandunit0 0 0
Eband1 band1 0 bandunit1 0 {vdd}
Eband0 band0 0 bandunit0 0 {vdd}

Xline vdd 0 clk vctl band1 band0 line_out vcdl
Xbuffer vdd 0 line_out strobe buffer

* strobe load and the dummy AND-OR input of the selector
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd vdd pmos_slvt nfin=2 l=20n

.control
* A line of eight starved stages cannot carry a clock whose period is shorter than
* about 0.6 of its delay, so a point the 2 GHz clock cannot pass is measured at
* 1.6, 1.25 or 0.8 GHz, and printed with the clock that carried it.
* Transients start flat (uic), since the DC operating point of this deck does not
* always converge at the default tolerances.
* Comparisons use lt and gt, since < and > redirect in control lines.
set below2ghz = 0
set dutymin = 100
set dutymax = 0
foreach band 0 1 2 3
  alter vband1 dc = 0
  alter vband0 dc = 0
  if $band = 1
    alter vband0 dc = 1
  end
  if $band = 2
    alter vband1 dc = 1
  end
  if $band = 3
    alter vband1 dc = 1
    alter vband0 dc = 1
  end
  set lastlevel = 0
  set lastclock = 0
  set lastdelay = 0
  foreach level 25 30 35 40 45 50
    let vc = $level / 100
    alter vvctl dc = $&vc
    set carried = 0
    foreach clock 2.0 1.6 1.25 0.8
      if $carried = 0
        let per = 1e-9 / $clock
        let width = per / 2 - 18p
        alter @vunit[pulse] = [ 0 1 0.2n 18p 18p $&width $&per ]
        set tfirst = 2.0e-9
        set tstop = 3.8e-9
        if $clock = 1.6
          set tfirst = 2.0e-9
          set tstop = 4.1e-9
        end
        if $clock = 1.25
          set tfirst = 3.3e-9
          set tstop = 5.8e-9
        end
        if $clock = 0.8
          set tfirst = 5.0e-9
          set tstop = 8.8e-9
        end
        tran 2p $tstop 0 2p uic
        let per = 1e-9 / $clock
        let half = v(vdd)[0] / 2
        * follow a rising clk edge through every stage, then the next rising edge, then the falling edge after the first
        let ok = 1
        let edge = 0
        while edge lt 3
          let rising = edge lt 2
          let tfrom = $tfirst + edge * per
          if edge eq 2
            let tfrom = $tfirst + per / 2
          end
          let tclk = -1
          if rising eq 1
            meas tran tclk when v(clk)=$&half rise=1 td=$&tfrom
          else
            meas tran tclk when v(clk)=$&half fall=1 td=$&tfrom
          end
          if tclk lt 0
            let ok = 0
          end
          let tnow = tclk
          let up = rising
          let stage = 0
          foreach node xline.y1 xline.y2 xline.y3 xline.y4 xline.y5 xline.y6 xline.y7 line_out strobe
            let stage = stage + 1
            if ok eq 1
              * eight inverting stages, then the buffer, which keeps the polarity
              if stage lt 9
                let up = 1 - up
              end
              let tend = tnow + per
              if tend gt $tstop
                let tend = $tstop
              end
            end
            if ok eq 1
              * the node must start on the far side of half and cross it within one period, or the edge was lost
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
          if ok eq 1
            if edge eq 0
              let first = tnow - tclk
              let strobehigh = tnow
              let clkhigh = tclk
            end
            if edge eq 1
              let second = tnow - tclk
            end
            if edge eq 2
              let strobelow = tnow
              let clklow = tclk
            end
          end
          let edge = edge + 1
        end
        let pass = 0
        if ok eq 1
          let settle = abs(second - first)
          let duty = (strobelow - strobehigh) / per * 100
          let dutyclk = (clklow - clkhigh) / per * 100
          let pass = (settle lt 2p) and (duty gt 35) and (duty lt 65)
          echo "attempt: band $band vctl 0.$level V clock $clock GHz, delay change $&settle s, duty $&duty %"
        else
          echo "attempt: band $band vctl 0.$level V clock $clock GHz, an edge was lost"
        end
        if pass eq 1
          set carried = 1
          let freq = $clock * 1e9
          echo "delay_b{$band}_v0{$level} = $&second"
          echo "duty_pct_b{$band}_v0{$level} = $&duty"
          echo "clock_hz_b{$band}_v0{$level} = $&freq"
          echo "duty_pct_clk_b{$band}_v0{$level} = $&dutyclk"
          * line gain between neighbouring levels measured at the same clock
          if $lastlevel gt 0
            if $lastclock = $clock
              let gain = ($lastdelay - second) / 0.05
              echo "gain_b{$band}_v0{$lastlevel}_v0{$level} = $&gain"
            end
          end
          set lastlevel = $level
          set lastclock = $clock
          set lastdelay = "$&second"
          if $clock = 2.0
            if duty lt $dutymin
              set dutymin = "$&duty"
            end
            if duty gt $dutymax
              set dutymax = "$&duty"
            end
          else
            let count = $below2ghz + 1
            set below2ghz = "$&count"
          end
        end
      end
    end
    if $carried = 0
      set lastlevel = 0
      echo "error: band $band vctl 0.$level V is not carried even by a 0.8 GHz clock"
    end
  end
end
echo "points_below_2ghz = $below2ghz"
echo "duty_pct_min_2ghz = $dutymin"
echo "duty_pct_max_2ghz = $dutymax"
.endc
.end

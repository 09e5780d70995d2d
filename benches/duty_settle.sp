* strobe duty corrector: settling from power-up and from a band change, 2 GHz
.include ../circuits/bias.sp
.include ../circuits/vcdl.sp
.include ../circuits/buffer.sp

* vctl at code 32, 2 GHz, band 0 at tt, from the vcdl bench; the band steps to 1 at 60 ns
.param period=500p vcontrol=0.2821 change=60n
Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rclock clock_source clock_pad 50
Nclock1n clock_middle clock_pad 0 0 nmos_rvt nfin=6 l=20n
Nclock1p clock_middle clock_pad vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nclock2n clk clock_middle 0 0 nmos_rvt nfin=6 l=20n
Nclock2p clk clock_middle vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Cselector clk 0 {1f*cscale}

Xbias vdd_bench 0 vdd_bench nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Vvctl vctl 0 {vcontrol}
* band bits through a bench inverter pair, so the step has a real edge
Vband1 band1_source 0 0
Nband1n band1_middle band1_source 0 0 nmos_rvt nfin=2 l=20n
Nband1p band1_middle band1_source vdd_bench vdd_bench pmos_rvt nfin=2 l=20n
Nband1bn band1 band1_middle 0 0 nmos_rvt nfin=2 l=20n
Nband1bp band1 band1_middle vdd_bench vdd_bench pmos_rvt nfin=2 l=20n
Vband0 band0_source 0 pwl(0 0 {change} 0 {change+20p} {vdd})
Nband0n band0_middle band0_source 0 0 nmos_rvt nfin=2 l=20n
Nband0p band0_middle band0_source vdd_bench vdd_bench pmos_rvt nfin=2 l=20n
Nband0bn band0 band0_middle 0 0 nmos_rvt nfin=2 l=20n
Nband0bp band0 band0_middle vdd_bench vdd_bench pmos_rvt nfin=2 l=20n

Xline vdd 0 clk vctl nbias band1 band0 line vcdl
Xbuffer vdd 0 line nbias strobe buffer
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd_bench vdd_bench pmos_slvt nfin=2 l=20n
C1 clock_pad 0 {cwire}
C2 clock_middle 0 {cwire}
C3 dummy 0 {cwire}
C4 line 0 {cwire}
C5 band1_middle 0 {cwire}
C6 band0_middle 0 {cwire}

* The corrector's capacitor starts empty, as at power-up, so vcorrect starts at vdd and the strobe's
* falling edge is held off until the amplifier pulls it down.
.ic v(nbias)={0.3251+(vdd-0.665)*0.223} v(xbuffer.vcorrect)=0

.control
let half = @vbench[dc] / 2
let per = 500p
let change = 60n
tran 2p 120n 0 2p uic
wrdata duty_settle_strobe v(strobe) v(xbuffer.vcorrect)
* duty of every strobe period, then the last period more than a point from the settled duty
let count = floor(120n / per) - 2
let duty = vector(count) * 0
let start = vector(count) * 0
let k = 0
let tnow = 1n
while k lt count
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(strobe)=$&half rise=1 td=$&tnow
  meas tran tf when v(strobe)=$&half fall=1 td=$&tr
  meas tran tn when v(strobe)=$&half rise=1 td=$&tf
  if (tr gt tnow) and (tf gt tr) and (tn gt tf)
    let duty[k] = (tf - tr) / (tn - tr) * 100
    let start[k] = tr
    let tnow = tn - per / 4
  else
    let k = count
  end
  let k = k + 1
end
let k = 0
let first = -1
let second = -1
let settled_first = 0
let settled_second = 0
let last = 0
while k lt count
  if start[k] gt 0
    let last = k
    if (start[k] lt change) and (start[k] gt change - 5n)
      let first = k
    end
  end
  let k = k + 1
end
let before = mean(duty[first - 9, first])
let after = mean(duty[last - 9, last])
let k = 0
while k lt count
  if start[k] gt 0
    if (start[k] lt change) and (abs(duty[k] - before) gt 1)
      let settled_first = start[k + 1]
    end
    if (start[k] gt change) and (abs(duty[k] - after) gt 1)
      let settled_second = start[k + 1] - change
    end
  end
  let k = k + 1
end
let settled_first = settled_first * 1e9
let settled_second = settled_second * 1e9
echo "duty before the band step: $&before %, after: $&after %"
echo "corrector_settle_ns from power-up to within 1 point: $&settled_first"
echo "corrector_settle_ns after the band step to within 1 point: $&settled_second"
if start[last] lt 115n
  echo "error: the strobe stopped before the end of the run"
end
.endc
.end

* pump bench: currents, trim table, balance, charge per cycle, comparators, standby leakage, supply
.include ../circuits/pump.sp

.subckt drive in out vdd vss
N0 mid in vdd vdd pmos_rvt nfin=2 l=20n
N1 mid in vss vss nmos_rvt nfin=2 l=20n
N2 out mid vdd vdd pmos_rvt nfin=4 l=20n
N3 out mid vss vss nmos_rvt nfin=4 l=20n
C0 mid vss {cwire}
.ends drive

Vddp vddp 0 {vdd}
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vcs cs 0 {cscale}

* nbias: 1 uA into the diode, as the bias block gives at tt
Inb vdd nbias 1u
Nnb nbias nbias 0 0 nmos_rvt nfin=2 l=60n

* PFD outputs through kit inverters, both pulses on from 1 to 3 ns
Vpu pu 0 pulse(0 {vdd} 1n 20p 20p 2n 20n)
Vpub pub 0 pulse({vdd} 0 1n 20p 20p 2n 20n)
Vpd pd 0 pulse(0 {vdd} 1n 20p 20p 2n 20n)
Vpdb pdb 0 pulse({vdd} 0 1n 20p 20p 2n 20n)
Vpp pp 0 pulse(0 0 1n 20p 20p 50n 100n)
Xu pu up vdd 0 drive
Xub pub upb vdd 0 drive
Xd pd dn vdd 0 drive
Xdb pdb dnb vdd 0 drive
Xp pp preset vdd 0 drive

Ven enable 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
* trim bits from one code, ramped between codes so that a DC sweep of the code carries its solution from
* one trim to the next; trim 9, nearest the untrimmed current
Vcode code 0 9
Bt3 trim3 0 V=v(vdd)*pwl(v(code), -1, 0, 7.4, 0, 7.6, 1, 16, 1)
Bt2 trim2 0 V=v(vdd)*pwl(v(code), -1, 0, 3.4, 0, 3.6, 1, 7.4, 1, 7.6, 0, 11.4, 0, 11.6, 1, 16, 1)
Bt1 trim1 0 V=v(vdd)*pwl(v(code), -1, 0, 1.4, 0, 1.6, 1, 3.4, 1, 3.6, 0, 5.4, 0, 5.6, 1, 7.4, 1, 7.6, 0, 9.4,
+ 0, 9.6, 1, 11.4, 1, 11.6, 0, 13.4, 0, 13.6, 1, 16, 1)
Bt0 trim0 0 V=v(vdd)*pwl(v(code), -1, 0, 0.4, 0, 0.6, 1, 1.4, 1, 1.6, 0, 2.4, 0, 2.6, 1, 3.4, 1, 3.6, 0, 4.4,
+ 0, 4.6, 1, 5.4, 1, 5.6, 0, 6.4, 0, 6.6, 1, 7.4, 1, 7.6, 0, 8.4, 0, 8.6, 1, 9.4, 1, 9.6, 0, 10.4, 0, 10.6, 1,
+ 11.4, 1, 11.6, 0, 12.4, 0, 12.6, 1, 13.4, 1, 13.6, 0, 14.4, 0, 14.6, 1, 16, 1)
Vse search 0 0
Vvf vfast 0 0.47
Vvh vhigh 0 0.50
Vvl vlow 0 0.25
Vvhi vhigh_in 0 0.48
Vvli vlow_in 0 0.27
* synchroniser inputs
Ca above 0 1f
Cb below 0 1f

* vctl held by a source through a switch that a run can open
Vhold hold 0 0.375
Vstep held hold pwl(0 0 1 0)
Svctl held vctl hold_on 0 hold_switch
Vsw hold_on 0 pwl(0 1 1 1)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e16

X0 vddp 0 up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vfast vhigh vlow
+ vhigh_in vlow_in vctl above below pump
* the operating point at ff needs a start near nbias and the servo
.nodeset v(nbias)=0.33 v(x0.pgate)=0.5 v(x0.servo)=0.5 v(x0.servo_m)=0.5 v(x0.servo_t)=0.1 v(x0.pmid)=0.38
+ v(x0.nsink)=0.27
.option itl1=400

.control
save all @n.x0.ns0[ids] @n.x0.ns2[ids] @n.x0.ns4[ids] @n.x0.nk1[vdssat] @n.x0.nk0[vdssat]
* Icp of each point, kept in the constant plot for the pulse runs
foreach point 0 1 2 3
  foreach mv 250 375 500
    let icp_{$point}_{$mv} = 0
  end
end
op
let vdd_op = v(vdd)
let cloop_op = 5e-12*v(cs)
set vddv = "$&vdd_op"
set cloop = "$&cloop_op"
echo "supply_vdd = $vddv"

* currents into a held vctl with both switch pairs on vctl, servo settled beforehand, at the least current,
* at trim 9 in both outer bands and at the largest current
foreach point 0 1 2 3
  if $point = 0
    set band = 0
    set trim = 0
  end
  if $point = 1
    set band = 0
    set trim = 9
  end
  if $point = 2
    set band = 3
    set trim = 9
  end
  if $point = 3
    set band = 3
    set trim = 15
  end
  let level = ($band % 2)*$vddv
  alter Vb0 dc = $&level
  let level = floor($band / 2)*$vddv
  alter Vb1 dc = $&level
  alter Vcode dc = $trim
  foreach mv 250 375 500
    let vc = $mv/1000
    alter Vhold dc = $&vc
    tran 2p 3.2n 0 10p
    let up_w = abs(@n.x0.ns0[ids])
    * the sink's pmos carries most of the sink current at the top of the range
    let dn_w = abs(@n.x0.ns2[ids]) + abs(@n.x0.ns4[ids])
    let net_w = i(Vhold)
    let dump_w = v(x0.dump)-v(vctl)
    let ipump_w = -i(Vddp)
    let src_w = v(vddp)-v(x0.source)-@n.x0.nk1[vdssat]
    let snk_w = v(x0.sink)-@n.x0.nk0[vdssat]
    let m.up = -1e30
    let m.dn = -1e30
    let m.net = -1e30
    let m.dump = -1e30
    let m.sup = -1e30
    let m.src = -1e30
    let m.snk = -1e30
    let m.servo = -1e30
    meas tran m.servo find v(x0.servo) at=0.9n
    meas tran m.up avg up_w from=2.2n to=2.9n
    meas tran m.dn avg dn_w from=2.2n to=2.9n
    meas tran m.net avg net_w from=2.2n to=2.9n
    meas tran m.dump find dump_w at=0.9n
    meas tran m.sup avg ipump_w from=0.2n to=0.9n
    meas tran m.src min src_w from=2.2n to=2.9n
    meas tran m.snk min snk_w from=2.2n to=2.9n
    if m.up < -1e29 | m.dn < -1e29 | m.net < -1e29 | m.dump < -1e29 | m.sup < -1e29 | m.src < -1e29 | m.snk < -1e29 | m.servo < -1e29
      echo "error: current measurement failed at band $band, trim $trim, vctl $mv mV"
    else
      let up_ua = m.up*1e6
      let dn_ua = m.dn*1e6
      let ratio_pct = 100*m.net/((m.up+m.dn)/2)
      let dump_mv = m.dump*1000
      let supply_ua = m.sup*1e6
      let src_mv = m.src*1000
      let snk_mv = m.snk*1000
      echo "up_current_ua_b{$band}t{$trim}_{$mv} = $&up_ua"
      echo "dn_current_ua_b{$band}t{$trim}_{$mv} = $&dn_ua"
      echo "ratio_error_pct_b{$band}t{$trim}_{$mv} = $&ratio_pct"
      echo "dump_minus_vctl_mv_b{$band}t{$trim}_{$mv} = $&dump_mv"
      echo "source_vds_margin_mv_b{$band}t{$trim}_{$mv} = $&src_mv"
      echo "sink_vds_margin_mv_b{$band}t{$trim}_{$mv} = $&snk_mv"
      echo "supply_current_ua_b{$band}t{$trim}_{$mv} = $&supply_ua"
      let servo_v = m.servo
      echo "servo_node_v_b{$band}t{$trim}_{$mv} = $&servo_v"
      let icp_{$point}_{$mv} = (m.up+m.dn)/2
    end
  end
end

* Icp over band and trim across the control range, both currents in the dump, each step and the range.
* Each band and control point is one DC sweep of the code, read at the whole codes, so 12 operating points
* start cold in place of 192. At ff both ways fail: separate operating points about one in thirty, and every
* sweep partway.
foreach band 0 1 2 3
  let level = ($band % 2)*$vddv
  alter Vb0 dc = $&level
  let level = floor($band / 2)*$vddv
  alter Vb1 dc = $&level
  foreach mv 250 375 500
    let vc = $mv/1000*$vddv/0.7
    alter Vhold dc = $&vc
    dc Vcode 0 15 0.05
    let icp_w = abs(@n.x0.nk0[ids])*1e6
    if length(icp_w) = 301
      set step_most = 0
      foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let icp_ua = icp_w[20*$trim]
        if $mv = 375
          echo "icp_ua_b{$band}t{$trim} = $&icp_ua"
        end
        if $trim > 0
          let below_at = 20*$trim
          let below_at = below_at - 20
          let step = icp_ua/icp_w[below_at]
          echo "trim_step_b{$band}t{$trim}_{$mv} = $&step"
          if step > $step_most
            set step_most = "$&step"
          end
        end
      end
      let range = icp_w[300]/icp_w[0]
      echo "trim_step_most_b{$band}_{$mv} = $step_most"
      echo "trim_range_b{$band}_{$mv} = $&range"
    else
      echo "error: trim sweep failed at band $band, vctl $mv mV"
    end
  end
end
alter Vcode dc = 9

* headroom at the largest current, band 3 trim 15, both currents in the dump at vctl, the control range
* scaled by vdd/0.70 as the table
alter Vb1 dc = $vddv
alter Vb0 dc = $vddv
alter Vcode dc = 15
foreach mv 200 500
  let vc = $mv/1000*$vddv/0.7
  alter Vhold dc = $&vc
  op
  let src_mv = (v(vddp)-v(x0.source)-@n.x0.nk1[vdssat])*1000
  let snk_mv = (v(x0.sink)-@n.x0.nk0[vdssat])*1000
  if abs(src_mv) < 1000 & abs(snk_mv) < 1000
    echo "source_dc_margin_mv_b3t15_{$mv} = $&src_mv"
    echo "sink_dc_margin_mv_b3t15_{$mv} = $&snk_mv"
  else
    echo "error: headroom operating point failed at vctl $mv mV"
  end
end

* servo: a 25 mV step of vctl at 5 ns at the least and the largest current, the dump follows
alter @Vpu[pulse] = [ 0 0 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpub[pulse] = [ $vddv $vddv 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpd[pulse] = [ 0 0 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpdb[pulse] = [ $vddv $vddv 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vstep[pwl] = [ 0 0 5e-9 0 5.02e-9 0.025 1e-6 0.025 ]
alter Vhold dc = 0.375
foreach point 0 3
  if $point = 0
    set band = 0
    set trim = 0
  end
  if $point = 3
    set band = 3
    set trim = 15
  end
  let level = ($band % 2)*$vddv
  alter Vb0 dc = $&level
  let level = floor($band / 2)*$vddv
  alter Vb1 dc = $&level
  alter Vcode dc = $trim
  tran 0.1n 800n 0 0.2n
  let dump_w = v(x0.dump)-v(vctl)
  let m.end = -1e30
  meas tran m.end avg dump_w from=780n to=800n
  let err_w = abs(dump_w-m.end)
  let m.t10 = -1e30
  let m.t1 = -1e30
  let m.max = -1e30
  meas tran m.t10 when err_w=2.5m cross=LAST
  meas tran m.t1 when err_w=0.25m cross=LAST
  meas tran m.max max dump_w from=5.1n to=800n
  if m.end < -1e29 | m.t10 < -1e29 | m.t1 < -1e29 | m.max < -1e29
    echo "error: servo step measurement failed at band $band, trim $trim"
  else
    let t10_ns = (m.t10-5e-9)*1e9
    let t1_ns = (m.t1-5e-9)*1e9
    let over_pct = 100*(m.max-m.end)/0.025
    echo "servo_settle_10pct_ns_b{$band}t{$trim} = $&t10_ns"
    echo "servo_settle_1pct_ns_b{$band}t{$trim} = $&t1_ns"
    echo "servo_overshoot_pct_b{$band}t{$trim} = $&over_pct"
  end
end
alter @Vstep[pwl] = [ 0 0 1 0 ]

* equal 40 ps up and dn pulses at 2 GHz on the 5 pF, vctl released at 0.3 ns
alter @Vsw[pwl] = [ 0 1 0.3e-9 1 0.31e-9 0 ]
alter @Vpu[pulse] = [ 0 $vddv 1e-9 20e-12 20e-12 20e-12 500e-12 ]
alter @Vpub[pulse] = [ $vddv 0 1e-9 20e-12 20e-12 20e-12 500e-12 ]
alter @Vpd[pulse] = [ 0 $vddv 1e-9 20e-12 20e-12 20e-12 500e-12 ]
alter @Vpdb[pulse] = [ $vddv 0 1e-9 20e-12 20e-12 20e-12 500e-12 ]
option reltol=1e-5
foreach point 0 1 2 3
  if $point = 0
    set band = 0
    set trim = 0
  end
  if $point = 1
    set band = 0
    set trim = 9
  end
  if $point = 2
    set band = 3
    set trim = 9
  end
  if $point = 3
    set band = 3
    set trim = 15
  end
  let level = ($band % 2)*$vddv
  alter Vb0 dc = $&level
  let level = floor($band / 2)*$vddv
  alter Vb1 dc = $&level
  alter Vcode dc = $trim
  foreach mv 250 375 500
    let vc = $mv/1000
    alter Vhold dc = $&vc
    tran 0.5p 8n 0 0.5p
    let ipump_w = -i(Vddp)
    let move_w = v(vctl)-$mv/1000
    let m.v0 = -1e30
    let m.v1 = -1e30
    let m.sup = -1e30
    meas tran m.v0 find move_w at=2.95n
    meas tran m.v1 find move_w at=7.95n
    meas tran m.sup avg ipump_w from=2.95n to=7.95n
    if m.v0 < -1e29 | m.v1 < -1e29 | m.sup < -1e29
      echo "error: pulse run measurement failed at band $band, trim $trim, vctl $mv mV"
    else
      let dv_uv = (m.v1-m.v0)/10*1e6
      let q_as = (m.v1-m.v0)/10*$cloop*1e18
      let phase_ps = (m.v1-m.v0)/10*$cloop/icp_{$point}_{$mv}*1e12
      let supply_ua = m.sup*1e6
      echo "vctl_change_uv_per_cycle_b{$band}t{$trim}_{$mv} = $&dv_uv"
      echo "charge_as_per_cycle_b{$band}t{$trim}_{$mv} = $&q_as"
      echo "injection_phase_error_ps_b{$band}t{$trim}_{$mv} = $&phase_ps"
      echo "supply_current_ua_2ghz_b{$band}t{$trim}_{$mv} = $&supply_ua"
    end
  end
end

* standby with the same pulses running: vctl must hold
alter Vb1 dc = 0
alter Vb0 dc = 0
alter Vcode dc = 9
alter Ven dc = 0
alter Vhold dc = 0.375
tran 0.5p 8n 0 0.5p
let move_w = v(vctl)-0.375
let m.v0 = -1e30
let m.v1 = -1e30
meas tran m.v0 find move_w at=2.95n
meas tran m.v1 find move_w at=7.95n
if m.v0 < -1e29 | m.v1 < -1e29
  echo "error: standby pulse run measurement failed"
else
  let dv_uv = (m.v1-m.v0)/10*1e6
  echo "standby_vctl_change_uv_per_cycle_b0t9_375 = $&dv_uv"
end
alter Ven dc = $vddv
option reltol=1e-3
alter @Vpu[pulse] = [ 0 0 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpub[pulse] = [ $vddv $vddv 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpd[pulse] = [ 0 0 1e-9 20e-12 20e-12 2e-9 20e-9 ]
alter @Vpdb[pulse] = [ $vddv $vddv 1e-9 20e-12 20e-12 2e-9 20e-9 ]

* preset from 0.25 V, vctl released at 0.3 ns, preset at 1 ns
alter Vhold dc = 0.25
alter @Vpp[pulse] = [ 0 $vddv 1e-9 20e-12 20e-12 50e-9 100e-9 ]
tran 2p 12n 0 10p
let m.pre = -1e30
meas tran m.pre when v(vctl)=0.4678 rise=1
if m.pre < -1e29
  echo "error: preset measurement failed"
else
  let pre_ns = m.pre*1e9-1
  echo "preset_settle_1pct_ns = $&pre_ns"
end
alter @Vsw[pwl] = [ 0 1 1 1 ]
alter @Vpp[pulse] = [ 0 0 1e-9 20e-12 20e-12 50e-9 100e-9 ]

* standby: switch pairs open, vctl held, leakage into vctl
alter Ven dc = 0
foreach mv 250 375 500
  let vc = $mv/1000
  alter Vhold dc = $&vc
  op
  let leak_na = i(Vhold)*1e9
  let droop = i(Vhold)/$cloop*1e-3
  if abs(leak_na) < 1e6
    echo "standby_leakage_na_{$mv} = $&leak_na"
    echo "standby_droop_mv_per_us_{$mv} = $&droop"
  else
    echo "error: standby operating point failed at vctl $mv mV"
  end
end
alter Ven dc = $vddv

* comparator delay for 10 mV past the tracking thresholds
alter Vse dc = 0
alter Vhold dc = 0.375
foreach mv 510 240
  let step = $mv/1000-0.375
  alter @Vstep[pwl] = [ 0 0 1e-9 0 1.01e-9 $&step 1e-6 $&step ]
  tran 10p 60n 0 50p
  let m.t = -1e30
  if $mv = 510
    meas tran m.t when v(above)=v(half) rise=1
  else
    meas tran m.t when v(below)=v(half) rise=1
  end
  if m.t < -1e29
    echo "error: comparator delay measurement failed at vctl $mv mV"
  else
    let t_ns = (m.t-1e-9)*1e9
    echo "comparator_delay_ns_{$mv} = $&t_ns"
  end
end
alter @Vstep[pwl] = [ 0 0 1 0 ]

* comparator trip points, tracking then acceptance thresholds
foreach s 0 1
  if $s = 0
    alter Vse dc = 0
  else
    alter Vse dc = $vddv
  end
  dc Vhold 0.2 0.56 0.5m
  let m.ta = -1e30
  let m.tb = -1e30
  meas dc m.ta when v(above)=v(half) rise=1
  meas dc m.tb when v(below)=v(half) fall=1
  if m.ta < -1e29 | m.tb < -1e29
    echo "error: comparator measurement failed, search $s"
  else
    let ta_mv = m.ta*1000
    let tb_mv = m.tb*1000
    echo "above_trip_mv_search{$s} = $&ta_mv"
    echo "below_trip_mv_search{$s} = $&tb_mv"
  end
end
.endc
.end

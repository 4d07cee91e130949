bootstrap gates with their switches and lines, full-scale steps either way

.param period = 71.4286n
.param t_up = 10n
.param t_down = {t_up + 6*period}
.param lsb = {vref/1024}
.csparam period = {period}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam lsb = {lsb}

* board
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n
Vvin vin_source 0 pwl(0 {vref} {t_up + 4.5*period} {vref} {t_up + 4.5*period + 1n} 0)
Rvin vin_source vin 200

* logic lines through kit buffers; two conversions, k = 0 at t_up and t_down; each lift
* is high with its top switch and low while searching, when its unit sits at vref
Vtrack_n track_n_source 0 pulse(0 {vdd} {t_up} 1n 1n {3*period - 1n} {6*period})
Vtrack_bottom track_bottom_source 0 pulse(0 {vdd} {t_up + 0.5*period} 1n 1n {3*period - 1n} {6*period})
Vtrack_p track_p_source 0 pulse(0 {vdd} {t_up + period} 1n 1n {2*period - 1n} {6*period})
Vlift_n lift_n_source 0 pulse(0 {vdd} {t_up} 1n 1n {3*period - 1n} {6*period})
Vlift_p lift_p_source 0 pulse(0 {vdd} {t_up + period} 1n 1n {2*period - 1n} {6*period})
Rtrack_n track_n_source track_n_in 50
Rtrack_bottom track_bottom_source track_bottom_in 50
Rtrack_p track_p_source track_p_in 50
Rlift_n lift_n_source lift_n_in 50
Rlift_p lift_p_source lift_p_in 50
Xbuf_track_n track_n track_n_in vdd 0 sg13g2_buf_1
Xbuf_track_bottom track_bottom track_bottom_in vdd 0 sg13g2_buf_1
Xbuf_track_p track_p track_p_in vdd 0 sg13g2_buf_1
Xbuf_lift_n lift_n lift_n_in vdd 0 sg13g2_buf_1
Xbuf_lift_p lift_p lift_p_in vdd 0 sg13g2_buf_1

* drive stays low, so every bottom-sampled line floats at its last level between the two conversions
Rdrive drive 0 50
Xdrive_b drive_b drive vdd 0 sg13g2_inv_1

* dac inputs at the initial state: odd lines and the lsb high (bottom at ground); comparator clock low
Vhigh high_source 0 {vdd}
Rhigh high_source high 50
Rlow low 0 50
Rcomp_clk comp_clk 0 50

Xvcm vref vcm 0 vcm_ref

* the sizes of adc_core, which tests/test_bootstrap_bench.py holds equal
Xboot_p vin track_p gate_p vdd 0 bootstrap gate_length=100u boost_size=20u
Xboot_n vcm track_n gate_n vdd 0 bootstrap gate_length=2u boost_size=14u
Xboot_bottom vin track_bottom gate_bottom vdd 0 bootstrap gate_length=50u boost_size=28u

Xdac top_p top_n vin vcm gate_p gate_n gate_bottom
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ 0 cdac

Xdrivers bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ low high low high low high low high low high low high low high low high high
+ low high low high low high low high low high low high low high low high high
+ lift_p lift_n drive_b vref vdd 0 cdac_drivers

* comparator in reset as the top plates' own load
Xcomp top_p top_n comp_clk track_p drive outp outn vref vdd 0 comparator
Xbuf_p comp outp vdd 0 sg13g2_buf_1
Xbuf_n comp_b outn vdd 0 sg13g2_buf_1

* routing estimates, as in the converter
Xw_gate_p gate_p 0 cparasitic c=3f
Xw_gate_n gate_n 0 cparasitic c=3f
Xw_gate_bottom gate_bottom 0 cparasitic c=10f
Xw_track_p track_p 0 cparasitic c=10f
Xw_track_n track_n 0 cparasitic c=10f
Xw_track_bottom track_bottom 0 cparasitic c=10f
Xw_drive drive 0 cparasitic c=10f
Xw_lift_p lift_p 0 cparasitic c=10f
Xw_lift_n lift_n 0 cparasitic c=10f
Xw_comp comp 0 cparasitic c=5f

* up step: vin at 1.0 V with every bottom-sampled line and top_p at ground and top_n on vcm;
* the down step follows, vin at 0 with every line and top_p left at 1.0 V
.ic v(top_p)=0 v(top_n)={vref/2}
.ic v(bn0)=0 v(bn1)=0 v(bn2)=0 v(bn3)=0 v(bn4)=0 v(bn5)=0 v(bn6)=0 v(bn7)=0 v(bn8)=0
.ic v(bn9)=0 v(bn10)=0 v(bn11)=0 v(bn12)=0 v(bn13)=0 v(bn14)=0 v(bn15)=0 v(bn16)=0
.ic v(bp12)=0 v(bp13)=0 v(bp14)=0 v(bp15)=0 v(bp16)=0 v(bpbalance)=0

.control
set num_threads=1
save vdd vin vin_source vcm top_p top_n gate_p gate_n gate_bottom track_p track_n track_bottom
save bp12 bp13 bp14 bp15 bp16 bpbalance bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16
save xboot_p.hold xboot_p.top xboot_p.bottom xboot_p.boost xboot_p.ctl xboot_p.mid xboot_p.boost_mid xboot_p.keep xboot_p.boost_keep
save xboot_n.hold xboot_n.top xboot_n.bottom xboot_n.boost xboot_n.ctl xboot_n.mid xboot_n.boost_mid xboot_n.keep xboot_n.boost_keep
save xboot_bottom.hold xboot_bottom.top xboot_bottom.bottom xboot_bottom.boost xboot_bottom.ctl xboot_bottom.mid xboot_bottom.boost_mid xboot_bottom.keep xboot_bottom.boost_keep
tran 0.1n 700n 0 0.25n

* each switch: where its gate starts, and its source (vin, or vcm for top_n)
let start_p = period
let start_n = 0
let start_bottom = period/2
let source_p = v(vin)
let source_n = v(vcm)
let source_bottom = v(vin)

* gate rise, 10 to 90 % of the level reached, after the full-scale up step; the n gate
* is read before the n bottoms move, since vcm moves with them
let level_p = 3*period - 1n
let level_n = period/2 - 1n
let level_bottom = 3*period - 1n
foreach side p n bottom
  let start = t_up + start_$side
  let level_time = t_up + level_$side
  meas tran level find v(gate_$side) at=level_time
  let rise_low = level/10
  let rise_high = level*0.9
  meas tran low_time when v(gate_$side)=rise_low rise=1 from=start
  meas tran high_time when v(gate_$side)=rise_high rise=1 from=start
  let rise = (high_time - low_time)*1e9
  echo "rise_{$side}_ns = $&rise"
end

* gate fall at the end of tracking, after the full-scale up step: from the sample line
* at half vdd to the gate at half its level; the lifts step on the same edge, so a late
* fall leaks part of the lift back to vin
let end_p = 3*period
let end_n = 3*period
let end_bottom = 3.5*period
foreach side p n bottom
  let start = t_up + end_$side - 2n
  let level_time = start - 1n
  meas tran level find v(gate_$side) at=level_time
  let half_gate = level/2
  meas tran supply_level find v(vdd) at=level_time
  let half_supply = supply_level/2
  meas tran sample_time when v(track_$side)=half_supply fall=1 from=start
  meas tran gate_time when v(gate_$side)=half_gate fall=1 from=start
  let fall = (gate_time - sample_time)*1e9
  echo "fall_{$side}_ns = $&fall"
end

* vcm drawn by bootstrap_n and the n top switch alone, before the n bottoms move; it
* recovers over microseconds, so it stands as an offset of every sample
let before = t_up - 1n
let after = t_up + period/2 - 1n
meas tran vcm_before find v(vcm) at=before
meas tran vcm_after find v(vcm) at=after
let vcm_draw_mv = (vcm_before - vcm_after)*1e3
echo "vcm_draw_mv = $&vcm_draw_mv"

* each bootstrap at rest just before it first closes: the boost node at ground and
* the capacitor charged to vdd, so no weak state holds the boost node part way up
let rest_boost_v = 0
let rest_charge_v = 10
foreach side p n bottom
  let rest = t_up + start_$side - 1n
  meas tran boost_level find v(xboot_{$side}.boost) at=rest
  meas tran top_level find v(xboot_{$side}.top) at=rest
  meas tran bottom_level find v(xboot_{$side}.bottom) at=rest
  if boost_level > rest_boost_v
    let rest_boost_v = boost_level
  end
  let charge = top_level - bottom_level
  if charge < rest_charge_v
    let rest_charge_v = charge
  end
end
echo "rest_boost_v = $&rest_boost_v"
echo "rest_charge_v = $&rest_charge_v"

* boost reached (gate less its source) and the switch's gate-source voltage at the
* sampling instant, the lower of the two steps
let boost_v = 10
foreach side p n bottom
  let boost_$side = 10
  let vgs_$side = 10
end
let line_p = v(top_p)
let line_n = v(top_n)
foreach run t_up t_down
  let sampling = $run + 3*period - 1n
  foreach side p n bottom
    meas tran gate_level find v(gate_$side) at=sampling
    meas tran source_level find source_$side at=sampling
    let boost = gate_level - source_level
    if boost < boost_$side
      let boost_$side = boost
    end
  end
  foreach side p n
    meas tran gate_level find v(gate_$side) at=sampling
    meas tran source_level find source_$side at=sampling
    meas tran line_level find line_$side at=sampling
    let vgs = gate_level - line_level
    if source_level < line_level
      let vgs = gate_level - source_level
    end
    if vgs < vgs_$side
      let vgs_$side = vgs
    end
  end
  meas tran gate_level find v(gate_bottom) at=sampling
  foreach line bn0 bn4 vin
    meas tran line_level find v($line) at=sampling
    let vgs = gate_level - line_level
    if vgs < vgs_bottom
      let vgs_bottom = vgs
    end
  end
end
foreach side p n bottom
  let value = boost_$side
  echo "boost_{$side}_v = $&value"
  if value < boost_v
    let boost_v = value
  end
  let value = vgs_$side
  echo "vgs_{$side}_v = $&value"
end
echo "boost_v = $&boost_v"

* settling: the last time that each line, less its switch's source, is more than a
* quarter lsb from where it is sampled; top_n follows vcm, which drifts back after the step
let band = lsb/4
let offset_p = v(top_p) - v(vin)
let offset_n = v(top_n) - v(vcm)
let offset_bn0 = v(bn0) - v(vin)
let offset_bn4 = v(bn4) - v(vin)
let start_bn0 = start_bottom
let start_bn4 = start_bottom
let settle_ns = 0
foreach side p n bn0 bn4
  let settle_$side = 0
  foreach run t_up t_down
    let sampling = $run + 3*period - 1n
    let start = $run + start_$side
    meas tran sampled find offset_$side at=sampling
    let error = abs(offset_$side - sampled)
    meas tran last_out when error=band cross=last from=start to=sampling
    let settled = (last_out - start)*1e9
    if settled > settle_$side
      let settle_$side = settled
    end
  end
  let value = settle_$side
  if value > settle_ns
    let settle_ns = value
  end
end
let settle_bottom = settle_bn0
if settle_bn4 > settle_bottom
  let settle_bottom = settle_bn4
end
foreach side p n bottom
  let value = settle_$side
  echo "settle_{$side}_ns = $&value"
end
echo "settle_ns = $&settle_ns"

* tracking error of top_p against the vin pin at the sampling instant; the pin itself
* sags while vcm, kicked by the step, draws current through the n array
let track_error_p_lsb = 0
foreach run t_up t_down
  let sampling = $run + 3*period - 1n
  meas tran sampled find v(top_p) at=sampling
  meas tran applied find v(vin) at=sampling
  let error = abs(sampled - applied)/lsb
  if error > track_error_p_lsb
    let track_error_p_lsb = error
  end
end
echo "track_error_p_lsb = $&track_error_p_lsb"

* top_n while the n bottoms move with top_n on vcm
let top_n_low_mv = vecmin(v(top_n))*1e3
let top_n_high_mv = vecmin(v(vdd) - v(top_n))*1e3
echo "top_n_low_mv = $&top_n_low_mv"
echo "top_n_high_mv = $&top_n_high_mv"

* device stress, the largest voltage between any two terminals other than the bulk;
* switches first, as gate, drain and source
let stress_v = 0
set worst_pair = none
foreach pair gate_p-top_p gate_p-vin top_p-vin gate_n-top_n gate_n-vcm top_n-vcm gate_bottom-vin
  let across = vecmax(abs($pair))
  if across > stress_v
    let stress_v = across
    set worst_pair = $pair
  end
end
foreach line bp12 bp13 bp14 bp15 bp16 bpbalance bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16
  foreach other gate_bottom vin
    let across = vecmax(abs(v($line) - v($other)))
    if across > stress_v
      let stress_v = across
      set worst_pair = {$line}-{$other}
    end
  end
end
echo "stress_switches_v = $&stress_v"
echo "largest pair of the switches: $worst_pair"

* then every terminal pair of each bootstrap device, named by its nodes
let zero = 0*v(vdd)
let supply = v(vdd)
let gate_bulk_v = 0
let junction_reverse_v = 0
let junction_forward_v = 0
foreach side p n bottom
  let sample = v(track_$side)
  let gate = v(gate_$side)
  let source = source_$side
  let hold = v(xboot_{$side}.hold)
  let top = v(xboot_{$side}.top)
  let bottom = v(xboot_{$side}.bottom)
  let boost = v(xboot_{$side}.boost)
  let ctl = v(xboot_{$side}.ctl)
  let mid = v(xboot_{$side}.mid)
  let boost_mid = v(xboot_{$side}.boost_mid)
  let keep = v(xboot_{$side}.keep)
  let boost_keep = v(xboot_{$side}.boost_keep)
  let worst = 0
  set worst_pair = none
  foreach pair sample-zero hold-sample hold-zero sample-supply hold-supply bottom-hold bottom-zero boost-top top-supply boost-supply ctl-top ctl-boost boost-bottom boost-source source-bottom sample-bottom ctl-sample ctl-bottom mid-supply gate-supply gate-mid hold-mid mid-zero keep-zero keep-supply hold-keep mid-keep boost_keep-zero boost_keep-supply hold-boost_keep boost_mid-boost_keep boost-boost_mid hold-boost_mid boost_mid-zero
    let across = vecmax(abs($pair))
    if across > worst
      let worst = across
      set worst_pair = $pair
    end
  end
  echo "stress_boot_{$side}_v = $&worst"
  echo "largest pair in bootstrap_{$side}: $worst_pair"
  if worst > stress_v
    let stress_v = worst
  end

  * nmos gates over the vss bulk, pmos gates over the boosted well
  foreach node boost gate top-ctl top-boost
    let across = vecmax(abs($node))
    if across > gate_bulk_v
      let gate_bulk_v = across
    end
  end

  * the boosted well over the substrate
  let across = vecmax(top)
  if across > junction_reverse_v
    let junction_reverse_v = across
  end

  * forward bias: p+ nodes over the boosted well and over the vdd well, n+ nodes and the
  * boosted well below the substrate
  let forward = 0
  set worst_junction = none
  foreach node supply-top boost-top ctl-top hold-supply mid-supply keep-supply boost_mid-supply boost_keep-supply zero-top zero-hold zero-bottom zero-mid zero-boost_mid zero-boost zero-gate zero-ctl zero-source
    let across = vecmax($node)
    if across > forward
      let forward = across
      set worst_junction = $node
    end
  end
  echo "junction_forward_{$side}_v = $&forward"
  echo "largest forward bias in bootstrap_{$side}: $worst_junction"
  if forward > junction_forward_v
    let junction_forward_v = forward
  end
end

* the switches' own n+ nodes below the substrate
let line_forward_v = 0
foreach node top_p top_n bn0 bn4 vin
  let across = vecmax(-v($node))
  if across > line_forward_v
    let line_forward_v = across
  end
end
echo "stress_v = $&stress_v"
echo "gate_bulk_v = $&gate_bulk_v"
echo "junction_reverse_v = $&junction_reverse_v"
echo "junction_forward_v = $&junction_forward_v"
echo "line_forward_v = $&line_forward_v"
.endc
.end

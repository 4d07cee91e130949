top plates dragged past their final level at the return of k = 0 and the initial state of k = 4

.param t_edge = 1n

* one array with its drivers, comparator and bootstraps on supplies of its own
.subckt array_with_drivers plain_even plain_odd sampled_even sampled_odd n_even n_odd drive_source vin_level=0

Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n
Vvin vin_source 0 {vin_level}
Rvin vin_source vin 200
Xvcm vref vcm 0 vcm_ref

* sample inputs low, so every switch stays open and each plate floats
Rtrack_p 0 track_p_in 50
Rtrack_n 0 track_n_in 50
Rtrack_bottom 0 track_bottom_in 50
Xbuf_track_p track_p track_p_in vdd 0 sg13g2_buf_1
Xbuf_track_n track_n track_n_in vdd 0 sg13g2_buf_1
Xbuf_track_bottom track_bottom track_bottom_in vdd 0 sg13g2_buf_1

* the sizes of adc_core, which tests/test_bootstrap_bench.py holds equal
Xboot_p vin track_p gate_p vdd 0 bootstrap gate_length=100u boost_size=20u
Xboot_n vcm track_n gate_n vdd 0 bootstrap gate_length=2u boost_size=14u
Xboot_bottom vin track_bottom gate_bottom vdd 0 bootstrap gate_length=50u boost_size=28u

* lifts low, each unit at vref, and comparator clock low
Rlift_p 0 lift_p_in 50
Rlift_n 0 lift_n_in 50
Rcomp_clk 0 comp_clk_in 50
Xbuf_lift_p lift_p lift_p_in vdd 0 sg13g2_buf_1
Xbuf_lift_n lift_n lift_n_in vdd 0 sg13g2_buf_1
Xbuf_comp_clk comp_clk comp_clk_in vdd 0 sg13g2_buf_1

Rdrive drive_source drive_in 50
Xbuf_drive drive drive_in vdd 0 sg13g2_buf_1
Xdrive_b drive_b drive vdd 0 sg13g2_inv_1

* data lines
Rdp0 plain_even dp0_in 50
Rdp1 plain_odd dp1_in 50
Rdp2 plain_even dp2_in 50
Rdp3 plain_odd dp3_in 50
Rdp4 plain_even dp4_in 50
Rdp5 plain_odd dp5_in 50
Rdp6 plain_even dp6_in 50
Rdp7 plain_odd dp7_in 50
Rdp8 plain_even dp8_in 50
Rdp9 plain_odd dp9_in 50
Rdp10 plain_even dp10_in 50
Rdp11 plain_odd dp11_in 50
Rdp12 sampled_even dp12_in 50
Rdp13 sampled_odd dp13_in 50
Rdp14 sampled_even dp14_in 50
Rdp15 sampled_odd dp15_in 50
Rdp16 sampled_odd dp16_in 50
Rdn0 n_even dn0_in 50
Rdn1 n_odd dn1_in 50
Rdn2 n_even dn2_in 50
Rdn3 n_odd dn3_in 50
Rdn4 n_even dn4_in 50
Rdn5 n_odd dn5_in 50
Rdn6 n_even dn6_in 50
Rdn7 n_odd dn7_in 50
Rdn8 n_even dn8_in 50
Rdn9 n_odd dn9_in 50
Rdn10 n_even dn10_in 50
Rdn11 n_odd dn11_in 50
Rdn12 n_even dn12_in 50
Rdn13 n_odd dn13_in 50
Rdn14 n_even dn14_in 50
Rdn15 n_odd dn15_in 50
Rdn16 n_odd dn16_in 50
Xbuf_dp0 dp0 dp0_in vdd 0 sg13g2_buf_1
Xbuf_dp1 dp1 dp1_in vdd 0 sg13g2_buf_1
Xbuf_dp2 dp2 dp2_in vdd 0 sg13g2_buf_1
Xbuf_dp3 dp3 dp3_in vdd 0 sg13g2_buf_1
Xbuf_dp4 dp4 dp4_in vdd 0 sg13g2_buf_1
Xbuf_dp5 dp5 dp5_in vdd 0 sg13g2_buf_1
Xbuf_dp6 dp6 dp6_in vdd 0 sg13g2_buf_1
Xbuf_dp7 dp7 dp7_in vdd 0 sg13g2_buf_1
Xbuf_dp8 dp8 dp8_in vdd 0 sg13g2_buf_1
Xbuf_dp9 dp9 dp9_in vdd 0 sg13g2_buf_1
Xbuf_dp10 dp10 dp10_in vdd 0 sg13g2_buf_1
Xbuf_dp11 dp11 dp11_in vdd 0 sg13g2_buf_1
Xbuf_dp12 dp12 dp12_in vdd 0 sg13g2_buf_1
Xbuf_dp13 dp13 dp13_in vdd 0 sg13g2_buf_1
Xbuf_dp14 dp14 dp14_in vdd 0 sg13g2_buf_1
Xbuf_dp15 dp15 dp15_in vdd 0 sg13g2_buf_1
Xbuf_dp16 dp16 dp16_in vdd 0 sg13g2_buf_1
Xbuf_dn0 dn0 dn0_in vdd 0 sg13g2_buf_1
Xbuf_dn1 dn1 dn1_in vdd 0 sg13g2_buf_1
Xbuf_dn2 dn2 dn2_in vdd 0 sg13g2_buf_1
Xbuf_dn3 dn3 dn3_in vdd 0 sg13g2_buf_1
Xbuf_dn4 dn4 dn4_in vdd 0 sg13g2_buf_1
Xbuf_dn5 dn5 dn5_in vdd 0 sg13g2_buf_1
Xbuf_dn6 dn6 dn6_in vdd 0 sg13g2_buf_1
Xbuf_dn7 dn7 dn7_in vdd 0 sg13g2_buf_1
Xbuf_dn8 dn8 dn8_in vdd 0 sg13g2_buf_1
Xbuf_dn9 dn9 dn9_in vdd 0 sg13g2_buf_1
Xbuf_dn10 dn10 dn10_in vdd 0 sg13g2_buf_1
Xbuf_dn11 dn11 dn11_in vdd 0 sg13g2_buf_1
Xbuf_dn12 dn12 dn12_in vdd 0 sg13g2_buf_1
Xbuf_dn13 dn13 dn13_in vdd 0 sg13g2_buf_1
Xbuf_dn14 dn14 dn14_in vdd 0 sg13g2_buf_1
Xbuf_dn15 dn15 dn15_in vdd 0 sg13g2_buf_1
Xbuf_dn16 dn16 dn16_in vdd 0 sg13g2_buf_1

Xdac top_p top_n vin vcm gate_p gate_n gate_bottom
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ 0 cdac

Xdrivers bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ lift_p lift_n drive_b vref vdd 0 cdac_drivers

* the preamp gates leave the plates as drive falls and join them as it rises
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
.ends array_with_drivers

* logic levels, and the one clock edge of every event
Vlow low 0 0
Vhigh high 0 {vdd}
Vrise rise 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {vdd})
Vfall fall 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + 1n} 0)

* return at k = 0 from code 0 at 0 V: the plain b halves go to ground while the a halves
* hold at vref, and top_p goes toward ground; drive falls on the same edge and leaves the
* other lines at their last levels
Xreturn_low low rise low low high high fall array_with_drivers vin_level=0

* return at k = 0 from code 1023 at 1.0 V: the plain a halves go to vref while the b halves
* hold at ground, and top_p goes toward vdd
Xreturn_high fall high high high low low fall array_with_drivers vin_level=1.0

* initial state at k = 4 at 1.0 V: the n b halves leave vin for ground, and top_n goes
* toward ground
Xinitial_high low high low high low high rise array_with_drivers vin_level=1.0

* initial state at k = 4 at 0 V: the n a halves leave vin for vref, and top_n goes toward
* VREF - VIN
Xinitial_low low high low high low high rise array_with_drivers vin_level=0

* plates at the end of the search, as the rails runs of the whole converter read them just
* before the edge of k = 0, within 1 mV at every corner
.ic v(xreturn_low.top_p)=0.494 v(xreturn_low.top_n)=0.498
.ic v(xreturn_high.top_p)=0.502 v(xreturn_high.top_n)=0.499

* k = 4 starts from the sampling instant, top_p at vin plus the lift's share as the same
* runs read it, top_n on vcm and the lines at vin. The bottom switches open half a cycle
* later and shift the lines and top_n together, and top_n still ends within a millivolt of
* where the rails runs leave it. The preamp gates, shorted together while the plates
* tracked, come back near 0.45 V.
.ic v(xinitial_high.top_p)=1.0017 v(xinitial_high.top_n)={vref/2}
.ic v(xinitial_high.bn0)=1.0 v(xinitial_high.bn1)=1.0 v(xinitial_high.bn2)=1.0 v(xinitial_high.bn3)=1.0
.ic v(xinitial_high.bn4)=1.0 v(xinitial_high.bn5)=1.0 v(xinitial_high.bn6)=1.0 v(xinitial_high.bn7)=1.0
.ic v(xinitial_high.bn8)=1.0 v(xinitial_high.bn9)=1.0 v(xinitial_high.bn10)=1.0 v(xinitial_high.bn11)=1.0
.ic v(xinitial_high.bn12)=1.0 v(xinitial_high.bn13)=1.0 v(xinitial_high.bn14)=1.0 v(xinitial_high.bn15)=1.0
.ic v(xinitial_high.bn16)=1.0 v(xinitial_high.bp12)=1.0 v(xinitial_high.bp13)=1.0 v(xinitial_high.bp14)=1.0
.ic v(xinitial_high.bp15)=1.0 v(xinitial_high.bp16)=1.0 v(xinitial_high.bpbalance)=1.0
.ic v(xinitial_low.top_p)=0.0017 v(xinitial_low.top_n)={vref/2}
.ic v(xinitial_low.bn0)=0 v(xinitial_low.bn1)=0 v(xinitial_low.bn2)=0 v(xinitial_low.bn3)=0
.ic v(xinitial_low.bn4)=0 v(xinitial_low.bn5)=0 v(xinitial_low.bn6)=0 v(xinitial_low.bn7)=0
.ic v(xinitial_low.bn8)=0 v(xinitial_low.bn9)=0 v(xinitial_low.bn10)=0 v(xinitial_low.bn11)=0
.ic v(xinitial_low.bn12)=0 v(xinitial_low.bn13)=0 v(xinitial_low.bn14)=0 v(xinitial_low.bn15)=0
.ic v(xinitial_low.bn16)=0 v(xinitial_low.bp12)=0 v(xinitial_low.bp13)=0 v(xinitial_low.bp14)=0
.ic v(xinitial_low.bp15)=0 v(xinitial_low.bp16)=0 v(xinitial_low.bpbalance)=0
.ic v(xinitial_high.xcomp.sense_p)=0.462 v(xinitial_high.xcomp.sense_n)=0.462
.ic v(xinitial_low.xcomp.sense_p)=0.454 v(xinitial_low.xcomp.sense_n)=0.454

.control
set num_threads=1
save xreturn_low.top_p xreturn_low.top_n xreturn_low.vdd xreturn_high.top_p xreturn_high.top_n xreturn_high.vdd
save xinitial_high.top_p xinitial_high.top_n xinitial_high.vdd xinitial_low.top_p xinitial_low.top_n xinitial_low.vdd
tran 0.1n 43n 0 0.5n

* the plate that each event moves toward a rail, signed so that its way is up
let moved_return_low = -v(xreturn_low.top_p)
let moved_return_high = v(xreturn_high.top_p)
let moved_initial_high = -v(xinitial_high.top_n)
let moved_initial_low = v(xinitial_low.top_n)
let sign_return_low = -1
let sign_return_high = 1
let sign_initial_high = -1
let sign_initial_low = 1

* level at the end of the run, how far the plate went past it, and its margin to either
* rail; the plates start between their rails and short of their final levels, so the
* extremes of the whole run are those after the edge
let top_low_mv = 1e3
let top_high_mv = 1e3
foreach event return_low return_high initial_high initial_low
  let moved = moved_{$event}
  let final = moved[length(moved) - 1]
  let final_mv = sign_{$event}*final*1e3
  let past_mv = vecmax(moved - final)*1e3
  echo "{$event}_final_mv = $&final_mv"
  echo "{$event}_past_mv = $&past_mv"

  let level = sign_{$event}*moved
  let low_mv = vecmin(level)*1e3
  let high_mv = vecmin(v(x{$event}.vdd) - level)*1e3
  if low_mv < top_low_mv
    let top_low_mv = low_mv
  end
  if high_mv < top_high_mv
    let top_high_mv = high_mv
  end
end
echo "top_low_mv = $&top_low_mv"
echo "top_high_mv = $&top_high_mv"

* The plate that an event leaves alone is printed but not judged. At k = 4 and 0 V input
* the comparator's input switches join top_p to the preamp gates on the edge of drive and
* kick it a millivolt or two below ground, which the rails and static rows hold
* (design-review case R20).
foreach event return_low return_high initial_high initial_low
  foreach plate top_p top_n
    let low_mv = vecmin(v(x{$event}.{$plate}))*1e3
    let high_mv = vecmin(v(x{$event}.vdd) - v(x{$event}.{$plate}))*1e3
    echo "{$event} {$plate}: lowest $&low_mv mV, $&high_mv mV below vdd"
  end
end
.endc
.end

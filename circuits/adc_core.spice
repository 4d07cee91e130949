* adc_core: the analog blocks of the converter
.subckt adc_core vin vref vcm track_p track_n track_bottom drive lift_p lift_n comp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ comp vdd vss

Xvcm vref vcm vss vcm_ref

* sampling switch gates
Xboot_p vin track_p gate_p vdd vss bootstrap gate_length=100u boost_size=20u $ 12 ns rise at fast, -20 C, 1.32 V, so the 6.4 pF top_p follows the gate after a full-scale step; 20 um keeps the boost near 0.93 vdd for tracking at slow
Xboot_n vcm track_n gate_n vdd vss bootstrap gate_length=2u boost_size=14u $ fast rise, top_n is near vcm when it closes; small, since vcm supplies most of this gate's charge
Xboot_bottom vin track_bottom gate_bottom vdd vss bootstrap gate_length=50u boost_size=28u $ 25 ns rise at fast, -20 C, 1.32 V on the extracted switches, so the n bottoms move slowly enough for top_n to stay on vcm; 120 um took 80 ns at slow and the n bottoms still loaded vin while top_p tracked; 28 um keeps 1.0 V on the capacitor at fast, 1.32 V after charging every bottom gate, where 20 um kept 0.82 V and forward biased the well

Xdrive_b drive_b drive vdd vss sg13g2_inv_1

Xdac top_p top_n vin vcm gate_p gate_n gate_bottom
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ vss cdac

Xdrivers bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ lift_p lift_n drive_b vref vdd vss cdac_drivers

Xcomp top_p top_n comp_clk track_p drive outp outn vref vdd vss comparator

* equal loads on both comparator outputs keep the latch balanced
Xbuf_p comp outp vdd vss sg13g2_buf_1
Xbuf_n comp_b outn vdd vss sg13g2_buf_1

* routing estimates
Xw_gate_p gate_p vss cparasitic c=3f
Xw_gate_n gate_n vss cparasitic c=3f
Xw_gate_bottom gate_bottom vss cparasitic c=10f
Xw_comp comp vss cparasitic c=5f
.ends adc_core

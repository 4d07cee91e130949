* bootstrap: gate = vin + vdd while sample is high, 0 otherwise
* gate_length sets the rise rate for the line that each instance closes, boost_size the boost level
.subckt bootstrap vin sample gate vdd vss gate_length=1u boost_size=14u

* sample inverter
Xinvn hold sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load, hold drives only gates
Xinvp hold sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, so the falling sample edge kicks hold little

* boost capacitor
Xcb top bottom cap_cmim w={boost_size} l={boost_size} $ 14 um or more; each um2 adds 1.5 fF against the parasitics of the boosted side

* recharge while holding
* The bottom plate is grounded no faster than the weak pass device can bring the boost node
* down with top. A faster fall leaves the boost node above its well by up to 0.28 V at fast.
Xchgn bottom hold vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ narrower holds the boost node up across xboffc
Xchgp vdd boost top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges top to vdd within a cycle

* boost node
* The recharge device takes its gate from this node and not from the slow switch gate, so it
* turns off early in the track. Until the boost node catches up with top it still returns
* part of the boost charge to vdd.
Xpass boost ctl top top sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak: 0.5/0.13 leaked the boost node up to 0.74 V between tracks at fast
Xbottom vin boost bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the bottom plate to vin within a few ns

* pass control: tied to top while holding, to the bottom plate while tracking
Xctlup top boost ctl top sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the kick device wins at once
Xctlkick ctl sample bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice xctlup
Xctlhold ctl boost bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xctlkick

* rise rate
* The gate charges from the boost node through a poly resistor, which holds the whole
* difference while the gate rises to vin + vdd. A mos in its place would see up to 2.3 V.
Xramp boost gate vss rhigh w=0.5u l={gate_length} $ about 3 kohm a um of length

* pull-downs, each with its own cascode, so that no path runs from the boost node to the gate
Xoffc gate vdd mid vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ l 0.5 for a lower threshold, wide against xoff, so mid stays up while the gate falls
Xoff mid hold vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ switch gate falls in 0.6 ns at slow; stronger overstresses xoffc
Xboffc boost vdd boost_mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xoffc, smaller load
Xboff boost_mid hold vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, the boost node falls mostly with the bottom plate

* cascode sources held at vdd while tracking
* Left at vdd less a threshold, they would put vin plus that threshold across the
* cascodes, 1.66 V at slow, -20 C, 1.32 V. The long device with its gate on vss limits
* the keeper current near 1 uA, so that it adds little to the foot of the gate ramp.
Xkeep_limit keep vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near 1 uA
Xkeep mid hold keep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ short, so hold does not kick mid above vdd
Xboost_keep_limit boost_keep vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xkeep_limit
Xboost_keep boost_mid hold boost_keep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xkeep

* wiring, and the boost capacitor's Metal5 plate over the substrate
Xwgate gate vss cparasitic c=5f
Xwboost boost vss cparasitic c=1f
Xwtop top vss cparasitic c=2f
Xwbottom bottom vss cparasitic c={5e-6*boost_size*boost_size + 1f}
.ends bootstrap

* bootstrap: gate = vin + vdd while sample is high, 0 otherwise
.subckt bootstrap vin sample gate vdd vss gate_length=1u boost_size=14u

* sample inverter
Xinvn hold sample vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xinvp hold sample vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost capacitor, about 6x the heaviest gate load (the bottom switches)
Xcb top bottom cap_cmim w={boost_size} l={boost_size}

* recharge while holding
Xchgn bottom hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xchgp vdd boost top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inner boost node, fast: it follows top at once, so the recharge device is off
* before the bottom plate leaves ground and no boost charge leaks back to vdd
Xpass boost ctl top top sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xbottom vin boost bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass control: tied to top while holding, to the bottom plate while tracking
Xctlup top boost ctl top sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xctlkick ctl sample bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xctlhold ctl boost bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rise rate, set for the line that each instance closes: the gate charges from the
* boost node through a poly resistor, which takes the voltage between them while the
* gate rises to vin + vdd, where a mos could not
Xramp boost gate vss rhigh w=0.5u l={gate_length}

* pull-downs of the gate and the boost node, each through its own cascode so that no
* path runs from the boost node to the gate
Xoffc gate vdd mid vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoff mid hold vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xboffc boost vdd boost_mid vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xboff boost_mid hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode sources held at vdd while tracking: left at vdd less a threshold, they would
* put vin plus that threshold across the cascodes, 1.66 V at slow, -20 C, 1.32 V; a
* long device with a fixed gate limits the keeper current near 1 uA, so that it adds
* little to the foot of the gate ramp, and the switches are short so that hold kicks
* neither source when it moves
Xkeep_limit keep vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xkeep mid hold keep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xboost_keep_limit boost_keep vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xboost_keep boost_mid hold boost_keep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wiring, and the boost capacitor's Metal5 plate over the substrate
Xwgate gate vss cparasitic c=5f
Xwboost boost vss cparasitic c=2f
Xwtop top vss cparasitic c=2f
Xwbottom bottom vss cparasitic c={5e-6*boost_size*boost_size + 1f}
.ends bootstrap

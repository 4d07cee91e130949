* bootstrap: gate = vin + vdd while sample is high, 0 otherwise
.subckt bootstrap vin sample gate vdd vss

* sample inverter
Xinvn hold sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinvp hold sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost capacitor, about 6x the heaviest gate load (the bottom switches)
Xcb top bottom cap_cmim w=14u l=14u

* recharge while holding
Xchgn bottom hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xchgp vdd gate top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate pull-down; the cascode keeps its drain below vdd
Xoffc gate vdd mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xoff mid hold vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* boost path; a narrow long pass device limits the gate rise rate
Xpass gate ctl top top sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbottom vin gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass-device control: tied to the boost top while holding, to its bottom while tracking
Xctlup top gate ctl top sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xctlkick ctl sample bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xctlhold ctl gate bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wiring
Xwgate gate vss cparasitic c=5f
Xwtop top vss cparasitic c=2f
.ends bootstrap

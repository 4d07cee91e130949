* comparator: input switches, resistor-loaded preamp, double-tail dynamic latch, nand set-reset latch
.subckt comparator inp inn clk equalize connect outp outn vref vdd vss

* input switches
* The preamp gates leave the plates at the end of the search and join them again when
* the drivers take the initial state, so the charge that a plate holds never includes
* the gate charge at VIN, which is strongly nonlinear (18 fF at 0 V, 113 fF at 1.0 V).
* While the plates track, the two gates are shorted together and not to vcm: what they
* bring back is then the same on both sides, whatever part of the plates' return at
* k = 0 they follow before the switches open, and nothing is drawn from vcm.
* The n devices close first at k = 4, and the p devices follow from an inverter on the
* n gates. In the other order the p gates' charge reached a plate at 0 V input on its own
* and pulled it below ground before the drivers could hold it. At k = 0 the n devices
* open on a slow edge and the p devices after them, so the preamp gates follow the plates'
* return a little further before they leave.
Xconnect_n1 connect_b connect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ buffer, light load on drive
Xconnect_p1 connect_b connect vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n for mobility
Xconnect_n2 switch_on connect_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, n gates fall over about 0.9 ns at k = 0
Xconnect_p2 switch_on connect_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ n gates rise within 0.1 ns at k = 4
Xconnect_n3 switch_on_b switch_on vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, p gates fall over 0.4 to 1 ns, 0.2 to 0.4 ns behind the n gates
Xconnect_p3 switch_on_b switch_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ p devices open just after the n devices at k = 0
Xswitch_pn inp switch_on sense_p vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 kOhm at 0.5 V at slow, -20 C, as at l = 0.5 um, with less channel charge to inject
Xswitch_pp inp switch_on_b sense_p vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts near 1.0 V, where the n device is off
Xswitch_nn inn switch_on sense_n vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xswitch_pn
Xswitch_np inn switch_on_b sense_n vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xswitch_pp
Xequalize sense_p equalize sense_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short l for low leakage in the search; settles in a few ns

* gate level off the plates
* The gates are held near vref/2 while the plates track, so the first conversion after reset
* finds them where every later one does, near the end-of-search level. Left floating from
* reset they sat near ground and took about 17 fC from top_p at the end of that conversion,
* 2.6 mV at 0 V input.
Xhalf_top vref half vss rhigh w=0.5u l=150u $ about 450 kohm, 1 uA from vref
Xhalf_bottom half vss vss rhigh w=0.5u l=150u $ as xhalf_top
Xhold sense_p equalize half vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sense_n follows through xequalize

* linear capacitance in place of the gate's
* Five units of the array's size bring the fixed top-sampled capacitance of top_p to
* 8.2 units (2.9 from the array's wiring and top switch, 0.4 from the input switches),
* near the 8 at which the P gain matches the N gain with 7 bottom-sampled array units.
* They track the array over the capacitor corners.
Xcin_p0 inp vss cap_cmim w=2.8u l=2.8u
Xcin_p1 inp vss cap_cmim w=2.8u l=2.8u
Xcin_p2 inp vss cap_cmim w=2.8u l=2.8u
Xcin_p3 inp vss cap_cmim w=2.8u l=2.8u
Xcin_p4 inp vss cap_cmim w=2.8u l=2.8u

* bias
* the bias current is kept low enough that the tail stays 0.1 V above vss at slow, -20 C,
* with three sigma of mismatch to spare
Xrbias vref nbias vss rppd w=0.5u l=480u $ about 2.9 uA from vref at typical
Xmbias nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror reference, same l as tail

* preamp
Xmtail tail nbias vss vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ near 12 uA at typical, sets gm
Xm1 pre_n sense_p tail vss sg13_lv_nmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ w*l 9 um2 for offset, long-channel vth for headroom
Xm2 pre_p sense_n tail vss sg13_lv_nmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ as xm1
Xrload_n vdd pre_n vss rppd w=0.5u l=220u $ drop near 0.65 V for latch drive, gain near 9
Xrload_p vdd pre_p vss rppd w=0.5u l=220u $ as xrload_n
Xcpre pre_p pre_n cap_cmim w=3u l=3u $ bandwidth limit for noise

* clock inverter
Xmclkn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, light clock load
Xmclkp clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n for mobility

* latch first stage
Xm5 tail1 clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide switch, small drop
Xm3 int_p pre_n tail1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ integration current, l for matching
Xm4 int_n pre_p tail1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm3
Xm6 int_p clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, small
Xm7 int_n clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xm6
Xcint_p int_p vss cap_cmim w=7u l=7u $ about 75 fF, sets the latch kT/C
Xcint_n int_n vss cap_cmim w=7u l=7u $ as xcint_p

* latch second stage
Xm8 tail2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the pair it feeds
Xm9 set_b reset_b tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small for regeneration speed
Xm10 reset_b set_b tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xm9
Xm11 set_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small for regeneration speed
Xm12 reset_b set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xm11
Xm13 set_b int_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharges set_b while int_p is low
Xm14 reset_b int_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm13

* set-reset latch
Xsp1 outp set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand, drives a kit buffer
Xsp2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsp1
Xsn1 outp set_b set_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack, as wide as xsp1
Xsn2 set_mid outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsn1
Xrp1 outn reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsp1
Xrp2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsp1
Xrn1 outn reset_b reset_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsn1
Xrn2 reset_mid outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsn1
.ends comparator

* comparator: resistor-loaded preamp, double-tail dynamic latch, nand set-reset latch
.subckt comparator inp inn clk outp outn vref vdd vss

* bias
Xrbias vref nbias vss rppd w=0.5u l=420u
Xmbias nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamp
Xmtail tail nbias vss vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xm1 pre_n inp tail vss sg13_lv_nmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xm2 pre_p inn tail vss sg13_lv_nmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xrload_n vdd pre_n vss rppd w=0.5u l=200u
Xrload_p vdd pre_p vss rppd w=0.5u l=200u
Xcpre pre_p pre_n cap_cmim w=3u l=3u

* clock inverter
Xmclkn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmclkp clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch first stage
Xm5 tail1 clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xm3 int_p pre_n tail1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xm4 int_n pre_p tail1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xm6 int_p clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm7 int_n clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcint_p int_p vss cap_cmim w=7u l=7u
Xcint_n int_n vss cap_cmim w=7u l=7u

* latch second stage
Xm8 tail2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm9 set_b reset_b tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm10 reset_b set_b tail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm11 set_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm12 reset_b set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm13 set_b int_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm14 reset_b int_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set-reset latch
Xsp1 outp set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsp2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsn1 outp set_b set_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsn2 set_mid outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrp1 outn reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrp2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrn1 outn reset_b reset_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrn2 reset_mid outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator

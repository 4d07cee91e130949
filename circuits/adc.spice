* adc: the converter macro; the logic has its own supply pin, vddd
.subckt adc vin vref clk rst_n
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid vdd vddd vss

Xcore vin vref vcm track_p track_n track_bottom drive lift_p lift_n comp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ comp vdd vss adc_core

Xlogic clk rst_n comp track_p track_n track_bottom drive lift_p lift_n comp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid vddd vss sar_logic

* routing estimates between the logic and the core
Xw_track_p track_p vss cparasitic c=10f
Xw_track_n track_n vss cparasitic c=10f
Xw_track_bottom track_bottom vss cparasitic c=10f
Xw_drive drive vss cparasitic c=10f
Xw_lift_p lift_p vss cparasitic c=10f
Xw_lift_n lift_n vss cparasitic c=10f
Xw_comp_clk comp_clk vss cparasitic c=10f
.ends adc

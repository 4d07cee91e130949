* sar_logic co-simulated from its RTL (Verilator through d_cosim), with kit cells on
* transistors at every pin
.subckt sar_logic clk rst_n comp track_p track_n track_bottom drive lift_p lift_n comp_clk dp0 dp1 dp2
+ dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 valid vddd vss

* inputs through kit buffers, then to the digital domain
Xin_clk clk_buffered clk vddd vss sg13g2_buf_1
Xin_rst_n rst_n_buffered rst_n vddd vss sg13g2_buf_1
Xin_comp comp_buffered comp vddd vss sg13g2_buf_1
Ain [clk_buffered rst_n_buffered comp_buffered] [clk_digital rst_n_digital comp_digital] to_digital
.model to_digital adc_bridge in_low=0.45 in_high=0.65

* logic; the vector order is most significant bit first
Alogic [clk_digital rst_n_digital comp_digital]
+ [track_p_digital track_n_digital track_bottom_digital drive_digital lift_p_digital lift_n_digital
+ comp_clk_digital dp16_digital dp15_digital dp14_digital dp13_digital dp12_digital dp11_digital
+ dp10_digital dp9_digital dp8_digital dp7_digital dp6_digital dp5_digital dp4_digital
+ dp3_digital dp2_digital dp1_digital dp0_digital dn16_digital dn15_digital dn14_digital
+ dn13_digital dn12_digital dn11_digital dn10_digital dn9_digital dn8_digital dn7_digital
+ dn6_digital dn5_digital dn4_digital dn3_digital dn2_digital dn1_digital dn0_digital
+ data9_digital data8_digital data7_digital data6_digital data5_digital data4_digital
+ data3_digital data2_digital data1_digital data0_digital valid_digital ] logic_model
.model logic_model d_cosim simulation="./sar_logic_cosim.so"

* outputs to analog; a kit buffer on vddd gives each line its real edges and drive
Aout [track_p_digital track_n_digital track_bottom_digital drive_digital lift_p_digital lift_n_digital
+ comp_clk_digital dp16_digital dp15_digital dp14_digital dp13_digital dp12_digital dp11_digital
+ dp10_digital dp9_digital dp8_digital dp7_digital dp6_digital dp5_digital dp4_digital
+ dp3_digital dp2_digital dp1_digital dp0_digital dn16_digital dn15_digital dn14_digital
+ dn13_digital dn12_digital dn11_digital dn10_digital dn9_digital dn8_digital dn7_digital
+ dn6_digital dn5_digital dn4_digital dn3_digital dn2_digital dn1_digital dn0_digital
+ data9_digital data8_digital data7_digital data6_digital data5_digital data4_digital
+ data3_digital data2_digital data1_digital data0_digital valid_digital ]
+ [track_p_bridge track_n_bridge track_bottom_bridge drive_bridge lift_p_bridge lift_n_bridge comp_clk_bridge
+ dp16_bridge dp15_bridge dp14_bridge dp13_bridge dp12_bridge dp11_bridge dp10_bridge dp9_bridge
+ dp8_bridge dp7_bridge dp6_bridge dp5_bridge dp4_bridge dp3_bridge dp2_bridge dp1_bridge
+ dp0_bridge dn16_bridge dn15_bridge dn14_bridge dn13_bridge dn12_bridge dn11_bridge dn10_bridge
+ dn9_bridge dn8_bridge dn7_bridge dn6_bridge dn5_bridge dn4_bridge dn3_bridge dn2_bridge
+ dn1_bridge dn0_bridge data9_bridge data8_bridge data7_bridge data6_bridge data5_bridge
+ data4_bridge data3_bridge data2_bridge data1_bridge data0_bridge valid_bridge ] to_analog
.model to_analog dac_bridge out_low=0 out_high={logic_supply} t_rise=0.2n t_fall=0.2n
Xout_track_p track_p track_p_bridge vddd vss sg13g2_buf_1
Xout_track_n track_n track_n_bridge vddd vss sg13g2_buf_1
Xout_track_bottom track_bottom track_bottom_bridge vddd vss sg13g2_buf_1
Xout_drive drive drive_bridge vddd vss sg13g2_buf_1
Xout_lift_p lift_p lift_p_bridge vddd vss sg13g2_buf_1
Xout_lift_n lift_n lift_n_bridge vddd vss sg13g2_buf_1
Xout_comp_clk comp_clk comp_clk_bridge vddd vss sg13g2_buf_1
Xout_dp16 dp16 dp16_bridge vddd vss sg13g2_buf_1
Xout_dp15 dp15 dp15_bridge vddd vss sg13g2_buf_1
Xout_dp14 dp14 dp14_bridge vddd vss sg13g2_buf_1
Xout_dp13 dp13 dp13_bridge vddd vss sg13g2_buf_1
Xout_dp12 dp12 dp12_bridge vddd vss sg13g2_buf_1
Xout_dp11 dp11 dp11_bridge vddd vss sg13g2_buf_1
Xout_dp10 dp10 dp10_bridge vddd vss sg13g2_buf_1
Xout_dp9 dp9 dp9_bridge vddd vss sg13g2_buf_1
Xout_dp8 dp8 dp8_bridge vddd vss sg13g2_buf_1
Xout_dp7 dp7 dp7_bridge vddd vss sg13g2_buf_1
Xout_dp6 dp6 dp6_bridge vddd vss sg13g2_buf_1
Xout_dp5 dp5 dp5_bridge vddd vss sg13g2_buf_1
Xout_dp4 dp4 dp4_bridge vddd vss sg13g2_buf_1
Xout_dp3 dp3 dp3_bridge vddd vss sg13g2_buf_1
Xout_dp2 dp2 dp2_bridge vddd vss sg13g2_buf_1
Xout_dp1 dp1 dp1_bridge vddd vss sg13g2_buf_1
Xout_dp0 dp0 dp0_bridge vddd vss sg13g2_buf_1
Xout_dn16 dn16 dn16_bridge vddd vss sg13g2_buf_1
Xout_dn15 dn15 dn15_bridge vddd vss sg13g2_buf_1
Xout_dn14 dn14 dn14_bridge vddd vss sg13g2_buf_1
Xout_dn13 dn13 dn13_bridge vddd vss sg13g2_buf_1
Xout_dn12 dn12 dn12_bridge vddd vss sg13g2_buf_1
Xout_dn11 dn11 dn11_bridge vddd vss sg13g2_buf_1
Xout_dn10 dn10 dn10_bridge vddd vss sg13g2_buf_1
Xout_dn9 dn9 dn9_bridge vddd vss sg13g2_buf_1
Xout_dn8 dn8 dn8_bridge vddd vss sg13g2_buf_1
Xout_dn7 dn7 dn7_bridge vddd vss sg13g2_buf_1
Xout_dn6 dn6 dn6_bridge vddd vss sg13g2_buf_1
Xout_dn5 dn5 dn5_bridge vddd vss sg13g2_buf_1
Xout_dn4 dn4 dn4_bridge vddd vss sg13g2_buf_1
Xout_dn3 dn3 dn3_bridge vddd vss sg13g2_buf_1
Xout_dn2 dn2 dn2_bridge vddd vss sg13g2_buf_1
Xout_dn1 dn1 dn1_bridge vddd vss sg13g2_buf_1
Xout_dn0 dn0 dn0_bridge vddd vss sg13g2_buf_1
Xout_data9 data9 data9_bridge vddd vss sg13g2_buf_1
Xout_data8 data8 data8_bridge vddd vss sg13g2_buf_1
Xout_data7 data7 data7_bridge vddd vss sg13g2_buf_1
Xout_data6 data6 data6_bridge vddd vss sg13g2_buf_1
Xout_data5 data5 data5_bridge vddd vss sg13g2_buf_1
Xout_data4 data4 data4_bridge vddd vss sg13g2_buf_1
Xout_data3 data3 data3_bridge vddd vss sg13g2_buf_1
Xout_data2 data2 data2_bridge vddd vss sg13g2_buf_1
Xout_data1 data1 data1_bridge vddd vss sg13g2_buf_1
Xout_data0 data0 data0_bridge vddd vss sg13g2_buf_1
Xout_valid valid valid_bridge vddd vss sg13g2_buf_1
.ends sar_logic

comparator decision time at 1 mV after a large opposite decision

* board
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n

* top plates: -50 mV for the first decision, +1 mV from the falling clock edge on
Vcm cm 0 0.5
Vdiff diff 0 pwl(0 -50m 56n -50m 57n 1m)
Einp inp_source cm diff 0 0.5
Einn inn_source cm diff 0 -0.5
Rinp inp_source inp 200
Rinn inn_source inn 200
Ctop_p inp 0 6p
Ctop_n inn 0 6p

* comparator clock from a kit buffer
Vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 34.7n 71.4n)
Rclk clk_source clk_in 50
Xclk_buf clk clk_in vdd 0 sg13g2_buf_1

* input switches closed, as through a conversion
Vequalize equalize_source 0 0
Requalize equalize_source equalize 50
Vconnect connect_source 0 {vdd}
Rconnect connect_source connect 50

Xdut inp inn clk equalize connect outp outn vref vdd 0 comparator

* output buffers as in the converter
Xbuf_p comp outp vdd 0 sg13g2_buf_1
Xbuf_n comp_b outn vdd 0 sg13g2_buf_1

* wire estimates
Xw_inp inp 0 cparasitic c=5f
Xw_inn inn 0 cparasitic c=5f
Xw_clk clk 0 cparasitic c=5f
Xw_outp outp 0 cparasitic c=5f
Xw_outn outn 0 cparasitic c=5f
Xw_comp comp 0 cparasitic c=5f
Xw_comp_b comp_b 0 cparasitic c=5f

.control
set num_threads=1
save vdd inp inn clk outp outn xdut.tail xdut.pre_p xdut.pre_n xdut.int_p xdut.int_n xdut.set_b xdut.reset_b

* stop just before the second falling clock edge, so the whole evaluation phase is seen
tran 20p 126n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran first_low find v(outp) at=55n
meas tran clk_edge when v(clk)=half rise=2
meas tran tail_v find v(xdut.tail) at=90n
let tail_vds_mv = tail_v*1e3

* a comparator that has not decided by the end of the phase gets the phase length,
* a lower bound that fails the row, in place of a void run
let decided = vecmax((time gt 60n)*(v(outp) gt half))
if first_low > half
  echo "first decision wrong: outp high at 55 ns"
else
  if decided > 0
    meas tran out_edge when v(outp)=half rise=1 from=60n
    let decision_ns = (out_edge - clk_edge)*1e9
  else
    let decision_ns = (time[length(time)-1] - clk_edge)*1e9
    echo "no decision before the clock fell: decision_ns is a lower bound"
  end
  echo "decision_ns = $&decision_ns"
end
echo "tail_vds_mv = $&tail_vds_mv"
.endc
.end

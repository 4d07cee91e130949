comparator input offset by binary search on the differential input

.param vd=0

* board
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n

* top plates at a 0.5 V common mode
Vcm cm 0 0.5
Vdiff diff 0 {vd}
Einp inp_source cm diff 0 0.5
Einn inn_source cm diff 0 -0.5
Rinp inp_source inp 200
Rinn inn_source inn 200
Ctop_p inp 0 6p
Ctop_n inn 0 6p

* one decision a run
Vclk clk_source 0 pulse(0 {vdd} 5n 1n 1n 34.7n 71.4n)
Rclk clk_source clk_in 50
Xclk_buf clk clk_in vdd 0 sg13g2_buf_1

* input switches closed, as through a conversion
Vequalize equalize_source 0 0
Requalize equalize_source equalize 50
Vconnect connect_source 0 {vdd}
Rconnect connect_source connect 50

Xdut inp inn clk equalize connect outp outn vref vdd 0 comparator

Xbuf_p comp outp vdd 0 sg13g2_buf_1
Xbuf_n comp_b outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save outp outn xdut.tail

op
let tail_vds_mv = 1e3*v(xdut.tail)

* trip point between low and high, 12 halvings of 50 mV
let low = -25m
let high = 25m
let step = 0
while step < 12
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 20p 20n
  let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
  set decision = "$&decision"
  set run = "$curplot"
  setplot op1
  destroy $run
  if $decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1e3*(low + high)/2
echo "offset_mv = $&offset_mv"
echo "tail_vds_mv = $&tail_vds_mv"
.endc
.end

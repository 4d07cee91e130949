comparator input-referred noise from .noise, preamp plus latch

* board
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvref vref_source 0 {vref}
Rvref vref_source vref_wire 5
Lvref vref_wire vref 1n

* balanced top plates at 0.5 V
Vcm cm 0 0.5
Vdiff diff 0 dc 0 ac 1
Einp inp_source cm diff 0 0.5
Einn inn_source cm diff 0 -0.5
Rinp inp_source inp 200
Rinn inn_source inn 200
Ctop_p inp 0 6p
Ctop_n inn 0 6p

* clock low: latch in reset
Vclk clk_source 0 0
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
set sqrnoise

* preamp output noise over its whole bandwidth, referred by the low-frequency gain
noise v(xdut.pre_p, xdut.pre_n) vdiff dec 20 100 10g
setplot noise1
let gain = sqrt(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise2
let preamp_v2 = onoise_total/(noise1.gain^2)

* latch: its input noise is bounded by the kT/C of its integrating nodes, since it integrates with a gain above two
noise v(xdut.int_p, xdut.int_n) vdiff dec 20 1k 100g
setplot noise4
let latch_v2 = onoise_total
let noise_uv = 1e6*sqrt(noise2.preamp_v2 + latch_v2/(noise1.gain^2))
let preamp_uv = 1e6*sqrt(noise2.preamp_v2)
let latch_uv = 1e6*sqrt(latch_v2)
echo "estimate: preamp from .noise over 100 Hz to 10 GHz, latch from the kT/C of its integrating nodes, both referred by the preamp gain"
echo "preamp_gain = $&noise1.gain"
echo "preamp_uv = $&preamp_uv"
echo "latch_uv = $&latch_uv"
echo "noise_uv = $&noise_uv"
.endc
.end

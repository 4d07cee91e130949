Design notes
============

Failures met during the design, each with its cause and fix.

Co-simulated logic after a reset
--------------------------------

The static bench first ran its eight inputs as eight transients in one ngspice run, with a
``reset`` between them. The second transient saw no inputs or outputs of the Icarus logic
(d_cosim warned of 0 co-simulator ports), because the Verilog simulation cannot be started
twice in one process. Each static input is now its own ngspice run, written and started by
the command bench.

Comparator tail headroom at slow
--------------------------------

At slow, -20 C and 1.08 V the preamp tail sat 102 mV above ground, and the lowest of 30
mismatch samples fell to 99 mV, under the 0.1 V budget. The bias resistor was lengthened from
420 um to 480 um, which lowers the tail current by about a tenth. The tail now stays above
104 mV in every sample. The input pair was left alone, since a wider pair adds top-plate
capacitance and moves the gain balance of the array.

Comparator decision after the bias change
-----------------------------------------

The lower tail current raised the preamp outputs and weakened the latch input devices, and the
decision at 1 mV and slow went from 4.1 ns to 6.1 ns. The load resistors were lengthened from
200 um to 220 um, which brings the output drop back near 0.65 V and the decision back to 4.2 ns.

Comparator delay bench window
-----------------------------

The delay bench stopped 18 ns after the clock edge that it measured from, so a slow comparator
voided the run instead of failing the row. The bench now runs to the end of the evaluation
phase. A comparator that has not decided by then gets the phase length as its figure, which
fails the row.

Leakage in the DNL bench
------------------------

At fast and 85 C the off pull-up devices of the drivers couple about 5e-5 of the AC on vref
onto every bottom plate held at ground, which made the small lines read up to 3 % heavy and
the DNL 0.44 LSB against 0.18 LSB at typical for the same seed. A run with every bottom at
ground is now subtracted from each line's share.

Floating top plates in the DNL bench
------------------------------------

The operating point of the array with both top plates on off switches failed gmin and source
stepping, and the fallback gave shares that moved by up to 8e-6 between runs. Two 10 GOhm
bleeds hold the plates near 0.5 V, as in a conversion, and the operating point converges at
once. Their effect on the shares is below 1e-9.

Stale results in the DNL bench
------------------------------

A failed AC run would have left the previous run's vectors for wrdata to write. Every run is
now followed by destroying its plot, so a failure leaves no table and the bench stops.

Icarus co-simulation stalled
----------------------------

With the logic co-simulated in Icarus (d_cosim with ivlng), every converter transient
stalled at its first time point. ngspice's main thread spun in the shim's step function while
the vvp thread waited in its time-advance callback. A four-bit counter ran through the same
shim, the logic did not, and cutting single constructs out of the logic (latches, clock gates,
the asynchronous set) did not isolate a cause. The logic is now co-simulated with Verilator,
built by ngspice's vlnggen script, which also runs without a thread of its own.

Output vectors wider than 32 bits
---------------------------------

The first Verilator build gave the logic one 51-bit output vector, and bits 32 to 50 came out
as copies of bits 0 to 18. The ngspice shim tests each output bit with a shift of an int,
which wraps above 31. The wrapper now has two output vectors of 26 and 25 bits, and their
order in the model matches the Icarus reference run bit for bit at eight instants.

Reset of the co-simulated flip-flops
------------------------------------

Verilator evaluates an asynchronous reset on its edge, so a reset that was low from the
operating point on left every flip-flop at zero instead of its reset value. The benches now
assert rst_n 1 ns into the run. The logic outputs are all low at the operating point, where
the plates on open switches floated to about 0.24 V, and closing the switches at reset then
pulled vcm down by 134 mV, which takes microseconds to recover. The benches now give those
plates their tracking values as initial conditions, and reset moves vcm by about 1 mV.

Code error bow from the comparator input
----------------------------------------

The first static run at typical missed the 2 LSB row by 1 LSB. Its errors ran from +1 LSB
near zero through 0 at a quarter of full scale to +3 LSB at 996.6 mV, which the linear transfer
of the estimated top-plate capacitance does not predict. Two runs located the cause. An input
capacitor of 3.75 pF on vin left every code unchanged, so the input glitch at the sampling
instant is not it. Halving the area of the comparator's input pair (W from 4.5 um to 2.5 um)
took the errors of all eight inputs to within 1 LSB, so the bow comes from the voltage
dependence of the pair's gate capacitance on the top plates. The smaller pair leaves only
72 mV of tail headroom at slow, -20 C, against the 0.1 V budget, and a lower bias current that
restores it costs decision time and noise, so the pair was kept. Instead the P balance unit and
one more unit of the dummy ring became bottom-sampled units that are grounded in the hold,
which took the largest error to 2 LSB at typical and 1 LSB at slow.

Gate-level converter stopped on its time step
---------------------------------------------

With the maximum time step at 1 ns, which halves the time points of the co-simulated
converter, the run with the logic as kit gates on transistors stopped with "timestep too
small" at a logic edge, at node vin. The whole bench limited the step to 0.1 ns; the
co-simulated benches keep 1 ns.

At 0.1 ns a whole run took 26.9 min of CPU alone (typical, 1.08 V, scratch copy of the CI run
of 2026-12-26), the largest single run of CI. At 1 ns it stopped again at 609 ns, at node vin,
and at 0.5 ns at 1609.5 ns, at node vin, before the second track. At 0.25 ns it took 17.5 min
and gave the 0.1 ns run's code (340), its track, clock and data edges within 3 ps, and its
supply power within 0.1 % (58.383 against 58.352 uW); at 1.2 V it gave code 340, edges within
3 ps and 69.075 against 69.055 uW in 17.4 min. The whole bench now takes 0.25 ns.

Hold race between the counter and the dac flops
-----------------------------------------------

The whole bench converted 0.3335 V to 292 instead of 341 at typical, while the co-simulated
RTL converted it right. A run that saved the dac lines showed that at the fourth decision
dn7 fell but dp6 stayed low. The dac flops are clocked by sg13g2_lgcp_1, whose output drives
34 flops and rises over about 1 ns, while the cycle counter runs on clk itself; the counter
changed next_cycle, and with it the decoded inputs of the dac flops, before their clock
edge came. Zero-delay simulation of the same gates cannot show this. The dac flops now decode
a copy of next_cycle taken on the falling edge of clk, which holds for half a period on
either side of their edge. The data flops read the dac lines on the edge that returns them
to their sampling state, so they moved from a clock gate of their own onto the dac clock net,
with a load enable decoded from the same copy.
After the change the whole bench converts 0.3335 V to 340 at typical (1 LSB). The logic's
share of power at 1.2 V rose from 22.8 uW to 29.7 uW, because the data flops now see the
eleven dac clock edges of each conversion; it stays within the logic's budget of 35 uW.

CI read the sign-off verdict too strictly
-----------------------------------------

The first run of .ci/run on a clean clone ended "ci: sign-off did not end OPEN or PASS",
although `signoff run` had ended with SIGNOFF OPEN and every open row pending. The script
looked for a last line of exactly "SIGNOFF OPEN", while the line goes on with the
configuration's name and a summary. It now takes the word after SIGNOFF.

Top plates over the whole cycle at 0 V input
--------------------------------------------

With the precharge gone and the top-plate figures taken from the release of rst_n, the first
static run at typical read -1.71 mV at 0 V input. The P top switch opened for the priming
cycles with no lift, and its gate fell in 0.1 ns while it still conducted, so the plate
followed a dip of the input node. Three further changes were tried, each with the rails
bench at 1.32 V and 0 V input (typical, schematic logic co-simulated).

- Both top switches closing at k = 0 and the lifts returning at k = 1 left top_p at -11.3 mV:
  with the N bottoms already on vin, the N lift's return coupled through the N array into
  vin, and top_p followed it.
- The P switch back at k = 1 with its lift, and the N switch and lift at k = 0 on a lift
  line of their own (lift_n), removed that path. The P lift's 0.2 ns falling edge then
  reached the plate before the drivers of the other lines could hold their bottoms and
  pulled it to -8.2 mV, four times its share.
- A lift return slowed by an always-on long device took that to -0.68 mV. A long pull-down
  gate on the lift line itself had also delayed the rising edge, which must overlap the
  charge of the opening switch, and left -3.9 mV at the sampling edge.

What remains at 0 V input is a dip of about 0.5 mV at each opening of the P switch, before
its gate falls, and the slow return of the P lift while the plate tracks vin.

Driver halves dragging the shared top plate
-------------------------------------------

At k = 4 the tri-stated N halves leave vin together, one half toward vref and the other
toward ground. The halves share the top plate, so whichever path is faster drags the other
half and the plate past its final level. With the pull-down enable at vdd level the rails
bench read top_n at -122 mV at 1.32 V and 1.0 V input. The enable now swings to vref, so both
paths have about vref of gate drive at any supply. Pull-ups 3.8 times the pull-down width
then overshot top_n to 1.077 V at 1.08 V and 0 V input, 3 mV under vdd; 3.3 times keeps the
low end approached from above and 40 mV to spare at the high end. The plain P drivers met
the same drag at the return of k = 0 (-158 mV at 1.32 V), and their pull-ups went from 2.5 to
4.5 times the pull-down width.

Bootstrap rise rate
-------------------

A slow gate on the first bootstrap leaked its boost back to vdd, because the recharge device
took its gate from the slow switch gate, and any MOS that limits the rise rate carries the
whole boosted voltage, up to 2.3 V, at the start of the ramp. A fast inner boost node now
drives the recharge and control devices, and the switch gate charges from it through a kit
rhigh resistor whose length sets each instance's rate. A cascode source shared between the
gate and the boost node stepped the gate up at once, so each has its own. The cascodes saw
1.66 V while tracking at slow, -20 C, 1.32 V, and are now held at vdd by weak keepers. A weak
boost pull-down left the boost node stuck at 0.46 V in hold at fast and 85 C, which the
bench's rest figures now show. With the extracted switches, bootstrap_bottom at 120 um rose in
80 ns at slow, the N bottoms still loaded vin while top_p tracked, and top_p missed vin by
0.42 LSB after a full-scale step; 50 um brings it to 0.13 LSB.

Comparator input switches
-------------------------

The input switches first opened at the falling edge of k = 0 with the gates precharged to
vcm. The gates had followed top_p back toward VIN by then, and the precharge drew that charge
from vcm in every conversion, which moved vcm at sampling from 497.3 to 500.8 mV over the input
range. They now open when drive falls at k = 0, and a switch between the two gates takes the
place of the precharge, so nothing is drawn from vcm. A control on track_p or track_bottom was
rejected before any run, since it would have tied vcm to vin through the switches in priming.

Drawn cdac
----------

The kit's Magic nmos generator at widths of 0.15, 0.25 and 0.5 um gave Metal1, Via1 and Metal2
spacing errors between gate and source or drain contacts, and Metal1 and Metal2 area errors;
a larger gate-to-contact distance and larger pads fixed them. The first extracted DNL was
0.47 LSB: links across the rows coupled the plate margins to the top plate, and units beside
the ring had fewer links, so the two MSB halves differed by 0.22 units. Column stripes joined
by one TopMetal2 row, split MSB edge columns and the balance units in the ring columns took it
to 0.26 LSB. The TopMetal2 rows of both arrays side by side at the axis coupled top_p to top_n
by 13.6 fF; one row off the axis gives 5.2 fF. Magic exits 0 after a script error, so the
build reads its log.

vcm divider current
-------------------

With the divider at 5 uA (Thevenin resistance near 50 kOhm), vcm recovered from an input step
by only about half in each conversion. After a long reset with a late input change the first
valid result, the eighth, was 924 for 921 (``make long-reset``, extracted array), 3 LSB high,
with vcm still 3 mV low. The divider now draws 10 uA, which halves the recovery time constant
for 5 uW more from vref. In six conversions in a row (``make continuous``, typical) vcm now
sits 1.2 mV below VREF/2 at 0 V input instead of 2.7 mV, but at 749.512 mV it still falls by
2.7 mV and the code still settles at 769 for 767. That part of the drift did not move with
the divider's resistance, so it is not a mean current through the divider, and it stays on
the pending list. The continuous row, three conversions, reads 1 LSB at typical (``signoff sim
signoff/adc.toml continuous --corner typical``).

Where the top plates dip below ground
-------------------------------------

The lowest top-plate figures of the CI run of 2026-12-25 were traced to their instants in the
waveform tables of the static and rails runs (0 V input unless named). No change was made.

.. list-table::
   :header-rows: 1

   * - Run
     - Lowest top_p
     - Instant
   * - static, typical
     - -1.12 mV
     - release of rst_n (60.5 ns)
   * - static, slow
     - -2.96 mV
     - release of rst_n (60.5 ns)
   * - static, fast
     - -1.24 mV
     - k = 4 of the first conversion (598.7 ns)
   * - rails, 1.32 V, every corner
     - -1.27, -2.72 and -1.85 mV
     - k = 4 of the first conversion
   * - rails, 1.32 V, slow, 1.0 V input (top_n)
     - -16.5 mV
     - k = 4 of the first conversion (601.6 ns)

The benches assert rst_n 1 ns into the run and release it at 60 ns, less than one clock
period. In that time top_p has not come back from the step of the lines at the assertion,
because the P lift returns slowly through its long device and the P switch gate is not yet
boosted, so at typical and slow the figure is the plate still settling from power-on. After
the release the next dips at typical are -0.76 mV at k = 4, -0.41 mV in the tracking cycle and
about -0.3 mV at the start of priming and at the sampling instant. At k = 4 drive rises, the
tri-stated drivers take the initial state and the comparator's input switches join the preamp
gates to the plates, so the next change must look at those three, and a minimum reset width
in the datasheet would take the power-on part out of the figure.

The dip at k = 4 was then taken apart in scratch copies of the static run at 0 V input
(typical, time step limited to 20 ps, where the same event reads -0.76 mV). It is the falling
gate of the comparator's P-side input switch Xswitch_pp (4 x 0.5 um), which couples about
16 fC into the held top_p before the tri-stated drivers lift it. With that device at minimum
size the plate kept +0.95 mV at k = 4. Slowing the first inverter of the comparator's connect
buffer, so that the switch gate falls after the DAC lines have moved, left +0.03 mV (0.3 ns
later) and +0.45 mV (2.6 ns later). Neither went into the design. At 1.0 V input the N lines
pull top_n to within 1.9 mV of ground at slow by the same edge, so a later kick would land on
top_n instead, and the earlier dips of about -0.3 to -0.4 mV, where top_p follows vin below
ground through the 200 Ohm source while the switches and bootstraps draw their charge, remain
either way.

Forward bias in the boosted wells
---------------------------------

The n-well of each bootstrap's PMOS devices is the capacitor's top node. At the end of a
track bootstrap_bottom's 20 um capacitor held 0.82 V (fast, 1.32 V), so when its bottom plate
returned to ground the well fell 0.43 V below the recharge device's source at vdd for about a
nanosecond. Scratch copies of the bootstrap bench with the waveforms written out showed where
the charge went. About half charged the gates of the bottom switches and their wiring, about
80 fF. The rest flowed back to vdd through the recharge device while the boost node, behind
the weak pass device, lagged top by about 0.5 V during the first 15 ns of the gate's rise.
Every instance also put the boost node, the pass device's drain, up to 0.28 V over its well
(bootstrap_p, fast, 1.32 V), because the bottom plate was grounded within half a nanosecond and
top fell faster than the pass device could bring the boost node down.

bootstrap_bottom now has a 28 um capacitor, which keeps 1.0 V at fast, 1.32 V, and the bottom
plate's pull-down in every instance is 0.7 um wide instead of 1 um. A stronger pass device
was tried first, but its leakage left the boost node at 0.74 V between tracks. A 0.5 um
pull-down lowered the forward bias further but held the boost node up long enough to put
1.61 V across the boost cascode of bootstrap_p at slow, 1.32 V.

.. list-table:: Largest forward bias of a bootstrap junction (bootstrap bench, bootstrap schematic on the extracted array)
   :header-rows: 1

   * - Corner
     - 1.08 V, before
     - 1.08 V, after
     - 1.32 V, before
     - 1.32 V, after
   * - typical
     - 0.242 V
     - 0.136 V
     - 0.280 V
     - 0.162 V
   * - slow
     - 0.216 V
     - 0.121 V
     - 0.233 V
     - 0.139 V
   * - fast
     - 0.341 V
     - 0.197 V
     - 0.426 V
     - 0.241 V
   * - fast, -20 C
     - 0.260 V
     - 0.143 V
     - 0.301 V
     - 0.176 V

The boost reached by the bottom switches rose from 0.69 to 0.84 V at fast, 1.08 V, and their
lines settle 18 ns sooner there. The largest stress stays at slow, 1.32 V (1.598 V before,
1.600 V after), and top_n now stays 185 mV from vdd at slow, 1.08 V instead of 228 mV. In the
rails bench at typical, 1.32 V, the codes are unchanged and the distance below vdd moved by
less than 0.2 mV. The vin pin's dip at the sampling instant at 1.0 V input fell from 48 to
34 mV, since the pull-down of bootstrap_p draws less from the pin through the bootstrap's input
device. At 0 V input top_p went from -1.67 to -1.77 mV, about 11 ns after the bottom switches
close at k = 0 while it floats. A scratch copy of that run at 0 V input with the new pull-down
and the old capacitor read -1.67 mV, so the stronger bottom switches give the extra 0.1 mV.

Return at k = 0 and the initial state at k = 4
----------------------------------------------

With the top-plate window taken on to the second sampling instant, the return of the plain P
lines at k = 0 was the worst event of the cycle. At 1.0 V input the a halves rise while the b
halves hold top_p down, and at 0 V input the b halves fall while the a halves hold it up. The
same two devices of a line move at one end of the range and hold at the other, and the held
one gives way while the moving one is still fast, so the floating plate passes its target.
The pull-downs also took their gates from the logic at vddd and gained drive with vdd. A
scratch deck of the array, drivers and comparator alone, with the plates floating from their
end-of-search levels, reproduced the whole-converter figures within a few mV and ran in
seconds, so the sizes were chosen on it.

.. list-table:: Worst plate excursion at the ends of the range (scratch deck, extracted array)
   :header-rows: 1

   * - Event
     - Before
     - After
   * - return at 0 V input, top_p, slow, 1.32 V
     - -51.9 mV
     - +8.8 mV
   * - return at 1.0 V input, top_p above vdd, fast, 1.08 V
     - +52.0 mV
     - -94.7 mV
   * - initial state at 1.0 V input, top_n, slow, 1.32 V
     - -16.0 mV
     - +6.1 mV
   * - initial state at 0 V input, top_n above vdd, fast, 1.08 V
     - -8.8 mV
     - -30.4 mV

Every data gate now swings to vref through two minimum inverters on vref, so no pull-down
gains drive with vdd. In the plain drivers the second inverter takes the edge that returns the
line at k = 0 through a long device (10 um for the falling gate of an a half, 4 um for the
rising gate of a b half), which limits the moving current while every held gate stays fully on;
the search edges stay fast. The plain pull-downs went from 0.8 to 1.6 um a 128-unit half, which
alone took the 1.0 V overshoot from 121 to 0 mV at typical once the edges were slow. A 10 um
device on the b halves left the return at 0 V input 28 mV short of its level 40 ns after the
edge at slow; 4 um settles it in 20 ns and passes its level by 0.6 mV. In the tri-state
drivers the data device is 1.6 times the width of its enable, so that with a vref gate the
pull-down keeps the strength it had with a 1.08 V gate. A ratio of 1.0 let top_n pass 26 mV
over vdd at fast, 1.08 V and 0 V input, and 1.5 times the enable as well took top_n to
-18 mV at slow with 1.0 V input. With both enables slowed instead, top_n went 309 mV over vdd,
since the pull-up enable turned on before the pull-down enable.

Comparator input switches at k = 4 and the preamp gates after reset
-------------------------------------------------------------------

At k = 4 the falling gate of the P-side PMOS input switch put its charge into top_p before the
N device had joined the preamp gate to the plate, and at 0 V input the plate dipped 1.1 to
2.6 mV below ground. The N devices now close first, and the P devices follow from an inverter
on the N gates. At k = 0 the N devices open on a slow edge and the P devices after them; a
first version that opened them 0.1 ns sooner let the preamp gates leave the falling plate at a
higher level and took the return's lowest top_p from -1.67 to -2.38 mV (rails, typical,
1.32 V). With the old drivers, top_p at k = 4 and 0 V input went from -0.76 to +0.97 mV at
typical, 1.08 V, and from -1.85 to -0.01 mV at fast, 1.32 V, where the drivers' own edge
takes -0.87 mV with the switches held open. Halving the P switches removed more of the kick
but cut the margin of top_n below vdd at k = 4 from 9.2 to 4.7 mV (fast, 1.08 V).

The continuous bench then showed the rest of the loss. In its second and third conversions at
0 V input top_p held 1.85 mV above ground before k = 1, the lift's share, but in the first
conversion after reset it held -0.58 mV (typical, 1.32 V). The preamp gates had floated near
ground through reset, joined the plate at k = 4 from there, and left it at k = 0 at the
end-of-search level, near VREF/2, taking about 17 fC with them. A divider of two rhigh
resistors now holds the equalized gates near VREF/2 while the plates track, 1 uA from vref, and
the first conversion ends like the others. Together the two changes took rails_top_low at
typical, 1.32 V from -2.05 to -0.55 mV.

A 0.6 um lift pull-up in place of the minimum one, tried in a scratch copy to land the lift
sooner at the sampling instant, deepened the dip there from -0.46 to -0.73 mV (rails, typical,
1.32 V), so the lift driver stays at minimum.

A CI run that stopped in the spec check
---------------------------------------

The project's CI ran .ci/run on 1b82e29 for 2996 s and stopped with SIGNOFF FAIL in the spec
check of signoff/adc.toml, where the same commit ended SIGNOFF OPEN in .ci/run on a clean clone
on an 8-core machine here (39.6 min). The part of CI's output that could be read held the
check's notes but not its failed items, so which item failed was not seen. signoff counts a
command bench as one core, while static, continuous and rails start two or three ngspice
processes each; beside the other benches static took 20 to 22 min a corner against a time-out
of 30 min, and whole 27 to 29 min against 50 (run of 1b82e29 here). In CI the faults stage took
564 s, against 365 to 560 s here, and the spec stage, by difference, about 2370 s against 1904
to 1950 s here (runs of 28b9ba6 and 1b82e29). Whole sets the spec stage here; the same load a
third slower takes whole to about 2370 s and static to 1600 to 1760 s, close to its time-out
of 1800 s, and a static corner past it fails the check. That is the likely cause, not a seen
one. The time-outs of static, whole and continuous are now 60 min, and when make test fails
.ci/run prints signoff's check lines, failed items and verdicts again as the last lines of its
output.

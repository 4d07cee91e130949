capdualsar datasheet
====================

capdualsar is a 10-bit successive-approximation ADC hard macro on IHP SG13G2 for the
maximum-power-point tracker of a photovoltaic power stage. It converts a single-ended input of
0 to 1.0 V against a 1.0 V reference at 1 MS/s from a 14 MHz clock, on sg13_lv devices from 1.08
to 1.32 V and -20 to 85 C. Its capacitor DAC samples the input twice, as described in "Design of
a 12b SAR ADC for DMPPT Control in a Photovoltaic System" (section 3). The P array samples the
input on its top plate, and the N array samples it on its bottom plates while its top plate is
held at vcm, so the comparator sees 2 VIN - VREF after sampling and the MSB is decided before any
capacitor moves.

The cdac arrays and their switches are drawn, and every converter figure below comes from the extracted array with the other blocks as schematics with estimated wire loads, unless its table says otherwise. Each figure names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - analog in
     - input, 0 to 1.0 V, from a source of at most 200 Ohm (that of every bench), sampled on
       the rising clock edge of cycle 3
   * - vref
     - analog in
     - reference, 1.0 V from the board; it also feeds the DAC drivers, the vcm divider and the
       comparator bias
   * - clk
     - in
     - 14 MHz clock, fourteen cycles a conversion
   * - rst_n
     - in
     - reset, active low; the converter tracks while it is low
   * - data0 to data9
     - out
     - result, data9 is the MSB
   * - valid
     - out
     - high for one clock cycle when data holds a new result
   * - vdd, vddd
     - supply
     - analog and logic supplies, 1.08 to 1.32 V
   * - vss
     - ground
     -

Operation
---------

Cycles are counted from the rising clock edge, k = 0 to 13, with T = 71.4 ns.

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - rising, k = 0
     - The last decision is taken, data loads and valid is high for one cycle. The drivers of
       every bottom-sampled line (the N array and P lines 12 to 16) tri-state at their last
       levels, the other P lines return to their initial levels on edges slowed to about 20 ns,
       the comparator's input switches open, the N lift returns to ground and the N top switch
       closes to vcm.
   * - falling, k = 0
     - The bottom switches close to vin, their gate rising over 25 to 40 ns.
   * - rising, k = 1
     - The P top switch closes to vin, its gate rising over 12 to 20 ns, and the P lift returns
       to ground. The tri-stated lines take the initial state while they are off.
   * - rising, k = 3
     - Both top switches open (the sampling instant) and both lift units step to vref.
   * - falling, k = 3
     - The bottom switches open.
   * - rising, k = 4
     - The tri-stated drivers take the initial state of the search, and the comparator's
       input switches join the preamp gates to the plates.
   * - falling, k = 4 to 13
     - Ten comparisons, MSB first; each decision moves the DAC on the next rising edge.

No line is precharged between conversions. top_n is on vcm while the N bottoms return to vin,
and with a constant input the N bottoms end each search near VIN, so vcm sees little more than
the switch and bootstrap charge of each cycle. The P plate keeps its lift until its own switch
closes, so at 0 V input it settles 1.1 to 1.6 mV above ground once its bottom-sampled lines have
returned to vin. The comparator's preamp gates leave the plates at k = 0 and are held together near
VREF/2 while the plates track, so the charge that a plate holds never includes gate charge taken
at VIN, and the first conversion after reset finds the gates where every later one does.

At each end of the input range one group of lines moves a floating plate toward a rail while
the other lines hold: the plain P lines at the return of k = 0, and the tri-stated lines at the
initial state of k = 4. Every driver's data gate swings between ground and vref, so no
pull-down gains drive with vdd, and the plain drivers take the edge that returns a line at
k = 0 through a long device at their gate, so the moving lines cannot drag the held ones and
the plate approaches its level from mid-range.
The result of a conversion is on data from the rising edge of its k = 0, eleven clock cycles
after its sampling instant.

.. figure:: plots/conversion.png

   One conversion of 250.488 mV at typical, from the static run (schematic, co-simulated
   logic). The grey lines mark the sampling instant and the edge that loads the result; the
   first result after reset loads with valid low.

Reset and the first results
---------------------------

rst_n must be held low for at least five rising edges of clk (about 340 ns at 14 MHz) with the
clock running, once vdd, vddd and vref are up. Every converter bench applies exactly this reset:
rst_n is asserted 1 ns into the run and released 4.75 clock periods later, in the low phase of
clk. While rst_n is low the converter tracks the input, data and valid are 0 and no DAC line
moves. The boost capacitors and the comparator's preamp gates settle during the reset, but vcm
does not. It charges from its divider with a time constant near 0.7 us (Reference and vcm), so
in the first conversions after power-up top_n goes below ground at the 1.0 V end of the range.
After the release of rst_n, two priming cycles open every switch, so that each bootstrap
recharges its boost capacitor before the first sampling instant, and the first conversion
starts. No driver is enabled in priming; the lifts step with the opening of the top switches,
as at a sampling instant. The first seven results load data with valid low. During a long reset the boost
capacitors leak and the switches can no longer follow the input, so an input change late in
the reset reaches the arrays only after the release, and the N array then kicks vcm as after an
input step.

.. list-table:: Release after a long reset (``make long-reset``, typical, 1.08 V, extracted array)
   :header-rows: 1

   * - Conversion
     - vcm at sampling (mV)
     - Code
     - valid
   * - 1
     - 398.224
     - 975
     - 0
   * - 2
     - 463.719
     - 940
     - 0
   * - 3
     - 485.917
     - 928
     - 0
   * - 4
     - 493.340
     - 924
     - 0
   * - 5
     - 495.922
     - 923
     - 0
   * - 6
     - 496.785
     - 922
     - 0
   * - 7
     - 497.077
     - 922
     - 0
   * - 8
     - 497.176
     - 922
     - 1
   * - 9
     - 497.210
     - 922
     - 1

The run starts from the state that a reset of about a second leaves: the boost capacitors have
leaked until every switch gate sits at vdd, and both arrays still hold 0.95 V, while vin is
already 0.90 V (ideal code 921). A second of reset cannot itself be simulated, so this starting
state is an assumption of the run. The first result, 54 LSB high, and the next six load with
valid low, and the first valid result, the eighth, is 922, 1 LSB above the ideal code. The run
took about 27 min on one thread. With the earlier 5 uA divider the eighth result was 924, 3 LSB
high (design notes, vcm divider current).

Performance
-----------

The table holds every row of the two configurations, signoff/adc.toml (the specification's rows
and the project's own) and signoff/cdac.toml (the drawn array alone), with the worst figure over
the corners from ``signoff run`` in the CI run of 2026-12-25 on a clean clone. The corners are
typical (tt, 27 C), slow (ss, -20 C, passives wcs) and fast (ff, 85 C, passives bcs), at 1.08 V
unless the corner says otherwise. In the source column, extracted cdac means the converter with
the drawn and extracted array and the other blocks as schematics with estimated wire loads.

.. list-table:: Rows, CI run of 2026-12-25
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Bench
   * - static code error, eight inputs (static_code_error)
     - at most 2 LSB
     - 1 LSB on the first conversion after reset, which valid flags; 2 LSB at 749.512 mV once
       vcm has settled (``make continuous``, typical)
     - all
     - extracted cdac
     - static
   * - top plates above ground, whole cycle (top_plate_low)
     - at least 0 mV
     - -0.59 mV, not met, out of reach
     - fast
     - extracted cdac
     - static
   * - top plates below vdd, whole cycle (top_plate_high)
     - at least 0 mV
     - 27.9 mV
     - fast
     - extracted cdac
     - static
   * - whole converter with gate-level logic (function_typical)
     - at most 2 LSB
     - 1 LSB
     - typical
     - extracted cdac
     - whole
   * - comparator offset sigma, 30 samples (comparator_offset_sigma)
     - at most 4 mV
     - 2.05 mV
     - slow
     - schematic
     - comparator_offset
   * - comparator decision at 1 mV (comparator_decision)
     - at most 15 ns
     - 4.17 ns
     - slow
     - schematic
     - comparator_delay
   * - comparator noise, rms, an estimate from .noise (comparator_noise)
     - at most 300 uV
     - 222.2 uV
     - fast, 85 C
     - schematic
     - comparator_noise
   * - DNL under mismatch, 30 samples (dnl)
     - at most 0.5 LSB
     - 0.263 LSB
     - typical, sample 13
     - extracted cdac
     - cdac_dnl
   * - DNL, stretch (dnl_stretch)
     - at most 0.3 LSB
     - 0.263 LSB
     - typical, sample 13
     - extracted cdac
     - cdac_dnl
   * - SNDR, -0.5 dBFS at 14.40 kHz (sndr)
     - at least 55 dB
     - 60.67 dB
     - fast
     - model
     - model
   * - SFDR, stretch (sfdr_stretch)
     - at least 68 dB
     - 81.64 dB
     - slow
     - model
     - model
   * - model against transistors, static codes (model_agreement)
     - at most 1 LSB
     - 1 LSB at every corner
     - all
     - model, extracted cdac
     - static
   * - total power with reference current (power)
     - at most 90 uW
     - 69.1 uW
     - typical, 1.2 V
     - extracted cdac
     - whole
   * - logic testbench failures (logic_bench)
     - 0
     - 0 
     - typical
     - RTL, model
     - logic
   * - unknown output bits after reset (logic_reset)
     - 0
     - 0 
     - typical
     - RTL
     - logic
   * - setup slack, slow and fast, 5 % derate (flow_setup_slack)
     - at least 0 ns
     - 3.253 ns
     - typical
     - routed logic
     - flow
   * - hold slack, slow and fast, 5 % derate (flow_hold_slack)
     - at least 0 ns
     - 0.124 ns
     - typical
     - routed logic
     - flow
   * - violations after detailed routing (flow_violations)
     - 0
     - 0 
     - typical
     - routed logic
     - flow
   * - top plates above ground at 1.32 V (rails_top_low, own row)
     - at least 0 mV
     - -0.62 mV, not met
     - fast, 1.32 V
     - extracted cdac
     - rails
   * - top plates below vdd at 1.32 V (rails_top_high, own row)
     - at least 0 mV
     - 265.1 mV
     - fast, 1.32 V
     - extracted cdac
     - rails
   * - three conversions in a row of 0 V, 749.512 mV and 1.0 V (continuous_code_error, own row)
     - at most 2 LSB
     - 1 LSB
     - typical
     - extracted cdac
     - continuous
   * - top plates above ground over three conversions (continuous_top_low, own row)
     - at least 0 mV
     - -0.47 mV, not met
     - typical
     - extracted cdac
     - continuous
   * - top plates below vdd over three conversions (continuous_top_high, own row)
     - at least 0 mV
     - 58.9 mV
     - typical
     - extracted cdac
     - continuous
   * - top plates above ground at the return and the initial state, 1.08 and 1.32 V (drag_top_low, own row)
     - at least 0 mV
     - 5.34 mV
     - slow, 1.32 V
     - extracted cdac
     - drag
   * - top plates below vdd at the return and the initial state, 1.08 and 1.32 V (drag_top_high, own row)
     - at least 0 mV
     - 28.1 mV
     - fast, 1.08 V
     - extracted cdac
     - drag
   * - switch and bootstrap device voltage at 1.32 V (bootstrap_stress, own row)
     - at most 1.65 V
     - 1.603 V
     - slow, 1.32 V
     - extracted cdac
     - bootstrap
   * - bottom-switch gate rise at 1.32 V (bootstrap_bottom_rise, own row)
     - at least 8 ns
     - 27.4 ns
     - fast, 1.32 V
     - extracted cdac
     - bootstrap
   * - top_p tracking after a full-scale step (bootstrap_track, own row)
     - at most 0.25 LSB
     - 0.138 LSB
     - slow, 1.08 V
     - extracted cdac
     - bootstrap
   * - top_n above ground on vcm (bootstrap_top_n_low, own row)
     - at least 0 mV
     - 256.9 mV
     - fast, 1.32 V
     - extracted cdac
     - bootstrap
   * - top_n below vdd on vcm (bootstrap_top_n_high, own row)
     - at least 0 mV
     - 185.3 mV
     - slow, 1.08 V
     - extracted cdac
     - bootstrap
   * - forward bias of a bootstrap junction, 1.08 and 1.32 V (bootstrap_junction, own row)
     - at most 0.3 V
     - 0.240 V
     - fast, 1.32 V
     - extracted cdac
     - bootstrap
   * - cdac alone: DRC, LVS (signoff/cdac.toml)
     - 0, match
     - 0, match (1181 devices)
     -
     - drawn cdac
     - drc, lvs
   * - cdac fixed top-plate capacitance (top_p_fixed, top_n_fixed)
     - at most 5.3 units
     - 4.42 and 4.43 units
     - fast
     - extracted cdac
     - cdac_fixed

Every planted fault fails its row in the same run: comparator_wide_integration_caps
(decision at slow), drivers_enabled_through_k0 (code error in continuous conversion),
bootstrap_p_small_boost (SNDR at typical), driver_levels_on_vdd (drag_top_low at slow, 1.32 V,
where the drivers' level inverters on vdd take top_n to about -46 mV at k = 4) and
dac_n_wrong_half (failed checks of the logic testbench), and on signoff/cdac.toml
axis_row_without_bottom_vias fails LVS.

The static codes are 0, 2, 255, 511, 512, 767, 1020 and 1023 for the eight inputs at typical
and slow, and 0, 2, 255, 511, 511, 767, 1021 and 1023 at fast, so the error is 1 LSB at 3.418
and 250.488 mV, and at fast also at 500.488 and 996.582 mV. The model gives 256 at 250.488 mV
at typical and slow, 3 at 3.418 mV at slow, and 512 and 1020 at fast, within 1 LSB of the
transistors at every input. Each of these codes is the first conversion after the reset of
five clock edges, started with vcm at its divider's operating point, and loads with valid low.
Once vcm has settled to its level in continuous use, 749.512 mV reads 769 for 767, 2 LSB, at
typical (``make continuous``; Reference and vcm). The three top-plate rows at 0 V input are
missed by about 0.5 mV, at four instants of the cycle (Top plates); they stand on the pending
list after three recorded attempts, and the locked limits mark top_plate_low out of reach.

On the model the SNDR is 61.02, 61.01 and 60.67 dB at typical, slow and fast, and the SFDR
83.7, 81.6 and 82.1 dB. The DNL is 0.263 LSB in the worst of 30 mismatch samples of the
extracted array, and under 0.16 LSB in the other 28.

Power is the mean over one conversion of the power drawn from vdd, vddd and vref, at typical,
with the logic as synthesised kit gates on transistors.

.. list-table:: Power split (whole bench, typical, CI run of 2026-12-25)
   :header-rows: 1

   * - Supply
     - 1.08 V
     - 1.2 V
   * - analog (vdd)
     - 17.6 uW
     - 21.3 uW
   * - logic (vddd)
     - 21.5 uW
     - 28.5 uW
   * - reference (vref, DAC charge, the vcm divider and the comparator's gate divider)
     - 19.2 uW
     - 19.2 uW
   * - total
     - 58.4 uW
     - 69.1 uW

The logic's share includes the kit buffers that load data and valid in the bench, which run
from vddd. The reference share rose by about 4.5 uW when the vcm divider went to 10 uA, and by
1.1 uW with the divider that holds the comparator's preamp gates near VREF/2; the analog share
rose by 0.7 uW with the driver change at k = 0.

Top plates
----------

Both top plates must stay between ground and vdd over the whole conversion cycle, from the
release of rst_n through the return at k = 0 to the next sampling instant, which belongs to
every conversion in continuous use. They do not in two cases: at 0 V input, where top_p goes
about 0.5 mV below ground (below), and at the 1.0 V end in the first conversions after
power-up, where top_n goes below ground while vcm still charges from its divider (Reset and the
first results). Every converter bench starts with vcm at its divider's operating point, so none
shows the second case. static (1.08 V, eight inputs), rails (1.32 V, 0 V and
1.0 V) and continuous (typical, three conversions of 0 V, 749.512 mV and 1.0 V) take their
figures over that window, and print the vin pin's own lowest voltage beside them, since at 0 V
input top_p tracks the pin. drag repeats the two events at the ends of the range on the array
alone at both supplies.

.. list-table:: Top-plate extremes over the whole cycle (CI run of 2026-12-25, extracted array)
   :header-rows: 1

   * - Bench, corner, supply
     - Lowest plate
     - Least margin below vdd
     - Lowest vin pin
   * - static, typical, 1.08 V
     - -0.47 mV
     - 59.2 mV
     - -3.67 mV
   * - static, slow, 1.08 V
     - -0.37 mV
     - 61.6 mV
     - -2.83 mV
   * - static, fast, 1.08 V
     - -0.59 mV
     - 27.9 mV
     - -4.66 mV
   * - rails, typical, 1.32 V
     - -0.55 mV
     - 296.7 mV
     - -6.14 mV
   * - rails, slow, 1.32 V
     - -0.51 mV
     - 298.9 mV
     - -5.28 mV
   * - rails, fast, 1.32 V
     - -0.62 mV
     - 265.1 mV
     - -6.33 mV
   * - continuous, typical, 1.08 V
     - -0.47 mV
     - 58.9 mV
     - -3.67 mV
   * - drag, typical, 1.08 and 1.32 V
     - 6.11 mV
     - 59.9 mV
     -
   * - drag, slow, 1.08 and 1.32 V
     - 5.34 mV
     - 62.5 mV
     -
   * - drag, fast, 1.08 and 1.32 V
     - 6.77 mV
     - 28.1 mV
     -

.. figure:: plots/top_plates.png

   top_p and top_n over one whole cycle at 0 V and 1.0 V input, fast, 1.32 V (rails, extracted
   array), from the first sampling instant through the search, the return at k = 0 and the
   track to the next sampling instant.

At 1.0 V input top_p returns to within a few mV of VIN at k = 0 without passing it, and top_n
stays a few mV above ground from k = 4 on (3.9 to 6.1 mV in rails). The closest approach to vdd is top_n
at k = 4 with 0 V input, 27.9 mV below vdd at fast, 1.08 V, where the N pull-ups carry it about
77 mV past its level of 0.98 V. At 0 V input top_p
still goes about 0.5 mV below ground at four instants, where the plate follows the vin pin or
a switch edge on it, or held lines dragged by the move of other lines (design-review case R30):

- the opening of the P switch at the start of priming and at each sampling instant, for well
  under a nanosecond before the lift step lands (-0.43 to -0.48 mV);
- the return of the bottom-sampled P lines to vin at k = 0.5 while top_p floats, whose 4 ns
  move drags the held lines (-0.46 to -0.58 mV);
- the track after the P switch closes at k = 1 (-0.46 to -0.62 mV), where bootstrap_p draws
  the charge of its switch gate, about 35 fC, from the vin pin through the 200 Ohm source, the
  pin falls to about -1.4 mV, and the plate follows it through the switch.

Before k = 1 the plate sits 1.1 to 1.6 mV above ground at every corner and both supplies, the share of the P
lift, so the floating plate itself stays above ground. The vin pin falls further, to -3 to
-6 mV, when the bottom switches open at the falling edge of k = 3, but top_p is then off the
pin. top_plate_low, rails_top_low and continuous_top_low therefore stay on the pending list
with these figures after three recorded attempts (design notes, Return at k = 0 and the initial
state at k = 4; Comparator input switches at k = 4 and the preamp gates after reset).

Transfer
--------

With p units of fixed top-sampled capacitance on the P plate, n_s bottom-sampled units of the
array of which n_v start the search at vref, and B balance units outside the 512 that are
bottom-sampled and grounded in the hold, the linear transfer error is
e = (p - 1 - n_s) x + (n_v + 1 - p/2 - B/2) LSB, with x = VIN/VREF. Lines 12 to 16 give
n_s = 7, lines 12 and 14 start at vref (n_v = 3), and B = 2. The drawn array adds 4.0 units to
each plate at typical (3.7 at slow, 4.4 at fast, row top_p_fixed of signoff/cdac.toml) and the
comparator's P input 5.4 units, five MIM units of the array's size and its input switches.

The comparator's preamp gates are off the plates while they track, so the gate capacitance,
18 fF at 0 V and 113 fF at 1.0 V input, does not bend the transfer. ``make transfer`` converts
32 code centres between the static inputs (16, 48, ... 1008) at typical on the extracted array,
each as its own conversion from the operating point, and reads the error from the residue on
the plates at the last decision as well as from the code. ``make model-transfer`` converts the
same inputs and the eight static ones on the model with its parameters from the same corner.

.. figure:: plots/transfer.png

   Transfer error of the transistors and of the model on the same inputs (typical, 1.08 V,
   extracted cdac; made by ``make model-plots`` from ``make transfer`` and ``make
   model-transfer``).

.. list-table:: Transfer at typical, 1.08 V, extracted cdac
   :header-rows: 1

   * - Figure
     - Transistors (``make transfer``)
     - Model (``make model-transfer``)
   * - offset, from the residue
     - -0.98 LSB
     - -0.64 LSB
   * - gain error, from the residue
     - +1.55 LSB
     - +1.04 LSB
   * - INL, from the residue
     - 0.19 LSB
     - 0.06 LSB
   * - largest code error
     - 1 LSB (-1 from 16 to 329 mV, +1 above 950 mV)
     - 1 LSB (-1 from 3.4 to 79 mV)

Offset, gain error and INL are those of a straight line fitted to the residue over the 32
common inputs. The sweep of the transistors took 22.4 min on two processes. The linear formula above, with
p = 9.4 units, predicts an offset of -1.7 LSB and a gain error of +1.4 LSB. The two balance
units were fitted to the schematic array and have not been refitted to the extracted one; the
pending list keeps that. The model reads up to 0.3 LSB higher than the transistors at low
inputs, which may be the charge that the bottom switches inject and the model does not
carry, and the codes of
the two differ by at most 1 LSB (at 109.9 to 328.6 mV).

Model
-----

model/adc_model.sv is a real-number SystemVerilog model of the converter. It contains
sar_logic unchanged, and an analog part (adc_analog) that reacts to the logic's lines with the
timing of the circuit. Each bottom line is a capacitance to its top plate with the weight of
its line. A top plate keeps its charge while its switch is open, and its voltage is solved from
that charge whenever a line moves, with the fixed top-plate capacitance p and the comparator
input's capacitance against voltage. While a switch is closed its plate follows the input
through the switch's on-resistance at that input, stepped in time over the track, and the
bottom lines of each side track as one group. vcm is the divider's Thevenin source with its
decoupling, so the N array's C_N (VIN_prev - VIN) and the charge that bootstrap_n draws move it
as in the circuit. The comparator adds its offset and a noise sample from a fixed seed to the
plate difference, and a decision slower than the half period before the logic takes it
leaves the set-reset latch at its previous decision. The model does not carry the settling of the DAC drivers, the charge that
the bottom switches inject, or the sub-millivolt dips of vcm around k = 0.

Every parameter comes from runs of the blocks at the corner of the bench that uses the model
(benches/model_parameters.py), made again in each run: the weight of every line and p from
the extracted cdac, the comparator's input capacitance against voltage, the gate level that
each bootstrap reaches, the on-resistance of each switch at that gate level against the input,
the gate rise times, the charge that each top switch injects as it opens and that bootstrap_n
draws from vcm, the Thevenin voltage, resistance and capacitance of vcm_ref, and the
comparator's offset (nominal devices), noise (from .noise) and decision time at 1, 10 and
100 mV.

.. list-table:: Model parameters at typical, 1.08 V (``make model``, extracted cdac)
   :header-rows: 1

   * - Parameter
     - Value
   * - unit capacitor
     - 12.66 fF
   * - fixed top-plate capacitance, P and N
     - 9.21 and 5.40 units
   * - comparator input capacitance, low and high input
     - 31.2 and 144.0 fF
   * - P top switch on-resistance, low and high input
     - 900 and 1449 Ohm
   * - N top switch and MSB bottom switch on-resistance, mid-scale
     - 1216 and 3527 Ohm
   * - gate rise, P top and bottom switches
     - 16.2 and 36.1 ns
   * - vcm Thevenin voltage, resistance and capacitance
     - 499.95 mV, 27.4 kOhm, 20.3 pF
   * - charge drawn from vcm by bootstrap_n, closing and opening
     - 20.2 and 30.9 fC
   * - comparator offset, noise and decision at 1 mV
     - 0.018 mV, 174.7 uV rms, 2.63 ns

The model bench (benches/model.py) converts a coherent -0.5 dBFS sine of 4096 valid results
at two tones, 59 cycles (14.40 kHz, near the 14.3 kHz of the published design) and 2039 cycles
(497.8 kHz, near Nyquist), and measure/spectrum.py takes SNDR and SFDR from the codes. The
SNDR and SFDR rows use the first tone.

.. figure:: plots/model_spectrum.png

   Spectra of the two tones on the model at typical (``make model``, parameters from the
   extracted cdac and the schematic blocks; plotted by ``make model-plots``).

.. list-table:: Model bench (CI run of 2026-12-25, 1.08 V)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - SNDR at 14.40 kHz
     - 61.02 dB
     - 61.01 dB
     - 60.67 dB
   * - SFDR at 14.40 kHz
     - 83.7 dB
     - 81.6 dB
     - 82.1 dB
   * - top plates at 14.40 kHz, lowest and highest
     - 22.3 and 978.1 mV
     - 21.7 and 978.3 mV
     - 22.9 and 977.5 mV
   * - SNDR at 497.8 kHz
     - 56.15 dB
     - 53.21 dB
     - 56.28 dB
   * - SFDR at 497.8 kHz
     - 58.8 dB
     - 54.4 dB
     - 59.4 dB
   * - top plates at 497.8 kHz, lowest and highest
     - 28.2 and 973.2 mV
     - 28.2 and 973.2 mV
     - 28.2 and 973.2 mV

Near Nyquist the input moves by up to a full scale between samples, so the N array kicks vcm
in every conversion and the P plate tracks a fast input through an on-resistance that rises
with the input. The second harmonic, folded to 4.4 kHz (bin 18), then limits the SFDR, and the SNDR falls
to 53.2 dB at slow, below the 55 dB that the specification asks at the tone near 14.3 kHz.
Before the bootstrap change of the boosted wells it was 51.7 dB there; the larger boost
capacitor of bootstrap_bottom raises the bottom switches' drive.
Neither plate leaves the rails at either tone: the kick of vcm moves top_n toward mid-scale,
not away from it, so the estimate by hand of design-review case R18, about 0.1 V beyond the
rails, does not hold on the model.

Reference and vcm
-----------------

vcm is a kit poly divider from vref (about 10 uA, Thevenin resistance near 25 kOhm) with 20 pF
of MIM decoupling. While tracking, the N top plate takes C_N (VIN_prev - VIN) from vcm, about
1.5 pC for a quarter-scale step, so vcm recovers from an input step with tau = R_th (C_d + C_N),
near 0.7 us. With a constant input only the switch and bootstrap charge of each cycle reaches
vcm.

.. list-table:: Six conversions in a row (``make continuous``, typical, 1.08 V, extracted array)
   :header-rows: 1

   * - Conversion
     - vcm at sampling, 0 V (mV)
     - Code
     - vcm at sampling, 749.512 mV (mV)
     - Code
   * - 1
     - 497.935
     - 0
     - 498.353
     - 767
   * - 2
     - 498.028
     - 0
     - 497.091
     - 768
   * - 3
     - 498.558
     - 0
     - 496.160
     - 768
   * - 4
     - 498.736
     - 0
     - 495.839
     - 769
   * - 5
     - 498.795
     - 0
     - 495.731
     - 769
   * - 6
     - 498.814
     - 0
     - 495.694
     - 769

At 0 V vcm settles about 1.2 mV below VREF/2. At 749.512 mV it falls by 2.7 mV over six
conversions and the code settles 2 LSB above the ideal 767, at the limit of the static row.
Doubling the divider's current from 5 uA did not move this drift, so the divider's resistance
does not set it, and it stands on the pending list.

Input steps
-----------

The N array takes C_N (VIN_prev - VIN) from vcm while it tracks, so a full-scale step moves
vcm at the next sampling instant by about a fifth of the step (195 mV up and 192 mV down on the
model at typical), the next code is about a tenth of full scale off, and vcm recovers with
tau = R_th (C_d + C_N) (design-review cases R2 and R18). The step comes during the hold of the
first conversion, so the second conversion is the first of the new input.

.. list-table:: Full-scale steps (``make steps``, typical, 1.08 V, extracted array)
   :header-rows: 1

   * - Conversion after the step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - 0 to 1.0 V, code error (LSB)
     - -104
     - -34
     - -11
     - -3
     - 0
     - 0
     - 0
     - 0
   * - 1.0 to 0 V, code error (LSB)
     - +103
     - +33
     - +10
     - +2
     - 0
     - 0
     - 0
     - 0
   * - 0 to 1.0 V on the model
     - -102
     - -33
     - -11
     - -3
     - -1
     - 0
     - 0
     - 0
   * - 1.0 to 0 V on the model
     - +100
     - +32
     - +10
     - +2
     - 0
     - 0
     - 0
     - 0

Codes come within 1 LSB from the fifth conversion after a step either way; valid stays low
for the first seven results after reset for the same reason. The model rows come from ``make
model-steps`` (typical, noise off, parameters from the same corner), which carries the memory
of vcm: its first conversions are 102 and 100 LSB off, where the transistors' are 104 and 103,
and it too comes within 1 LSB at the fifth conversion. With the earlier 5 uA divider the
same run took seven and eight conversions, and the first was 113 LSB off. The transistor rows
come from the run after the driver change at k = 0 (``make steps``, typical, 2026-12-25); the
run before it read -105 for the first conversion of the rising step and -1 for the fifth.

The same run prints both top plates over every cycle, from the release of rst_n to the
sampling instant after the ninth result. Both plates stay at least 57.7 mV below vdd, where
the return at k = 0 after a step went 39.8 mV above vdd before the driver change. top_p goes
0.38 mV below ground at 0 V input, where it tracks the vin pin (Top plates). It finds no device
above 1.48 V. ``make overstress`` (fast, -20 C) found 1.60 V at 1.32 V and 1.45 V at 1.08 V
on every switch, bootstrap device and comparator input device before the driver change, and
was not run again after it. A full-scale fall with a 1 ns edge while top_p tracks put 1.76 V
on the P top switch at fast, -20 C, 1.32 V in a first placement of the step, since the
resistor-fed gate follows vin down with a delay; an input that falls faster than the gate's
time constant of a few ns during tracking is outside the rated use.

Inputs beyond the range
-----------------------

An input below 0 V converts to code 0 and one above VREF to code 1023. ``make beyond`` runs
the whole converter (logic co-simulated, typical, 1.08 V, extracted array) with -0.1 V and with
1.1 V for one conversion from the operating point, then steps the input to the nearest static
input inside the range and converts eight more times.

.. list-table:: Inputs beyond the range (``make beyond``, typical, 1.08 V, extracted array)
   :header-rows: 1

   * - Conversion
     - Input (mV)
     - Code
     - Input (mV)
     - Code
   * - 1
     - -100.000
     - 0
     - 1100.000
     - 1023
   * - 2
     - 3.418
     - 0
     - 996.582
     - 1023
   * - 3
     - 3.418
     - 0
     - 996.582
     - 1023
   * - 4
     - 3.418
     - 1
     - 996.582
     - 1022
   * - 5
     - 3.418
     - 1
     - 996.582
     - 1021
   * - 6 to 9
     - 3.418
     - 2
     - 996.582
     - 1020

The ideal codes of the two inputs inside the range are 3 and 1020. The conversions after the
return are those of any input step of about 100 mV. The N array moves vcm with the input by
about a fifth of the step (20.4 mV up after the rise to 3.418 mV, 20.3 mV down after the fall
to 996.582 mV) and vcm recovers by about two thirds in each conversion, so the codes stay at
0 and 1023 for two conversions after the return and come within 1 LSB at the fifth and the
fourth. Over the run the top plates follow the input beyond the
rails, to -100.8 mV and to 126 mV above vdd, and no switch, bootstrap or comparator input
device sees more than 1.57 V between any two of gate, source and drain.

Sampling switches and device voltages
-------------------------------------

Each sampling switch is an NMOS whose gate a bootstrap lifts to VIN + VDD (vcm + VDD for the
N top switch) while it tracks. The gate charges from the boost capacitor's top through a kit
rhigh resistor, whose length sets the rise for the line that the switch closes.

.. list-table:: Bootstraps
   :header-rows: 1

   * - Instance
     - Resistor, boost capacitor
     - Line closed
     - Gate rise, 10 to 90 %, at 1.32 V
   * - bootstrap_p
     - 100 um, 20 x 20 um
     - top_p, 6.4 pF on a 1 um switch
     - 11 to 20 ns
   * - bootstrap_n
     - 2 um, 14 x 14 um
     - top_n, already near vcm when it closes
     - 3 to 5 ns
   * - bootstrap_bottom
     - 50 um, 28 x 28 um
     - all bottom switches, lines up to 1.6 pF
     - 26 to 44 ns

The bootstrap bench drives the three instances with the drawn switches, the cdac lines, vcm_ref
and the comparator as loads, through a full-scale step each way. No gate-source, gate-drain or
drain-source voltage of a switch or a bootstrap device passes 1.61 V at 1.32 V (row
bootstrap_stress; the largest is 1.600 V at slow, 1.32 V). Gate to bulk reaches 2.23 V and
junction reverse bias 2.28 V at 1.32 V, since a bootstrapped gate holds VIN + VDD over a vss
bulk for the whole track; they are printed apart and not judged against 1.65 V. No junction of
a bootstrap is forward biased by more than 0.24 V (row bootstrap_junction, fast, 1.32 V),
counting the boosted wells, whose p+ nodes are the recharge device's source at vdd and the
boost node. The switches' own lines go at most 30 mV below ground (line_forward_v). top_p is
within 0.16 LSB of the input pin at the sampling instant after a full-scale step at slow,
-20 C, 1.08 V (row bootstrap_track). After a full-scale step top_n settles onto vcm through
bootstrap_n within 196 ns of its gate's start at slow, -20 C, 1.08 V (181 ns at typical),
inside the 214 ns from k = 0 to the sampling instant, and stays at least 185 mV from either
rail at every corner (design-review case R6, settle_n_ns of the bench). These figures come from
the bootstrap bench at the three corners and both supplies and at fast, -20 C, on the extracted
array. An earlier run with 10 fF less on the lift lines read top_n about 200 mV closer to the
rails, so the bench's start state is on the pending list.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges with
``make crossings`` (configuration crossings/adc.toml, outside CI), on the extracted array and
the schematics of the other blocks.

.. list-table:: Crossing runs (``make crossings``, 2026-12-25; bootstrap and rails rerun with the 10 uA divider)
   :header-rows: 1

   * - Crossing
     - Decision at 1 mV
     - Noise at 85 C
     - DNL, 30 samples
     - Bootstrap stress at 1.32 V
     - top_p tracking
     - Top plates at 1.32 V (rails)
   * - slow, -20 C, 1.08 V
     - 4.17 ns
     - 204.7 uV
     - 0.258 LSB
     - 1.598 V
     - 0.194 LSB
     - -16.5 mV (top_n at k = 4, 1.0 V input)
   * - fast, 85 C, 1.08 V
     - 1.93 ns
     - 222.2 uV
     - 0.267 LSB
     - 1.442 V
     - 0.033 LSB
     - -1.85 mV
   * - fast, -20 C, 1.32 V
     - 2.15 ns
     - 142.7 uV
     - 0.267 LSB
     - 1.507 V
     - 0.005 LSB
     - -2.08 mV
   * - ff, res and cap wcs, 27 C
     - 1.97 ns
     - 229.9 uV
     - 0.259 LSB
     - 1.514 V
     - 0.029 LSB
     - -1.83 mV
   * - ss, res and cap bcs, 27 C
     - 4.24 ns
     - 229.5 uV
     - 0.267 LSB
     - 1.565 V
     - 0.054 LSB
     - -10.9 mV

Every comparator, DNL and bootstrap row holds at every crossing. These runs came before the
drivers, the comparator's input switches and bootstrap_bottom were changed for the whole-cycle
window, and were not repeated after them. Then the rails bench missed its row at every crossing
by the dip of top_p at 0 V input, and at slow, -20 C also by an undershoot of top_n at k = 4
at 1.0 V input, where the N pull-downs outran the pull-ups that hold the other halves. After
the change the drag bench, which repeats that event and the return at k = 0 on the array
alone, holds both its rows at the crossings too: top plates at least 6.67 mV above ground and
34.4 mV below vdd at fast, -20 C, 5.90 mV and 30.2 mV with fast transistors on wcs passives,
and 6.41 mV and 79.1 mV with slow transistors on bcs passives (signoff sim of 2026-12-25, 1.08
and 1.32 V).

Layout
------

.. figure:: plots/layout.png

   The drawn cdac (layout/cdac.tcl, drawn by ``make layout``, plotted by doc/plots/layout.py).

The cdac is one 34 x 34 grid of 2.8 x 2.8 um cap_cmim units at a 4.6 um pitch, 35620 um2 with
its switches. The P array takes the 16 rows above the comparator axis and the N array the 16
below, mirrored, inside one ring of dummy units. The MSB halves share the two edge column pairs
row by row, lines 2 to 5 take whole mirrored column pairs, and the middle columns hold lines 6
to 16 and the lift in point symmetry. Each top plate is a set of TopMetal1 column stripes
joined by one TopMetal2 row one row off the axis, which keeps the top_p to top_n coupling at
5.2 fF. Unit bottoms run down Metal4 tracks in their column to Metal3 buses beyond the ring,
the P buses above and the N buses below, and the bottom switches sit beyond the buses. The
drivers stay a schematic leaf. ``signoff run signoff/cdac.toml`` finds no DRC error and an
LVS match, and layout/rules.py finds no LU.b or wide-line spacing violation. The extracted cell
adds 4.0 units of fixed capacitance to each top plate at typical (3.7 at slow, 4.4 at fast),
against 5.3 units left of the plan's 10-unit budget by the comparator.

Routed logic
------------

.. figure:: plots/logic_layout.png

   sar_logic routed by the kit's stock OpenROAD flow (``make flow``, plotted by
   doc/plots/logic_layout.py).

``make flow`` runs the stock OpenROAD flow of the kit on rtl/sar_logic.sv (flow/config.mk,
flow/sar_logic.sdc) and then times the routed design with OpenSTA at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners of the kit, one corner a session, with parasitics
extracted from the routing and a 5 % derate on every delay. The flow repairs at both corners.

.. list-table:: Routed logic (flow bench, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, slow and fast
     - 3.253 ns (slow)
   * - worst hold slack, slow and fast
     - 0.124 ns (slow, removal of rst_n)
   * - violations after detailed routing
     - 0
   * - cell area
     - 5902 um2, about 367 cells
   * - die
     - 137.2 x 137.2 um
   * - power at 14 MHz, typical Liberty (1.2 V, 25 C)
     - 127 uW, an OpenSTA estimate

The clock is 71.4 ns on clk. rst_n is taken to come from a rising-edge flop elsewhere on the
chip, with its release timed as recovery and removal at every flop, the negative-edge ones
too. comp is taken to arrive 20 ns after the falling edge of clk (comp_clk insertion, the
comparator's 15 ns decision limit and wire). Every output must reach the edge of the macro
within 5 ns of the edge that launches it. Nothing is cut. Two timing exceptions stand in the
SDC. The track_bottom latch gets a generated clock of drive's shape on its enable, so it is
timed as a latch, and its output check is moved by a multicycle of 4 to the rising edge of
cycle 4, when the bottom switches must be open, because the latch's output never changes at
its opening edge. The clock gates get their gating checks.

The power figure is OpenSTA's, from the switching activity of an RTL run of 20 conversions with
random decisions. It is far above the 28.8 uW that the whole bench draws from vddd on
transistors, partly because OpenSTA adds each flip-flop clock pin's unconditional internal
power to its conditional groups in the kit's Liberty, which doubles the flip-flop clock power.
The transistor figure is the one that counts against the power row. The stock flow maps the
set flip-flops of dp and dn as reset flip-flops with an output inverter and adds port buffers,
so in the routed logic these lines come from a gate after their flip-flop.

Logic verification
------------------

Two Icarus testbenches check sar_logic at the register-transfer level (the logic bench of
signoff/adc.toml, ``make logic``).

The self-checking testbench (benches/logic_bench.sv) runs the logic around the model for 5036
conversions from a fixed seed. The input is held at random values or at the ends of the range
from -0.3 to 1.3 V, changed once in a conversion at a random time, or a sine that runs past
both ends, and resets fall mid-conversion and in the priming cycles. For each conversion the
testbench records the ten comparator decisions that the logic takes, and checks that data
holds exactly those decisions, that valid is high for one cycle in k = 0 only from the eighth
result after each reset, and that data and valid change only on a rising clock edge or at a
reset. It checks the control lines against the timing of the Operation section a quarter
period after every edge, and checks the DAC lines against a successive approximation of its
own, line by line and by the charge that they put on each side. An unknown decision or data
bit fails. The run must reach codes 0 and 1023 and inputs beyond both ends.

The reset test (benches/logic_reset.sv) asserts rst_n at power-up and at 48 later points
(mid-conversion, in the priming cycles, while tracking, and pulses that end between two clock
edges) and counts every output bit that is unknown or floating through reset and after its
release, checked at every change and a quarter period after every edge. data or valid other
than 0 during reset counts as a failure. The kit clock gate's latch has no reset, so comp_clk
is unknown from power-up until the first high phase of clk. The count therefore starts at the
first rising clock edge of the first reset, and the bits before it are printed apart
(power_up_unknowns). Every later reset is checked from its assertion.

.. list-table:: Logic testbenches (``signoff sim signoff/adc.toml logic``, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Value
   * - failed checks (row logic_bench)
     - 0
   * - unknown output bits after reset (row logic_reset)
     - 0
   * - conversions, of which code 0 and code 1023
     - 5036, 609 and 429
   * - conversions with the input below 0 V and above 1.0 V
     - 695 and 597
   * - resets, testbench and reset test
     - 11 and 49
   * - run time
     - about 70 s

The planted fault dac_n_wrong_half writes the N line of a step on its a half after a high
decision, so the N array does not move while data still reads right. The testbench counts
219,382 failed checks on it (a run by hand on a patched copy), and CI runs it as a fault of the
configuration.

Changes from the published design
---------------------------------

The converter keeps the dual sampling of "Design of a 12b SAR ADC for DMPPT Control in a
Photovoltaic System" (section 3): the upper array samples on its top plate, the lower array on
its bottom plates, and the MSB is decided from the sampled difference without a capacitor. The
published design is a 12-bit converter in 0.35 um BCD at 3.3 V and 1.25 MS/s (section 4,
Table 1). The changes below follow from the process and the application.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - capdualsar
     - Reason
   * - Supply
     - 3.3 V
     - 1.08 to 1.32 V
     - sg13_lv devices allow 1.65 V across any terminal pair, so the converter runs from the
       core supply, and every plate must stay between the rails with no headroom to spare.
   * - Resolution
     - 12 bits, from a 10-bit array with VCM-based switching of the LSB
     - 10 bits, 512 units a side
     - The VCM-based LSB switching is left for later work on the same array. Without it the
       10-bit array gives 10 bits, which meets the 55 dB SNDR of the tracker.
   * - Input range and reference
     - 0 to 3.3 V, against the supply
     - 0 to 1.0 V, against a 1.0 V reference from the board
     - The divided panel voltage is brought into a range that the low-voltage devices can
       sample, with 80 mV left below vdd at 1.08 V.
   * - Sampling switch
     - not described in the text
     - bootstrapped NMOS, three instances
     - At 1.08 V a plain NMOS with its gate at vdd has too little overdrive near 1.0 V input,
       and the N top switch passes vcm with 0.58 V of gate drive at slow, -20 C. Each bootstrap
       holds its gate at its source plus vdd, with a rise rate set for the line that it closes
       (design-review cases R4, R6, R12 and R14).
   * - Rate and clock
     - 1.25 MS/s
     - 1 MS/s, fourteen cycles of 14 MHz
     - Two cycles of tracking, ten decisions and the return of the lines fit the tracker's
       clock.

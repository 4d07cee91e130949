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

Every figure below comes from the schematic with estimated wire loads. No block is drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - analog in
     - input, 0 to 1.0 V, sampled on the rising clock edge of cycle 3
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
     - The last decision is taken, data loads and valid is high for one cycle. The DAC returns
       to its sampling state with every bottom-sampled unit driven to vref.
   * - falling, k = 0
     - The bottom-sampled drivers tri-state, then the bottom switches close to vin.
   * - rising, k = 1
     - The top switches close, top_p to vin and top_n to vcm.
   * - rising, k = 3
     - Both top switches open (the sampling instant) and both lift units step to vref.
   * - falling, k = 3
     - The bottom switches open.
   * - rising, k = 4
     - The tri-stated drivers take the initial state of the search.
   * - falling, k = 4 to 13
     - Ten comparisons, MSB first; each decision moves the DAC on the next rising edge.

The top_n switch closes only once the N bottoms follow vin, so that with a constant input the
N top plate returns to its sampled charge and draws nothing from vcm. The result of a
conversion is on data from the rising edge of its k = 0, eleven clock cycles after its sampling
instant.

Reset and the first results
---------------------------

While rst_n is low the converter tracks the input, data and valid are 0 and no DAC line moves.
After the release of rst_n, two priming cycles open every switch, so that each bootstrap
recharges its boost capacitor before the first sampling instant, and the first conversion
starts. The first seven results load data with valid low. During a long reset the boost
capacitors leak and the switches can no longer follow the input, so an input change late in
the reset reaches the arrays only after the release, and the N array then kicks vcm as after an
input step. Seven conversions bring vcm back within 1 LSB after a full-scale change.

Reference and vcm
-----------------

vcm is a kit poly divider from vref (about 5 uA, Thevenin resistance near 50 kOhm) with 20 pF
of MIM decoupling. While tracking, the N top plate takes C_N (VIN_prev - VIN) from vcm, about
1.5 pC for a quarter-scale step, so vcm recovers from an input step with tau = R_th (C_d + C_N),
near 1.3 us. With a constant input only the switch and bootstrap charge of each cycle reaches
vcm.

.. list-table:: Six conversions of 0 V in a row (``make continuous``, typical, schematic)
   :header-rows: 1

   * - Conversion
     - vcm at sampling (mV)
     - Code
   * - 1
     - 498.585
     - 0
   * - 2
     - 498.575
     - 0
   * - 3
     - 498.570
     - 0
   * - 4
     - 498.567
     - 0
   * - 5
     - 498.565
     - 0
   * - 6
     - 498.564
     - 0

vcm settles 1.44 mV below VREF/2 and repeats within 25 uV from one sampling instant to the next,
and the code is 0 in all six, with valid low, as for the first seven results after reset. The
single conversion of the static bench samples at 498.6 mV, so it sees the same vcm as
continuous conversion. The run took about 15 min on one thread.

Transfer
--------

With p units of fixed top-plate capacitance on each side and n_s bottom-sampled P units, of
which n_v start the search at vref, the linear transfer error is
e = (p - 1 - n_s) x + (n_v + 1 - p/2) LSB, with x = VIN/VREF. The cdac netlist alone carries
3.9 units of fixed capacitance on each top plate and the comparator's input pair adds about
4.7, so p is near 8.6. The P lines 12 to 16 (7 units) and two balance units in the dummy ring
are bottom-sampled, so n_s = 9, and lines 12 and 14 start at vref, so n_v = 3.

The static run shows an error that the linear transfer does not predict: -1 LSB near a quarter
of full scale, +1 LSB at three quarters and +2 LSB at 996.6 mV, at typical. The bottom-sampled
balance units took the largest error from 3 LSB to 2 LSB. The cause of the remaining bow is
not yet found.

Performance
-----------

RESULTS_TABLE

Power is the mean over one conversion of the power drawn from vdd, vddd and vref, at typical
and 1.2 V, with the logic as synthesised kit gates on transistors.

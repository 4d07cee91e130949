# capdualsar

capdualsar is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP SG13G2 for the maximum-power-point tracker of a photovoltaic power-management chip. It converts a single-ended input of 0 to 1.0 V against a 1.0 V reference from the board, runs on sg13_lv devices from 1.08 to 1.32 V and from -20 to 85 C, and takes fourteen cycles of a 14 MHz clock for each conversion. It is built around a dual-sampling capacitor DAC, taken from "Design of a 12b SAR ADC for DMPPT Control in a Photovoltaic System" (section 3): the P array samples the input on its top plate and the N array on its bottom plates, so the comparator sees 2 VIN - VREF and the MSB needs no capacitor.

```
 vin ──┬──[bootstrap_p]────── top_p ──┐                 ┌── data[9:0], valid
       │                    (P array)  ├─[comparator]──[sar_logic]── clk, rst_n
       └──[bootstrap_bottom]─ N bottoms│                 │
 vref ──[vcm_ref]── vcm ─[bootstrap_n]─ top_n ─┘   dp, dn, lift_p/n, drive, track_*
```

## Results

Figures from `signoff run signoff/adc.toml` and `signoff run signoff/cdac.toml` in the run of .ci/run of 2026-12-26 on a clean clone of 8f77f92 with an empty HOME, on 8 cores, which ended SIGNOFF PASS on signoff/cdac.toml and SIGNOFF OPEN on signoff/adc.toml: the three rows that fail, all at 0 V input, are on the pending list, and top_plate_low is marked out of reach in the locked limits. The cdac (both arrays and their switches) comes from its extracted layout; the drivers, bootstraps, comparator and vcm_ref are schematics with estimated wire loads, so signoff labels each row "on the schematic". The SNDR and agreement rows come from the real-number model with its parameters from block runs at the same corner. The corners are typical (tt, 27 C), slow (ss, -20 C) and fast (ff, 85 C), at 1.08 V unless named. The datasheet has every row with its corner and bench.

| row | limit | figure | worst corner | from | bench |
|---|---|---|---|---|---|
| static code error, eight inputs | at most 2 LSB | 1 LSB on the first conversion after reset, which valid flags; 2 LSB at 749.512 mV once vcm has settled (`make continuous`, typical) | all | extracted array | static |
| top plates above ground, whole cycle | at least 0 mV | -0.59 mV, not met, out of reach (pending) | fast | extracted array | static |
| top plates below vdd, whole cycle | at least 0 mV | 27.9 mV | fast | extracted array | static |
| whole converter, gate-level logic | at most 2 LSB | 1 LSB (340 for 341) | typical | extracted array | whole |
| comparator offset sigma | at most 4 mV | 2.05 mV, 30 samples | slow | schematic | comparator_offset |
| comparator decision at 1 mV | at most 15 ns | 4.17 ns | slow | schematic | comparator_delay |
| comparator noise, rms (an estimate from .noise) | at most 300 uV | 222.2 uV | fast, 85 C | schematic | comparator_noise |
| DNL under mismatch | at most 0.5 LSB (stretch 0.3) | 0.263 LSB, 30 samples | typical | extracted array | cdac_dnl |
| SNDR, -0.5 dBFS at 14.40 kHz | at least 55 dB | 60.67 dB | fast | model | model |
| SFDR (stretch) | at least 68 dB | 81.64 dB | slow | model | model |
| model against transistors, static codes | at most 1 LSB | 1 LSB at every corner | all | model, extracted array | static |
| total power with reference current | at most 90 uW | 69.1 uW (logic 28.5, reference 19.2) | typical, 1.2 V | extracted array | whole |
| logic testbench, reset test | 0 failures, 0 unknown bits | 0, 0 (5036 conversions) | RTL | model | logic |
| routed logic: setup and hold slack at slow and fast with a 5 % derate, route violations | at least 0 ns, 0 | 3.253 ns, 0.124 ns, 0 | slow Liberty | routed logic | flow |
| continuous conversion, 0 V, 749.512 mV and 1.0 V (own row) | at most 2 LSB | 1 LSB | typical | extracted array | continuous |
| top plates over three conversions in a row (own rows) | at least 0 mV | -0.47 mV, not met (pending); 58.9 mV below vdd | typical | extracted array | continuous |
| top plates at 1.32 V, whole cycle (own rows) | at least 0 mV | -0.62 mV, not met (pending); 265.1 mV below vdd | fast | extracted array | rails |
| top plates at the return of k = 0 and the initial state of k = 4, 1.08 and 1.32 V (own rows) | at least 0 mV | 5.34 mV; 28.1 mV below vdd | slow, 1.32 V; fast, 1.08 V | extracted array | drag |
| bootstrap device voltage at 1.32 V (own row) | at most 1.65 V | 1.603 V | slow | extracted array | bootstrap |
| bottom-switch gate rise at 1.32 V, top_p tracking, top_n inside the rails (own rows) | at least 8 ns; at most 0.25 LSB; at least 0 mV | 27.4 ns; 0.138 LSB; 185 mV | fast; slow; slow | extracted array | bootstrap |
| forward bias of a bootstrap junction, 1.08 and 1.32 V (own row) | at most 0.3 V | 0.240 V | fast, 1.32 V | extracted array | bootstrap |
| cdac alone: DRC, LVS, fixed top-plate capacitance (signoff/cdac.toml) | 0, match, at most 5.3 units | 0, match, 4.43 units | fast | extracted array | cdac_fixed |

The top plates stay inside the rails over the whole cycle except at 0 V input, where top_p goes about 0.5 mV below ground, and at the 1.0 V end in the first conversions after power-up, where top_n goes below ground while vcm still charges from its divider. At 0 V input bootstrap_p draws the charge of its switch gate from the pin through the 200 Ohm source as the P switch closes, and the pin falls to about -1.4 mV; the datasheet's Top plates section has the four instants and their figures.

Six planted faults are caught in the same run: in the circuits comparator_wide_integration_caps (which takes the decision time to 21.3 ns at slow), bootstrap_p_small_boost (which takes the model's SNDR to 15.6 dB) and driver_levels_on_vdd (the drivers' level inverters on vdd, which take drag_top_low to -46.6 mV at slow, 1.32 V), in the layout axis_row_without_bottom_vias, and in the logic dac_n_wrong_half and drivers_enabled_through_k0 (15 LSB of continuous code error).

## Ports

| port | direction | function |
|---|---|---|
| vin | analog in | input, 0 to 1.0 V, from a source of at most 200 Ohm (that of every bench) |
| vref | analog in | reference, 1.0 V |
| clk | in | 14 MHz clock |
| rst_n | in | reset, active low; the converter tracks while it is low |
| data0 to data9 | out | result, data9 is the MSB |
| valid | out | high for one clock cycle when data is new |
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic supply, same range |
| vss | ground | |

## Using the project

The sign-off tool `signoff` must be installed (it is on the project's machines at /usr/local/bin). It judges every row of the specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | builds the co-simulated logic and the extracted array, and converts a default input (0.3335 V) on the whole converter at typical, printing the code; about 1.5 min |
| `make whole` | the whole bench at typical: the converter with the logic as synthesised kit gates on transistors, about 18 min a run |
| `make test` | builds the cdac layout, checks it with layout/rules.py, runs the Python tests, then `signoff run` on signoff/cdac.toml and signoff/adc.toml |
| `make layout`, `make rules`, `make extract` | the cdac GDS from layout/cdac.tcl in Magic (build/layout/cdac.gds), the LU.b and wide-line spacing check on it, and its extraction for the runs outside sign-off |
| `make continuous`, `make long-reset`, `make transfer` | six conversions in a row of 0 V, of 749.512 mV and of 1.0 V; the release after a long reset with a late input change (about 27 min on one thread); 32 code centres between the static inputs with the INL (about 21 min on two processes) |
| `make steps`, `make overstress` | full-scale input steps both ways on the whole converter: eight conversions after each step at typical (design-review case R2), and the device voltages at fast, -20 C, 1.32 V and 1.08 V (R4); both print the top plates and the vin pin over every cycle |
| `make beyond` | inputs of -0.1 V and 1.1 V, each followed by eight conversions of the nearest static input inside the range, at typical |
| `make model`, `make model-steps`, `make model-transfer`, `make model-plots` | the model bench at typical (block runs, then two -0.5 dBFS tones); full-scale steps on the model; the model on the inputs of `make transfer`; the spectrum and transfer plots (needs matplotlib) |
| `make logic` | the logic's self-checking testbench around the model and its reset test, in Icarus |
| `make flow` | the kit's stock OpenROAD flow on sar_logic, then timing of the routed logic at the slow and fast Liberty corners, about 2 min |
| `make crossings` | each block's shortest bench at slow and -20 C, fast at 85 C and 1.08 V, fast at -20 C and 1.32 V, and passives against transistors, through crossings/adc.toml, which CI does not run |
| `make cosim`, `make synth` | the co-simulated logic for the every-corner benches, and the gate-level logic for the whole bench |
| `bash .ci/run` | what CI runs: installs the packages, builds from source, `make test`, prints signoff/pending and the spec table of signoff/adc.toml; when `make test` fails, it prints signoff's check lines, failed items and verdicts again as its last lines and exits 1 |

The kit is taken from `$PDK_ROOT` (default /opt/pdk), and OpenROAD-flow-scripts from `$FLOW_HOME` (default /opt/orfs/flow in .ci/run). The build needs ngspice 45 with its d_cosim code model and its vlnggen script, Verilator and a C++ compiler for the co-simulated logic, Yosys for the gate-level logic, Icarus Verilog 13 for the model and the logic testbenches, and OpenROAD for the flow. Magic draws the array and KLayout's Python module (pip's klayout) runs layout/rules.py. pytest, klayout and numpy are installed by .ci/run into build/venv; matplotlib is needed only by the plot scripts. The longer runs are make targets whose results are recorded in the datasheet with the run that made them.

## Benches

Each bench runs one ngspice process on one thread per run. The times in the table are those of `signoff sim signoff/adc.toml BENCH --corner CORNER` runs on 8 cores while other runs shared them. CI's budget is 30 min of wall time on 8 cores and at most 150 min of CPU for the whole of .ci/run, so that a machine of two cores also finishes inside CI's limit of 120 min with room to spare; every new bench brings its own saving. The design misses it (design-review case R17, pending row r17_ci_budget). In the run of .ci/run of 2026-12-26 on a clean clone of 8f77f92 with an empty HOME, on 8 cores, the whole of .ci/run took 41.8 min of wall time and 244.9 min of CPU (user and system time of /usr/bin/time -v), both over the budget; the spec stage of signoff/adc.toml took 32.1 min, set by the two whole runs of 28.5 and 28.9 min beside the other benches, and the faults stage 9.0 min. On two cores, 244.9 min of CPU would take about 122 min, over CI's limit of 120 min. signoff counts a command bench as one core, while static, continuous and rails start two or three ngspice processes each, so beside the other benches static took 21.5 to 23.3 min a corner and continuous 12.6 min; static, whole and continuous have time-outs of 60 min. Summed over each ngspice run of that run, from its deck's writing to its log's last line, while runs shared the cores (so each sum is above its CPU time; the sums come to 339 min against 244.9 min of CPU): static 132 min in 54 runs (24 conversions and 30 block runs for the model), whole 58 min in 2, continuous 37 min in 3, rails 37 min in 6, drag 13 min, comparator_offset 7.5 min, bootstrap 6.2 min, cdac_dnl 3.9 min, model 3.2 min, and the planted faults 41 min, most of it drivers_enabled_through_k0 (26 min) and driver_levels_on_vdd (13 min). The whole bench runs at a 0.25 ns step in place of 0.1 ns, which gave the same codes, edges within 3 ps and power within 0.1 % in 17.5 min of CPU a run in place of 26.9 min (scratch runs at typical, design notes). Runs of one design spread with the machine that they run on: the six runs of .ci/run of 2026-12-26 with these circuits and benches took 206 to 247 min of CPU.

| bench | kind | what it runs | figures | time on one thread |
|---|---|---|---|---|
| static | command, `benches/static.py` | the whole converter with the logic co-simulated from its RTL (Verilator through d_cosim) and kit buffers at every logic pin; eight inputs at code centres from 0 to 1.0 V, each its own transient from a reset of five clock edges to the second sampling instant, top plates over that whole window; then the model's parameters at the corner and the model on the same inputs | code_error_lsb, top_low_mv, top_high_mv, vin_low_mv, model_error_lsb | about 9 min a corner on two processes |
| whole | command, `benches/whole.py` | the whole converter with sar_logic as synthesised kit gates on transistors, reset and one conversion of 0.3335 V, at 1.08 V and 1.2 V | code_error_lsb, total_uw and its analog, logic and reference shares | about 18 min a run at a 0.25 ns step |
| continuous | command, `benches/continuous.py` | the whole converter with co-simulated logic, three conversions in a row of 0 V, of 749.512 mV and of 1.0 V after one reset, vcm carried from one to the next (design-review cases S1 and R15), top plates from the release of rst_n to the sampling instant after the last result | code_error_lsb, vcm_step_mv, top_low_mv, top_high_mv, vin_low_mv | about 6 min on three processes |
| rails | command, `benches/rails.py` | the whole converter at 0 V and 1.0 V input, top plates from the release of rst_n to the second sampling instant; its rows run at 1.32 V | top_low_mv, top_high_mv, vin_low_mv | about 4 min a corner on two processes |
| bootstrap | deck | the three bootstraps with the drawn switches, the cdac lines, vcm_ref and the comparator as loads; full-scale steps either way | rise, fall, boost, settling, tracking error, stress_v, junction_forward_v, gate-bulk and reverse junction bias apart | about 30 s a run |
| comparator_offset | deck | comparator with buffered clock and output loads, trip point by twelve halvings of the differential input | offset_mv, tail_vds_mv | 3.9 min for 30 samples at slow |
| comparator_delay | deck | 1 mV after a -50 mV decision, estimated wire loads | decision_ns, tail_vds_mv | 4 s |
| comparator_noise | deck | .noise of the preamp, and the latch's integrating nodes referred through the preamp gain; an estimate | noise_uv | 1 s a corner |
| cdac_dnl | command, `benches/cdac_dnl.py` | AC share of each cdac line on its floating top plate under the kit's cap_cmim mismatch, less a run with every bottom at ground, then the DNL of the transfer of both arrays, on the extracted array | dnl_lsb | 2.6 s a sample |
| model | command, `benches/model.py` | block runs at the corner for the model's parameters (extracted cdac, bootstraps, comparator, vcm_ref), then the model in Icarus on a -0.5 dBFS sine of 4096 results at 14.40 kHz and at 497.8 kHz | sndr_db, sfdr_db, the Nyquist tone's, top-plate extremes, every parameter | about 1.3 min a corner, 2.5 min of CPU |
| logic | command, `benches/logic.py`, no corners | the self-checking testbench of sar_logic around the model (5036 conversions, fixed seed) and the reset test, in Icarus | failures, reset_unknowns | about 70 s |
| flow | command, `flow/run.sh`, no corners | the kit's stock OpenROAD flow on sar_logic, then OpenSTA on the routed logic at the slow and fast Liberty corners with a 5 % derate | setup_slack_ns, hold_slack_ns, route_violations, area and power | about 2 min on two cores |
| drag | deck | four copies of the extracted array with its drivers, comparator and bootstraps, the plates floating from their end-of-search levels: the return at k = 0 and the initial state at k = 4, each at 0 V and 1.0 V input | top_low_mv, top_high_mv, and each event's final level and how far the plate passed it | under a minute a corner, both supplies at once |
| cdac_fixed | deck, signoff/cdac.toml | AC share of all bottoms of one side on its floating top plate, extracted cdac alone | top_p_fixed_units, top_n_fixed_units | about 1 s a corner |

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; adc_core.spice and adc.spice on top |
| rtl/ | sar_logic.sv, its co-simulation wrapper and its synthesis script |
| model/ | the real-number SystemVerilog model around sar_logic, and its testbench for sines, steps and static inputs |
| flow/ | the OpenROAD flow configuration, its SDC, its script and the timing script of the routed logic |
| benches/ | ngspice decks and the command benches |
| measure/ | Python measurement code, tested in tests/ |
| layout/ | the Magic Tcl script of the cdac and the script that measures LU.b and the wide-line spacing rules |
| crossings/ | the configuration of the crossing runs and their script |
| signoff/ | the configurations, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes |

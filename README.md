# capdualsar

capdualsar is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP SG13G2 for the maximum-power-point tracker of a photovoltaic power-management chip. It converts a single-ended input of 0 to 1.0 V against a 1.0 V reference from the board, runs on sg13_lv devices from 1.08 to 1.32 V and from -20 to 85 C, and takes fourteen cycles of a 14 MHz clock for each conversion. It is built around a dual-sampling capacitor DAC, taken from "Design of a 12b SAR ADC for DMPPT Control in a Photovoltaic System" (section 3): the P array samples the input on its top plate and the N array on its bottom plates, so the comparator sees 2 VIN - VREF and the MSB needs no capacitor.

```
 vin ──┬──[bootstrap_p]────── top_p ──┐                 ┌── data[9:0], valid
       │                    (P array)  ├─[comparator]──[sar_logic]── clk, rst_n
       └──[bootstrap_bottom]─ N bottoms│                 │
 vref ──[vcm_ref]── vcm ─[bootstrap_n]─ top_n ─┘   dp, dn, lift, drive, track_*
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| vin | analog in | input, 0 to 1.0 V |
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
| `make sim` | builds the logic and converts a default input (0.3335 V) on the whole converter at the typical corner, printing the code |
| `make test` | runs the Python tests, then `signoff run signoff/adc.toml` |
| `make cosim`, `make synth` | the co-simulated logic for the every-corner benches, and the gate-level logic for the whole bench |
| `bash .ci/run` | what CI runs: installs the packages, builds from source, `make test`, prints signoff/pending |

The kit is taken from `$PDK_ROOT` (default /opt/pdk). The build needs ngspice 45 with its d_cosim code model and its vlnggen script, Verilator and a C++ compiler for the co-simulated logic, and Yosys for the gate-level logic. pytest is installed by .ci/run into build/venv. Two longer runs are make targets whose results are recorded in the datasheet: `make continuous` (six conversions of 0 V in a row) and `make long-reset` (the release after a long reset with a late input change).

## Benches

Each bench runs one ngspice process on one thread per run. CPU times are user time on this machine, from `signoff sim signoff/adc.toml BENCH --corner CORNER` runs, with other runs in parallel.

| bench | kind | what it runs | figures | CPU time |
|---|---|---|---|---|
| static | command, `benches/static.py` | the whole converter with the logic co-simulated from its RTL (Verilator through d_cosim) and kit buffers at every logic pin; eight inputs at code centres from 0 to 1.0 V, each its own transient of one conversion | code_error_lsb, top_low_mv, top_high_mv | 11.7 to 13.1 min a corner for the eight transients |
| whole | command, `benches/whole.py` | the whole converter with sar_logic as synthesised kit gates on transistors, reset and one conversion of 0.3335 V, at 1.08 V and 1.2 V | code_error_lsb, total_uw and its analog, logic and reference shares | about 17 min a run |
| comparator_offset | deck | comparator with buffered clock and output loads, trip point by twelve halvings of the differential input | offset_mv, tail_vds_mv | 3.9 min for 30 samples at slow |
| comparator_delay | deck | 1 mV after a -50 mV decision, estimated wire loads | decision_ns, tail_vds_mv | 4 s |
| comparator_noise | deck | .noise of the preamp, and the latch's integrating nodes referred through the preamp gain; an estimate | noise_uv | 1 s a corner |
| cdac_dnl | command, `python3 -m measure.cdac_dnl` | AC share of each cdac line on its floating top plate under the kit's cap_cmim mismatch, less a run with every bottom at ground, then the DNL of the transfer of both arrays (schematic until the array is drawn) | dnl_lsb | 2.6 s a sample |

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; adc_core.spice and adc.spice on top |
| rtl/ | sar_logic.sv, its co-simulation wrapper and its synthesis script |
| benches/ | ngspice decks and the command benches |
| measure/ | Python measurement code, tested in tests/ |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes |

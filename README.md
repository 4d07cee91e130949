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

The kit is taken from `$PDK_ROOT` (default /opt/pdk) and needs ngspice 45 with its d_cosim Icarus interface, Icarus Verilog and Yosys. pytest is installed by .ci/run into build/venv.

## Benches

BENCH_TABLE

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one subcircuit a file; adc_core.spice and adc.spice on top |
| rtl/ | sar_logic.sv, its co-simulation wrapper and its synthesis script |
| benches/ | ngspice decks and the command benches |
| measure/ | Python measurement code, tested in tests/ |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes |

# build, default conversion and tests; needs ngspice, verilator, yosys and signoff on PATH
SHELL := /bin/bash
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
# python with the klayout module
PYTHON_EXE ?= $(PYTHON)

COSIM := build/cosim/sar_logic_cosim.so
SYNTH := build/synth/sar_logic.spice
LAYOUT := build/layout/cdac.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc


.PHONY: all cosim synth layout rules extract check-array sim whole continuous long-reset transfer steps overstress beyond crossings test clean

all: cosim synth

cosim: $(COSIM)

synth: $(SYNTH)

# vlnggen names its output after the first source ending in .v; latches keep their
# nonblocking assignments, so COMBDLY is off
$(COSIM): rtl/sar_logic.sv rtl/sar_logic_cosim.sv
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cp rtl/sar_logic_cosim.sv $(dir $@)sar_logic_cosim.v
	cp rtl/sar_logic.sv $(dir $@)sar_logic.v
	cd $(dir $@) && ngspice vlnggen -- -sv -Wno-COMBDLY --top-module sar_logic_cosim \
		sar_logic_cosim.v sar_logic.v > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	test -f $@

layout: $(LAYOUT)

# magic reports a script error in its log and still exits 0
$(LAYOUT): layout/cdac.tcl
	mkdir -p $(dir $@) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl > $(dir $@)magic.log 2>&1 </dev/null
	! grep -i -A2 'error' $(dir $@)magic.log
	test -f $@

# the extracted array for the runs outside sign-off
extract: $(LAYOUT)
	signoff extract signoff/cdac.toml cdac

# LU.b and the wide-line spacing rules of the specification
rules: $(LAYOUT)
	$(PYTHON_EXE) layout/rules.py $(LAYOUT)

$(SYNTH): rtl/sar_logic.sv rtl/synth.tcl rtl/netlist_spice.py
	mkdir -p $(dir $@)
	SYNTH_OUT=$(dir $@) yosys -q -l $(dir $@)yosys.log -c rtl/synth.tcl
	$(PYTHON) rtl/netlist_spice.py $(dir $@)sar_logic.json $@

# the array netlist must match its generator
check-array:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "circuits"); import gen_cdac; sys.stdout.write(gen_cdac.netlist())' | diff -q - circuits/cdac.spice
	$(PYTHON) -c 'import sys; sys.path.insert(0, "circuits"); import gen_cdac; sys.stdout.write(gen_cdac.drivers())' | diff -q - circuits/cdac_drivers.spice

# one conversion of the default input, logic co-simulated, typical, schematic
sim: cosim extract
	$(PYTHON) benches/convert.py build/sim 0.3335

# the whole converter with gate-level logic, reset and one conversion, about 18 min
whole: synth
	signoff sim signoff/adc.toml whole --corner typical

# full-scale steps both ways at typical, ten conversions each (design-review case R2)
steps: cosim
	signoff sim crossings/adc.toml steps --corner typical

# full-scale steps at fast, -20 C, at 1.32 V and 1.08 V (design-review cases R4 and R13)
overstress: cosim
	STEPS_AFTER=2 signoff sim crossings/adc.toml steps --corner fast --at temp=-20.0 --at vdd=1.32,1.08 --out build/signoff/overstress

# inputs of -0.1 V and 1.1 V, then a step to the nearest code centre inside the range, typical
beyond: cosim
	STEPS_CASES=beyond STEPS_AFTER=8 signoff sim crossings/adc.toml steps --corner typical --out build/signoff/beyond

# each block's shortest bench at the crossings of the ranges
crossings: cosim
	$(PYTHON) crossings/run.py

# six conversions in a row of 0 V, 749.512 mV and 1.0 V at typical, with the top plates
continuous: cosim extract
	$(PYTHON) benches/continuous.py build/continuous

# release after a long reset with a late input change, about half an hour on one thread
long-reset: cosim extract
	$(PYTHON) benches/long_reset.py build/long_reset

# 32 conversions between the static inputs at typical, with the INL; about 21 min on two processes
transfer: cosim extract
	$(PYTHON) benches/transfer.py build/transfer

# the logic through the stock OpenROAD flow, timed routed at slow and fast; about 2 min on two cores
.PHONY: flow
flow:
	flow/run.sh

# a failed configuration stops here, since CI reads the verdict of the last one alone
test: all check-array layout rules
	$(PYTHON) -m pytest -q tests
	signoff run signoff/cdac.toml
	signoff run signoff/adc.toml

.PHONY: model model-steps model-transfer model-plots

# the model bench at typical: block runs, then the model on a -0.5 dBFS sine at 14.40 kHz
# and 497.8 kHz, 4096 valid results each
model:
	signoff sim signoff/adc.toml model --corner typical

# full-scale steps both ways on the model at typical, twelve conversions after each
# (design-review cases R2 and R18)
model-steps: extract
	$(PYTHON) benches/model_sweeps.py steps build/model_steps

# the model on the inputs of make transfer and the static inputs at typical
model-transfer: extract
	$(PYTHON) benches/model_sweeps.py transfer build/model_transfer

# spectrum and transfer plots from the runs above and make transfer (needs matplotlib)
model-plots:
	$(PYTHON) doc/plots/model_spectrum.py build/signoff/adc.sim.model/spec/model/typical doc/plots/model_spectrum.png "make model (typical, extracted cdac)"
	$(PYTHON) doc/plots/transfer.py build/transfer/table.txt build/model_transfer/table.txt doc/plots/transfer.png "make transfer and make model-transfer (typical, extracted cdac)"

# the logic's self-checking testbench around the model and its reset test, in Icarus
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py build/logic

clean:
	rm -rf build

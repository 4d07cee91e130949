# build, default conversion and tests; needs ngspice, verilator, yosys and signoff on PATH
SHELL := /bin/bash
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

COSIM := build/cosim/sar_logic_cosim.so
SYNTH := build/synth/sar_logic.spice


.PHONY: all cosim synth check-array sim continuous long-reset transfer test clean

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

$(SYNTH): rtl/sar_logic.sv rtl/synth.tcl rtl/netlist_spice.py
	mkdir -p $(dir $@)
	SYNTH_OUT=$(dir $@) yosys -q -l $(dir $@)yosys.log -c rtl/synth.tcl
	$(PYTHON) rtl/netlist_spice.py $(dir $@)sar_logic.json $@

# the array netlist must match its generator
check-array:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "circuits"); import gen_cdac; sys.stdout.write(gen_cdac.netlist())' | diff -q - circuits/cdac.spice
	$(PYTHON) -c 'import sys; sys.path.insert(0, "circuits"); import gen_cdac; sys.stdout.write(gen_cdac.drivers())' | diff -q - circuits/cdac_drivers.spice

# one conversion of the default input on the whole converter at typical
sim: all
	signoff sim signoff/adc.toml whole --corner typical

# six conversions of 0 V in a row at typical, about a quarter of an hour on one thread
continuous: cosim
	$(PYTHON) benches/continuous.py build/continuous

# release after a long reset with a late input change, about half an hour on one thread
long-reset: cosim
	$(PYTHON) benches/long_reset.py build/long_reset

# 32 conversions between the static inputs at typical, with the INL; about 21 min on two processes
transfer: cosim
	$(PYTHON) benches/transfer.py build/transfer

test: all check-array
	$(PYTHON) -m pytest -q tests
	signoff run signoff/adc.toml

clean:
	rm -rf build

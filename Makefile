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


.PHONY: all cosim synth layout rules check-array sim continuous long-reset test clean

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

# one conversion of the default input on the whole converter at typical
sim: all
	signoff sim signoff/adc.toml whole --corner typical

# six conversions of 0 V in a row at typical, about a quarter of an hour on one thread
continuous: cosim
	$(PYTHON) benches/continuous.py build/continuous

# release after a long reset with a late input change, about half an hour on one thread
long-reset: cosim
	$(PYTHON) benches/long_reset.py build/long_reset

# a failed configuration stops here, since CI reads the verdict of the last one alone
test: all check-array layout rules
	$(PYTHON) -m pytest -q tests
	signoff run signoff/cdac.toml
	signoff run signoff/adc.toml

clean:
	rm -rf build

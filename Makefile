# Shemta build, run and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlists run agree flow plots test pytest logic logic-figures signoff clean

all: build/controller.vvp build/agree_direct.vvp build/agree_inverted.vvp netlists build/cdac_array.gds

# controller for the co-simulation
build/controller.vvp: rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -s controller -o $@ $<

# controller of the agree bench, one for each reading
build/agree_direct.vvp: benches/agree_controller.sv rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -s agree_controller -P agree_controller.Inverted=0 -o $@ $^

build/agree_inverted.vvp: benches/agree_controller.sv rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -s agree_controller -P agree_controller.Inverted=1 -o $@ $^

build/controller_tb.vvp: rtl/controller_tb.sv rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -s controller_tb -o $@ $^

# drawn capacitor array, with the kit's PCells from KLayout's path
build/cdac_array.gds: layout/cdac_array.py scripts/cdac_netlist.py
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/cdac_array.py -o $@

# generated netlists, committed with their generators
netlists: spice/cdac_array.sp

spice/cdac_array.sp: scripts/cdac_netlist.py
	$(PYTHON) $< > $@

# whole converter at tt, eight DC conversions
run: all
	$(SIGNOFF) sim signoff/shemta.toml adc_dc --corner tt --samples 0
	grep -h "^conversion" build/signoff/shemta.sim.adc_dc/spec/adc_dc/tt/run.log

# MSB reading on transistors against the model at tt
agree: all
	$(SIGNOFF) sim signoff/shemta.toml agree --corner tt

# controller through the stock OpenROAD flow
flow:
	bash flow/run.sh

# datasheet plots from the last signoff run
RUN := build/signoff/shemta/spec
plots:
	$(PYTHON) scripts/plots.py --selftest $(wildcard $(RUN)/model/*/selftest_worst.csv) \
	  --adc-dc $(RUN)/adc_dc/tt/run.log --ota-loop $(RUN)/ota_loop/tt/loop_gain_phi2.txt --out doc

test: deps all pytest logic signoff

# Python packages of the product code and its tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -v tests

logic: build/controller_tb.vvp
	vvp -n build/controller_tb.vvp

# testbench for the sign-off, which judges its figures
# The testbench returns 1 after printing its figures when a check failed, so only
# another status means that it did not run.
logic-figures: build/controller_tb.vvp
	@status=0; vvp -n build/controller_tb.vvp || status=$$?; [ $$status -le 1 ]

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

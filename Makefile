# coolsar: views, typical results and the test command

PYTHON ?= python3
CONFIG := signoff/sar_adc.toml
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TYPICAL := tracking noise cdac_weight convert
CORNERS := ss_cold,ss_hot,ff_hot
RESULTS := build/signoff
BLOCKS := cdac preamp latch

.PHONY: all deps views tables cosim gates flow layout bridge typical power offset corners long model agreement test unit signoff pending plot clean

all: views typical

# the Python packages that the scripts import, installed once on a fresh machine
deps:
	@$(PYTHON) -c 'import numpy, pytest, gdstk' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir numpy pytest gdstk

views: deps tables cosim gates flow layout

layout: build/layout/cdac.gds build/layout/preamp.gds build/layout/latch.gds

build/layout/cdac.gds: layout/cdac.py cells/cdac.py
	$(PYTHON) layout/cdac.py --out $@

build/layout/preamp.gds: layout/preamp.py
	$(PYTHON) layout/preamp.py --out $@

build/layout/latch.gds: layout/latch.py
	$(PYTHON) layout/latch.py --out $@

tables: build/characterization/gmid.csv build/characterization/delay.csv

build/characterization/gmid.csv: characterization/gmid.py characterization/kit.py
	$(PYTHON) characterization/gmid.py

build/characterization/delay.csv: characterization/delay.py characterization/kit.py
	$(PYTHON) characterization/delay.py

cosim: build/rtl/sar_logic_cosim.so

# vlnggen builds in the current folder, and refuses one that holds an inputs.h
build/rtl/sar_logic_cosim.so: rtl/sar_logic.sv rtl/sar_logic_cosim.v
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module sar_logic_cosim ../../rtl/sar_logic.sv ../../rtl/sar_logic_cosim.v > vlnggen.log 2>&1 \
		|| (tail -30 vlnggen.log; exit 1)
	test -s $@

gates: build/logic/sar_logic_gates.spice

build/logic/sar_logic_gates.spice: rtl/sar_logic.sv rtl/synth.tcl rtl/gatelevel.py
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/gatelevel.py build/logic/sar_logic.json $@

# the stock OpenROAD flow, and the routed netlist with each net's wire capacitance for the power bench
ROUTED := build/flow/results/sky130hd/sar_logic/base

flow: build/logic/sar_logic_routed.spice

$(ROUTED)/6_final.v: rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc flow/run.py flow/timing.tcl
	$(PYTHON) flow/run.py build/flow

$(ROUTED)/6_final.spef: $(ROUTED)/6_final.v

build/logic/sar_logic_routed.spice: $(ROUTED)/6_final.v $(ROUTED)/6_final.spef rtl/gatelevel.py
	mkdir -p build/logic
	yosys -q -l build/logic/routed.log -p 'read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -check -top sar_logic; write_json build/logic/sar_logic_routed.json'
	$(PYTHON) rtl/gatelevel.py build/logic/sar_logic_routed.json $@ $(ROUTED)/6_final.spef

# the typical figures in a few minutes, one bench at a time so that each prints as it ends
typical: $(addprefix typical-,$(TYPICAL))

typical-%: views
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out $(RESULTS)/typical-$*

# longer sets: gate-level power, the offset samples, the converter at the other corners
power: views
	signoff sim $(CONFIG) power --corner tt --out $(RESULTS)/power

offset: views
	signoff sim $(CONFIG) offset --corner tt --out $(RESULTS)/offset

corners: views
	signoff sim $(CONFIG) convert tracking noise cdac_weight --corner $(CORNERS) --samples 0 --out $(RESULTS)/corners

long: power offset corners

# the real-number model at tt: linearity over the row's ten mismatch samples, and agreement with the transistors
model: views
	signoff sim $(CONFIG) linearity --corner tt -j 1 --out $(RESULTS)/model

agreement: views
	signoff sim $(CONFIG) agreement --corner tt --out $(RESULTS)/agreement

# the code records come from a linearity run of the model, which this target does not start:
# make plot LINEARITY_RUN=folder, or RAMP=file SINE=file
LINEARITY_RUN ?= $(RESULTS)/model/spec/linearity/tt_sample_9
RAMP ?= $(LINEARITY_RUN)/ramp_codes.txt
SINE ?= $(LINEARITY_RUN)/sine_codes.txt

plot: views
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir matplotlib
	signoff sim $(CONFIG) convert --corner tt
	$(PYTHON) doc/plot_conversion.py
	$(PYTHON) doc/plot_layout.py
	$(PYTHON) doc/plot_comparator.py doc/comparator_layout.png build/layout/preamp.gds build/layout/latch.gds
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(RESULTS)/plot-noise
	$(PYTHON) doc/plot_noise.py $(RESULTS)/plot-noise/spec/noise/tt/run.log
	$(PYTHON) doc/plot_linearity.py $(RAMP) $(SINE)

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

# resizes the bridge from the extracted array and rewrites cells/cdac.py and cells/cdac.spice
bridge: deps
	$(PYTHON) layout/bridge.py

pending:
	@echo "signoff/pending:"
	@grep -Ev '^\s*(#|$$)' signoff/pending

# signoff's verdict is the exit status, and the pending list is printed whatever it is
test: views unit
	status=0; for block in $(BLOCKS); do signoff run signoff/$$block.toml || status=1; done; \
		signoff run $(CONFIG) || status=1; $(MAKE) -s pending; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Makefile   Sicora build, conversion and tests
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
PYTHON     ?= python3
export PYTHONPATH := $(CURDIR)

CELLS      := boost_pump bootstrap_switch dac_driver level_detector
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists cosim synth logic_check logic logic_power kit_rules convert test crossings clean

all: netlists spice/cdac.spice spice/cdac_held.spice spice/sicora_split.spice cosim synth

# ------------------------------------------------------------ packages
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ------------------------------------------------------------ leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $*.sch
	@test -s $@

# ------------------------------------------------------------ array (generated)
spice/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py > $@

spice/cdac_held.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py --held > $@

# ------------------------------------------------------------ top level with sense sources (generated)
spice/sicora_split.spice: spice/sicora.spice sicora/supplies.py scripts/split_top.py
	$(PYTHON) scripts/split_top.py > $@

# ------------------------------------------------------------ logic
cosim: build/cosim/sar_control_cosim.so

build/cosim/sar_control_cosim.so: rtl/sar_control.sv rtl/clock_gates.sv rtl/sar_control_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh $(@D)

synth: build/synth/sar_control.spice

build/synth/sar_control.spice: build/synth/sar_control.v scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< $@

build/synth/sar_control.v: rtl/sar_control.sv rtl/clock_gates.sv scripts/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log scripts/synth.ys

# decode check of the RTL and the synthesized netlist in Icarus
logic_check: synth
	$(PYTHON) -m pytest -q tests/test_logic.py -k decode

# self-checking bench and reset test of the RTL and the netlist in Icarus
logic: synth
	$(PYTHON) benches/logic.py

# power of the synthesized logic alone at tt (several CPU minutes)
logic_power: synth
	$(PYTHON) scripts/logic_power.py --corner tt

# ------------------------------------------------------------ layout
# LU.b and wide-line spacing on the drawn detector
kit_rules: build/layout/level_detector.gds
	$(PYTHON) layout/kit_rules.py build/layout/level_detector.gds

# ------------------------------------------------------------ jobs
convert: setup all
	$(PYTHON) benches/convert.py --corner tt --inputs tests/cases/demo_inputs.csv --fit "" --no-model

test: setup
	$(PYTHON) -m pytest -q tests

# Outside CI: each block's shortest bench at the crossings of the ranges.
CROSSING_JOBS ?= 4
crossings: all
	$(PYTHON) scripts/crossings.py -j $(CROSSING_JOBS)

clean:
	rm -rf build

# ------------------------------------------------------------ layout
KLAYOUT_KIT := $(KIT)/libs.tech/klayout

.PHONY: layout layout-picture flow flow-picture

all: layout

layout: build/layout/level_detector.gds

build/layout/level_detector.gds: layout/level_detector.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_KIT) LAYOUT_OUT=$@ klayout -zz -r layout/level_detector.py

layout-picture: layout/level_detector.py
	@mkdir -p build/layout doc
	KLAYOUT_PATH=$(KLAYOUT_KIT) LAYOUT_OUT=build/layout/level_detector.gds \
	    LAYOUT_PNG=doc/level_detector_layout.png klayout -zz -r layout/level_detector.py

# ------------------------------------------------------------ logic flow
# Outside CI: the stock ORFS flow of sar_control, a few CPU minutes on one core.
flow:
	$(PYTHON) benches/flow.py

flow-picture: flow
	KLAYOUT_PATH=$(KLAYOUT_KIT) FLOW_GDS=build/flow/results/ihp-sg13g2/sar_control/base/6_final.gds \
	    FLOW_PNG=doc/sar_control_layout.png klayout -zz -r scripts/flow_picture.py

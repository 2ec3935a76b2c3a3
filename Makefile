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

.PHONY: all setup netlists cosim synth convert test clean

all: netlists spice/cdac.spice cosim synth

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

# ------------------------------------------------------------ logic
cosim: build/cosim/sar_control_cosim.so

build/cosim/sar_control_cosim.so: rtl/sar_control.sv rtl/sar_control_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh $(@D)

synth: build/synth/sar_control.spice

build/synth/sar_control.spice: build/synth/sar_control.v scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< $@

build/synth/sar_control.v: rtl/sar_control.sv scripts/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log scripts/synth.ys

# ------------------------------------------------------------ jobs
convert: setup all
	$(PYTHON) benches/convert.py --corner tt --inputs tests/cases/demo_inputs.csv --fit ""

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

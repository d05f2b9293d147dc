PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_core trim_mirror comparator lna_core gain_device gain_dac tone_injector power_detector
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test unit clean crossings demo model-parameters

all: netlists cosim

-include mk/*.mk

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder, and parallel runs need the memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

PYTHON ?= python3

# own measurement scripts and netlist checks
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the main job: the whole circuit at tt calibrates itself, then amplifies a tone at step 0
demo: all
	signoff sim signoff/coulna.toml top --corner tt --out build/demo

# the model's parameter files are fitted before the sign-off, which compares them with the committed ones
# before it runs any bench
model-parameters: all
	rm -rf build/model/parameters
	signoff sim signoff/coulna.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/model/fit

# the drawn cells' own configurations first, then the whole circuit
test: all rtl-check unit model-parameters
	signoff run signoff/gain_device.toml
	signoff run signoff/lna_core.toml
	signoff run signoff/trim_mirror.toml
	signoff run signoff/coulna.toml

# each analog block's shortest bench at corners between the specification's, outside CI
CROSSINGS := ff_hot_low,ss_bcs_hot,ff_wcs_cold,ff_hot_high,ss_hot_high
crossings: all
	signoff sim benches/crossings.toml start --corner $(CROSSINGS) --at ramp_us=1 --out build/crossings/start
	signoff sim benches/crossings.toml trim cmp rf steps stab --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim benches/crossings.toml cal --corner ff_hot_high --samples 10 --out build/crossings/cal

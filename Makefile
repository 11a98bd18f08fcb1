# =============================================================================
# Makefile            Riotherm build, main run, tests and sign-off
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME    := $(CURDIR)/build/xhome

CELLS    := bias vbe_stack ring ring_buffer ota ldo_pass
CORE     := bias vbe_stack ring ring_buffer
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS)) build/netlist/sense_core.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout setup main test signoff crossings trim-mismatch plots clean

all: netlists layout rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@test -s $@

# the drawn macro's schematic: its leaves and its own level
build/netlist/sense_core.spice: $(patsubst %,build/netlist/%.spice,$(CORE)) netlist/sense_core.spice
	cat $^ > $@

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk

# Magic draws the sense core macro and its leaves into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_core.tcl </dev/null

# -----------------------------------------------------------------------------
# Main run: the whole circuit reads temperature at the typical corner
# -----------------------------------------------------------------------------

main: all
	signoff sim signoff/riotherm.toml conversion --corner typical

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup all
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff: all
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# -----------------------------------------------------------------------------
# Records outside CI: corner crossings and trimmed error under mismatch
# -----------------------------------------------------------------------------
# A missed row at a crossing is a record, so make goes on to the next run.
# The converter's Vdsat is a device parameter, which only the schematic names.

RECORDS          := benches/records.toml
CROSSING_BENCHES := bias_startup regulator_loop line_step supply_current

crossings: all
	-signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner slow_cold --at vdd=2.7,3.6 --out build/crossings/slow_cold
	-signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner fast_hot --at vdd=2.7 --out build/crossings/fast_hot_2v7
	-signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner slow_passive_low,fast_passive_high --out build/crossings/passives
	-signoff sim $(RECORDS) ring_margin --schematic --corner slow_cold,fast_hot,slow_passive_low,fast_passive_high,skewed_sf,skewed_fs --out build/crossings/ring_margin
	-signoff sim $(RECORDS) ring_margin --schematic --corner fast_hot_165 --out build/crossings/ring_leakage
	-signoff sim $(RECORDS) regulator_op --schematic --corner slow_cold,fast_hot --at vdd=2.7,3.6 --samples 0 --out build/crossings/regulator_op
	-signoff sim $(RECORDS) regulator_op --schematic --corner typical,slow_passive_low,fast_passive_high --samples 0 --out build/crossings/regulator_op_passives
	-signoff sim $(RECORDS) supply_step --corner typical --at temp=0,125 --out build/crossings/supply_temperature
	-signoff sim $(RECORDS) temperature_sweep --corner skewed_sf,skewed_fs --at vdd=2.7,3.6 --samples 0 --out build/crossings/skewed
	-signoff sim $(RECORDS) power_up_ramp_33us --corner slow_cold --samples 0 --out build/records/power_up_ramp_33us

trim-mismatch: all
	-signoff sim $(RECORDS) temperature_sweep --corner typical --samples 10 --out build/records/trim_mismatch

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------
# The model records give the frequency and error curves, a typical power-up
# gives the vreg and EOC waveform, and the drawn leaves give the layout picture.

PYTHON_EXE ?= python3

plots: model-records
	signoff sim signoff/riotherm.toml power_up --corner typical --out build/plots/power_up
	python3 doc/plots.py
	$(PYTHON_EXE) layout/render.py build/layout doc/sense_core_layout.png

clean:
	rm -rf build

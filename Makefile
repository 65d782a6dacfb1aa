# ----------------------------------------------------------------------------
# Makefile  build, benches and checks of the gain block
# ----------------------------------------------------------------------------

CORNER ?= tt
VDD    ?=
TEMP   ?=
VIEW   ?= extracted
SAMPLES ?=

CELLS    := gotrim_core gotrim_dac gotrim_sensor gotrim_cmp
NETLISTS := $(CELLS:%=build/netlists/%.spice) $(CELLS:%=build/netlists/schematic/%.spice)
COSIM    := build/cosim/gotrim_fsm_cosim.so
CONFIG   := signoff/gotrim.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT   ?= /opt/pdk
export FLOW_HOME  ?= /opt/orfs/flow

.PHONY: all venv netlists cosim layout layout-png osdi cal sparams mc mc300 sweep core wires wire-check model stub-table fsm flow crossings datasheet test check conditions
.DELETE_ON_ERROR:

all: venv netlists cosim layout osdi

# ============================================================================
# Build
# ============================================================================

# The distribution's Python refuses pip (PEP 668), so the measurement code
# runs from a virtual environment of its own.
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check \
	    "numpy>=1.26" "scipy>=1.11" "scikit-rf>=1.0" "matplotlib>=3.7" "pytest>=8"
	@touch $@

netlists: $(NETLISTS)

# Estimated parasitics carry lvs_ignore: the netlists that LVS and the
# extracted benches read leave them out, those of the schematic view keep them.
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build/netlists/schematic/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

cosim: $(COSIM)

# The core is drawn by one Magic script, which also prints the estimated
# resistance of the source paths that capacitance-only extraction leaves out.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/gotrim_core.gds

build/layout/gotrim_core.gds: layout/gotrim_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gotrim_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^layout: wrote' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "the layout script did not finish"; exit 1; }
	@grep -E '^(path|area)' build/layout/magic.log

# The same script writes the estimated track resistance of the drawn core.
WIRES_ESTIMATES := build/layout/gotrim_core_wires.spice

$(WIRES_ESTIMATES): build/layout/gotrim_core.gds
	@[ -f $@ ] || { echo "layout/gotrim_core.tcl wrote no $@"; exit 1; }

# Committed picture of the layout, made from the built GDS
layout-png: build/layout/gotrim_core.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/gotrim_core_layout.png

# Two-pole model, loaded by the model bench with pre_osdi
OSDI := build/model/gotrim.osdi

osdi: $(OSDI)

$(OSDI): model/gotrim.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(COSIM): rtl/gotrim_fsm.sv rtl/gotrim_fsm_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh $(@D)

# ============================================================================
# User benches
# ============================================================================

# Operating conditions, refused outside the specification's ranges
conditions: venv
	@case "$(CORNER)" in tt|ss|ff|ff_low_vdd|ff_high_rc) ;; *) echo "unknown corner '$(CORNER)': use tt, ss, ff, ff_low_vdd or ff_high_rc"; exit 2;; esac
	@[ -z "$(VDD)" ] || $(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(0 if 1.62 <= v <= 1.98 else "VDD=%s is outside 1.62 to 1.98 V" % sys.argv[1])' "$(VDD)"
	@[ -z "$(TEMP)" ] || $(PYTHON) -c 'import sys; t = float(sys.argv[1]); sys.exit(0 if -40 <= t <= 85 else "TEMP=%s is outside -40 to 85 C" % sys.argv[1])' "$(TEMP)"
	@case "$(VIEW)" in schematic|extracted) ;; *) echo "unknown view '$(VIEW)': use schematic or extracted"; exit 2;; esac
	@[ -z "$(SAMPLES)" ] || case "$(SAMPLES)" in *[!0-9]*) echo "SAMPLES=$(SAMPLES) is not a whole number"; exit 2;; esac

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(filter schematic,$(VIEW)),--schematic -D netlists=build/netlists/schematic)

cal: conditions all
	signoff sim $(CONFIG) cal --corner $(CORNER) $(AT)

sparams: conditions venv netlists layout
	signoff sim $(CONFIG) sparams --corner $(CORNER) $(AT)
	@mkdir -p build/sparams
	@cp "$$(ls -td build/signoff/gotrim.sim.sparams/spec/sparams/*/ | head -1)gotrim.s2p" build/sparams/gotrim_$(CORNER).s2p
	@echo "Touchstone file: build/sparams/gotrim_$(CORNER).s2p"

mc: conditions venv netlists layout
	signoff sim $(CONFIG) mc --corner $(CORNER) $(AT) $(if $(SAMPLES),--samples $(SAMPLES))

sweep: conditions netlists layout
	signoff sim $(CONFIG) sweep --corner $(CORNER) $(AT)
	@grep -h '^sweep' "$$(ls -td build/signoff/gotrim.sim.sweep/spec/sweep/*/ | head -1)run.log"

# The core alone, biased by a bench current for 12 dB
core: conditions venv netlists layout
	signoff sim signoff/gotrim_core.toml core --corner $(CORNER) $(AT)

# The core with its estimated track resistance against the core alone.
# WIRES names another estimates file, such as
# tests/cases/wires_schematic.spice with VIEW=schematic.
WIRES ?= $(WIRES_ESTIMATES)

wires: conditions venv netlists $(WIRES)
	GOTRIM_WIRES=$(WIRES) signoff sim $(CONFIG) wires --corner $(CORNER) $(AT)

# The estimates against Magic's resistance extraction of the core, outside
# CI; writes doc/wire_check.md
wire-check: venv netlists $(WIRES_ESTIMATES)
	$(PYTHON) layout/wire_check.py

# Model table of the extracted core at the corner, and the model's S21, bandwidth and S11 errors
model: conditions venv netlists layout osdi
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --out build/model/$(CORNER)
	@echo "Table: build/model/$(CORNER)/spec/model/$(CORNER)/model_table.csv"

# Sensor drop against code at the five corners, for the logic bench
STUB_CORNERS := tt ss ff ff_low_vdd ff_high_rc

stub-table: venv netlists layout osdi
	@for corner in $(STUB_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) -m gotrim.stubtable --runs build/model --out tests/cases/sensor_table.txt

# 300 mismatch samples at ss on the extracted core, outside CI; the datasheet
# reads build/mc300
mc300: venv netlists layout
	signoff sim $(CONFIG) mc --corner ss --samples 300 --out build/mc300

# From the last whole sign-off run of each configuration (make check)
datasheet: venv
	$(PYTHON) doc/datasheet.py

# The FSM's Icarus testbench and reset test on the sensor table
fsm: venv
	signoff sim $(CONFIG) fsm --corner tt

# The FSM through the stock ORFS flow on sky130hd, slow and fast corners
flow: venv
	signoff sim $(CONFIG) flow --corner tt

# sparams, oppoint, cmp, wires and startup once at each crossing, outside CI;
# writes doc/crossings.md
crossings: venv netlists layout
	$(PYTHON) doc/crossings.py

# ============================================================================
# Checks
# ============================================================================

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, with the tests beside them, since the runs
# leave cores idle in their long benches. Only SIGNOFF PASS is signed off;
# OPEN means that all that failed stands in signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	@status=0; pids=""; \
	$(PYTHON) -m pytest -q tests > build/test.log 2>&1 & tests=$$!; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	wait $$tests || status=1; \
	echo "== make test"; cat build/test.log; \
	for pid in $$pids; do wait $$pid || true; done; \
	for config in $(CONFIGS); do \
	  log=build/signoff_$$(basename $$config .toml).log; \
	  echo; echo "== signoff run $$config"; cat $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

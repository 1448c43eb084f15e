# fennel-drive build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES := $(foreach d,nmos pmos,$(foreach c,tt ss_cold ss_hot ff_cold,design/tables/sg13_hv_$(d)_$(c).csv))

.PHONY: all tables sizes sim test unit signoff layout netlist model picture recovery recovery-transistors crossings records unpowered clean

all: tables sizes layout netlist model

# gm/ID tables, regenerated from the kit's models
tables: $(TABLES)
$(TABLES) &: design/gmid_tables.py
	$(PYTHON) design/gmid_tables.py

sizes: tables
	$(PYTHON) design/size.py

# main job: the drive bench at the typical corner
sim: tables layout netlist
	$(SIGNOFF) sim signoff/fennel_drive.toml drive --corner tt

# the layout test reads the GDS files that make layout writes
unit: tables layout
	$(PYTHON) -m pytest -q tests

# drawn core and its assembly, from the layout script
LAYOUT := build/gds/fennel_dda.gds build/gds/fennel_rf.gds build/gds/fennel_core.gds
layout: $(LAYOUT)
$(LAYOUT) &: layout/core.py cells/fennel_dda.spice cells/fennel_rf.spice cells/fennel_core.spice
	$(PYTHON) layout/core.py

# extracted DDA and core assembly with each device's fingers merged, as the benches simulate them
NETLIST := build/netlist/fennel_dda.spice build/netlist/fennel_core.spice
netlist: $(NETLIST)
build/netlist/%.spice: build/gds/%.gds layout/fingers.py layout/extract.toml cells/%.spice cells/fennel_dda.spice cells/fennel_rf.spice
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice cells/$*.spice $@ --cell $*

# behavioural model, compiled from its Verilog-A source
OSDI := build/model/fennel_drive.osdi
model: $(OSDI)
$(OSDI): model/fennel_drive.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# datasheet picture of the drawn core
picture: doc/core.png
doc/core.png: layout/picture.py $(LAYOUT)
	$(PYTHON) layout/picture.py

# every configuration, whole; the pending list is printed last
signoff: layout netlist model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

# outside CI: wake behind a charged 1 uF, each case bounded at 30 ms of simulated time, on the model
# at every corner against the transistors' figures; RECOVERY_FLAGS=--schematic skips the extracted DDA
RECOVERY_FLAGS ?=
RECOVERY_NETLISTS := $(if $(findstring --schematic,$(RECOVERY_FLAGS)),,layout netlist)
recovery: $(RECOVERY_NETLISTS) model
	$(PYTHON) -m fennel.recovery --jobs $(JOBS) $(RECOVERY_FLAGS)

# outside CI: the same cases on the transistors at tt and ss_cold, over 40 CPU-minutes each
recovery-transistors: $(RECOVERY_NETLISTS)
	$(SIGNOFF) sim design/recovery.toml recovery --corner tt,ss_cold --at vstart=0.3,2.0,2.2,2.5 -j $(JOBS) \
	  --out build/recovery/transistors $(RECOVERY_FLAGS)

# outside CI: the shortest bench of each block at the crossings beyond the locked corners
CROSSING_BENCHES := drive gm loop loop_peak idle zout headroom servo
crossings: layout netlist
	$(SIGNOFF) sim design/crossings.toml $(CROSSING_BENCHES) --corner ss_bcs,ff_cold_wcs,tt_low_cold --samples 0 -j $(JOBS)

# outside CI: the model's long records at the locked corners, calibrated from the model and gm benches
records: layout netlist model
	$(PYTHON) -m fennel.records --jobs $(JOBS)

# outside CI: the electrode network against the supply pins with vdd at 0 V, for the datasheet
unpowered: layout netlist
	$(SIGNOFF) sim design/unpowered.toml unpowered --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS)

clean:
	rm -rf build design/tables

# akatune views and tests

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy matplotlib pytest klayout

# Run the tools with a home of their own, because CI has an empty HOME and xschem needs ~/.xschem.
TOOL_HOME := $(abspath $(BUILD))/home
TOOL_ENV := HOME=$(TOOL_HOME) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK)

# The cells of one list: the catalogue, or the edge cells with LIST=edges.
LIST := cells
CELLS := $(shell python3 -m akatune $(LIST))
ifeq ($(CELLS),)
$(error the $(LIST) list could not be read: run python3 -m akatune $(LIST))
endif
# Edge cells are all drawn; the catalogue may hold cells that are schematics only.
DRAWN := $(if $(filter cells,$(LIST)),$(shell python3 -m akatune cells --drawn),$(CELLS))
ifeq ($(DRAWN),)
$(error the drawn cells could not be listed: run python3 -m akatune cells --drawn)
endif
SCHEMATIC_ONLY := $(filter-out $(DRAWN),$(CELLS))
RINGS := $(strip $(foreach cell,$(CELLS),$(if $(findstring tap_ring,$(cell)),$(cell))))
ABUTMENTS := $(filter abut_%,$(CELLS))
# n-wells tied to a net other than VDD, as CELL:NET
WELL_NETS := $(if $(filter betaref,$(CELLS)),betaref:RS) $(if $(filter ilro,$(DRAWN)),ilro:ref_RS)
FLAT_CELLS := $(filter ilro,$(CELLS))
CENTROID_CELLS := nfet_mirror_tail pfet_mirror_long nfet_pair_small nfet_pair_long pfet_pair_small pfet_pair_long
SOURCES := $(wildcard akatune/*.py akatune/tcl/*.tcl)

# Extraction reads the views where the sign-off configuration names them, so only the catalogue in build/ has it.
# It runs the layout-against-schematic match, so it is a target of its own: the planted faults build with make all.
SIGNOFF_CONFIG := signoff/akatune.toml
EXTRACTED := $(if $(and $(filter cells,$(LIST)),$(filter build,$(BUILD))),$(DRAWN:%=$(BUILD)/extracted/%.spice))
EXTRACTED_LIB := $(if $(EXTRACTED),$(BUILD)/lib/akatune_extracted.spice)
# the ilro's own extracted netlist, its parallel units merged, which its benches simulate
MERGED := $(if $(and $(filter ilro,$(DRAWN)),$(filter build,$(BUILD))),$(BUILD)/merged/ilro.spice)

GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)
LEF := $(DRAWN:%=$(BUILD)/lef/%.lef)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)
OSDI := $(BUILD)/osdi/ilro_phase.osdi

EDGE_BUILD := build/edges
EDGE_CELLS = $(shell python3 -m akatune edges)
EDGE_ROWS = $(filter edge_npair% edge_ppair% edge_nmirror_cc% edge_pmirror_cc%,$(EDGE_CELLS))

.PHONY: all listed sources views test pytest signoff lock clean checks guardring edges print-cells sizing trims extracted merged datasheet mc
.DELETE_ON_ERROR:
.SECONDARY:

all: listed $(BUILD)/lib/akatune.gds $(BUILD)/lib/akatune.lef $(BUILD)/lib/akatune.spice $(OSDI)

listed: $(GDS) $(LEF) $(SPICE)

# set up the Python environment
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# write the Magic and xschem sources of every cell
# Remove the old sources and views first, so that none of them outlives a drawer that fails.
$(BUILD)/sources.stamp: $(SOURCES) | $(PYTHON)
	rm -rf $(BUILD)/magic $(BUILD)/xschem
	rm -f $(GDS) $(LEF) $(SPICE)
	$(PYTHON) -m akatune sources --list $(LIST) --out $(BUILD) $(CELLS)
	touch $@

sources: $(BUILD)/sources.stamp

$(BUILD)/magic/%.tcl: $(BUILD)/sources.stamp ;
$(BUILD)/xschem/%.sch: $(BUILD)/sources.stamp ;

# draw each cell in Magic, then pin the GDS dates
# Magic reports its errors only on its error stream, and exits 0 after most of
# them, so any line there fails the cell. The old views go first, so that they
# can never pass for new ones.
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/magic/%.tcl akatune/tcl/emit.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/log $(TOOL_HOME)
	rm -f $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef
	@echo "magic: drawing $*"
	@$(TOOL_ENV) AKATUNE_CELL=$* AKATUNE_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
		akatune/tcl/emit.tcl < /dev/null > $(BUILD)/log/magic_$*.log 2> $(BUILD)/log/magic_$*.err; \
	status=$$?; \
	if [ $$status -ne 0 ] || [ -s $(BUILD)/log/magic_$*.err ]; then \
		cat $(BUILD)/log/magic_$*.err; \
		echo "magic failed to draw $* (exit $$status), see $(BUILD)/log/magic_$*.log"; \
		rm -f $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef; exit 1; \
	fi >&2
	test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef
	$(PYTHON) -m akatune.gdsstamp $(BUILD)/gds/$*.gds

# netlist each schematic with xschem in batch mode
# Xschem writes a netlist even for a missing symbol or an unread record, and
# says so only in its log, so every log line past the start-up banner fails
# the cell.
$(BUILD)/spice/%.spice: $(BUILD)/xschem/%.sch
	@mkdir -p $(BUILD)/spice $(BUILD)/log $(TOOL_HOME)/.xschem
	rm -f $@ $(BUILD)/log/xschem_$*.log
	@echo "xschem: netlisting $*"
	@$(TOOL_ENV) xschem --rcfile $(XSCHEMRC) -n -s -q -x -l $(BUILD)/log/xschem_$*.log \
		--tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/spice --netlist_filename $*.spice $(BUILD)/xschem/$*.sch \
		< /dev/null > $(BUILD)/log/xschem_$*.out 2>&1; \
	status=$$?; \
	{ cat $(BUILD)/log/xschem_$*.log || echo "xschem wrote no log"; cat $(BUILD)/log/xschem_$*.out; } 2>&1 \
		| grep -v -e '^Using run time directory ' -e '^Sourcing .* init file$$' > $(BUILD)/log/xschem_$*.err; \
	if [ $$status -ne 0 ] || [ -s $(BUILD)/log/xschem_$*.err ]; then \
		cat $(BUILD)/log/xschem_$*.err; \
		echo "xschem failed to netlist $* (exit $$status), see $(BUILD)/log/xschem_$*.log"; \
		rm -f $@; exit 1; \
	fi >&2
	test -s $@

# merge the catalogue into one library of each view
$(BUILD)/lib/akatune.gds $(BUILD)/lib/akatune.lef $(BUILD)/lib/akatune.spice &: $(GDS) $(LEF) $(SPICE)
	$(PYTHON) -m akatune.merge --out $(BUILD)/lib $(SCHEMATIC_ONLY:%=--schematic-only %) $(CELLS)

# compile the phase model with OpenVAF
# OpenVAF reports its progress on the error stream as well, so its exit status
# fails the model, and its warnings are made errors.
$(OSDI): veriloga/ilro_phase.va veriloga/ilro_phase_table.vams
	@mkdir -p $(BUILD)/osdi $(BUILD)/log
	rm -f $@
	@echo "openvaf: compiling ilro_phase"
	@openvaf -E warnings -o $@ veriloga/ilro_phase.va < /dev/null > $(BUILD)/log/openvaf_ilro_phase.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ]; then \
		cat $(BUILD)/log/openvaf_ilro_phase.log; \
		echo "openvaf failed to compile ilro_phase (exit $$status), see $(BUILD)/log/openvaf_ilro_phase.log"; \
		rm -f $@; exit 1; \
	fi >&2
	test -s $@

# extract every drawn cell as sign-off does, in one run on two cores, and merge the extracted netlists
$(EXTRACTED) &: $(GDS) $(SPICE)
	@mkdir -p $(BUILD)/extracted $(BUILD)/log
	rm -f $(EXTRACTED)
	@echo "signoff: extracting $(words $(DRAWN)) cells"
	@signoff extract $(SIGNOFF_CONFIG) -D merged= -j 2 --to $(BUILD)/extracted --out $(BUILD)/log/extract $(DRAWN) \
		< /dev/null > $(BUILD)/log/extract.log 2>&1 || \
		{ cat $(BUILD)/log/extract.log; echo "signoff could not extract the catalogue"; rm -f $(EXTRACTED); exit 1; } >&2
	@for file in $(EXTRACTED); do test -s $$file || { echo "signoff wrote no $$file" >&2; exit 1; }; done

extracted: $(EXTRACTED_LIB) $(MERGED)

# extract one cell alone and merge its identical parallel devices
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice | $(PYTHON)
	@mkdir -p $(BUILD)/merged/explicit $(BUILD)/log
	rm -f $@ $(BUILD)/merged/explicit/$*.spice
	@signoff extract $(SIGNOFF_CONFIG) -D merged= --to $(BUILD)/merged/explicit --out $(BUILD)/log/extract_$* $* \
		< /dev/null > $(BUILD)/log/extract_$*.log 2>&1 || \
		{ cat $(BUILD)/log/extract_$*.log; echo "signoff could not extract $*"; exit 1; } >&2
	$(PYTHON) -m akatune.parallel $(BUILD)/merged/explicit/$*.spice $@

$(EXTRACTED_LIB): $(EXTRACTED)
	$(PYTHON) -m akatune.merge --out $(BUILD)/lib --extracted $(DRAWN)

# own checks on the built GDS and the flat netlists
guardring: $(GDS)
	$(PYTHON) -m akatune.checks.guardring $(GDS) --rings $(RINGS) --abutments $(ABUTMENTS) \
		$(if $(strip $(WELL_NETS)),--wells $(WELL_NETS))

checks: guardring $(FLAT_CELLS:%=$(BUILD)/spice/%.spice)
	$(PYTHON) -m akatune.checks.centroid --bits 6 $(BUILD)/gds/capbank6.gds
	$(PYTHON) -m akatune.checks.fingers $(CENTROID_CELLS:%=$(BUILD)/gds/%.gds)
	$(PYTHON) -m akatune.checks.netlist $(FLAT_CELLS:%=$(BUILD)/spice/%.spice)

# copy the built views over the committed ones
views: all
	mkdir -p xschem magic lef
	rm -f xschem/*.sch xschem/*.sym magic/*.tcl lef/*.lef
	cp $(BUILD)/xschem/*.sch $(BUILD)/xschem/*.sym xschem/
	cp $(BUILD)/magic/*.tcl magic/
	cp $(LEF) lef/

pytest: all $(MERGED)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/akatune.toml

# edge cells of the drawers, built apart from the catalogue and signed off in their own configuration
edges: | $(PYTHON)
	$(MAKE) --no-print-directory LIST=edges BUILD=$(EDGE_BUILD) listed guardring
	$(PYTHON) -m akatune.checks.fingers $(EDGE_ROWS:%=$(EDGE_BUILD)/gds/%.gds)
	$(PYTHON) -m akatune.checks.centroid --bits 1 $(EDGE_BUILD)/gds/edge_array_1bit.gds $(EDGE_BUILD)/gds/edge_array_1bit_bare.gds
	$(PYTHON) -m akatune.checks.centroid --bits 8 $(EDGE_BUILD)/gds/edge_array_8bit.gds
	signoff run signoff/edges.toml --only drc,lvs,pex,lef

test: pytest checks extracted signoff edges

# size the oscillator from the specification
sizing: | $(PYTHON)
	$(PYTHON) -m akatune.sizing --write

# choose the trim of each corner on the clean oscillator's merged extracted netlist
trims: $(MERGED) | $(PYTHON)
	$(PYTHON) -m akatune.benches.trims --write

# run the lock bench on the mismatch samples of the extracted ilro at tt, and report them
# The run's time and commit go in a file outside the samples' folder, because signoff empties that folder first.
# Signoff exits 1 when a row misses, and the report still reads the run, since it fails by itself on a sample
# that printed no figures; time notes the exit status in the file.
MC_JOBS ?= 2
MC_SAMPLES := 200
MC_OUT := $(BUILD)/mc
MC_COMMAND := signoff sim $(SIGNOFF_CONFIG) lock --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_OUT)

mc: $(MERGED) | $(PYTHON)
	@mkdir -p $(BUILD)/log
	@{ echo "command = $(MC_COMMAND)"; \
	  echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')"; \
	  echo "jobs = $(MC_JOBS)"; \
	  echo "cores = $$(nproc)"; \
	  echo "started = $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } > $(BUILD)/log/mc_run.txt
	OMP_NUM_THREADS=1 /usr/bin/time -f 'wall_s = %e\nuser_s = %U\nsystem_s = %S' -a -o $(BUILD)/log/mc_run.txt \
		$(MC_COMMAND) < /dev/null || echo "signoff sim exited with status $$?, so the report reads what it left"
	cp $(BUILD)/log/mc_run.txt $(MC_OUT)/run.txt
	$(PYTHON) -m akatune.mcreport $(MC_OUT) --samples $(MC_SAMPLES) --doc doc

print-cells:
	@echo $(CELLS)

# write the oscillator's datasheet and its plots from a sign-off run and the mismatch report
DATASHEET_RUN ?= build/signoff/akatune
DATASHEET_MC ?= doc/ilro_mc.csv
DATASHEET_FLAGS ?=

datasheet: | $(PYTHON)
	$(PYTHON) -m akatune.datasheet --run $(DATASHEET_RUN) --mc $(DATASHEET_MC) --out doc/ilro_datasheet.md \
		$(DATASHEET_FLAGS)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)

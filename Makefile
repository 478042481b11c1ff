#==============================================================================
# Makefile : oprix_dcvsl library views, tests and sign-off
#==============================================================================

PYTHON   ?= python3
MAGIC    ?= magic
PDK      ?= sky130A
SIGNOFF  ?= signoff
JOBS     ?= 2
MAKEFLAGS += -j$(JOBS)

FAMILIES := and2 ao21 d2s saff xnor2
CELLS    := $(foreach family,$(FAMILIES),$(basename $(notdir $(wildcard cells/$(family)/oprix_dcvsl__*.cdl))))
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
RULES    := layout/rules.toml layout/draw.py layout/dcvsl.py layout/place.py layout/route.py
CORNERS  := tt_027C_1v80 ss_125C_1v60
SLOW     := ss_125C_1v60
CHAR     := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))
LIBS     := $(CORNERS:%=build/lib/oprix_dcvsl__%.lib)
MODELS   := $(CELLS:%=build/verilog/%.v)
CHARSRC  := char/characterise.py char/logic.py char/library.toml signoff/oprix.limits.toml layout/kit.py
REGISTERS := $(filter $(CELLS),$(shell sed -n 's/^\[register\.\(.*\)\]$$/\1/p' char/library.toml))
REGSRC   := char/register.py char/kit_cells.py
KITCELLS := and2_1 nand2_1 a21o_1 a21oi_1 xnor2_1 xor2_1 buf_1 dfxbp_1
KITNETS  := $(KITCELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)
SHEETS   := $(CELLS:%=build/datasheets/%.rst)
BLOCK    := build/block/dcvsl/results/sky130hd/oprix_cmp16/base
SYNTH    := build/block/synth/results/sky130hd/oprix_cmp16_reference/base
FLOWLOCK := build/block/flow.lock

.PHONY: all gds lef extract char lib verilog benches datasheets block synth-block icarus views test pytest signoff signoff-kit clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds lef lib verilog datasheets build/doc/cells_vs_kit.rst block $(SYNTH)/6_final.odb build/doc/block_report.rst

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

gds: $(GDS)

build/gds/oprix_dcvsl__%.gds: $(RULES) $$(wildcard cells/*/oprix_dcvsl__$$*.cdl) $$(wildcard cells/$$(firstword $$(subst _, ,$$*))/layout.py)
	$(PYTHON) cells/$(firstword $(subst _, ,$*))/layout.py build/gds

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl layout/kit.py
	@mkdir -p build/lef
	rc=$$($(PYTHON) layout/kit.py magicrc $(PDK)) && \
	  GDS=$< CELL=$* OUT=$@ PORTS="$$(sed -n 's/^\.SUBCKT [^ ]* //Ip' cells/*/$*.cdl)" \
	  OUTPUTS="$$(sed -n 's/^\*\.PININFO //p' cells/*/$*.cdl | tr ' ' '\n' | sed -n 's/:O$$//p')" \
	  $(MAGIC) -dnull -noconsole -rcfile $$rc layout/lef.tcl > build/lef/$*.log 2>&1
	@test -s $@ || { echo "no LEF written for $*, see build/lef/$*.log"; exit 1; }
	sed -i '1i # $*.lef : written by Magic through layout/lef.tcl' $@

#------------------------------------------------------------------------------
# Extraction and characterisation
#------------------------------------------------------------------------------

extract: $(NETLISTS)

build/extracted/oprix_dcvsl__%.spice: build/gds/oprix_dcvsl__%.gds $$(wildcard cells/*/oprix_dcvsl__$$*.cdl)
	$(SIGNOFF) extract signoff/oprix.toml oprix_dcvsl__$* > /dev/null

build/extracted/sky130_fd_sc_hd__%.spice:
	$(SIGNOFF) extract signoff/kit_cells.toml sky130_fd_sc_hd__$* > /dev/null

char: $(CHAR)

define corner_rules
build/char/$(1)/%.json: build/extracted/%.spice $(CHARSRC)
	$(PYTHON) char/characterise.py $$* $(1)

$(REGISTERS:%=build/char/$(1)/%.json): build/char/$(1)/%.json: build/extracted/%.spice $(CHARSRC) $(REGSRC)
	$(PYTHON) char/register.py $$* $(1)

build/lib/oprix_dcvsl__$(1).lib: $(CELLS:%=build/char/$(1)/%.json) $(LEF) char/write_liberty.py char/lef.py char/templates/library.lib.j2 char/register.py char/kit_liberty.py
	$(PYTHON) char/write_liberty.py $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

lib: $(LIBS)

verilog: $(MODELS)

$(MODELS) &: build/lib/oprix_dcvsl__$(SLOW).lib char/verilog.py char/logic.py char/register.py
	$(PYTHON) char/verilog.py

#------------------------------------------------------------------------------
# Benches, datasheets and the comparison with the kit
#------------------------------------------------------------------------------

benches: build/bench/temperature.json build/bench/versus_kit.json

build/bench/temperature.json: $(NETLISTS) benches/temperature.py $(CHARSRC) $(REGSRC)
	$(PYTHON) benches/temperature.py --jobs $(JOBS)

build/bench/versus_kit.json: $(NETLISTS) $(KITNETS) benches/versus_kit.py char/versus_kit_doc.py $(CHARSRC) $(REGSRC)
	$(PYTHON) benches/versus_kit.py

# The flip decks are committed. Their windows come from the settle runs, which
# take about two minutes on eight cores and run outside CI.
.PHONY: flip-settle flip-decks

flip-settle: $(NETLISTS)
	$(PYTHON) benches/flip.py --settle --jobs $(JOBS)
	$(PYTHON) benches/flip.py

flip-decks:
	$(PYTHON) benches/flip.py

#------------------------------------------------------------------------------
# Kit cells at the CI corners (outside CI: 12 to 50 minutes on two cores)
#------------------------------------------------------------------------------

KITLIST    := $(shell $(PYTHON) char/kit_cells.py --list 2> /dev/null)
KITCORNERS := $(filter tt_% ss_% ff_% fs_% sf_%,$(KITLIST))
KITLIBCELLS := $(filter-out $(KITCORNERS),$(KITLIST))
KITSRC     := char/kit_cells.py char/characterise.py char/logic.py layout/kit.py signoff/kit_cells.toml

.PHONY: kit-lib
.SECONDARY: $(KITLIBCELLS:%=build/extracted/%.spice)
kit-lib: $(KITCORNERS:%=build/kitlib/kit_cells__%.lib)
	cp $^ lib/

define kit_corner_rules
build/kitchar/$(1)/%.json: build/extracted/%.spice $(KITSRC)
	$(PYTHON) char/kit_cells.py $$* $(1)

build/kitlib/kit_cells__$(1).lib: $(KITLIBCELLS:%=build/kitchar/$(1)/%.json) char/kit_liberty.py
	$(PYTHON) char/kit_liberty.py $(1) --out build/kitlib
endef
$(foreach corner,$(KITCORNERS),$(eval $(call kit_corner_rules,$(corner))))

# Glitch of held outputs against the lag between rails, outside make all
.PHONY: hazard

hazard: build/bench/hazard.json

build/bench/hazard.json: $(NETLISTS) benches/hazard.py $(CHARSRC)
	$(PYTHON) benches/hazard.py --jobs $(JOBS)

datasheets: $(SHEETS)

$(SHEETS) &: build/bench/temperature.json $(LIBS) $(LEF) $(CHAR) char/datasheet.py char/lef.py char/register.py
	$(PYTHON) char/datasheet.py --lib build/lib --lef build/lef

build/doc/cells_vs_kit.rst: build/bench/versus_kit.json $(LEF) char/versus_kit_doc.py char/lef.py layout/access.py
	$(PYTHON) char/versus_kit_doc.py --lef build/lef

#------------------------------------------------------------------------------
# Comparator block
#------------------------------------------------------------------------------

block: $(BLOCK)/6_final.odb

build/block/oprix_cmp16.v: block/generate.py
	@mkdir -p build/block
	$(PYTHON) block/generate.py --bits 16 --out $@

# Each flow runs on its own, one job at a time, with NUM_CORES for its tools.
# The lock keeps the two flows from sharing the cores under make -j.
$(BLOCK)/6_final.odb: build/block/oprix_cmp16.v block/dcvsl.mk block/oprix_cmp16.sdc $(LEF) $(GDS) $(LIBS)
	rm -rf build/block/dcvsl
	MAKEFLAGS= flock $(FLOWLOCK) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/dcvsl.mk OPRIX=$(CURDIR) \
	  WORK_HOME=$(CURDIR)/build/block/dcvsl NUM_CORES=$(JOBS) > build/block/dcvsl.log 2>&1 \
	  || { tail -20 build/block/dcvsl.log; exit 1; }
	@test -s $(BLOCK)/6_final.gds || { echo "the flow left no GDS, see build/block/dcvsl.log"; exit 1; }

synth-block: $(SYNTH)/6_final.odb

$(SYNTH)/6_final.odb: rtl/oprix_cmp_reference.v block/synth.mk block/oprix_cmp16_reference.sdc
	rm -rf build/block/synth
	@mkdir -p build/block
	MAKEFLAGS= flock $(FLOWLOCK) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/synth.mk OPRIX=$(CURDIR) \
	  WORK_HOME=$(CURDIR)/build/block/synth NUM_CORES=$(JOBS) > build/block/synth.log 2>&1 \
	  || { tail -20 build/block/synth.log; exit 1; }
	@test -s $(SYNTH)/6_final.gds || { echo "the flow left no GDS, see build/block/synth.log"; exit 1; }

icarus: $(MODELS)
	$(PYTHON) block/testbench.py

#------------------------------------------------------------------------------
# Committed views
#------------------------------------------------------------------------------

views: lef lib verilog datasheets build/doc/cells_vs_kit.rst
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp $(SHEETS) doc/datasheets/
	cp build/doc/cells_vs_kit.rst doc/

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	  echo "pytest took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory hvtp-check; status=$$?; \
	  echo "hvtp-check took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory icarus; status=$$?; \
	  echo "icarus took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-kit; status=$$?; \
	  echo "signoff kit_cells took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	  echo "signoff run took $$(( $$(date +%s) - start )) s"; test $$status -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

.PHONY: hvtp-check

hvtp-check: $(GDS) layout/hvtp_check.py
	$(PYTHON) layout/hvtp_check.py

signoff:
	$(SIGNOFF) run signoff/oprix.toml

signoff-kit:
	$(SIGNOFF) run signoff/kit_cells.toml

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Critical path in ngspice
#------------------------------------------------------------------------------

.PHONY: pathsim report

pathsim: build/block/pathsim.json

build/block/extract/dcvsl.spice: $(BLOCK)/6_final.odb block/extract.py block/extract.tcl layout/kit.py
	$(PYTHON) block/extract.py dcvsl

build/block/extract/synth.spice: $(SYNTH)/6_final.odb block/extract.py block/extract.tcl layout/kit.py
	$(PYTHON) block/extract.py synth

build/block/pathsim.json: build/block/sta.json build/block/extract/dcvsl.spice build/block/extract/synth.spice block/pathsim.py $(CHARSRC)
	$(PYTHON) block/pathsim.py --jobs $(JOBS)

build/block/sta.json: $(BLOCK)/6_final.odb $(SYNTH)/6_final.odb $(LIBS) $(CORNERS:%=lib/kit_cells__%.lib) $(LEF) block/sta.py
	$(PYTHON) block/sta.py

# The study runs outside CI; make report renews the committed report after make study
build/doc/block_report.rst: build/block/sta.json build/block/pathsim.json block/report.py block/rail_skew_before.json $$(wildcard build/block/study.json)
	$(PYTHON) block/report.py

report: build/doc/block_report.rst
	cp build/doc/block_report.rst doc/

#------------------------------------------------------------------------------
# Energy study, outside CI
#------------------------------------------------------------------------------

.PHONY: study cycle-record

study: build/block/study.json

# The committed record of the one-cycle run that tests/test_study.py reads
cycle-record: build/block/extract/dcvsl.spice
	$(PYTHON) block/study.py --cycle-only

build/block/study.json: build/block/extract/dcvsl.spice build/block/extract/synth.spice block/study.py block/pathsim.py block/reference.py $(CHARSRC)
	$(PYTHON) block/study.py --jobs $(JOBS)

#------------------------------------------------------------------------------
# Core sizing sweep, outside CI
#------------------------------------------------------------------------------

.PHONY: sizing sizing-confirm

# The sweep takes about ten minutes a cell on two cores; doc/sizing.rst is renewed from its records
sizing:
	$(PYTHON) benches/sizing.py --jobs $(JOBS)

sizing-confirm: $(NETLISTS) $(LEF)
	$(PYTHON) benches/sizing.py --confirm --jobs $(JOBS)

#------------------------------------------------------------------------------
# Chains of each cell driving its own kind, outside CI
#------------------------------------------------------------------------------

.PHONY: chain

# Six stages a cell at the routed block's median and largest rail loads, on the
# netlists, STA path and parasitics already built, which it does not remake
chain:
	$(PYTHON) benches/chain.py --jobs $(JOBS)

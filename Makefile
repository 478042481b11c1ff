#==============================================================================
# Makefile : oprix_dcvsl library views, tests and sign-off
#==============================================================================

PYTHON   ?= python3
MAGIC    ?= magic
PDK      ?= sky130A
SIGNOFF  ?= signoff
JOBS     ?= 2
MAKEFLAGS += -j$(JOBS)

FAMILIES := and2 ao21 d2s xnor2
CELLS    := $(foreach family,$(FAMILIES),$(basename $(notdir $(wildcard cells/$(family)/oprix_dcvsl__*.cdl))))
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
RULES    := layout/rules.toml layout/draw.py layout/dcvsl.py
CORNERS  := tt_027C_1v80 ss_125C_1v60
SLOW     := ss_125C_1v60
CHAR     := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))
LIBS     := $(CORNERS:%=build/lib/oprix_dcvsl__%.lib)
MODELS   := $(CELLS:%=build/verilog/%.v)
CHARSRC  := char/characterise.py char/logic.py char/library.toml signoff/oprix.limits.toml layout/kit.py

.PHONY: all gds lef extract char lib verilog views test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds lef lib verilog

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
	  $(MAGIC) -dnull -noconsole -rcfile $$rc layout/lef.tcl > build/lef/$*.log 2>&1
	@test -s $@ || { echo "no LEF written for $*, see build/lef/$*.log"; exit 1; }
	sed -i '1i # $*.lef : written by Magic through layout/lef.tcl' $@

#------------------------------------------------------------------------------
# Extraction and characterisation
#------------------------------------------------------------------------------

extract: $(NETLISTS)

build/extracted/%.spice: build/gds/%.gds $$(wildcard cells/*/$$*.cdl)
	$(SIGNOFF) extract signoff/oprix.toml $* > /dev/null

char: $(CHAR)

define corner_rules
build/char/$(1)/%.json: build/extracted/%.spice $(CHARSRC)
	$(PYTHON) char/characterise.py $$* $(1)

build/lib/oprix_dcvsl__$(1).lib: $(CELLS:%=build/char/$(1)/%.json) $(LEF) char/write_liberty.py char/templates/library.lib.j2
	$(PYTHON) char/write_liberty.py $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

lib: $(LIBS)

verilog: $(MODELS)

$(MODELS) &: build/lib/oprix_dcvsl__$(SLOW).lib char/verilog.py char/logic.py
	$(PYTHON) char/verilog.py

#------------------------------------------------------------------------------
# Committed views
#------------------------------------------------------------------------------

views: lef lib verilog
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	  echo "pytest took $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	  echo "signoff run took $$(( $$(date +%s) - start )) s"; test $$status -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/oprix.toml

clean:
	rm -rf build

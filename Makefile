#==============================================================================
# Makefile : oprix_dcvsl library views, tests and sign-off
#==============================================================================

PYTHON   ?= python3
MAGIC    ?= magic
PDK      ?= sky130A
SIGNOFF  ?= signoff

FAMILIES := and2 ao21
CELLS    := $(foreach family,$(FAMILIES),$(basename $(notdir $(wildcard cells/$(family)/oprix_dcvsl__*.cdl))))
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
RULES    := layout/rules.toml layout/draw.py layout/dcvsl.py

.PHONY: all gds lef views test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds lef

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

#------------------------------------------------------------------------------
# Committed views
#------------------------------------------------------------------------------

views: lef
	cp $(LEF) lef/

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

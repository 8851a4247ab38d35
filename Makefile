# lustersizer: each target is one step of the flow. `make` runs the main job on the default
# sizing: views, layout, sign-off. Nothing here writes outside build/ but update-views.

SIZING ?= specs/lstia_ota.sizing
CELLS  := lstia_ota
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VIEWS  := cells benches layout lef
TOOLS  := tclsh ngspice magic netgen signoff
# A word for the shell, in single quotes: no $, backquote or space of it is expanded.
shell_quote = '$(subst ','\'',$(1))'

.PHONY: all views gds signoff test update-views tables bench-tables crossings clean

all: signoff

# Before any step but clean: the kit under PDK_ROOT and the machine image's tools on PATH.
# What is missing stops make with one line (exit 2).
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
kit_missing := $(if $(PDK_ROOT),$(if $(shell test -d $(call shell_quote,$(PDK_ROOT)/sky130A) && echo yes),,PDK_ROOT ($(PDK_ROOT)) holds no sky130A),PDK_ROOT is not set)
tools_missing := $(strip $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool) 2>/dev/null),,$(tool))))
env_missing := $(kit_missing)$(if $(and $(kit_missing),$(tools_missing)),; )$(if $(tools_missing),not on PATH: $(tools_missing))
ifneq ($(env_missing),)
$(error missing: $(env_missing))
endif
endif

# Netlists, benches and layout scripts from the sizing, into build/views/.
views:
	tclsh bin/lustersizer emit $(call shell_quote,$(SIZING))

# Magic draws each cell in a run folder of its own, build/magic/CELL.PID, from a copy of
# build/views/layout/CELL.tcl taken as the run begins. Its GDS and LEF move to
# build/gds/CELL.gds and build/views/lef/CELL.lef only when Magic exits 0 and no later run
# of the cell has begun, so a run stopped part-way never writes over a later result. A TERM,
# INT or HUP of this recipe stops its Magic too; make passes a TERM on to the recipe, but
# after an INT, HUP or KILL of make alone the recipe runs on, and its result counts only
# if no later run has begun. A failed or stopped run keeps its folder and log; a dropped
# result is removed with its folder; make clean removes them all.
gds: views
	@mkdir -p build/gds build/views/lef build/magic
	@for cell in $(CELLS); do \
	  run="build/magic/$$cell.$$$$"; \
	  rm -f "build/gds/$$cell.gds" "build/views/lef/$$cell.lef"; \
	  rm -rf "$$run"; mkdir -p "$$run"; echo $$$$ > "build/magic/$$cell.latest"; \
	  cp "build/views/layout/$$cell.tcl" "$$run/$$cell.tcl"; \
	  echo "magic: $$cell in $$run"; \
	  trap 'kill $$pid 2>/dev/null; exit 1' TERM INT HUP; \
	  (cd "$$run" && exec magic -dnull -noconsole -rcfile $(call shell_quote,$(MAGICRC)) \
	     "$$cell.tcl" < /dev/null > magic.log 2>&1) & pid=$$!; \
	  if ! wait $$pid; then \
	    grep -m 1 "layout:" "$$run/magic.log" || tail -5 "$$run/magic.log"; \
	    echo "magic failed on $$cell; log: $$run/magic.log"; exit 1; \
	  fi; \
	  trap - TERM INT HUP; \
	  for out in gds lef; do \
	    test -s "$$run/$$cell.$$out" || { echo "magic wrote no $$cell.$$out; log: $$run/magic.log"; exit 1; }; \
	  done; \
	  test "$$(cat "build/magic/$$cell.latest")" = "$$$$" || { \
	    echo "a later run of $$cell has begun; this one's result is dropped"; rm -rf "$$run"; exit 1; }; \
	  mv "$$run/$$cell.gds" "build/gds/$$cell.gds"; \
	  mv "$$run/$$cell.lef" "build/views/lef/$$cell.lef"; \
	  rm -rf "$$run"; \
	done

# The project's sign-off, whole, on what was just built.
signoff: gds
	signoff run signoff/lstia.toml

# The README's test command; a test runs benches startup and ramp on the extracted layout.
test: gds
	tclsh tests/all.tcl

# The kit's gm/ID, noise and Pelgrom tables, into build/tables/; one ngspice a corner.
tables:
	tclsh bin/lustersizer tables

# A benchmark, not a test: the tables' build times, a corner's load and 1,000 lookups.
bench-tables:
	tclsh bin/lustersizer bench-tables

# Outside CI: signoff sim at the crossing corners and at VDD 1.71 and 1.89 V, into build/crossings/.
crossings: gds
	tclsh bin/lustersizer crossings

# A developer's step, never CI's: the built views over the committed ones.
update-views: gds
	for view in $(VIEWS); do mkdir -p $$view && cp build/views/$$view/* $$view/; done

clean:
	rm -rf build

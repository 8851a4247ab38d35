CELLS  := lstia_ota
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VIEWS  := cells benches layout lef
TOOLS  := tclsh ngspice magic netgen signoff
# one shell word, so no $, backquote or space is expanded
shell_quote = '$(subst ','\'',$(1))'

.PHONY: all views gds signoff test update-views tables bench-tables crossings clean

all: signoff

# kit and tools, checked before any step but clean
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
kit_missing := $(if $(PDK_ROOT),$(if $(shell test -d $(call shell_quote,$(PDK_ROOT)/sky130A) && echo yes),,PDK_ROOT ($(PDK_ROOT)) holds no sky130A),PDK_ROOT is not set)
tools_missing := $(strip $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool) 2>/dev/null),,$(tool))))
env_missing := $(kit_missing)$(if $(and $(kit_missing),$(tools_missing)),; )$(if $(tools_missing),not on PATH: $(tools_missing))
ifneq ($(env_missing),)
$(error missing: $(env_missing))
endif
endif

# later targets keep the sizing of the last make views unless SIZING is given
DEFAULT_SIZING := specs/lstia_ota.sizing
ifeq ($(origin SIZING),undefined)
recorded := $(shell cat build/views/sizing 2>/dev/null)
SIZING := $(or $(recorded),$(DEFAULT_SIZING))
ifneq ($(recorded),)
ifneq ($(filter-out clean tables bench-tables,$(or $(MAKECMDGOALS),all)),)
ifeq ($(shell test -f $(call shell_quote,$(recorded)) && echo yes),)
$(error the views in build/views came from $(recorded), which is gone (give SIZING=FILE, or make clean for the default))
endif
endif
endif
endif

views:
	@echo sizing $(call shell_quote,$(SIZING))$(if $(filter-out $(DEFAULT_SIZING),$(recorded)), '(kept from the last make views)')
	tclsh bin/lustersizer emit $(call shell_quote,$(SIZING))
	@printf '%s\n' $(call shell_quote,$(SIZING)) > build/views/sizing

# After an INT, HUP or KILL of make alone this recipe runs on, so a result moves into
# build/ only when no later run of the cell has begun. A failed run keeps its folder and log.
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

signoff: gds
	signoff run signoff/lstia.toml

test: gds
	tests/run.sh

tables:
	tclsh bin/lustersizer tables

bench-tables:
	tclsh bin/lustersizer bench-tables

# outside CI
crossings: gds
	tclsh bin/lustersizer crossings

# a developer's step, never CI's, and the only one that writes outside build/
update-views: gds
	for view in $(VIEWS); do mkdir -p $$view && cp build/views/$$view/* $$view/; done

clean:
	rm -rf build

# lustersizer: each target is one step of the flow. `make` runs the main job on the default
# sizing: views, layout, sign-off. Nothing here writes outside build/ but update-views.

SIZING ?= specs/lstia_ota.sizing
CELLS  := lstia_ota
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VIEWS  := cells benches layout lef

.PHONY: all views gds signoff test update-views clean

all: signoff

# Netlists, benches and layout scripts from the sizing, into build/views/.
views:
	tclsh bin/lustersizer emit $(SIZING)

# Magic draws each cell from its script: build/gds/CELL.gds and build/views/lef/CELL.lef.
gds: views
	@mkdir -p build/gds build/views/lef build/magic
	for cell in $(CELLS); do \
	  rm -f build/gds/$$cell.gds build/views/lef/$$cell.lef; \
	  (cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	     ../views/layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) \
	  || { tail -20 build/magic/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { echo "magic wrote no build/gds/$$cell.gds"; tail -20 build/magic/$$cell.log; exit 1; }; \
	done

# The project's sign-off, whole, on what was just built.
signoff: gds
	signoff run signoff/lstia.toml

# The README's test command.
test: views
	tclsh tests/all.tcl

# A developer's step, never CI's: the built views over the committed ones.
update-views: gds
	for view in $(VIEWS); do mkdir -p $$view && cp build/views/$$view/* $$view/; done

clean:
	rm -rf build

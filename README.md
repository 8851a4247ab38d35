# lustersizer

lustersizer is a sizing tool in Tcl. It turns a specification into the laid-out,
extracted and signed-off baseband transimpedance amplifier `lstia` on SKY130 at 1.8 V:
it writes the netlists, the ngspice benches and the Magic layout scripts, and hands the
block to the sign-off tool `signoff`. This is the first cut: the OTA `lstia_ota`,
emitted from the sizing file `specs/lstia_ota.sizing`. The spec file and the sizer come
later; everything not built yet stands in `signoff/pending`.

## On a fresh machine

| command | what it does |
|---|---|
| `make` | the main job: the views, the layout, then `signoff run signoff/lstia.toml` |
| `make test` | the tests (tcltest) |

Only a last line `SIGNOFF PASS` from `signoff run` means the block is signed off.
`SIGNOFF OPEN` means every failure is listed in `signoff/pending` with its reason: the
block is not signed off yet.

## Tools it needs

- tclsh 8.6 with tcllib
- ngspice
- magic
- netgen
- klayout
- the SKY130 kit (sky130A) under `$PDK_ROOT`
- `signoff`, the sign-off tool

## Other steps

| command | what it does |
|---|---|
| `make views` | netlists, benches and layout scripts from the sizing into `build/views/` (`make views SIZING=FILE` for another sizing) |
| `make gds` | Magic draws each cell: `build/gds/CELL.gds` and `build/views/lef/CELL.lef` |
| `make update-views` | a developer's step: copies `build/views/` over the committed `cells/`, `benches/`, `layout/` and `lef/`; CI never runs it |
| `make clean` | removes `build/` |
| `.ci/run` | what CI runs: one build, `make test`, then `signoff run` on that build, with each step's time |
| `tclsh bin/lustersizer help` | the tool's own commands |
| `studies/first_cut/run.sh DECK` | a schematic study deck of the first cut at 15 corners (studies/first_cut/README.md); not a sign-off |

## Folders

| folder | what | committed |
|---|---|---|
| `bin/` | `lustersizer`, the entry point (tclsh) | yes |
| `lib/lustersizer/` | the tool, one small Tcl file a stage | yes |
| `specs/` | the inputs: the sizing of the first cut | yes |
| `cells/` | SPICE netlists, generated | yes |
| `benches/` | ngspice benches, generated | yes |
| `layout/` | Magic Tcl layout scripts, generated | yes |
| `lef/` | LEF written by Magic | yes |
| `signoff/` | `lstia.toml`, the locked `lstia.limits.toml`, `pending`; `first_cut_study.toml`, a study configuration CI never runs | yes |
| `tests/` | the tcltest suite; `tests/cases/` holds the project's own inputs | yes |
| `doc/` | `design_review.rst`: the design review's findings and what covers each | yes |
| `studies/` | study decks, not signed off (`studies/first_cut/` now) | yes |
| `build/` | everything built: views, GDS, extraction, run folders | no |

# lustersizer

lustersizer is a sizing tool in Tcl. It turns a specification into the laid-out,
extracted and signed-off baseband transimpedance amplifier `lstia` on SKY130 at 1.8 V:
it writes the netlists, the ngspice benches and the Magic layout scripts, and hands the
block to the sign-off tool `signoff`. So far: the OTA `lstia_ota` (the first cut, mended
for the common mode, for start-up after extraction and for the crossings and supply
tolerance), emitted from the sizing file `specs/lstia_ota.sizing`, and the gm/ID tables the
sizer is to read. The spec file and the
sizer come later; everything not built yet
stands in `signoff/pending`.

## Benches

Emitted from the sizing into `build/views/benches/` (committed copies in `benches/`);
`signoff run` runs each at the seven locked corners on the extracted layout. Until
`lstia_fb` is drawn, the TIA's Rf (4 kOhm), Cf (2.2 pF), Cs (5 pF) and CL (1 pF) are bench
elements; Rf and Cf are the deck parameters `rf` and `cf` of the benches that hold them (op,
loop, cm, noise, startup, ramp, burst, overload), so a run can set them (`signoff sim ... --at
rf=7.5k`). Every waveform and every range check follows the supply `{vdd}`.

| bench | prints | rows |
|---|---|---|
| op | supply current on and off, output common mode `vocm_v`; the one-DC-state check: operating points started with the outputs and the stage-1 outputs at the rails, each one's supply current, and `dc_spread_pct`, their spread in % of `idd_ma` | idd, ipd; goal dc_spread_pct at most 1 |
| ac_ol | open-loop differential gain, unity-gain frequency | gain_ol |
| loop | phase margin and crossover of the differential loop and of the whole common-mode loop (Middlebrook's double injection at both OTA outputs; 0 and an echo line for no crossover, two, or positive feedback at 1 kHz) | pm_dm, pm_cm |
| cm | signed common-mode gain of stage 1 `a1cm_vv`, the loop through Rf and the CMFB loop at 10 Hz, and their ratio `cmfb_over_rf`, all in the TIA's network with every loop closed: two AC runs (a common-mode current into the inputs, a voltage in series with the sense ports) give the coefficients of stage 1 and of the OTA in the input and the sensed common mode | stage1_cm_gain (stretch); stage1_cm_gain_supply, the same at 1.71 and 1.89 V, with a goal of at least 0 |
| noise | input-referred spot noise at 5 MHz: `vn_nv` open loop with Rf as the load, `vn_tia_nv` in the TIA's network (Rf and Cf noiseless, referred to a source in series with inp); one deck, the parameter `tia` picks the network | noise; noise_tia, with a goal of at most 6 nV/rtHz |
| overload | one copy in the TIA, a 140 uA differential input (2.8 times full scale) for 2 us, a floating 1.4 V step through 5 kOhm into each input, then zero for 4 us: `sign_ok` (1 when the differential output is positive from 0.2 us after the step to its end), `vod_v` and `iin_ua` at the step's end, and `recover_us`, the release timed as startup times its EN edge (the window's length, 4 us, where the band does not hold at its end) | goals overload_sign at least 1, overload_recovery at most 2 us |
| startup | five copies of the cell in the TIA, one transient: `startup_us` from an EN edge; `out_lo_us`, `out_hi_us`, `o1_lo_us`, `o1_hi_us` after the outputs or the stage-1 outputs are released from 0 V or the supply (`.ic` without `uic`), and the released node 10 ps after t = 0. Each is the last time the output common mode lies outside 1 % of its value at the deck's own operating point, or the differential output outside 1 mV, or the window's length (4 us) where the band does not hold at its end | startup; goals out_lo_us, out_hi_us, o1_lo_us, o1_hi_us at most 2 us |
| ramp | one copy in the TIA, its supply and EN ramped from 0 V over 1 us: `ramp_us`, timed as startup times its starts from the end of the ramp | goal ramp_us at most 2 us |
| burst | 20 EN cycles, 5 us off then 5 us on, each on-window timed as startup times its EN edge; the worst cycle's figure `startup_us`, its number `worst_cycle`, and the first cycle's | burst_startup |

The transient benches limit themselves by count, never by time: `stop after` a number of
points (4,000 for startup and ramp, 12,000 for burst: about 8 and 2.5 times what a working
block needs), a largest step (50 ns and 200 ns), and
ngspice's truncation-error bound `trtol` at 1 (its default 7 let the burst's steps grow
until the solver jumped to states outside the rails). After each transient the deck
voids its run (an error line) when a watched node went more than 0.5 V outside the rails.
Every bench solves its operating points with ngspice's gmin at 1e-10 S (default 1e-12):
with the default, some of the extracted cell's operating points at ff -40 C found no
solution by gmin stepping and ngspice's transient fallback ran on or ended off them. Some
still reach theirs only through that fallback, which signoff notes. In bench op the
fallback runs 10 ms in steps of at most 1 us (ngspice's `optran`; its default of 10 us left a
start from the rails at ss -40 C 4.4 % off in supply current, a state still moving, which
the one-DC-state check read as a second state). Bench op measures ipd at the default gmin
(lib/lustersizer/emit_benches.tcl, solver and settled_fallback).

## Crossings

`make crossings` runs the block off the locked corners, outside CI: `signoff sim` on
`signoff/crossings.toml`, which includes `signoff/lstia.toml` and adds twelve crossing
corners (ss -40 C with the passives low, ff 125 C with them high, sf and fs at -40 and 125 C
with the passives low and high, tt at -40 and 125 C; names end in `_plo` or `_phi`). It
never calls `signoff run`, which would run every bench, mismatch row and fault at every
corner. Each run writes to a folder of its own under `build/crossings/`, where signoff
leaves its `spec/table.md` and `spec/values.csv`; the target prints signoff's row lines and
each run's time, and fails when signoff sim fails or a row of a bench of the run has no
figure at one of the run's cases (lib/lustersizer/crossings.tcl).

| run | benches | corners | supply and network |
|---|---|---|---|
| supply | op, cm, loop, overload | all 19 | 1.71, 1.8 and 1.89 V |
| crossing | ac_ol, noise, startup, ramp | the 12 crossing corners | 1.8 V |
| low_supply | startup, ramp | the 7 locked corners | 1.71 V |
| rf_cf_scaled | loop, noise, startup, ramp | tt_27, ss_m40, ff_125 | Rf 7.5 kOhm, Cf 1.17 pF (the 4 kOhm // 2.2 pF pole kept) |
| rf_cf_kept | op, loop, noise, startup, ramp | tt_27, ss_m40, ff_125 | Rf 7.5 kOhm, Cf 2.2 pF (op holds no Cf) |

`tclsh bin/lustersizer crossings RUN ...` runs some of them. `studies/crossings/` keeps the
last run's table and its figures.

## The gm/ID tables

`make tables` (`tclsh bin/lustersizer tables`) builds the tables the sizer is to read:
one ngspice process a process corner, each loading its section of the kit's combined
`sky130.lib.spice` once and sweeping every device as its own instances, one instance a
length, by `alter` and `option temp`. The typical corner's process also runs the noise
points, and one more process on section tt_mm the Pelgrom pairs, so five corners cost six
model loads. Jobs run side by side (`--jobs`, default the core count), each in a run folder
of its own with one ngspice thread; the tables move into `build/tables/` only when every job
has passed its checks, so a failed build leaves that folder as it was.

| file | holds |
|---|---|
| `build/tables/CORNER.tsv` | device temp l vds vsb vgs id gm gds gmb cgg cgs cgd vth beyond, a row a point; per um of width for the currents, conductances and capacitances (the capacitances with the overlaps); voltages, id and vth signed as in SPICE |
| `build/tables/noise.tsv` | the drain current noise at 5 MHz of single devices at VDS 0.5 V, VSB 0, at VGS 1.8 V, at each multiple of 5 S/A the curve reaches and at its top: gamma = S_id / (4 k T gm) and the 1/f part apart (typical corner, three temperatures, every length) |
| `build/tables/mismatch.tsv` | A_vt and A_beta of each device from 40 pairs at W 5 um and L 0.5 and 2 um, seed 1 |

| axis | points |
|---|---|
| device and L (um) | nfet_01v8, pfet_01v8, nfet_01v8_lvt at 0.15 0.25 0.5 1 1.5 2 4; pfet_01v8_lvt at 0.35 0.5 0.75 1 1.5 2 4; W 5 um, nf 1 |
| temperature (C) | -40, 27, 125 |
| VDS (V) | 0.1 0.2 0.5 0.9 1.3 1.6 |
| VSB (V) | 0 0.2 0.4 0.6 0.8 1.0 1.2 |
| VGS (V) | 0 to 1.8 in 10 mV steps |

A row whose gm/ID exceeds q/kT is marked `beyond`, counted a device on the console, and
never used. `tclsh bin/lustersizer lookup DEVICE CORNER TEMP L VDS VSB GMID` prints a
device's ID/W, VGS, gm/gds, fT, Cgg/W and gamma (from the typical corner), interpolated
linearly in temperature, L, VDS and VSB and along each curve's falling side in gm/ID;
voltages go in as magnitudes. A request outside the tables, or a table that is missing,
empty, truncated, garbled, swapped or built from another model file or corner, stops it
with one line naming the file (exit 2). The rows have a fixed width, so a corner of 638,568
rows (98 MB) loads without splitting its lines, and each curve is checked when a lookup
first reads it.

`make bench-tables` builds the five corners, then the typical corner with one ngspice
process a length, and times a corner's load and 1,000 lookups drawn with a fixed seed. On
this machine, held to two cores while other jobs ran on four more (`taskset -c 4,5 make
bench-tables`, commit d01bb8b). The machine is noisy: a run under the same load at commit
72440d8, before the rows were read at fixed columns, gave 1.23 s for load and lookups.

| figure | value |
|---|---|
| five corners and the Pelgrom run, 6 model loads | 94.8 s |
| tt with one process a length, 7 model loads | 32.8 s |
| ratio of the two | 0.346 |
| load of tt.tsv and noise.tsv | 0.17 s |
| 1,000 lookups at one temperature, on the table's lengths (the sizer's requests at one corner) | 0.60 s |
| load and those lookups | 0.77 s |
| 1,000 lookups at any temperature and length in range | 1.96 s |

CI does not build the full tables. The tests read the small tables in `tests/cases/tables/`,
made by `tclsh bin/lustersizer tables --grid small --corners tt --out tests/cases/tables`,
and build tables of their own on the full grid's axes for the lengths the circuit uses.

## Set-up

The project needs the machine image it is developed on; beyond a few Debian packages it
installs nothing:

- `PDK_ROOT` naming a folder that holds the SKY130 kit `sky130A` (the machine image sets it);
- on `PATH`, the machine image's tools: tclsh 8.6 with tcllib (tcltest comes with Tcl),
  ngspice, magic, netgen, klayout, and `signoff`, the sign-off command. `signoff` comes
  with the machine image (CI gets a fresh copy of it); no package registry has it, and the
  project never installs, edits or copies it.

`make` (every goal but `make clean`) checks `PDK_ROOT`, sky130A under it, tclsh, ngspice,
magic, netgen and signoff before it runs a step, and stops with one line naming what is
missing (exit 2). `.ci/run` installs the Debian packages make, tcl8.6 and tcllib, and for
the tests patch and procps, when they are missing.

## On a fresh machine

| command | what it does |
|---|---|
| `make` | the main job: the views, the layout, then `signoff run signoff/lstia.toml` |
| `make test` | the tests (tcltest) |

`make` exits 0 when signoff says SIGNOFF OPEN, so its exit code does not say whether the
block is signed off: only the last line does. Only a last line `SIGNOFF PASS` from
`signoff run` means the block is signed off. `SIGNOFF OPEN` means every failure is listed
in `signoff/pending` with its reason: the block is not signed off yet.

## Cores and times

`make` runs one step at a time. Each step but signoff uses one core: the emitter is one
tclsh, Magic one process, the tests one tclsh at a time with one ngspice thread a run (the
test two-runs runs two test runs at once). `signoff run` spreads its checks and
simulations over the machine's cores. Times of `.ci/run` on a clean clone of commit
6d765b8, in an empty HOME of its own, held to two cores of this 8-core machine
(`taskset -c 2,3`, nothing else running):

| step | 2 cores |
|---|---|
| install (nothing to install) | 0 s |
| build: `make views gds` | 2 s |
| `make test` | 242 s |
| `signoff run signoff/lstia.toml` | 1693 s (spec 1150 s, faults 542 s) |
| total | 1937 s (32.3 min) |

The transient benches dominate. CPU seconds of each run (every run.sp of a `signoff run`
on 8 cores at the commit that added bench ramp, run again alone with one ngspice thread,
`/usr/bin/time`, user seconds), with the same runs on the circuit before that commit: bench
startup still held the ramp copy then (six copies), and the split alone was also measured
on that circuit.

| corner | six copies, before | five copies + ramp, circuit before | startup, now | ramp, now | burst, now |
|---|---|---|---|---|---|
| tt_27 | 83.9 | 63.3 + 3.8 | 58.2 | 3.5 | 67.6 |
| ss_125 | 88.4 | 58.2 + 3.6 | 63.3 | 3.0 | 85.5 |
| ss_m40 | 99.8 | 70.1 + 7.1 | 67.2 | 4.1 | 91.7 |
| ff_125 | 87.1 | 52.7 + 5.6 | 55.2 | 4.0 | 84.7 |
| ff_m40 | 212.6 | 119.1 + 10.1 | 90.5 | 10.7 | 106.7 |
| sf_m40 | 121.4 | 123.3 + 9.4 | 128.1 | 13.1 | 113.4 |
| fs_125 | 89.4 | 62.0 + 5.8 | 95.5 | 3.8 | 85.1 |

Bench startup takes 383 to 463 points, bench ramp 205 to 243, bench burst 4,910 to 5,663
(the circuit of commit 76aed18). Bench overload takes 371 to 414 points and 4.5 to 26
CPU-seconds a corner; bench noise, both of its analyses, 1.2 to 66 (studies/overload/README.md
has each corner). Fault narrow_tail runs bench startup again at the seven corners.

## Tests

`make test` builds the layout, then runs `tclsh tests/all.tcl`: one test runs benches
startup and ramp at 1.71 V on the extracted layout of `build/gds/`. Each run writes under a scratch folder of its own,
`build/tests/run-PID`, so two runs at once in one clone do not meet; the folder is removed
after a run in which every test passed, and kept (and named on the console) after one that
failed. Tests of the Makefile and of the study runner run make in a copy of the sources
inside that folder, never in the clone itself. Tests that fail today are listed misses:
`tests/known_misses.tcl` names each with its reason, all.tcl prints them after every run,
and each stands in `signoff/pending`; `tclsh tests/all.tcl -constraints knownMiss` runs
them.

## The sizing file

`specs/lstia_ota.sizing` is a Tcl dict, read with dict and llength checks and never
sourced. A value outside its range, a missing, unknown or repeated key, a garbled line or
an empty file stops `lustersizer emit` with one line `FILE:LINE: KEY: message` (exit 2),
and nothing is written. The ranges (lib/lustersizer/sizing.tcl):

| size | range |
|---|---|
| MOS w, the total width of one instance | finger width w/nf from 0.42 to 20 um; w at most 1000 um |
| MOS l | from the type's shortest (0.15 um; pfet_01v8_lvt 0.35 um) to 20 um, where the kit's binned models end (20.2 um) |
| MOS nf | 1 to 64 |
| count, equal instances of a role | 1 to 16 |
| resistor l | 0.5 to 4000 um |
| MIM w and l | 2 to 30 um, the kit generator's range |

Some sizes inside these ranges still fail the kit models' own check at ss (a listed miss,
in `signoff/pending`); the op bench's test runs the sizing in use at every process corner
with that check on.

## Other steps

| command | what it does |
|---|---|
| `make views` | netlists, benches and layout scripts from the sizing into `build/views/` (`make views SIZING=FILE` for another sizing) |
| `make gds` | Magic draws each cell in a run folder of its own, `build/magic/CELL.PID`; `build/gds/CELL.gds` and `build/views/lef/CELL.lef` appear only when Magic has finished without error, and a failed run keeps its folder and log |
| `make update-views` | a developer's step: copies `build/views/` over the committed `cells/`, `benches/`, `layout/` and `lef/`; CI never runs it |
| `make clean` | removes `build/` |
| `.ci/run` | what CI runs: one build, `make test`, then `signoff run` on that build, with each step's time |
| `make tables` | the gm/ID, noise and Pelgrom tables into `build/tables/` (about 90 s on 2 cores) |
| `make bench-tables` | the tables' benchmark (above); not a test |
| `make crossings` | `signoff sim` at the crossing corners and at 1.71 and 1.89 V into `build/crossings/` (section Crossings); outside CI |
| `tclsh studies/crossings/table.tcl build/crossings > studies/crossings/results.md` | the crossing table from the runs' `values.csv` |
| `tclsh bin/lustersizer help` | the tool's own commands |
| `studies/first_cut/run.sh DECK [CORNER TEMP ...]` | a schematic study deck of the first cut, at 15 corners unless corners are given (studies/first_cut/README.md); not a sign-off |
| `signoff sim studies/start_up/study.toml pull --schematic` | the rail detectors' pull against the stage-1 tail current at the seven corners (ratios.pull_over_tail of the sizing) |
| `tclsh studies/start_up/read_raw.tcl build/signoff/lstia/spec/startup/tt_27` | the start-up figures of a run of bench startup or ramp read a second way from the waveforms it wrote (exit 1 beyond 5 %) |
| `tclsh studies/overload/read_raw.tcl build/signoff/lstia/spec/overload/tt_27` | sign_ok and recover_us of a run of bench overload read a second way from the waveforms it wrote (exit 1 on another sign, or beyond 5 % and 0.01 us) |
| `tclsh studies/overload/table.tcl build/signoff/lstia/spec/values.csv` | the overload and noise_tia rows a corner, and the worst corner of each |
| `signoff sim studies/noise_tia/study.toml noise_tia_hand --corner tt_27 --schematic`, then `tclsh studies/noise_tia/hand_sum.tcl RUN_FOLDER` | vn_tia_nv summed by hand from the operating point and the noise table (exit 1 beyond 20 %) |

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
| `tests/` | the tcltest suite; `tests/cases/` holds the project's own inputs, made by `tests/cases/make_cases.tcl`, and the small tables in `tests/cases/tables/`, made by the tool | yes |
| `doc/` | `design_review.rst`: the design review's findings and what covers each | yes |
| `studies/` | study decks and their second computations, not signed off (`first_cut/`, `common_mode/`, `start_up/`, `crossings/`, `overload/`, `noise_tia/`) | yes |
| `build/` | everything built: views, GDS, extraction, the tables, run folders, the tests' scratch folders | no |

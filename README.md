# lustersizer

lstia is the baseband transimpedance amplifier (TIA) of a duty-cycled current-mode receiver,
built in SKY130 for a 1.8 V supply. Its amplifier is `lstia_ota`, a two-stage fully
differential OTA with common-mode feedback (CMFB). lustersizer is a sizing tool in Tcl that
turns a sizing of the block into its views. It writes the SPICE netlists, the ngspice
testbenches and the Magic layout scripts, and hands the drawn block to the sign-off command
`signoff`.

What exists today is `lstia_ota`, emitted from the sizing file `specs/lstia_ota.sizing`, the
gm/ID tables that the sizer is to read, the sizer's input `specs/lstia.spec` with its reader,
and the sizer's loop step. The sizing is the first cut, mended for the common mode, for
start-up after extraction, for the crossings and supply tolerance, and for overload. The
feedback cell `lstia_fb`, the top cell `lstia` and the rest of the sizer come later.
Everything not built yet stands in `signoff/pending`.

## Set-up

The project runs on the machine image it is developed on, and installs nothing beyond a few
Debian packages.

| needed | provided by |
|---|---|
| `PDK_ROOT`, a folder holding the SKY130 kit `sky130A` | the machine image |
| tclsh 8.6 with tcllib (tcltest comes with Tcl) | the machine image |
| ngspice, magic, netgen and klayout on `PATH` | the machine image |
| `signoff`, the sign-off command, on `PATH` | the machine image |
| the Debian packages make, tcl8.6, tcllib, patch, procps and util-linux | `.ci/run`, which installs those that are missing |

No package registry holds `signoff`, and the project never installs, edits or copies it. CI
gets a fresh copy with its machine image.

On a fresh clone, run `make`, or `.ci/run` for exactly what CI runs. Nothing else is needed.
Every make goal but `make clean` checks `PDK_ROOT`, `sky130A` under it, tclsh, ngspice, magic,
netgen and signoff before it runs a step, and stops with one line naming what is missing
(exit 2).

## Running the sign-off

| command | what it does | time on 2 cores |
|---|---|---|
| `make` | emits the views, draws the layout with Magic, then runs `signoff run signoff/lstia.toml` | about 31 min |
| `make test` | draws the layout, then runs the tests | about 5 min |

The times were taken by `.ci/run` on a clean clone of commit 69b67bc held to two cores (section
Cores and times). `make` prints nothing for most of its run, so start it in the background:

    make > make.log 2>&1 &

The exit code of `make` does not tell whether the block is signed off, because make also exits
0 when signoff ends with SIGNOFF OPEN. Only a last line `SIGNOFF PASS` from `signoff run` means
that the block is signed off. `SIGNOFF OPEN` means that every failure is listed with its reason
in `signoff/pending`, and the block is not signed off yet.

## Results

`signoff run` empties `build/signoff/lstia/` at the start of every run and writes its results
there.

| file or folder | holds |
|---|---|
| `build/signoff/lstia/report.json` | the verdict, the figures, and every check with its items |
| `build/signoff/lstia/spec/table.md` | the specification table, giving each row's limit, worst figure and its corner, least and greatest figures, and status |
| `build/signoff/lstia/spec/values.csv` | every row's figure at every corner (row, where, value, unit, netlist) |
| `build/signoff/lstia/spec/BENCH/CORNER/` | one run of a bench, with the deck as run (`run.sp`), the netlist of its cells (`cells.spice`), the ngspice log (`run.log`) and its command line (`run.log.cmd`) |
| `signoff/pending` | the open items, one a row with its reason |

## One bench at one corner

`signoff sim` runs chosen benches at chosen corners and prints everything the benches print,
with the verdict of each row they feed. It runs on the extracted layout, so `make gds` must
come first.

| command | runs |
|---|---|
| `signoff sim signoff/lstia.toml loop --corner tt_27` | bench loop at tt_27 |
| `signoff sim signoff/lstia.toml loop noise --corner tt_27,ss_m40` | two benches at two corners |
| `signoff sim signoff/lstia.toml loop --corner tt_27 --schematic` | the same on the netlist from `make views`, without extraction |
| `signoff sim signoff/lstia.toml loop --corner tt_27 --at vdd=1.71` | at another supply |
| `signoff sim signoff/lstia.toml loop --corner tt_27 --at rf=7.5k` | with another value of a deck parameter, here Rf |

`make gds && signoff sim signoff/lstia.toml loop --corner tt_27` took 9 s from an empty
`build/` on this 8-core machine (`time`, a working tree on commit 5683d87). A sim writes only
under `build/`, in a folder of its own apart from the results of `signoff run`, and empties
that folder before each run. Its last line names the folder.

| path | holds |
|---|---|
| `build/signoff/lstia.sim.loop/` | the folder of a sim of bench loop (`lstia.sim.loop+noise/` for loop and noise) |
| `spec/table.md` and `spec/values.csv` | the rows and figures of this sim, as in `signoff run` |
| `spec/BENCH/CASE/` | one run, with `run.sp`, `cells.spice`, `run.log` and `run.log.cmd` |
| `cells/lstia_ota/` | the extraction and netgen scripts and logs |
| `netlists/lstia_ota.spice` | the netlist extracted by Magic |

CASE is the corner name (`tt_27`), followed by each `--at` setting (`tt_27_vdd_1.71`,
`tt_27_rf_7.5k`).

The seven locked corners are given in `signoff/lstia.limits.toml`, and the twelve crossing
corners in `signoff/crossings.toml`. Every corner runs at 1.8 V unless `--at vdd` is given.

| corner | process | temperature (C) | resistors and capacitors | set |
|---|---|---|---|---|
| tt_27 | tt | 27 | nominal | locked |
| ss_125 | ss | 125 | high | locked |
| ss_m40 | ss | -40 | high | locked |
| ff_125 | ff | 125 | low | locked |
| ff_m40 | ff | -40 | low | locked |
| sf_m40 | sf | -40 | nominal | locked |
| fs_125 | fs | 125 | nominal | locked |
| ss_m40_plo | ss | -40 | low | crossing |
| ff_125_phi | ff | 125 | high | crossing |
| sf_m40_plo | sf | -40 | low | crossing |
| sf_m40_phi | sf | -40 | high | crossing |
| sf_125_plo | sf | 125 | low | crossing |
| sf_125_phi | sf | 125 | high | crossing |
| fs_m40_plo | fs | -40 | low | crossing |
| fs_m40_phi | fs | -40 | high | crossing |
| fs_125_plo | fs | 125 | low | crossing |
| fs_125_phi | fs | 125 | high | crossing |
| tt_m40 | tt | -40 | nominal | crossing |
| tt_125 | tt | 125 | nominal | crossing |

The crossing corners are reached through `signoff sim signoff/crossings.toml`, which includes
`signoff/lstia.toml`.

## The sizing file

`specs/lstia_ota.sizing` is a Tcl dict that gives the cell, vdd, vcm, the branch currents, the
ratios the sizer is to keep, and the sizes of every device and passive. It is read with dict and
llength checks and is never sourced. Every number is read as decimal, leading zeros included
(`060` is 60, `08` is 8). A value outside its range, a missing, unknown or repeated key, a
garbled line or an empty file stops `lustersizer emit` with one line `FILE:LINE: KEY: message`
(exit 2), and nothing is written. The ranges are set in `lib/lustersizer/sizing.tcl`.

| entry | range |
|---|---|
| vdd | above 0 and at most 2 V |
| vcm | above 0 and below vdd |
| each current | 0 or more |
| each ratio | above 0 |
| MOS w, the total width of one instance | at most 1000 um |
| MOS finger width w/nf | 0.42 to 20 um |
| MOS l | the type's shortest (0.15 um, or 0.35 um for pfet_01v8_lvt) to 20 um, where the kit's binned models end at 20.2 um |
| MOS nf | 1 to 64 |
| count, the equal instances of a role | 1 to 16 |
| resistor l | 0.5 to 4000 um |
| MIM w and l | 2 to 30 um, the range of the kit's generator |

Some sizes inside these ranges still fail the kit models' own check at ss. This is a listed
miss in `signoff/pending`, and the test of bench op runs the sizing in use at every process
corner with that check on.

### Another sizing

`make views SIZING=FILE` emits FILE into `build/views/` and records it in `build/views/sizing`.
Later targets (`make gds`, `make`, `make test`, `make update-views`, `make crossings`) use the
recorded sizing unless SIZING is given again, and print which sizing they use. When the
recorded file no longer exists they stop with one line. `make clean` or
`make views SIZING=specs/lstia_ota.sizing` returns to the default.

The sign-off of another sizing cannot pass. The `[[rebuilt]]` check of signoff holds the
committed views (`cells/`, `benches/`, `layout/` and `lef/`) to the views just built, and the
committed views are those of the default sizing. `signoff run` on another sizing therefore
fails rebuilt, although its benches and rows still run and print their figures. `signoff sim`
runs benches without that check. `make update-views` copies the built views over the committed
ones. It is a developer's step, and CI never runs it.

## The spec file

`specs/lstia.spec` is the sizer's input, a Tcl dict read as the sizing file is read (never
sourced, every number decimal). Each key ends in its unit and takes a bare number, so a unit
written on the number (`4k`, `1pF`) or a key in another unit (`rf_ohm`) stops the reader. The
output common mode is not an input, since the sizer derives it from the stage-1 stacks. The
rows and corners come from `signoff/lstia.limits.toml` (lib/lustersizer/limits.tcl, procedure
tables), never from the spec. `tclsh bin/lustersizer spec specs/lstia.spec` prints what the
sizer reads, and bad input stops it with one line `FILE:LINE: KEY: message` (exit 2).

| key | range |
|---|---|
| `rf_kohm` | 4 to 7.5 |
| `cf_pf` or `pole_mhz`, exactly one | above 0 |
| `cs_pf`, `cl_pf`, each side | 0 or more |
| `margins`: `noise_pct`, `idd_pct` | 0 to under 100, below the row's max |
| `margins`: `pm_deg` | 0 or more above pm_dm's and pm_cm's min, the sum under 180 |
| `margins`: `headroom_mv` | 0 or more on each stage-1 stack, under vdd |
| `pairs`: `gmid` of nfet_01v8_lvt and pfet_01v8_lvt, one value or `{from to}` | above 0, at most q/kT at 125 C (29.15 S/A) |
| `pairs`: `l` | one of the tables' lengths of the device |

The reader also stops with one line when the limits file lacks a row the sizer needs (gain_ol,
pm_dm, pm_cm, idd, noise), when such a row lacks its limit or has another unit, or when a corner
lies at a process or temperature the tables do not hold.

The sizer's loop step (lib/lustersizer/size_loop.tcl, not yet called by a command) predicts
the loop gain-poles product LP2 from a two-pole model of the half circuit: node 1 is a stage-1
output, node 2 an output, CZ and cgd2 bridge them, and stage 1 is driven through the feedback
factor Cf / (Cf + Cs + ciss1). LP2 = gm1 gm2 beta / (C1 C2 + Cb (C1 + C2)), and sqrt(LP2) / 2 pi
is the achievable bandwidth. cgd2 goes in the bridge, never as cgd2 (1 + A2) on node 1, because
the model applies the Miller effect itself. Without a bridge the model gives the loaded form
gm1 gm2 / (ciss2 (Cs + ciss1 + CL (Cf + Cs + ciss1) / Cf)), which at CL = 0 is the formula of
Structured Electronic Design (recap), step 5, 1.5 GHz for its example.

## Tests

`make test` draws the layout, then runs `tests/run.sh`, which starts `tclsh tests/all.tcl`
(tcltest) in a process group of its own. One test runs benches startup and ramp at 1.71 V on
the extracted layout in `build/gds/`.

Each run writes under a scratch folder of its own, `build/tests/run-PID`, so two runs at once
in one clone do not meet. The folder is removed after a run in which every test passed, and is
kept and named on the console after a run that failed. A TERM sent to make, or an INT from
the terminal (Ctrl-C), stops every process of the group, and the console names the scratch
folder left behind. Tests of the Makefile and of the study runner run make in a copy of the
sources inside that folder, never in the clone itself.

Tests that fail today are listed misses. `tests/known_misses.tcl` names each with its reason,
`all.tcl` prints them after every run, and each stands in `signoff/pending`. They run with
`tclsh tests/all.tcl -constraints knownMiss`.

## Benches

The benches are emitted from the sizing into `build/views/benches/`, with committed copies in
`benches/`. `signoff run` runs each of them at the seven locked corners on the extracted layout.
Until `lstia_fb` is drawn, the TIA's Rf (4 kOhm), Cf (2.2 pF), Cs (5 pF) and CL (1 pF) are bench
elements. Rf and Cf are the deck parameters `rf` and `cf` of the benches that hold them (op,
loop, cm, noise, startup, ramp, burst and overload), so a run can set them with `--at`. Every
waveform and every range check follows the supply `{vdd}`.

The nets of the extracted cell are known only when signoff hands over its netlist, so bench
release is a template that signoff runs through a command, `tclsh bin/lustersizer release
build/views/benches/release.sp`. The command adds a `.ic` line at `{rel}` for every net of the
netlist (234 on the extracted cell), runs ngspice in the run's folder (`run.sp`, `run.log`),
and fails on an ngspice error, an error line or a missing figure. The `.ic` lines hold through
the transient's initial operating point (no `uic`) and let go at t = 0.

| bench | prints | rows and goals |
|---|---|---|
| op | The supply current with EN high and low and the output common mode `vocm_v`. | idd, ipd |
| ac_ol | The open-loop differential gain and the unity-gain frequency. | gain_ol |
| loop | The phase margin and crossover of the differential loop and of the whole common-mode loop, by Middlebrook's double injection at both OTA outputs. With no crossover, two crossovers, or positive feedback at 1 kHz, it prints 0 and an echo line. | pm_dm, pm_cm |
| cm | The signed common-mode gain of stage 1 `a1cm_vv`, the loop gains through Rf and through the CMFB at 10 Hz, and their ratio `cmfb_over_rf`, all in the TIA's network with every loop closed. Two AC runs (a common-mode current into the inputs, and a voltage in series with the sense ports) give the coefficients of stage 1 and of the OTA in the input and the sensed common mode. | stage1_cm_gain (stretch), stage1_cm_gain_supply (the same at 1.71 and 1.89 V, goal at least 0) |
| noise | The input-referred spot noise at 5 MHz. `vn_nv` is taken open loop with Rf as the load, and `vn_tia_nv` in the TIA's network with Rf and Cf noiseless, referred to a source in series with inp. The parameter `tia` of the one deck picks the network. | noise, noise_tia (goal at most 6 nV/rtHz) |
| overload | One copy in the TIA is driven with 140 uA differential (2.8 times full scale) for 2 us, by a floating 1.4 V step through 5 kOhm into each input, then with zero for 4 us. It prints `sign_ok` (1 when the differential output is positive from 0.2 us after the step to its end), `vod_v` and `iin_ua` at the end of the step, and `recover_us`. The release is timed as bench startup times its EN edge, and gives the window's length (4 us) when the band does not hold at its end. | goals overload_sign at least 1, overload_recovery at most 2 us |
| startup | Five copies of the cell in the TIA, in one transient. `startup_us` is timed from an EN edge, and `out_lo_us`, `out_hi_us`, `o1_lo_us` and `o1_hi_us` after the outputs or the stage-1 outputs are released from 0 V or from the supply (`.ic` without `uic`). Each released node's voltage 10 ps after t = 0 is printed too. Each time is the last time the output common mode lies outside 1 % of its value at the deck's own operating point, or the differential output outside 1 mV. It is the window's length (4 us) when the band does not hold at its end. | startup, goals out_lo_us, out_hi_us, o1_lo_us and o1_hi_us at most 2 us |
| ramp | One copy in the TIA with its supply and EN ramped from 0 V over 1 us. `ramp_us` is timed as in bench startup, from the end of the ramp. | goal ramp_us at most 2 us |
| release | The one-DC-state check. One copy in the TIA, EN high, has every net of the cell released from 0 V (`lo_*`) and from the supply (`hi_*`) in a 5 us transient. The output common mode and the differential output at the end, and the supply current averaged over the last microsecond, are compared with the enabled operating point of the same deck: `cm_pct`, `dm_mv` and `idd_pct` are the worse release's differences. | goals dc_states_cm at most 1 %, dc_states_dm at most 1 mV, dc_states_idd at most 1 % |
| burst | 20 EN cycles of 5 us off and 5 us on, each on-window timed as bench startup times its EN edge. It prints the worst cycle's `startup_us`, that cycle's number `worst_cycle`, and the first cycle's figure. | burst_startup |

## Transient limits and the solver

The transient benches are limited by count, never by time. Each transient stops after a number
of points and has a largest step, as the table shows. The truncation-error bound `trtol` is 1,
because ngspice's default of 7 let the steps of bench burst grow until the solver jumped to
states outside the rails. After each transient the deck voids its run with an error line when
a watched node went more than 0.5 V outside the rails.

| bench | points | largest step |
|---|---|---|
| startup, ramp | 4,000 (about 8 times what a working block needs) | 50 ns |
| burst | 12,000 (about 2.5 times what a working block needs) | 200 ns |
| overload | 4,000 | 20 ns |
| release | 4,000 a release (315 to 356 points at the seven locked corners) | 20 ns |

Every bench solves its operating points with gmin at 1e-10 S (the ngspice default is 1e-12 S)
and 300 iterations a gmin or source step (default 50). With the defaults, some operating points
of the extracted cell at ff and sf -40 C found no solution by gmin stepping, and ngspice's
transient fallback then ran on or ended off the operating point. A few operating points are
still reached only through that fallback, which signoff notes. In benches op, overload and
release the fallback runs 10 ms in steps of at most 1 us (ngspice's `optran`). Its default of
10 us left an operating point started from the rails at ss -40 C 4.4 % off in supply current, a
state still moving. Bench op measures ipd at the default gmin. The code
is in `lib/lustersizer/emit_benches.tcl` (procedures solver and settled_fallback).

## Crossings

`make crossings` runs the block off the locked corners, outside CI. It runs `signoff sim` on
`signoff/crossings.toml` and never `signoff run`, which would run every bench, mismatch row and
fault at every corner. Each run writes to a folder of its own under `build/crossings/`, where
signoff leaves its `spec/table.md` and `spec/values.csv`. Before each run the target prints its
case count (corners times `--at` settings), then signoff's row lines, and at the end of the run
its time. It fails when `signoff sim` fails, or when a row of a bench of the run has no figure at
one of the run's cases (`lib/lustersizer/crossings.tcl`).

| run | benches | corners | supply and network |
|---|---|---|---|
| supply | op, cm, loop, overload, release | all 19 | 1.71, 1.8 and 1.89 V |
| crossing | ac_ol, noise, startup, ramp | the 12 crossing corners | 1.8 V |
| low_supply | startup, ramp | the 7 locked corners | 1.71 V |
| rf_cf_scaled | loop, noise, startup, ramp | tt_27, ss_m40, ff_125 | Rf 7.5 kOhm, Cf 1.17 pF (the pole of 4 kOhm and 2.2 pF kept) |
| rf_cf_kept | op, loop, noise, startup, ramp, release | tt_27, ss_m40, ff_125 | Rf 7.5 kOhm, Cf 2.2 pF (op holds no Cf) |

`tclsh bin/lustersizer crossings RUN ...` runs some of them. Run directly, it needs the layout
and the views that `make gds` builds, and it exits with 2 before any run when one is missing or
empty. `studies/crossings/` keeps the table and the figures of the last run.

## The gm/ID tables

`make tables` (`tclsh bin/lustersizer tables`) builds the tables that the sizer is to read. One
ngspice process runs each process corner. It loads its section of the kit's combined
`sky130.lib.spice` once and sweeps every device as instances of its own, one instance a length,
by `alter` and `option temp`. The process of the typical corner also runs the noise points, and
one more process on section tt_mm runs the Pelgrom pairs, so five corners cost six model loads.
The jobs run side by side (`--jobs`, by default the core count), each in a run folder of its own
with one ngspice thread. The tables move into `build/tables/` only when every job has passed its
checks, so a failed build leaves that folder as it was.

The output folder (`--out`) is checked before any job starts, and a file in its place is refused
with one line (exit 2). The first line on the console names the run folder,
`build/runs/tables-PID`, and one line follows each finished job with the count of jobs done and
the seconds since the start. A run stopped by TERM or INT leaves that run folder behind, and
`make clean` removes it. Its ngspice processes end at their next line of output, because the
tclsh that read them is gone.

Each table's header holds the count of its rows and the CRC-32 of their bytes (`row_count`,
`row_crc32`). Every reader checks both, and the build reads each table back before it moves, so
a table changed, cut or lengthened after it was written is refused with one line naming the
file (exit 2 through the lookup).

| file | holds |
|---|---|
| `build/tables/CORNER.tsv` | device, temp, l, vds, vsb, vgs, id, gm, gds, gmb, cgg, cgs, cgd, vth and beyond, one row a point. Currents, conductances and capacitances are per um of width, the capacitances with the overlaps. Voltages, id and vth are signed as in SPICE. |
| `build/tables/noise.tsv` | The drain current noise at 5 MHz of single devices at VDS 0.5 V and VSB 0, at VGS 1.8 V, at each multiple of 5 S/A the curve reaches, and at its top. It gives gamma = S_id / (4 k T gm) with the 1/f part apart, at the typical corner, three temperatures and every length. |
| `build/tables/mismatch.tsv` | A_vt and A_beta of each device from 40 pairs at W 5 um and L 0.5 and 2 um, seed 1. |

| axis | points |
|---|---|
| device and L (um) | nfet_01v8, pfet_01v8 and nfet_01v8_lvt at 0.15 0.25 0.5 1 1.5 2 4, pfet_01v8_lvt at 0.35 0.5 0.75 1 1.5 2 4, each at W 5 um and nf 1 |
| temperature (C) | -40, 27, 125 |
| VDS (V) | 0.1 0.2 0.5 0.9 1.3 1.6 |
| VSB (V) | 0 0.2 0.4 0.6 0.8 1.0 1.2 |
| VGS (V) | 0 to 1.8 in 10 mV steps |

A row whose gm/ID exceeds q/kT is marked `beyond`, counted for each device on the console, and
never used. `tclsh bin/lustersizer lookup DEVICE CORNER TEMP L VDS VSB GMID` prints its request
and then a device's ID/W, VGS, gm/W, gds/W, gm/gds, fT, Cgg/W and gamma (gamma from the typical
corner), one `name = value` line each, with the unit at the end of the name (`id_w_a_um`,
`vgs_v`, `ft_hz`). Voltages are given as magnitudes. A request outside the tables, or a table
that is missing, empty, truncated, garbled, swapped or built from another model file or corner,
stops it with one line naming the file (exit 2). The rows have a fixed width, so a corner of
638,568 rows (98 MB) loads without splitting its lines, and each curve is checked when a lookup
first reads it.

The lookup takes a temperature and a length only at the table's own values, within a slack of
1e-9 times the axis' largest value. It interpolates linearly in VDS and VSB, where it stays within
3 % of direct ngspice, and along the falling side of each curve in gm/ID. A temperature or length
between the table's values stops it with one line naming them (exit 2), because a linear step
between them missed ngspice by 64 % in ID/W (nfet_01v8_lvt at 85 C and gm/ID 22 S/A). The sizer
asks only at the grid's lengths and at -40, 27 and 125 C, where the figures agree with direct
operating points within 1.5 % (`tests/lookup_direct.test`). Note that the kit's pfet_01v8_lvt
changes bins at L 0.5 um, and at -40 C its ID/W steps there by +3.4 % at ss and -2.9 % at ff
(-0.1 % at tt). The tables run with the kit's `ngbehavior=hsa`, which takes the bin above, so an
operating point run without it differs from the table by that step.

`make bench-tables` builds the five corners, then the typical corner with one ngspice process a
length, and times the load of a corner and 1,000 lookups drawn with a fixed seed. The figures
below were taken on this machine with `taskset -c 4-7 make bench-tables` (four jobs at a time)
while other jobs ran on the same cores, so they are noisy. The two runs were made one after the
other, on commit d3f2a78 and on it again with the row count and CRC-32 of each table added. The
lookups are the same code in both, so the difference in their times is the load of the machine.
The last set of lookups drew any temperature and length in range at d3f2a78, and draws the
table's own temperatures and lengths since.

| figure | d3f2a78 | with the CRC-32 |
|---|---|---|
| five corners and the Pelgrom run, 6 model loads | 103.3 s | 101.4 s |
| tt with one process a length, 7 model loads | 29.2 s | 28.3 s |
| ratio of the two | 0.283 | 0.280 |
| load of tt.tsv and noise.tsv | 0.172 s | 0.248 s |
| 1,000 lookups at 27 C on the table's lengths (the sizer's requests at one corner) | 0.679 s | 1.033 s |
| load and those lookups | 0.851 s | 1.280 s |
| 1,000 lookups at every temperature (see above) | 2.153 s | 1.393 s |
| of those, requests outside the tables | 10 | 11 |

The load alone was timed again on the tables of these two runs, 15 loads of each, taken in turns
of five: the median was 0.159 s without the CRC-32 and 0.199 s with it. The requests outside
the tables are refused as they must be, and are no faults. Each asks at 125 C (or, at d3f2a78,
between 27 and 125 C) for a gm/ID of 17.7 to 20 S/A, above the top of a pfet_01v8_lvt,
pfet_01v8 or nfet_01v8 curve or of its noise rows. The benchmark prints their count as
`lookups_1000_grid_outside_tables`, and any other error of a lookup stops it.

CI does not build the full tables. The tests read the small tables in `tests/cases/tables/`,
made by `tclsh bin/lustersizer tables --grid small --corners tt --out tests/cases/tables`, and
build tables of their own on the axes of the full grid for the lengths the circuit uses.

## Cores and times

`make` runs one step at a time. Every step but signoff uses one core. The emitter is one
tclsh, Magic is one process, and the tests run one tclsh at a time with one ngspice thread a
run (the test two-runs runs two test runs at once). `signoff run` spreads its checks and
simulations over the machine's cores. The times below were taken by `.ci/run` on a clean clone
of commit 69b67bc, in an empty HOME of its own, held to two cores of this 8-core machine
(`taskset -c 2,3`, nothing else running on them).

| step | 2 cores |
|---|---|
| install (nothing to install) | 0 s |
| build, `make views gds` | 4 s |
| `make test` | 295 s |
| `signoff run signoff/lstia.toml` | 1840 s (spec 1151 s, faults 688 s) |
| total | 2139 s (35.7 min) |

The run at commit d3f2a78, before bench release, fault cz_halved_cm and the tests of the
review repairs, took 1902 s (test 239 s, signoff 1660 s, of which spec 1128 s and faults
532 s).

The transient benches dominate. The table gives the CPU seconds of each run (user seconds by
`/usr/bin/time`). Every run.sp of a `signoff run` on 8 cores at the commit that added bench
ramp was run again alone with one ngspice thread. The same runs were made on the circuit before
that commit, where bench startup still held the ramp copy (six copies), and the split alone was
also measured on that circuit.

| corner | six copies, before | five copies + ramp, circuit before | startup, now | ramp, now | burst, now |
|---|---|---|---|---|---|
| tt_27 | 83.9 | 63.3 + 3.8 | 58.2 | 3.5 | 67.6 |
| ss_125 | 88.4 | 58.2 + 3.6 | 63.3 | 3.0 | 85.5 |
| ss_m40 | 99.8 | 70.1 + 7.1 | 67.2 | 4.1 | 91.7 |
| ff_125 | 87.1 | 52.7 + 5.6 | 55.2 | 4.0 | 84.7 |
| ff_m40 | 212.6 | 119.1 + 10.1 | 90.5 | 10.7 | 106.7 |
| sf_m40 | 121.4 | 123.3 + 9.4 | 128.1 | 13.1 | 113.4 |
| fs_125 | 89.4 | 62.0 + 5.8 | 95.5 | 3.8 | 85.1 |

On the circuit of commit 76aed18, bench startup takes 383 to 463 points, bench ramp 205 to 243
and bench burst 4,910 to 5,663. Bench overload takes 371 to 414 points and 4.5 to 26
CPU-seconds a corner, and bench noise, both of its analyses included, 1.2 to 66
(`studies/overload/README.md` has each corner). Bench release takes 10.3 (tt_27), 11.1
(ss_125), 13.1 (ss_m40), 11.3 (ff_125), 48.8 (ff_m40), 41.2 (sf_m40) and 15.2 (fs_125)
CPU-seconds, its run folders of the supply run of `make crossings` at 1.8 V run again alone
with one ngspice thread (`/usr/bin/time`, user). Fault narrow_tail runs bench startup again at
the seven corners, and faults cz_halved and cz_halved_cm run bench loop.

## Other steps

Every target but `make update-views` writes only under `build/`.

| command | what it does |
|---|---|
| `make views` | emits the netlists, benches and layout scripts of the sizing into `build/views/` |
| `make gds` | Magic draws each cell in a run folder of its own, `build/magic/CELL.PID`. `build/gds/CELL.gds` and `build/views/lef/CELL.lef` appear only when Magic has finished without error, and a failed run keeps its folder and log. |
| `make update-views` | copies `build/views/` over the committed `cells/`, `benches/`, `layout/` and `lef/` |
| `make clean` | removes `build/` |
| `.ci/run` | what CI runs, which is one build, `make test`, then `signoff run` on that build, with the time of each step |
| `make tables` | the gm/ID, noise and Pelgrom tables, into `build/tables/` (about 90 s on 2 cores) |
| `make bench-tables` | the benchmark of the tables, not a test |
| `make crossings` | `signoff sim` at the crossing corners and at 1.71 and 1.89 V, into `build/crossings/` |
| `tclsh bin/lustersizer help` | the tool's own commands |

## Studies

The studies are decks and second computations that are not signed off.

| command | what it does |
|---|---|
| `studies/first_cut/run.sh DECK [CORNER TEMP ...]` | runs a schematic study deck of the first cut, at 15 corners unless corners are given (`studies/first_cut/README.md`) |
| `signoff sim studies/start_up/study.toml pull --schematic` | the pull of the rail detectors against the stage-1 tail current at the seven corners (ratios.pull_over_tail of the sizing) |
| `tclsh studies/start_up/read_raw.tcl build/signoff/lstia/spec/startup/tt_27` | reads the start-up figures of a run of bench startup or ramp a second way, from the waveforms it wrote (exit 1 beyond 5 %) |
| `tclsh studies/overload/read_raw.tcl build/signoff/lstia/spec/overload/tt_27` | reads sign_ok and recover_us of a run of bench overload a second way, from the waveforms it wrote (exit 1 on another sign, or beyond 5 % and 0.01 us) |
| `tclsh studies/overload/table.tcl build/signoff/lstia/spec/values.csv` | the overload and noise_tia rows at each corner, and the worst corner of each |
| `signoff sim studies/noise_tia/study.toml noise_tia_hand --corner tt_27 --schematic`, then `tclsh studies/noise_tia/hand_sum.tcl RUN_FOLDER` | vn_tia_nv summed by hand from the operating point and the noise table (exit 1 beyond 20 %) |
| `tclsh studies/crossings/table.tcl build/crossings > studies/crossings/results.md` | the crossing table, from the `values.csv` of each run |

## Folders

| folder | holds | committed |
|---|---|---|
| `bin/` | `lustersizer`, the entry point (tclsh) | yes |
| `lib/lustersizer/` | the tool, one small Tcl file a stage | yes |
| `specs/` | the inputs: the sizing of the first cut and the sizer's spec | yes |
| `cells/` | SPICE netlists, generated | yes |
| `benches/` | ngspice benches, generated | yes |
| `layout/` | Magic Tcl layout scripts, generated | yes |
| `lef/` | LEF written by Magic | yes |
| `signoff/` | `lstia.toml`, the locked `lstia.limits.toml`, `crossings.toml`, `pending`, and `first_cut_study.toml`, a study configuration CI never runs | yes |
| `tests/` | the tcltest suite. `tests/cases/` holds the project's own inputs, made by `tests/cases/make_cases.tcl` (and the spec cases by `tests/cases/spec/make_cases.tcl`), and the small tables in `tests/cases/tables/`, made by the tool. `tests/faults/` holds the patches of the faults in `signoff/lstia.toml`. | yes |
| `doc/` | `design_review.rst`, the findings of the design review and what covers each | yes |
| `studies/` | study decks and their second computations (`first_cut/`, `common_mode/`, `start_up/`, `crossings/`, `overload/`, `noise_tia/`) | yes |
| `build/` | everything built, which is the views, GDS, extraction, the tables, run folders and the tests' scratch folders | no |

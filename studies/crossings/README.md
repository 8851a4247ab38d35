# Crossings of lstia_ota

The block is signed off at the seven locked corners at 1.8 V. The crossings run it where
those corners do not reach: the passives against the transistors, sf and fs at both
temperature ends, tt at -40 and 125 C, the supply 5 % either way, and Rf at the top of its
range. `make crossings` runs them on the extracted layout (`signoff sim` on
`signoff/crossings.toml`, runs listed in `lib/lustersizer/crossings.tcl` and in README.md,
section Crossings). CI does not.

## Common mode of stage 1

Stage 1 takes its common-mode reference from a replica of its own stack (a resistor, a
diode-connected pfet_01v8_lvt, a diode-connected nfet_01v8_lvt and a resistor between the
enabled rails), so the output common mode sits in the middle of the window the two tails
leave, at every corner and supply. The feed-forward of the CMFB pair then outweighs the
tails' output conductance everywhere, and stage 1 stays non-inverting for the common mode.
doc/design_review.rst, section "Crossings and supply tolerance", has the attempts that led
here.

The least figures over the whole set, the ones the sizing records as ratios
(`specs/lstia_ota.sizing`, ratios `a1cm_least` and `cmfb_over_rf`):

| ratio | least | at | run |
|---|---|---|---|
| a1cm_vv | 6.394 | sf_m40_plo vdd=1.71 | supply |
| cmfb_over_rf | 7.811 | fs_125_plo vdd=1.89 | supply |

## Results

Every case of the five runs has its figures (82 cases in all). Every binding row holds at
every case. Three cases miss a project goal and stand in `signoff/pending` under
`lustersizer:crossing:`.

| case | row | figure | bar |
|---|---|---|---|
| sf_m40 at 1.71 V | startup_o1_lo | 2.176 us | at most 2 us (goal) |
| fs_125 at 1.89 V | dc_states | 100 % | at most 1 % (goal) |
| sf_125_phi at 1.8 V | dc_states | 100 % | at most 1 % (goal) |

At those two dc_states cases the op bench's starts from the rails converge to a solution
with nodes more than 0.1 V below ground (the poly resistors' voltage coefficient), which
the bench counts as 0 mA; the enabled operating point itself, idd and ipd are measured
there. The least figure of each binding row, with its case:

| row | least or greatest | case |
|---|---|---|
| gain_ol | 52.68 dB | ff_125_phi |
| pm_dm | 68.13 deg | ss_m40, Rf 7.5 kOhm, Cf 1.17 pF |
| pm_cm | 66.24 deg | ss_m40_plo at 1.71 V |
| idd | 0.9701 mA | fs_125_plo at 1.89 V |
| startup | 1.177 us | sf_m40 at 1.71 V |
| noise | 5.199 nV/rtHz | fs_125_phi |

## The run

`make crossings` on a clean clone of commit 5c4b69d, held to four cores (`taskset -c 4-7`,
jobs 4) while `.ci/run` ran on two others: 2252 s, 7610 CPU-seconds (`/usr/bin/time` of
make, user). results.md, made from the same commit's runs in the working tree, matches that
clone's table figure for figure.

| run | cases | time |
|---|---|---|
| supply | 57 | 1216 s |
| crossing | 12 | 326 s |
| low_supply | 7 | 234 s |
| rf_cf_scaled | 3 | 69 s |
| rf_cf_kept | 3 | 403 s |

## Tables

`results.md` holds each run's rows, the least and the greatest figure of each with their
case, made by `tclsh studies/crossings/table.tcl build/crossings > studies/crossings/results.md`
from the runs' `spec/values.csv`.

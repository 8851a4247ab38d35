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
every case, and so do the overload rows (57 cases of run supply) and noise_tia (run
crossing and both Rf 7.5 kOhm runs). Four cases miss a project goal and stand in
`signoff/pending` under `lustersizer:crossing:`.

| case | row | figure | bar |
|---|---|---|---|
| sf_m40 at 1.71 V | startup_o1_lo | 2.138 us | at most 2 us (goal) |
| ff_125_phi at 1.8 V | dc_states | 100 % | at most 1 % (goal) |
| fs_125_phi at 1.71 V | dc_states | 100 % | at most 1 % (goal) |
| tt_125 at 1.71 V | dc_states | 100 % | at most 1 % (goal) |

At the three dc_states cases the op bench's starts from the rails converge to a solution
with nodes more than 0.1 V outside the rails (the poly resistors' voltage coefficient),
which the bench counts as 0 mA; the enabled operating point itself, idd and ipd are
measured there. The cases moved with the solver's itl2 (now 300): before, fs_125 at 1.89 V
and sf_125_phi at 1.8 V missed. The least or greatest figure of each row, with its case:

| row | least or greatest | case |
|---|---|---|
| gain_ol | 52.68 dB | ff_125_phi |
| pm_dm | 67.46 deg | ss_m40, Rf 7.5 kOhm, Cf 1.17 pF |
| pm_cm | 66.40 deg | ss_m40_plo at 1.71 V |
| idd | 0.9701 mA | fs_125_plo at 1.89 V |
| startup | 1.151 us | sf_m40 at 1.71 V |
| noise | 5.199 nV/rtHz | fs_125_phi |
| noise_tia | 5.936 nV/rtHz | fs_125_phi |
| overload_recovery | 0.230 us | ss_m40 at 1.8 V |

## The run

`make crossings` in the working tree on 6 of the machine's 8 cores (`taskset -c 0-5`, jobs
6; other runs used the remaining two), on the circuit and benches of commit 276c0bd
(run supply once more after the overload bench's last change; the other four runs' benches
did not change). The whole target took 1452 s, 116.7 CPU-minutes (`time`, user).

| run | cases | time |
|---|---|---|
| supply | 57 | 661 s (the run again) |
| crossing | 12 | 323 s |
| low_supply | 7 | 183 s |
| rf_cf_scaled | 3 | 60 s |
| rf_cf_kept | 3 | 64 s |

## Tables

`results.md` holds each run's rows, the least and the greatest figure of each with their
case, made by `tclsh studies/crossings/table.tcl build/crossings > studies/crossings/results.md`
from the runs' `spec/values.csv`.

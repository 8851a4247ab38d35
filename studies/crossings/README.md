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
every case, and so do the overload rows (57 cases of run supply), the one-DC-state goals of
bench release (57 cases of run supply, 3 of run rf_cf_kept) and noise_tia (run crossing and
both Rf 7.5 kOhm runs). One case misses a project goal and stands in `signoff/pending` under
`lustersizer:crossing:`.

| case | row | figure | bar |
|---|---|---|---|
| sf_m40 at 1.71 V | startup_o1_lo | 2.138 us | at most 2 us (goal) |

Until bench release, the one-DC-state check started bench op from the rails, and at
ff_125_phi (1.8 V), fs_125_phi (1.71 V) and tt_125 (1.71 V) those starts converged to
solutions with nodes more than 0.1 V outside the rails (the poly resistors' voltage
coefficient), counted 0 mA, so dc_states read 100 %. Every net released from each rail in a
transient ends in the enabled state at all 57 cases of run supply and the 3 of run
rf_cf_kept: output common mode within 0.00087 %, differential output within 0.00026 mV,
supply current within 0.00015 %. The least or greatest figure of each row, with its case:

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

`make crossings` in the working tree on 6 of the machine's 8 cores (`taskset -c 2-7`, jobs
6), on the circuit of commit d3f2a78 and the benches of the one-DC-state repair (bench op
without its starts from the rails, bench release). The five runs took 1386 s, 114.7
CPU-minutes (`time`, user); run rf_cf_kept ran once more after bench release joined it.

| run | cases | time |
|---|---|---|
| supply | 57 | 706 s |
| crossing | 12 | 329 s |
| low_supply | 7 | 217 s |
| rf_cf_scaled | 3 | 65 s |
| rf_cf_kept | 3 | 66 s (the run again; 69 s the first time) |

## Tables

`results.md` holds each run's rows, the least and the greatest figure of each with their
case, made by `tclsh studies/crossings/table.tcl build/crossings > studies/crossings/results.md`
from the runs' `spec/values.csv`.

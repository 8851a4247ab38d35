# Start-up: the detectors' pull, and a second reading of bench startup

Studies, not sign-off benches. Configuration `studies/start_up/study.toml` (includes
signoff/lstia.toml, adds the bench pull). Figures below: tree of commit a6de04f, one ngspice
thread a run.

| file | what it does |
|---|---|
| pull.sp | the stage-1 tail currents at the operating point of bench op, and the pull of each rail detector once tripped (4 times its diode's current, with the sense ports driven to 0.2 V and to 1.4 V in a second copy); pull_over_tail, the lesser pull against the pfet tail |
| read_raw.tcl | reads a run folder of bench startup (its startup.raw and run.log) and works each start-up time out again in Tcl: every point tested against the band, the time taken halfway between the last point out of band and the next one (the bench interpolates the band's edge in the control script); exit 1 when one differs by more than 5 % |

## The detectors' pull (ratios.pull_over_tail)

`signoff sim studies/start_up/study.toml pull --schematic`, uA:

| corner | pfet tail | low detector's pull | high detector's pull | lesser pull / pfet tail |
|---|---|---|---|---|
| tt_27 | 115.48 | 12.63 | 8.72 | 0.0755 |
| ss_125 | 136.18 | 13.95 | 10.37 | 0.0762 |
| ss_m40 | 73.37 | 8.71 | 4.94 | 0.0673 |
| ff_125 | 201.05 | 18.74 | 16.17 | 0.0804 |
| ff_m40 | 106.63 | 12.35 | 7.98 | 0.0748 |
| sf_m40 | 83.05 | 9.63 | 5.95 | 0.0717 |
| fs_125 | 165.64 | 11.31 | 12.39 | 0.0683 |

The sizing records the least, 0.067 (ss_m40). The pull is smaller than the tail current at
every corner: it need not beat the tail, since the low detector also cuts the pfet tail
(m_dl_c pulls the CMFB's reference-side diode down), and with the inputs near ground the
nfet tail has no pair to feed. Under fault narrow_tail (tests/faults/narrow_tail.patch)
the low detector's tail falls to 0.046 uA at tt_27, under its bleeder's 0.5 uA, and row
startup fails.

## Bench startup read a second way

`tclsh studies/start_up/read_raw.tcl build/signoff/lstia/spec/startup/CORNER` on the run
folders of `signoff run signoff/lstia.toml` in `.ci/run` on a clean clone of commit
a6de04f. At tt_27, us:

| start | bench | read_raw.tcl | difference |
|---|---|---|---|
| startup (EN edge) | 0.1860 | 0.1832 | 1.52 % |
| ramp | 0.2540 | 0.2484 | 2.22 % |
| out_lo | 0.2047 | 0.2055 | 0.40 % |
| out_hi | 0.1846 | 0.1844 | 0.11 % |
| o1_lo | 0.7020 | 0.7018 | 0.02 % |
| o1_hi | 0.3886 | 0.3877 | 0.24 % |

All within the 5 % bound at tt_27. At the other six corners the largest difference is
2.84 % (fs_125, ramp: 0.0661 against 0.0642 us). The two readings share the samples, so
this checks the control script's band test, window and interpolation, not the waveform:
the difference is the interpolation against the midpoint, under half a step.
tests/studies.test feeds read_raw.tcl made-up run folders: one that agrees, a figure 10 %
off in each direction, a truncated raw file, no log, a figure missing from the log.

## Start-up per corner

Bench startup and bench burst on the extracted layout, from `signoff run signoff/lstia.toml`
in `.ci/run` on a clean clone of commit a6de04f, in us. At that commit bench startup also held
the VDD ramp, which bench ramp runs today. A ramp figure of 0 means the common mode was inside
1 % when VDD reached 1.8 V and stayed there. The burst column gives the worst of 20 cycles and,
in parentheses, its number.

| corner | EN edge | VDD ramp | outputs from 0 V | outputs from 1.8 V | stage 1 from 0 V | stage 1 from 1.8 V | burst, worst cycle |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.186 | 0.254 | 0.205 | 0.185 | 0.702 | 0.389 | 0.186 (1) |
| ss_125 | 0.204 | 0.101 | 0.248 | 0.245 | 0.609 | 0.395 | 0.209 (3) |
| ss_m40 | 1.023 | 0.807 | 0.962 | 0.240 | 1.623 | 1.141 | 1.021 (1) |
| ff_125 | 0.145 | 0.000 | 0.077 | 0.158 | 0.335 | 0.282 | 0.145 (1) |
| ff_m40 | 0.165 | 0.328 | 0.283 | 0.147 | 0.801 | 0.392 | 0.165 (1) |
| sf_m40 | 0.792 | 0.572 | 0.736 | 0.198 | 1.054 | 1.049 | 0.790 (1) |
| fs_125 | 0.176 | 0.066 | 0.089 | 0.200 | 0.424 | 0.394 | 0.175 (1) |

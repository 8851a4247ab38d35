# Overload of lstia_ota in the TIA

Bench overload drives the TIA with 140 uA differential, 2.8 times the 50 uA full scale,
for 2 us and then releases it. The drive is a mixer's: a floating 1.4 V step in series
with 5 kOhm into each input, so the current falls as the inputs part, and no current flows
at DC whatever the inputs' operating point. The step starts at 0.1 us with a 1 ns edge and ends at
2.1 us; the recovery window runs 4 us from the release, twice the row's bound.

| figure | meaning |
|---|---|
| sign_ok | 1 when the differential output is positive at every point from 0.3 us to 2.1 us and the run reached 2.1 us, else 0 |
| vod_v | the differential output at the step's end |
| iin_ua | the drive's current into inp at the step's end |
| recover_us | the last time after the release that the output common mode lies outside 1 % of its enabled value or the differential output outside 1 mV, or 4 us where the band does not hold at the window's end or the run stopped early |

The rail detectors act on a latch only: each senses both outputs through two devices in
series, so it takes its tail only when both outputs lie beyond its threshold. Before
this change they sensed the outputs' mean, which a large differential swing drags down
once the class-A stage 2 runs out of source current (design review, finding 21).

## Results

Extracted layout, seven locked corners, `signoff sim signoff/lstia.toml overload noise`
with the benches as committed. Before: the circuit of commit 76aed18 (without the start
points of the detectors' middle nodes, which it lacks). After: the circuit as committed;
overload from `signoff sim signoff/crossings.toml overload --at vdd=1.71,1.8,1.89` at 1.8 V,
noise from a run of its own.

| corner | sign_ok before / after | vod_v (V) | iin_ua (uA) | recover_us (us) | vn_tia_nv (nV/rtHz) |
|---|---|---|---|---|---|
| tt_27 | 1 / 1 | 1.116 / 1.116 | 139.8 / 139.8 | 0.059 / 0.059 | 4.749 / 4.749 |
| ss_125 | 1 / 1 | 1.115 / 1.115 | 139.7 / 139.7 | 0.065 / 0.065 | 5.851 / 5.853 |
| ss_m40 | 1 / 1 | 0.723 / 0.662 | 118.9 / 114.5 | 0.378 / 0.230 | 4.382 / 4.383 |
| ff_125 | 1 / 1 | 1.116 / 1.116 | 139.8 / 139.8 | 0.045 / 0.045 | 5.132 / 5.133 |
| ff_m40 | 1 / 1 | 1.116 / 1.116 | 139.8 / 139.8 | 0.038 / 0.038 | 3.789 / 3.789 |
| sf_m40 | 1 / 1 | 0.910 / 0.964 | 128.3 / 131.3 | 0.090 / 0.113 | 4.079 / 4.079 |
| fs_125 | 1 / 1 | 1.115 / 1.115 | 139.7 / 139.7 | 0.058 / 0.058 | 5.574 / 5.574 |

At ss_m40 and sf_m40 the stage-2 source cannot carry the full current into Rf, the inputs
part and the drive's current falls (114.5 and 131.3 uA); the sign holds. Over the 57 cases
of that run (19 corners at 1.71, 1.8 and 1.89 V) sign_ok is 1 everywhere and recover_us is
0.230 us at most (ss_m40, 1.8 V). With the bench as first written, the circuit of 76aed18
also held the sign at 1.71 and 1.89 V at the seven corners and at the twelve crossing
corners at 1.71 V. The mend shortens the slowest release, at ss_m40, from 0.378 to 0.230
us. The supply current does not change (idd 0.943 mA at ff_125 before and after).

## Second reading

`read_raw.tcl` works sign_ok and recover_us out again from `overload.raw`, which the bench
writes, testing each point in Tcl and taking the recovery at the midpoint between the last
point out of band and the next one. On the seven runs of the table above (after) both
readings give sign_ok 1, and recover_us agrees within 4.2 % (fs_125, 0.0025 us).
`table.tcl` prints the rows overload_sign, overload_recovery and noise_tia of a
values.csv, a line a corner, and the worst corner of each.

## Cost

CPU seconds of one run, the run folders of the table above run again alone with one ngspice
thread (`/usr/bin/time`, user seconds; bench noise from the runs before the drive's last
change, which did not touch it). Bench overload takes 371 to 414 points at the seven
corners, 370 to 422 over the 57 cases of `make crossings`.

| corner | overload | noise (both analyses) |
|---|---|---|
| tt_27 | 4.5 | 1.3 |
| ss_125 | 4.5 | 1.2 |
| ss_m40 | 6.6 | 1.4 |
| ff_125 | 4.6 | 1.3 |
| ff_m40 | 25.4 | 66.0 |
| sf_m40 | 24.3 | 25.6 |
| fs_125 | 26.2 | 8.5 |

At ff_m40, sf_m40 and fs_125 the operating points need gmin or source stepping. Bench
overload solves two of them (its own and the transient's), bench noise four (one before
each noise analysis and the analysis's own).

# Noise of lstia_ota in the TIA's network, summed by hand

Bench noise prints vn_tia_nv, the OTA's input-referred spot noise at 5 MHz inside the TIA's
network (Rf noiseless, Cf, Cs and CL), referred to a source vts in series with inp. This
study works the same figure out by hand from the operating point. The deck `hand.sp` puts
lstia_ota in that network as the bench does, prints what the sum needs and runs its own
noise analysis. `hand_sum.tcl` looks up each device's gamma in the noise table and forms the
sum. The configuration `study.toml` includes signoff/lstia.toml and adds the bench
noise_tia_hand, which reads device parameters by name and so needs `--schematic`. CI never
runs it.

The deck leaves out the open-loop elements that the bench sets to 1 TOhm and 0 F in its TIA
configuration, and its vn_tia_nv equals the bench's to nine digits. hand_sum.tcl exits 1
when its sum is more than 20 % off the run's vn_tia_nv, and 2 when the log or the table
cannot be read, a figure is missing or a device lies outside the table. A second argument
names another noise table in place of build/tables/noise.tsv.

## What is summed

Each source is first referred to a shift of one side's input gates that only the drain
currents see. gm1 is that side's gm_n + gm_p. The two sides are summed in power.

| term | noise | referred by |
|---|---|---|
| input pair | 4kT (gamma_n gm_n + gamma_p gm_p), the side's nfet and pfet | 1 / gm1 |
| stage 2 | 4kT (gamma_cs gm_cs + gamma_src gm_src) | k2 = \|Y1 + Yc\| / (gm1 \|gm_cs - Yc\|) |
| r_z | 4kT RZ | \|Yc\| / gm1 |
| Rf | none (noisy=0 in the bench) | |

Yc = 1 / (RZ + 1/(jw CZ)) is the Miller branch and Y1 = jw C(o1), with C(o1) the gate
capacitance of m_cs alone. Stage 2 and r_z use the outp side's values for both sides. The
current that r_z's noise drives out of the output is left out, since k2 refers it about
|Yc| / gm_cs (2 %) as strongly as the o1 end.

Each gamma comes from build/tables/noise.tsv (`::lustersizer::lookup::gamma`) at the run's
temperature and the device's L and gm/ID. The table holds the drain current noise of a
single device at VDS 0.5 V and VSB 0, so its gamma includes the flicker noise at 5 MHz.

The tails, the CMFB and the bias feed common-mode currents that the differential output does
not see, and are left out. ngspice puts 0.0013 nV/rtHz outside the input devices, stage 2
and r_z.

### The gate factor

The network changes the referral by a factor |1 + jw Cg / Ys| on every term, where Cg is
the gate capacitance of the side's nfet and pfet (ngspice's cgg with the overlaps) and Ys =
1/Rf + jw (Cf + Cs) is the network's admittance at the input. vts moves the gates'
capacitance along with the drain currents while the noise moves the drain currents alone,
so the noise vn equals a vts of vn plus a current jw Cg vn into the input node, and any
current i there equals a vts of i / Ys whatever the OTA's gain. In the open-loop bench the
inputs are driven through 1 F, and the factor is 1.

## Results

Corner tt_27, one ngspice thread, on the views of commit 0dfdee4 (the rail detectors'
sense devices split, CZ 29 um x 29 um).

| figure | deck | view | nV/rtHz | command |
|---|---|---|---|---|
| vn_nv, open loop | noise.sp | schematic | 4.192 | `signoff sim studies/noise_tia/study.toml noise --corner tt_27 --schematic` |
| vn_tia_nv | noise.sp | schematic | 4.713 | same |
| vn_nv, open loop | noise.sp | extracted | 4.193 | `signoff sim studies/noise_tia/study.toml noise --corner tt_27` |
| vn_tia_nv | noise.sp | extracted | 4.749 | same |
| vn_tia_nv | hand.sp | schematic | 4.713 | `signoff sim studies/noise_tia/study.toml noise_tia_hand --corner tt_27 --schematic` |
| hand sum | hand_sum.tcl | schematic | 4.566 | `tclsh studies/noise_tia/hand_sum.tcl build/signoff/lstia.sim.noise_tia_hand/spec/noise_tia_hand/tt_27` |

The hand sum is 3.1 % below the schematic's vn_tia_nv (hand/ngspice 0.969) and 3.9 % below
the extracted one (0.961). Both are within 20 %. Without the gate factor the sum would be
4.069 nV/rtHz, 13.7 % low.

The terms, from the last two runs above, all referred to vts in nV/rtHz:

| term | hand sum | ngspice's own contributions |
|---|---|---|
| input pair | 4.554 | 4.694 |
| stage 2 (m_cs, m_src) | 0.243 | 0.354 |
| r_z | 0.220 | 0.224 |
| Rf | 0 | 0 |
| the rest of the OTA | 0 | 0.001 |
| total | 4.566 | 4.713 |

The input devices carry 99.2 % of the noise power. The operating point behind the sum, from
the same runs, is as follows.

| device | type | L (um) | gm (mS) | gm/ID (S/A) | gamma | Cg (pF) |
|---|---|---|---|---|---|---|
| m_in_n_p, m_in_n_n | nfet_01v8_lvt | 1 | 1.280 | 21.97 | 1.371 | 0.934 |
| m_in_p_p, m_in_p_n | pfet_01v8_lvt | 1 | 0.904 | 15.52 | 0.681 | 0.906 |
| m_cs | nfet_01v8 | 0.5 | 2.689 | 15.20 | 4.715 | |
| m_src | pfet_01v8 | 0.5 | 1.217 | 6.88 | 1.121 | |

CZ is 1.699 pF and RZ 1.960 kOhm, C(o1) is 0.181 pF, and the gate factor is 1.122 on each
side.

## Where the sum falls short

Most of the shortfall, 86 % of the missing power, is the nfet inputs' gamma. One nfet input
gives 2.771 nV/rtHz by hand and 2.876 by ngspice, which with the same gate factor implies
gamma 1.48 in the circuit against the table's 1.371. One
pfet input gives 1.641 against 1.658 (gamma 0.695 against 0.681). The table's devices sit
at VDS 0.5 V and VSB 0, while the circuit's nfet inputs sit at VDS 0.379 V and VSB 0.329 V
and its pfet inputs at 0.734 V and 0.357 V. Stage 2 is 0.11 nV/rtHz short of ngspice's own
figure for the same transistors (m_cs sits at VDS 0.867 V), which moves the sum by 0.3 %.

## Tests

tests/noise_hand.test runs hand_sum.tcl on made-up logs with the committed small noise
table and made-up stage-2 rows. It covers agreement, sums 20.1 % above and below (exit 1)
and 19.9 % each way (exit 0), the pair alone against its closed form, the gate factor
against 1 + Cg / (Cf + Cs) with Rf open, and a missing log, figure or table and a gm/ID or
L outside the table (exit 2).

# Second computations of the loop and noise figures of lstia_ota

Study decks, not sign-off benches; configuration `studies/common_mode/study.toml` (includes
signoff/lstia.toml, adds the benches loop_hand and noise_hand). All figures below: corner tt_27,
one ngspice thread, tree of the commit that adds this folder (the mended circuit; its views)
(build/views as built from it).

| deck | what it prints |
|---|---|
| loop_hand.sp | differential and common-mode loop gain, loop broken by hand at the OTA outputs: pm_dm_deg, fu_mhz, pm_cm_deg, fu_cm_mhz |
| noise_hand.sp | gm of the input devices (each side), tails and stage 2; the hand sum vn_hand_nv at 5 MHz; the bench's vn_nv from the same run; gamma that the model implies |

## loop_hand.sp: how the loop is broken

The OTA outputs (xop, xon) reach the network side (outp, outn: Rf, Cf, CL and the CMFB sense
ports cmsp/cmsn, as in loop.sp) through 1 MH inductors: closed at DC, open from 1 kHz. Test
sources drive the network side through 1 F (anti-phase: differential loop; in phase: common
mode). The OTA side drives a replica of what it drives in the loop: Rf/Cf to replica input
nodes with Cs, CL, and a second lstia_ota (xrep) whose sense ports sit on xop/xon (the real
r_sen/c_sen and vcms node, with the extracted cell's parasitics) and whose inputs sit on the
replica input nodes (the real OTA input capacitance). xrep's outputs close its own DC loop
through 1 MH inductors onto xop/xon, so at DC it is the OTA's twin in parallel (same inputs,
same sensed common mode): its stage-1 outputs and tail gates differ from the OTA's by under
1e-5 mV (d_o1_mv, d_ncm_mv, d_pcm_mv). Its outputs are open in AC, so the Miller part of its
input capacitance differs a little from the OTA's. T = -v(OTA side)/v(network side).

## Results

| figure | deck | view | value | command |
|---|---|---|---|---|
| pm_dm | benches/loop.sp | extracted | 80.92 deg | `signoff sim studies/common_mode/study.toml loop --corner tt_27` |
| fu (dm) | benches/loop.sp | extracted | 65.54 MHz | same |
| pm_cm | benches/loop.sp | extracted | 60.12 deg | same |
| fu_cm | benches/loop.sp | extracted | 14.53 MHz | same |
| pm_dm | loop_hand.sp | extracted | 81.07 deg | `signoff sim studies/common_mode/study.toml loop_hand --corner tt_27` |
| fu (dm) | loop_hand.sp | extracted | 65.79 MHz | same |
| pm_cm | loop_hand.sp | extracted | 60.10 deg | same |
| fu_cm | loop_hand.sp | extracted | 14.52 MHz | same |
| vn at 5 MHz | benches/noise.sp | schematic | 4.645 nV/rtHz | `signoff sim studies/common_mode/study.toml noise --corner tt_27 --schematic` |
| vn at 5 MHz | benches/noise.sp | extracted | 4.645 nV/rtHz | `signoff sim studies/common_mode/study.toml noise --corner tt_27` |
| vn, hand sum (gamma 2/3) | noise_hand.sp | schematic | 3.377 nV/rtHz | `signoff sim studies/common_mode/study.toml noise_hand --corner tt_27 --schematic` |
| vn, bench in the same run | noise_hand.sp | schematic | 4.645 nV/rtHz | same |

Loop: the two methods agree within 0.15 deg (pm_dm) and 0.03 deg (pm_cm); fu within 0.4 %.
The issue's 3 deg holds.

Noise: the hand sum is 27 % below the bench (hand/bench 0.727); **the issue's 25 % does not
hold**.

## noise_hand.sp: the hand sum and why it falls short

Operating point (schematic, tt_27), mS: gmn 1.131 and gmp 0.808 on each side (gm/ID 19.6 and
14.0 /V: moderate inversion), tails 2.217 (n) and 1.435 (p), stage 2 gm_cs 2.700, gm_src 1.224;
CZ 1.372 pF, C(o1) 0.152 pF.

- pair: 2 * 4kT*gamma/(gmn+gmp), gamma = 2/3 (long channel, strong inversion; in weak inversion
  n/2 = 0.65 for n = 1.3, nearly the same, so the choice between them moves the sum by 1 %):
  3.376 nV/rtHz.
- tails: their noise splits equally into both sides, a common-mode current the differential
  output does not see: 0 (ngspice's contributions: 5e-12 nV).
- stage 2: 4kT*gamma*(gm_cs+gm_src) a side, referred by |jwC(o1)+Yc|/(gm1|gm_cs-Yc|), Yc the
  Miller branch (RZ taken as 2.3 kOhm): 0.085 nV/rtHz. The 4 kOhm load, the same way: 0.026.

ngspice's own contributions (the same run) put 99.4 % of the noise in the input pair's
channel noise, so the shortfall is gamma, not a missing term: one nfet_01v8_lvt input gives
2.81 nV/rtHz referred to the input, i.e. gamma = 1.59 at this bias (gamma_n_model); one
pfet_01v8_lvt gives 1.66 nV/rtHz, gamma = 0.77 (gamma_p_model). The kit's nfet_01v8_lvt
(BSIM4, tnoimod = 1) makes 2.4 times the 4kT(2/3)gm channel noise. With those gammas the
pair's sum is 4.62 nV/rtHz, but that reads gamma back from the model and is no independent check.

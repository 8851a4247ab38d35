# First cut of lstia_ota: schematic studies

Decks that chose and checked the first-cut sizing (specs/lstia_ota.sizing). Not signed off:
they run on the schematic, with ideal Rf, Cf, Cs and CL where a TIA is needed, with the
passives at their nominal corner. Run `make views` first, then
`studies/first_cut/run.sh DECK` (15 runs: tt ss ff sf fs at -40, 27 and 125 C, one run
folder each under build/studies/first_cut/, one ngspice thread), or
`studies/first_cut/run.sh DECK CORNER TEMP ...` for the corners given. A missing deck or
netlist, or a corner without its temperature, stops it with one line (exit 2) before it
writes anything.

| deck | what it prints |
|---|---|
| op.sp | supply current, stage-1 and stage-2 current a side, gm/ID of the nfet input, gm of each stage, output common mode, saturation margins of inputs and tails, rail-detector outputs |
| loop.sp | differential loop: fu and phase margin; common-mode loop through Rf: its largest gain |
| startup.sp | output common mode at the end of 12 us and its peak-to-peak over the last 3 us, for six starts: EN edge, VDD ramp with EN high, outputs released from 0, 0.5, 1.3 and 1.8 V |
| stage1.sp | stage-1 current a side by device name, through `signoff sim signoff/first_cut_study.toml stage1 --schematic --corner CORNER` |

Results with the netlist of the sizing since the review of the first cut (start-up pull-up
l = 18 um, ngspice's model check on), least and greatest over the 15 runs:

| figure | least | greatest | command |
|---|---|---|---|
| supply current | 0.377 mA (ff -40) | 0.698 mA (ss 125) | run.sh op.sp |
| stage-1 current a side | 33.7 uA (sf -40) | 67.7 uA (fs 125) | run.sh op.sp |
| stage-2 current a side | 134 uA (ff -40) | 248 uA (ss 125) | run.sh op.sp |
| gm/ID of the nfet input | 15.8 /V (fs 125) | 24.6 /V (sf -40) | run.sh op.sp |
| output common mode | 0.726 V (sf 125) | 0.849 V (fs -40) | run.sh op.sp |
| tail saturation margin, nfet | 0.116 V (ff 125) | 0.187 V (sf -40) | run.sh op.sp |
| tail saturation margin, pfet | 0.089 V (ss -40) | 0.456 V (ff 125) | run.sh op.sp |
| differential loop phase margin | 70.8 deg (ss -40) | 74.3 deg (ff 125) | run.sh loop.sp |
| differential loop fu | 72.4 MHz (sf -40) | 96.0 MHz (fs 125) | run.sh loop.sp |
| common-mode loop gain through Rf, largest | -13.4 dB (fs -40) | -8.9 dB (ss 125) | run.sh loop.sp |
| start-up, 6 starts a run: end value | the same in all 6 starts of every run | | run.sh startup.sp |
| start-up: peak-to-peak of the last 3 us | | 0.19 uV | run.sh startup.sp |

Stage-1 current a side, `signoff sim signoff/first_cut_study.toml stage1 --schematic --corner C`:
47.0 uA at tt_27, 33.7 uA at sf_m40, 67.7 uA at fs_125.

The op and loop decks start the reference at its running state and, like the signed-off
benches, print an error when a node lies outside -0.1 to 1.9 V: the poly resistors' voltage
coefficient lets ngspice settle on operating points far outside the supply otherwise
(review of the first cut, finding 4).

The common-mode loop through Rf never reaches 0 dB, so it has no crossover and no phase
margin to print; the bench loop, not built yet, must say how it reports that row.

Since the common-mode repairs the decks join the cell's sense ports cmsp and cmsn to the
outputs (loop.sp: to the network side of its probes); the figures above are those of the
first cut's netlist (commit d8430cb) and were not run again on the mended circuit.

## Sign-off figures of the first cut

`signoff run signoff/lstia.toml` in `.ci/run` on a clean clone of commit d8430cb, extracted
layout of lstia_ota. The verdict was SIGNOFF OPEN: drc, lvs, pex, lef, rebuilt and lock passed,
and every failing row stood in signoff/pending.

| corner | gain_ol (dB, at least 50) | idd (mA, at most 1) | ipd (nA, stretch at most 100) |
|---|---|---|---|
| tt_27 | 56.71 | 0.499 | 69.5 |
| ss_125 | 55.94 | 0.568 | 62.3 |
| ss_m40 | 55.09 | 0.323 | 60.4 |
| ff_125 | 57.34 | 0.856 | 84.7 |
| ff_m40 | 57.63 | 0.483 | 81.7 |
| sf_m40 | 55.99 | 0.381 | 69.5 |
| fs_125 | 54.59 | 0.687 | 71.2 |

## Within bounds in the review of the first cut

The review of the first cut's changes to the architecture (doc/design_review.rst) ran
schematic decks on the netlist of commit 0a077b1 at tt, ss, ff, sf and fs at -40, 27 and
125 C, with an ideal TIA around the OTA. Besides its five findings it measured the following
within bounds. Mismatch, extracted netlists and a1cm_vv were not run.

| figure | measured |
|---|---|
| tails | equal at every operating point, at least 89 mV of saturation margin |
| rail detectors in normal use | at most 0.83 nA under a differential output of +-0.4 V |
| outputs parked with EN low | 0.781 to 0.800 V |
| start-up from an EN edge | 0.10 to 0.43 us |
| start-up after a VDD ramp with EN tied high | 0.81 to 0.97 us |
| start-up from the rails | 0.06 to 0.17 us |
| 20 EN cycles at fs 125 C and ss -40 C | worst 1.22 us, no latch |
| open-loop gain, passives high | at least 54.7 dB |
| differential phase margin, passives low | at least 67.3 deg |

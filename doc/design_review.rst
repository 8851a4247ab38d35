Design review
=============

This table holds the nine findings of the design review of the architecture, numbered
as there, each with its failing case, the fix in the design and the test or run that
covers it. "Pending" means that test or run does not exist yet and its line stands in
signoff/pending. Sign-off figures come from `signoff run signoff/lstia.toml` on the
extracted layout, in `.ci/run` on a clean clone of commit d8430cb (table below);
schematic figures from `studies/first_cut/run.sh DECK` at the same sizing
(studies/first_cut/README.md).
Later work that changes the architecture gets the same review, and its findings are
added here the same way (see the last table).

.. list-table:: Findings of the design review of the architecture
   :header-rows: 1
   :widths: 3 24 7 33 33

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - Rf is the inputs' only DC path, so they sit at the output common mode. With one
       tail, the other half of the complementary pair runs at a fixed gate voltage and
       its current follows its threshold, over three decades across the corners.
     - high
     - Two tails, both set by the bias: an nfet tail under the nfet_01v8_lvt pair and a
       pfet tail over the pfet_01v8_lvt pair, each a mirror (ratio 16) of one branch of
       the degenerated pfet CMFB pair, in opposite senses; at balance each carries
       16 x 13 uA / 2 = 104 uA (specs/lstia_ota.sizing). pfet_01v8_lvt because pfet_01v8
       leaves no headroom at ss and sf -40 C with the output common mode at 0.8 V
       (architecture, section 2).
     - Row idd on the extracted layout at the seven corners: 0.323 mA (ss_m40) to
       0.856 mA (ff_125). Stage-1 current a side, schematic, `signoff sim
       signoff/first_cut_study.toml stage1 --schematic`: 47.0 uA at tt_27, 33.7 uA at
       sf_m40, 67.7 uA at fs_125 (a factor of 2, set by the reference, not 1400).
       Pending: the sizer's stack check (architecture, section 3 step 5) and its
       tests, with the sizer; row noise at sf_m40 and fs_125, with bench noise.
   * - 2
     - With one tail, stage 1 inverts the common mode with a gain near -A1/2; with
       stage 2 inverting, the common-mode loop through Rf is positive feedback.
     - high
     - The sign is measured, not assumed (architecture, section 4). Two tails cut
       stage 1's common-mode gain; the CMFB acts on both tails in opposite senses; the
       CMFB pair is degenerated (about 120 kOhm) for phase margin of the common-mode
       loop.
     - Common-mode loop gain through Rf, probe at the OTA outputs, stays under
       -8.9 dB at all frequencies at all 15 schematic corners (`run.sh loop.sp`): no
       crossover. a1cm_vv: not run yet. Pending: bench cm (stretch row
       stage1_cm_gain), bench loop (row pm_cm), the study studies/two_inverting.sp.
   * - 3
     - Outputs parked at a rail put the inputs at that rail through Rf; one half of
       the pair is off, a CMFB acting through a tail cannot turn it on, and the block
       stays latched there.
     - high
     - EN low joins the sense node to vcmref, so outp and outn (and inp and inn through
       Rf) are held at 0.8 V by the always-on divider, never at a rail; only internal
       nodes are parked (bias gates, stage-1 outputs at vss). Rail detectors pull the
       stage-1 outputs directly when the sensed common mode nears a rail (architecture,
       sections 2 and 7).
     - Bench startup at the seven locked corners on the extracted layout: the outputs
       and the stage-1 outputs released from each rail (goals of 2 us, worst 1.62 us);
       bench op's one-DC-state check (goal of 1 %, worst 0.68 %); fault narrow_tail
       (section "Start-up after extraction" below). The 90 schematic starts of
       `run.sh startup.sp` (first cut, commit d8430cb) are a study, not a bench.
   * - 4
     - The seed's LP2 formula leaves out CL; with CL = 1 pF the loop's abs(T) w^2 falls
       outside verify's 25 % of it.
     - medium
     - The sizer's LP2 takes CL in and reduces to the seed's at CL = 0; verify measures
       abs(T) w^2 with CZ at its smallest legal value (architecture, section 3 step 3).
     - Pending, with the sizer and the LP2 study: unit test of the seed example
       (1.5 GHz), verify's LP2 item, the ideal small-signal deck. The first cut is
       sized without the sizer, so it has no LP2 prediction to hold.
   * - 5
     - The planned CI ran over the specification's 60 minutes on 2 cores, mostly from
       separate ngspice runs each paying a model load.
     - high
     - .ci/run within 60 min on 2 cores with installs, signoff run within 40 min,
       build once; offset, cmrr, psrr and start-up over mismatch in one deck, one model
       load a sample (architecture, section 10).
     - .ci/run prints each step's time and the total: 129 s in all on a clean clone of
       d8430cb (install 0 s, build 6 s, make test 104 s, signoff 19 s), on a machine of
       more than 2 cores. On a clean clone of a2792b1 held to 2 cores (``taskset -c
       0,1``): 115 s (install 0 s, build 3 s, make test 88 s, signoff 24 s); 109 s on 8
       cores. Pending: the mismatch deck.
   * - 6
     - [[rebuilt]] compared each committed view with itself, since emit wrote over the
       committed files: a sizer change committed without its views passed, and a fault
       patch to lib/ never reached the views.
     - high
     - emit and Magic write to build/views/ and build/gds/; signoff reads the built
       views; ``make update-views`` is a developer's step that CI never runs; a fault
       that touches lib/ or specs/ builds with ``make views gds`` (architecture,
       section 5).
     - The [[rebuilt]] entries of signoff/lstia.toml pair the committed cells/,
       benches/, layout/ and lef/ with their build/views twins. Pending: the fault
       entries, each with the part it tests.
   * - 7
     - The start-up figure was undefined at both ends: with no input the symmetric
       netlist never leaves the 1 mV band, and under the narrow-tail fault the band is
       never reached; both void the run, and a void run catches nothing.
     - medium
     - startup_us over the on-window, printing the window's length where the band
       never holds; row startup_mismatch over the 40 samples (architecture, section 7).
       The end value follows case 1 of the second review.
     - Bench startup and bench burst print the window's length where the band does not
       hold at its end (tests/benches.test: settle-never, settle-end-cm-past,
       settle-end-dm-past, settle-stopped); fault narrow_tail fails row startup with
       4 us, a number. Pending: the mismatch deck (row startup_mismatch), where the 1 mV
       clause bites.
   * - 8
     - Passive corners ran only paired with transistor corners, never at the worst
       ends: idd at slow transistors with low R, gain and noise at fast transistors
       with high R, pm_dm at fast transistors with low CZ.
     - medium
     - Crossings outside CI before the corners close: ss -40 C and ff 125 C with the
       passives both low and both high, sf and fs at both ends, Rf = 7.5 kOhm; misses
       become rows or pending lines (architecture, section 1).
     - ``make crossings`` (signoff/crossings.toml, twelve crossing corners, VDD 1.71 and
       1.89 V, Rf 7.5 kOhm) and its table in studies/crossings/; findings 20, 22, 23, 31
       and 34 below.
   * - 9
     - make test held the flow in a budget shorter than the flow; verify's 40 offset
       samples as separate runs cost minutes of CPU.
     - medium
     - verify's offset from 40 copies in one deck (architecture, section 3); make test
       within 12 min, each planted patch re-running only the item it breaks
       (architecture, section 10).
     - make test took 104 s in .ci/run (above), 88 s on 2 cores at a2792b1. make test
       runs the tcltest suite only for now. Pending: verify, its offset deck and the planted patches, with the
       sizer.

Sign-off figures of the first cut
---------------------------------

`signoff run signoff/lstia.toml` in `.ci/run` on a clean clone of d8430cb, extracted
layout of lstia_ota; verdict SIGNOFF OPEN (drc, lvs, pex, lef, rebuilt and lock pass;
every failing row is on signoff/pending).

.. list-table:: Rows measured on the extracted layout
   :header-rows: 1

   * - corner
     - gain_ol (dB, >= 50)
     - idd (mA, <= 1)
     - ipd (nA, stretch <= 100)
   * - tt_27
     - 56.71
     - 0.499
     - 69.5
   * - ss_125
     - 55.94
     - 0.568
     - 62.3
   * - ss_m40
     - 55.09
     - 0.323
     - 60.4
   * - ff_125
     - 57.34
     - 0.856
     - 84.7
   * - ff_m40
     - 57.63
     - 0.483
     - 81.7
   * - sf_m40
     - 55.99
     - 0.381
     - 69.5
   * - fs_125
     - 54.59
     - 0.687
     - 71.2

Cases of the second review
--------------------------

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 3 27 30 40

   * - #
     - Case
     - What was run
     - Outcome
   * - 1
     - Start-up time measured against the block's own end value, so a latched or dead
       block passes (architecture, section 7, startup_us).
     - Benches startup and burst at the seven corners on the extracted layout, commit
       a6de04f; tests/benches.test (settle-*, cycles-*).
     - Covered: both benches take the enabled values from an operating point of their
       own deck, run with every source at its DC value before the transient, never from
       the transient's end, and print the window's length where the band does not hold
       at its end. Fault narrow_tail (a latched block) fails row startup with 4 us. The
       mismatch deck, which must do the same, is pending.
   * - 2
     - With EN high while VDD rises, the common-mode loop latched at a rail, and a CMFB
       acting only on a tail could not free it.
     - Schematic transients (ngspice) of earlier drafts of the first cut, whose decks
       were not kept; then the VDD ramp with EN high among the six starts of
       `run.sh startup.sp` at 15 corners, commit d8430cb.
     - Held for the earlier drafts: with the CMFB on one tail and fixed spill devices,
       the outputs stayed at about 0.08 V at ss -40 C; with stronger detector pulls, a
       limit cycle of about 1.5 V peak-to-peak followed. Fixed by the rail detectors,
       which drive the stage-1 outputs directly through current-limited devices, and by
       the CMFB acting on both tails in opposite senses; in the first cut the case ends
       at the corner's operating point at all 15 corners. Now the case ramp of bench
       startup: a 1 us VDD ramp with EN tied high, timed from VDD at 1.8 V, bounded at
       2 us by a goal: 0 to 0.81 us on the extracted layout at the seven corners (commit
       a6de04f). The mended circuit of the common-mode work failed it at fs_125 and
       ff_125 (outputs latched at 13 and 35 mV) until the repair below.
   * - 3
     - Nothing set the stage-2 current: a complementary common source between the
       rails runs at a current set by thresholds.
     - Schematic operating points at 15 corners, `run.sh op.sp`, commit d8430cb.
     - Handled in the first cut already: stage 2 is an nfet common source on a pfet
       source whose gate is a bias mirror. Its current spans 134 to 248 uA a side
       over the 15 corners, following the reference (proportional to absolute
       temperature), not a threshold; the case predicted a spread of ten times or more
       for the threshold-set stage.

Changes to the architecture in the first cut, and their review
---------------------------------------------------------------

The first cut departs from architecture, section 2, in four places: the CMFB acts on both
stage-1 tails in opposite senses; rail detectors drive the stage-1 outputs; stage 2 is an
nfet common source on a bias-set pfet source (class A) instead of a complementary common
source; the output common-mode reference is a fixed 0.8 V from an always-on
res_xhigh_po divider (about 24 MOhm) that also parks the outputs in power-down. A
separate review, with no part in the design, hunted failures in these changes with schematic
ngspice decks (tt ss ff sf fs at -40, 27 and 125 C, an ideal TIA around the OTA) on the
netlist of commit 0a077b1, and stopped at five findings. Mismatch, extracted netlists
and a1cm_vv were not run in that review.

.. list-table:: Findings of the review of the first cut
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - 1
     - Noise at 5 MHz with passives high: 6.09 nV/rtHz at ss 125 C, 6.12 at tt 125 C,
       6.17 at ff 125 C (limit 6); with nominal passives 5.72 to 5.80 at 125 C, far
       under the 25 % margin of architecture, section 3. The reference's current falls
       as its res_xhigh_po resistor rises, and the stage-1 current with it.
     - high
     - Not fixed in the first cut: the stage-1 current must rise (the sizer's noise
       step, with its margin at 125 C and passives high), keeping idd under 1 mA at ss
       125 C with passives low (0.878 mA there today, schematic).
     - Pending: row noise (bench noise) and the sizer; signoff/pending says so.
   * - 2
     - The start-up pull-up (pfet_01v8, w 0.42, l 20) fell in a kit bin whose ss
       parameters fail BSIM4's check (Pclm negative): every ss run aborts when the model
       check is on. signoff's own ngspice start-up file and the study runner set
       ng_nomodcheck, so the ss runs went on silently with an invalid model.
     - medium
     - Fixed: l = 18 um (specs/lstia_ota.sizing); the study runner keeps the model check
       on; signoff's setting is its own, so the project's check stands in.
     - Test op-model-check (make test): the op bench at tt ss ff sf fs with the model
       check on; test model-check-fails: a fatal model check fails the run.
   * - 3
     - The planned pm_cm probe at the OTA ports cannot see the CMFB loop, which closes
       inside lstia_ota through the sense resistors: there the common-mode loop gain
       stays under -8.9 dB with no crossover. Probed ahead of the sense resistors the
       common-mode loop has fu 10 to 11 MHz and 62 to 66 deg of margin, 57.8 deg at ff
       -40 C with passives low and 56.7 deg with Rf 7.5 kOhm.
     - medium
     - Not built yet: the loop bench must probe between the stage-2 outputs and the
       sense and Rf network; ff with passives low belongs in the crossings.
     - Pending: rows pm_dm and pm_cm (bench loop), crossings; the rule is in the pm_cm
       line of signoff/pending.
   * - 4
     - res_xhigh_po's voltage coefficient allows operating points far outside the
       supply: the op bench at ss -40 C printed idd_ma = 0.0134 mA (0.398 in truth)
       with a node at 1.1e9 V and no error, which would pass the idd row.
     - medium
     - Fixed: the benches start the reference at its running state (.nodeset of pref,
       nref and the resistor node), and after each operating point print an error,
       which voids the run, when one of 17 watched nodes (ports, bias gates, stage-1
       outputs and tails, sense and reference nodes) lies outside -0.1 V to vdd + 0.1 V.
     - Tests op-range-above, op-range-below_top, op-range-under, op-range-over_bottom
       (a node held just past and just inside each end).
   * - 5
     - Overload: at tt and sf -40 C a differential input current of 140 uA (2.8 times
       a full scale of 50 uA) starts a limit cycle of about 20 MHz and 1.45 V
       peak-to-peak; at 150 uA the output takes the wrong sign. The class-A stage 2
       sources about 140 uA a side at -40 C. It recovers within 4 us once the input
       falls to 50 uA. No binding row covers overload.
     - medium
     - Not fixed: a push-pull stage 2 or more source current, and an overload bench
       with its own row.
     - Pending: the project's row lustersizer:row:overload in signoff/pending.

Within bounds in that review: both tails equal at every operating point with at least
89 mV of saturation margin; the rail detectors quiet in normal use (at most 0.83 nA
under a +-0.4 V differential output); outputs parked at 0.781 to 0.800 V with EN low;
start-up 0.10 to 0.43 us from an EN edge, 0.81 to 0.97 us after a VDD ramp with EN
tied high, 0.06 to 0.17 us from the rails; 20 EN cycles at fs 125 C and ss -40 C,
worst 1.22 us, no latch; open-loop gain at least 54.7 dB with passives high;
differential phase margin at least 67.3 deg with passives low.

Cases of the first cut tried as a new user
------------------------------------------

The first cut (commit c0f1964) was tried as a new user would and probed with bad input.
Most bad sizings already failed with one line, exit 2 and nothing written; these eight
cases did not. Each repair has its test in make test (the test names are those of
``tests/*.test``).

.. list-table:: Cases of the first cut's trial
   :header-rows: 1
   :widths: 3 24 27 26 20

   * - #
     - Case
     - What happened
     - Fix
     - Test
   * - 1
     - No upper limit on sizes.
     - A MOS w of 1e6 um passed the reader and ``make gds`` wrote a 441 MB GDS with
       exit 0; an l of 1e6 um passed too and Magic failed with "Box out of bounds" inside
       a 20-line log tail.
     - The reader's largest sizes: MOS w 1000 um, finger width w/nf 20 um, l 20 um (the
       kit's binned models of the four MOS types end at 20.2 um), nf 64, count 16 (every
       kind); MIM w and l 2 to 30 um (the kit generator's range: it clamps anything else
       without an error, so the old lower limit of 1 um drew a larger capacitor than the
       netlist's); resistor l 0.5 to 4000 um as before. Exit 2, one line naming the key,
       nothing written.
     - sizing.test: fail-/keep- cases mos_w_high, finger_width_high, nfet_l_high,
       pfet_lvt_l_high, nf_high, count_high, count_high_passive, cap_w_low, cap_l_low
       and pass- cases just inside each; flow.test gds-largest-sizes draws a sizing with
       devices at the largest sizes. Listed miss limits-model-check: some sizes inside
       the limits fail BSIM4's check at ss (signoff/pending).
   * - 2
     - A ``make gds`` stopped part-way leaves a writer behind.
     - make stopped by its process id left Magic running; an immediate re-run finished,
       then the orphan wrote a corrupt GDS and the previous sizing's LEF over its result.
     - Magic draws in a run folder of its own (build/magic/CELL.PID) from a copy of the
       layout script taken as the run begins; GDS and LEF move into build/gds and
       build/views/lef only when Magic exits 0 and no later run of the cell has begun; a
       TERM, INT or HUP of the recipe stops its Magic.
     - flow.test: gds-corrupt-rebuilt (a planted corrupt GDS and LEF are drawn again),
       gds-stopped-term (make stopped by TERM while Magic runs: its Magic writes
       nothing), gds-stopped-kill (make killed: its recipe runs on and its late result is
       dropped).
   * - 3
     - Two runs of make test in one clone share build/tests/.
     - False failures ("no idd_ma = value line").
     - tests/all.tcl gives each run its own scratch folder build/tests/run-PID, passed to
       the test files in LUSTERSIZER_TEST_RUN; removed after a passing run, kept and named
       after a failing one.
     - flow.test two-runs: two runs of sizing.test at once both pass.
   * - 4
     - Paths with spaces.
     - ``make views SIZING="a b.sizing"`` failed; in a checkout whose path holds a space,
       7 tests failed on unquoted ``.include`` lines, and studies/first_cut/run.sh failed
       the same way.
     - The Makefile puts the sizing, the kit path and the Magic start-up file in single
       quotes and quotes the paths of the gds recipe; the test decks
       (lib/lustersizer/simcheck.tcl) and run.sh quote the ``.include`` path and name the
       kit's models through a link ``kit`` in the run folder, since ngspice-45 takes no
       quoted ``.lib`` path.
     - flow.test space-views (a sizing named ``a b'c`d.sizing``), space-gds and
       space-study (make and run.sh in a copy whose path holds a space, with a PDK_ROOT
       that holds one); simcheck.test op-path-space, op-kit-path-space,
       deck-quote-in-path.
   * - 5
     - A missing environment is reported late and buried.
     - PDK_ROOT unset gave a Magic traceback and 11 test failures; no ngspice gave 8 test
       failures.
     - Before any goal but clean, make checks PDK_ROOT (and sky130A under it), tclsh,
       ngspice, magic, netgen and signoff, and stops with one line naming what is
       missing (exit 2).
     - flow.test env-empty-test, env-empty-all (PATH and PDK_ROOT at an empty folder),
       env-no-pdk-root, env-no-ngspice, env-clean.
   * - 6
     - Small messages.
     - No argument said ``unknown command ""``; ``emit X --out`` with no folder said
       ``unexpected argument "--out"`` (and ``--out ""`` wrote into the working folder,
       found in the repair); a device given twice pointed at the first entry's line; an
       empty sizing said ``cell: missing key``; run.sh with no deck said ``$1: unbound
       variable`` and with a missing deck left a half-written run.sp.
     - The usage on stderr with exit 2; "--out needs a folder" for a missing or empty
       folder; the repeat's line; "file: empty: ..."; run.sh prints its usage or "no
       study deck" (exit 2) before it writes anything, and writes run.sp to a temporary
       name first.
     - emit.test cli-no-command, cli-out-missing, cli-out-empty; sizing.test
       line-duplicate, line-duplicate-top, empty-says-so and fail-empty; flow.test
       study-no-deck, study-missing-deck, study-odd-corners.
   * - 7
     - README.
     - It did not say how to set up, that ``make`` exits 0 on SIGNOFF OPEN, how many
       cores the steps use and how long they take, or where the tests write.
     - README sections on set-up, the verdict, cores and times (with the run that
       measured them) and the tests' scratch folders.
     - None: a document.
   * - 8
     - Pending keys ``lustersizer:tool:*``.
     - They read like signoff's 'tool:' rows, which mean a fault of the sign-off command.
     - Renamed ``lustersizer:step:*``; no project key or project reason uses 'tool:'.
     - pending.test pending-keys and its cases (a tool key, a tool: reason, a garbled
       row, a key of neither form, a missing file); pending-known-misses.

A second reviewer, with no part in the repairs, tried them at commit 59f24ce as a new user
and with hostile input (all in a clone of its own), and undid each repair in turn to see
its test fail. Each test of that commit failed with its repair undone, except those in
the last row below. The tests added after it were each run once with the fix undone, and
failed: line-duplicate_field, line-duplicate_field_last, fail-huge_w, fail-huge_current,
huge-says-so, fail-mos_w_hair_high, cli-out-dash, cli-out-folder-in-way, cli-empty-name,
cli-name-newline, op-kit-path-space and six study cases (help, not-a-deck, other-folder,
bad-corner, bad-temp, late-bad) with the files of 59f24ce; space-views and space-gds with
the sizing and the start-up file unquoted; gds-magic-fails with Magic's exit status
ignored. Under 59f24ce's run.sh the study case not-a-deck left ngspice running on
README.md's text until it was stopped (12 CPU-minutes). What the review found, and what
became of it:

.. list-table:: Findings of the review of the repairs
   :header-rows: 1
   :widths: 3 40 37 20

   * - #
     - Finding
     - Outcome
     - Test
   * - 1
     - A field given twice on one line named the next line that held the field's name
       (the repair counted lines, not repeats).
     - Fixed: the repeats on each line are counted.
     - sizing.test line-duplicate_field, line-duplicate_field_last
   * - 2
     - A size of 1e309 stopped the tool with "integer value too large to represent",
       no file, line or key (exit 1).
     - Fixed: a number that is not finite fails on its key (exit 2).
     - sizing.test fail-huge_w, fail-huge_current, huge-says-so
   * - 3
     - ngspice-45 does not take a quoted ``.lib`` path: a PDK_ROOT with a space broke the
       test decks and run.sh.
     - Fixed: the models are named through a link in the run folder.
     - simcheck.test op-kit-path-space; flow.test space-study, space-gds
   * - 4
     - INT or HUP sent to make alone: make passes only TERM on to the recipe, so the
       recipe and its Magic run on and move their result into build/ later.
     - Kept as it is and written into the Makefile's comment: such a result counts only
       while no later run has begun, as after a KILL.
     - flow.test gds-stopped-kill (the same path)
   * - 5
     - A slack of 1e-9 let sizes just past a limit through (w 1000.000000001).
     - Fixed: the slack is 1e-12, for sizes computed from others (w/nf).
     - sizing.test fail-mos_w_hair_high
   * - 6
     - The sizing's name in double quotes in the Makefile: a backquote ran a command, a
       double quote broke the shell line; an empty name gave ``: file: cannot read``.
     - Fixed: single quotes; an empty name says so. A ``$`` in SIZING is still expanded
       by make itself.
     - flow.test space-views; emit.test cli-empty-name
   * - 7
     - A newline in the sizing's path went into the views' first lines as live code.
     - Fixed: a path with a control character is refused (exit 2).
     - emit.test cli-name-newline
   * - 8
     - ``--out -x`` was read as an option of ``file rename`` and left temporary files.
     - Fixed: every file command takes ``--``.
     - emit.test cli-out-dash
   * - 9
     - A folder where a view goes: the view was renamed into that folder, exit 0.
     - Fixed: exit 1, one line, nothing written.
     - emit.test cli-out-folder-in-way
   * - 10
     - run.sh: ``-h`` failed in basename; a deck in another folder ran the project's deck
       of that name; a mistyped temperature ran at 27 C with exit 0; any file was taken
       as a deck.
     - Fixed: ``-h`` prints the usage; a deck must be a .sp file of studies/first_cut/;
       every corner and temperature is checked before any run folder is written.
     - flow.test study-help and the study-* cases
   * - 11
     - Two ``make gds`` at once: the later result stood in 7 timed tries; a dropped
       result's folder stayed behind; between the check of the latest run and the move
       there is a window of a few milliseconds.
     - The dropped folder is now removed. The window is not closed: a run that passes the
       check just before a later run begins can still move its result after it.
     - flow.test gds-stopped-kill; none for the window
   * - --
     - Tests that passed with their repair undone: space-gds with the Magic start-up
       file unquoted; no test failed with Magic's exit status ignored; the study tests
       and gds-corrupt-rebuilt depended on earlier tests for their build.
     - space-gds now runs with a PDK_ROOT that holds a space; gds-magic-fails applies
       a deliberate test bug (tests/cases/magic_error.patch) to a copy and needs the
       error printed, nothing moved and the run folder kept; the study and GDS tests
       build their own copy first. run.sh's temporary run.sp has no test.
     - flow.test space-gds, gds-magic-fails

The common mode after extraction
--------------------------------

Findings 10, 13 and 14 of the review of the first cut, measured on the extracted layout,
with what now covers each. Figures: `signoff run signoff/lstia.toml` on the commit that
mends the circuit (table below); second computations in studies/common_mode/README.md.

.. list-table:: Findings 10, 13 and 14 of the review of the first cut
   :header-rows: 1
   :widths: 3 30 33 34

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 10
     - The common-mode loop is unstable after extraction: margin -25 deg at fs_125; the
       loop through Rf is positive feedback at DC at every corner; CMFB loop gain 4 dB
       at fs_125.
     - Sense ports cmsp and cmsn on lstia_ota. A common-mode feed-forward in the CMFB
       pair (two pfet_01v8_lvt 4/1 on the sense side, gates on inp and inn) makes stage
       1 non-inverting for the common mode. The output common mode is sensed by
       res_xhigh_po with a MIM capacitor across each (16 x 16 um). CMFB degeneration
       cut from 114 kOhm to about 40 kOhm; CZ from 20 x 20 to 26 x 26 um. The
       common-mode reference is a ladder of about 150 kOhm that EN switches on
       (vcmref 0.8 V, and the detectors' thresholds vlo 0.55 V and vhi 1.05 V); the
       always-on megaohm divider only parks the outputs while disabled.
     - Bench loop (pm_cm, whole common-mode loop broken at the OTA outputs) and bench
       cm (a1cm_vv, rf_loop_vv, cmfb_loop_vv, cmfb_over_rf) at the seven corners.
       pm_cm 57.0 to 62.3 deg; a1cm_vv 6.2 to 30.8; the CMFB loop exceeds the loop
       through Rf 15.8 times at ss_125 and more elsewhere (ratios.cmfb_over_rf of the
       sizing). The loop bench against the loop broken by hand at tt_27: within 0.15
       deg (pm_dm) and 0.03 deg (pm_cm).
   * - 13
     - Noise over the limit at ss_125: 6.13 nV/rtHz.
     - Stage-1 tails 1.25 times wider with the CMFB tails and diodes (stage-1 current
       94 to 116 uA at tt 27 C, schematic).
     - Bench noise at the seven corners: 3.72 to 5.73 nV/rtHz. The hand sum from the
       operating point misses its 25 % (3.38 against 4.645 at tt_27): a listed miss,
       lustersizer:second:noise_hand_sum in signoff/pending.
   * - 14
     - The output common mode wanders: 0.670 V at fs_125 (weak CMFB; the rail
       detectors tripped near 0.65 V at 125 C).
     - Less degeneration; mirror devices with equal finger widths (the nfet tail
       mirrored 13.9 instead of 16 when its fingers were 5 um against the diode's
       7.5 um); detectors as differential pairs against vlo and vhi of the ladder.
     - Bench op prints vocm_v: 0.750 (fs_125) to 0.799 V (sf_m40). Over mismatch:
       pending with the mismatch bench.

Review of the mended circuit. No reviewer outside the design took part; what follows is
what was measured while mending it, and what is known to be weak.

.. list-table:: The mended circuit: changes and what was measured
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Measured, or known weak
   * - Feed-forward devices in the CMFB pair
     - The CMFB pair now compares a weighted mean of the output and input common modes
       with vcmref; at DC the two are equal through Rf, so the balance point is the
       same. a1cm_vv is positive at every corner (6.2 at fs_125). Their noise enters
       the tails, common to both sides.
   * - Reference ladder switched by EN
     - 11.9 uA at tt 27 C. The ladder floats while disabled; ipd 61.6 to 87.2 nA.
       Start-up and bursts are the next work: a VDD ramp and three EN cycles were run
       once on the extracted netlist (closing note of the common-mode work).
   * - Rail detectors against vlo and vhi
     - With vlo at 0.4 V the schematic op at ff_m40 settled at outputs of 0.41 V with
       the nfet pair starved; with 0.55 V every op settles near 0.8 V. But a scratch
       transient on the extracted netlist (VDD ramp, then three EN cycles) powers up
       and re-enables to a second state near ground at fs_125 and ff_125 (vocm 13 and
       35 mV, stage-1 outputs 1.72 and 1.0 V): the operating points the benches
       linearise at exist, but at 125 C a power-up does not reach them. High severity;
       the one-DC-state work of the start-up benches must remove it (signoff/pending,
       lstia:spec:startup).
   * - The loop bench's sign check at 1 kHz
     - With parasitics "rc" the common-mode loop has two poles below 1 kHz and a phase
       of -173 deg there, so bench loop prints pm_cm 0 at tt_27 and fs_125 (a scratch
       run; CI extracts "c"): lustersizer:run:rc_pm_cm.
   * - Power-down of the CMFB pair's sources
     - Without it, the op at EN low settled on a solution with a node at -10.8 kV
       (ff_125, extracted), which the range check did not watch; the node is now
       watched.
   * - ngspice option rshunt = 1e12 in signoff/lstia.toml
     - Without it, decks with two or four copies of the cell found no operating point
       at ff_m40, sf_m40 and ss_m40; it adds 1.2 nA to ipd. Signoff notes that the op
       and loop benches still reach some operating points through ngspice's transient
       fallback.
   * - Layout: a finger under 0.9 um only at l 18 um or more
     - A pfet_01v8_lvt 0.42 or 0.5 um wide drew drain and source shorted (lvs) at l 1
       to 8 um; the emitter now refuses such a size (cases layout_finger_long and
       inside_layout_finger_long). Why the generator's wiring shorts it was not found.

Start-up after extraction
-------------------------

Findings 11 and 12 of the review of the first cut, measured on the extracted layout, with
what now covers each. Figures: `signoff run signoff/lstia.toml` in `.ci/run` on a clean
clone of commit a6de04f, 2 cores (verdict SIGNOFF OPEN: every binding row that has a bench
is met, the goals pass, both faults are caught; a run on 8 cores of a tree that differed
from it only in comments and in the sizing's recorded ratio gave the same figures); second
computations in studies/start_up/README.md.

.. list-table:: Findings 11 and 12 of the review of the first cut
   :header-rows: 1
   :widths: 3 30 33 34

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 11
     - The block does not start after extraction: the common mode oscillates at tt_27,
       sits at 1.74 V at ss_m40, oscillates at fs_125; the megaohm reference node couples
       to the outputs.
     - The common-mode work: an EN-switched reference ladder of about 150 kOhm in place
       of the megaohm node. This work: the low-rail detector also cuts the pfet tail
       (m_dl_c), bleeders keep both detectors off at the operating point (m_dl_b,
       m_dh_b).
     - Row startup (bench startup, EN edge): 0.145 us (ff_125) to 1.023 us (ss_m40).
       Row burst_startup (bench burst, worst of 20 cycles): 0.145 to 1.021 us; the worst
       cycle is the first at six corners, the third at ss_125 (0.209 against 0.204 us).
       Fault narrow_tail (the low detector's tail 0.42/18 um): row startup 4 us (the
       window) at ff_m40 and sf_m40, where the deck's own operating point lands on the
       latched state (vocm 4 mV) or short of the enabled one (0.47 V); the EN edge still
       starts at the other five corners. The VDD ramp, the outputs released from 0 V and
       the stage-1 outputs released from 1.8 V end latched (4 us) at all seven.
   * - 12
     - A second DC state: outputs near ground, stage-1 outputs near the supply.
     - It was real: on the mended circuit of the common-mode work a VDD ramp at fs_125
       ended there in a transient (vocm 13 mV for microseconds, schematic and
       extracted). With the inputs at ground the nfet pair is off; the degenerated CMFB
       pair keeps its reference side on (about 4 uA at fs_125, from the node voltages
       across the degeneration), whose mirror keeps the pfet tail at about 16 times that,
       against the low detector's pulls of 19.8 uA (schematic, before the bleeders).
       m_dl_c (nfet 4/0.5 on the detector's diode) now pulls the reference-side diode
       down, which turns the pfet tail off, and the pulls then win.
     - Bench op: operating points from four starts with the outputs and the stage-1
       outputs at the rails draw the first one's supply current within 0.68 % (ff_m40)
       and 0.044 % elsewhere (goal 1 %); on the common-mode work's circuit the same check
       gives 10.0 % at fs_125 (schematic). Bench startup's releases of the outputs and
       of the stage-1 outputs from each rail: 0.08 to 1.62 us (goals 2 us).

.. list-table:: Start-up figures per corner, us (bench startup; bench burst)
   :header-rows: 1

   * - corner
     - EN edge
     - VDD ramp
     - outputs from 0 V
     - outputs from 1.8 V
     - stage 1 from 0 V
     - stage 1 from 1.8 V
     - burst, worst cycle
   * - tt_27
     - 0.186
     - 0.254
     - 0.205
     - 0.185
     - 0.702
     - 0.389
     - 0.186 (1)
   * - ss_125
     - 0.204
     - 0.101
     - 0.248
     - 0.245
     - 0.609
     - 0.395
     - 0.209 (3)
   * - ss_m40
     - 1.023
     - 0.807
     - 0.962
     - 0.240
     - 1.623
     - 1.141
     - 1.021 (1)
   * - ff_125
     - 0.145
     - 0.000
     - 0.077
     - 0.158
     - 0.335
     - 0.282
     - 0.145 (1)
   * - ff_m40
     - 0.165
     - 0.328
     - 0.283
     - 0.147
     - 0.801
     - 0.392
     - 0.165 (1)
   * - sf_m40
     - 0.792
     - 0.572
     - 0.736
     - 0.198
     - 1.054
     - 1.049
     - 0.790 (1)
   * - fs_125
     - 0.176
     - 0.066
     - 0.089
     - 0.200
     - 0.424
     - 0.394
     - 0.175 (1)

A ramp figure of 0 means the common mode was inside 1 % when VDD reached 1.8 V and stayed.

Review of the start-up repair. No reviewer outside the design took part; what follows is
what was measured while making it, and what is known to be weak.

.. list-table:: The start-up repair: changes and what was measured
   :header-rows: 1
   :widths: 30 70

   * - Change, or attempt
     - Measured, or known weak
   * - m_dl_c, the low-rail detector cuts the pfet tail
     - Schematic, VDD ramp with EN high at fs_125: the common mode at 4 us went from
       13 mV to 0.780 V. Alone it cost the common-mode loop 2 to 4 deg at 125 C on the
       extracted layout (pm_cm 54.40 deg at ff_125, 54.79 at fs_125, under the row's 55):
       at 125 C the detector leaks (its pair is 0.2 V from its threshold) and the leakage
       sets a gain from the sensed common mode into the pfet tail's mirror.
   * - Attempt: 10 x 10 um MIM capacitors on the detectors' diode nodes
     - pm_cm back to 57.4 deg, but the diode nodes now released slowly after a trip, and
       start-up slowed: 1.909 us at ss_125 (0.537 without them). Dropped.
   * - m_dl_b and m_dh_b, the detectors' bleeders (nfet 1/6 from nref, pfet 1/1.5 from
       pref, about 0.5 uA each)
     - They take the pair's leakage (0.2 uA at ff_125) off the diode node, so the pulls
       stay off until a detector trips. pm_cm 57.43 (ff_m40) to 63.31 deg. A tripped
       detector's pull against the stage-1 pfet tail current, the lesser detector, is
       0.067 at ss_m40 and 0.068 at fs_125 (ratios.pull_over_tail of the sizing). Start-up
       is slower than with m_dl_c alone at -40 C (ss_m40 1.02 us against 0.74 us).
   * - gmin 1e-10 S for the operating points (every bench), ipd at the default 1e-12
     - At ff_m40 the extracted cell's operating points left Newton's method and gmin
       stepping without a solution in some decks; ngspice's transient fallback then ran
       on in bench cm (stopped after more than 5 CPU-minutes) or ended off the operating
       point in bench burst (vocm 0.42 V, the next row). With 1e-10 those decks converge
       by gmin stepping.
   * - The benches' operating point with every source at its DC value
     - ngspice's transient fallback follows the sources' waveforms, not their DC values:
       bench burst's EN pulse, low at t = 0, gave an operating point at vocm 0.42 V at
       ff_m40. Both start-up benches now hold the DC state in the sources and set the
       waveforms with alter after the operating point; only the EN copy has .nodeset lines.
   * - ngspice's trtol at 1 (default 7)
     - With 7 and a largest step of 500 ns, bench burst at tt_27 jumped within one 40 ns
       step into a state with pref at 2.67 V and nref at 2.73 V, beyond the supply, and
       stayed there through later cycles. The benches now void a run in which a watched
       node goes more than 0.5 V outside the rails.
   * - Known weak: the one-DC-state check at ff_m40
     - Three of the four rail starts reach their operating point only through ngspice's
       transient fallback, at 0.5276 mA against 0.5240 mA by gmin stepping, with the
       parking divider's node at 0.68 V against 0.80 V; a fallback run to 100 us gave
       0.5277 mA. Whether this is a second state of the divider or the fallback's own
       end was not found. It passes the 1 % goal with 0.68 %.
   * - Known weak: the output common mode at fs_125
     - 0.746 V (bench op), 54 mV under the sizing's 0.8 V; no row bounds it.

The gm/ID tables
----------------

The tables (architecture, section 5) depart from the plan where the circuit or the kit
asked for it. Figures come from `taskset -c 4,5 make bench-tables` (its tables) at commit d01bb8b
and `tclsh tests/tables_cover.test` at commit 5c27370.

.. list-table:: Changes to the tables' plan and what covers each
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case without it
     - Covered by
   * - VDS to 1.6 V and VSB to 1.2 V (plan: 1.3 and 0.8 V); 638,568 rows a corner
     - The mended block's detectors lie outside the planned grid: m_dh_r at VDS 1.333 V
       (ss_m40), m_dl_s at VSB 0.996 V (fs_125), schematic operating points
     - tests/tables_cover.test: every biased MOS looked up at the seven locked corners
   * - Rows of a fixed width, a curve found by its offset and checked when first read
     - Splitting a 98 MB corner into lines and fields took seconds; now a corner loads
       in 0.17 s and 1,000 lookups at one temperature take 0.60 s (README, the run at
       commit d01bb8b)
     - `make bench-tables`; tests bad-truncated, bad-garbled-width, bad-garbled-number
   * - Polarity checked by the sign of the drain current, not of the threshold
     - pfet_01v8_lvt, L 0.35 um, at fs and 125 C, VDS 0.1 V: the model's threshold
       crosses zero (vth +0.039 V in SPICE's sign), so the full fs table was refused
     - tests bad-swapped-rows and bad-swapped-values
   * - Noise also at VGS 1.8 V and at the curve's top, so that gamma spans the gm/ID
       range at the noise bias
     - A lookup at a gm/ID under 5 S/A (stage-2 sources at 4.7 S/A, ff_125) or above the
       last multiple of 5 had no gamma. At a top that lies at VGS 0 the models give a
       gamma far under shot noise (nfet_01v8_lvt, L 1 um, 27 C: 0.072); it stays in
       the table as the model's own
     - tests gamma-hand and gmid-edges
   * - The gm/ID targets of the noise runs searched from the curve's top
     - ngspice's meas with fall=last misses a crossing in the sweep's first interval
       (pfet_01v8, L 0.15 um, 125 C, whose gm/ID falls from VGS 0): the tt run failed
     - the full build of `make tables`
   * - A_beta from the pairs' terminal gm
     - The kit's mismatch moves the threshold alone (delvto); A_beta reads 0.03 to
       1.45 % um over the four devices, what a first-order split of dID/ID leaves
     - tests pelgrom-avt-hand (A_vt within 30 % of sqrt(2) sw_mm_vth0) and
       pelgrom-abeta-small (under half of (gm/ID) A_vt), on the small tables' lvt devices
   * - Known miss: the start-up pull-up m_st_ld (L 18 um) lies beyond the lengths
     - It is biased in saturation (0.5 to 0.72 uA) at every corner; the tables stop at
       4 um as planned
     - tables-cover-long, listed in tests/known_misses.tcl and signoff/pending
   * - Not looked up: the detectors' sense sides m_dl_s and m_dh_s
     - Idle, they sit at the top of their gm/ID curves (m_dh_s at 38.7 S/A, sf_m40),
       above the curve of the next lower VSB and above the noise table's top at VSB 0
     - test cover-idle-sides: each carries under 5 % of its tail at every corner (since
       the overload work each sense side is two devices in series, m_dl_sp and m_dl_sn,
       m_dh_sp and m_dh_sn, and the test holds all four)

Crossings and supply tolerance
------------------------------

Findings 20, 22, 23, 31, 32 and 34 of the review of the mended block (shared design
review), with what now covers each. Extracted figures come from `make crossings` and from
`signoff run signoff/lstia.toml` at the commit that mends the circuit (studies/crossings/);
schematic figures from scratch configurations of `signoff sim` on the same benches.

.. list-table:: Findings 20, 22, 23, 31, 32 and 34
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Stage 1 inverts the common mode off the locked corners and off 1.8 V: a1cm_vv
       -16.1 at fs 125 C passives low, -20.5 at fs_125 1.71 V.
     - high
     - The common-mode reference from a replica of the stage-1 stack, so that both
       tails keep the same headroom at every corner and supply, and both input pairs
       twice as wide (attempts 1 and 3 below).
     - Project row stage1_cm_gain_supply (bench cm at 1.71 and 1.89 V, goal at least
       0) in CI; run supply of `make crossings`; ratio a1cm_least of the sizing. Least
       a1cm_vv over the 57 cases 6.394 (sf_m40_plo, 1.71 V), at the locked corners at
       1.8 V 27.2 (sf_m40).
   * - 22
     - pm_cm 57.43 deg at ff_m40, 56.10 at ss -40 C passives low, 55.65 there at
       1.71 V.
     - medium
     - CZ 26 x 26 um to 29 x 29 um (attempt 5).
     - Row pm_cm at the locked corners (68.31 deg least, ff_m40); run supply of `make
       crossings` at every corner and supply (66.24 deg least, ss_m40_plo, 1.71 V).
   * - 23
     - Bench startup cannot run off 1.8 V; the ramp copy voided the six-copy deck at fs
       125 C passives low.
     - medium
     - Every waveform and range check from the supply's DC value; the ramp in bench
       ramp of its own.
     - tests/simcheck.test startup-low-supply (extracted, tt_27, 1.71 V); runs
       crossing and low_supply of `make crossings`.
   * - 31
     - The worst common mode combines a crossing and the supply: fs 125 C passives low
       at 1.71 V, a1cm_vv -48.45, cmfb_over_rf 2.85.
     - high
     - As finding 20, sized against the whole set of 57 cases.
     - Run supply of `make crossings` (every corner at 1.71, 1.8 and 1.89 V); the least
       a1cm_vv and cmfb_over_rf kept as ratios of the sizing (tests/crossings.test,
       ratios-recorded).
   * - 32
     - The budget leaves the mismatch rows half the time they need.
     - high
     - The ramp copy out of bench startup (one deck of five copies, one of one); no
       transient bench made dearer.
     - The step times of `.ci/run` in README.md.
   * - 34
     - `make crossings` through `signoff run` cannot give a verdict.
     - medium
     - `make crossings` calls `signoff sim` with its own output folder, a folder a
       run; Rf and Cf only on the benches that hold them.
     - tests/crossings.test (a failed sim, a missing case and a blank value fail the
       target).

The mend, attempt by attempt. Before it (the circuit of commit 1442e05, extracted, bench cm
then opening its loops through 10 MOhm and 1 F): a1cm_vv -83.6 at fs -40 C passives low and
-52.4 at sf -40 C passives low, both at 1.71 V, where the output common mode had left the
reference (0.594 and 0.942 V against 0.76 V); -48.42 at fs 125 C passives low, 1.71 V;
pm_cm 0 at those two -40 C cases (positive feedback at 1 kHz) and 55.65 deg at ss -40 C
passives low, 1.71 V. The stack of stage 1 (pfet tail, pfet_01v8_lvt pair, nfet_01v8_lvt
pair, nfet tail) is too tall for a fixed reference at 0.444 VDD: at fs the nfet tail was
left 0.02 to 0.16 V, at sf and ss -40 C the pfet tail 0.14 to 0.18 V. Attempts 1 to 4 are
schematic runs at the worst cases; 5 and 6 also on the extracted layout.

.. list-table:: Attempts on stage 1's common mode and the common-mode loop
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Change
     - Measured
   * - 1
     - The reference ladder's middle tap replaced by a replica of the stage-1 stack: a
       resistor, a diode-connected pfet_01v8_lvt, a diode-connected nfet_01v8_lvt and a
       resistor from the enabled supply to the enabled ground; vcmref is the diodes'
       common node, the middle of the stack's window, so that both tails get the same
       headroom at every corner and supply. The ladder keeps vlo and vhi (vhi from 0.58
       to 0.65 VDD, over the higher reference).
     - Schematic, 8 corners x 3 supplies: the tails within 35 mV of each other at every
       case; a1cm_vv -12.3 at ss -40 C passives low and -0.40 at sf -40 C passives low,
       both 1.71 V, where both tails are left 0.15 to 0.19 V.
   * - 2
     - 1, and the feed-forward twice as heavy (m_cm_fp and m_cm_fn 8/1, m_cm_s 6/0.5, so
       that the sense side's W/L stays the reference side's)
     - a1cm_vv at least 64 at the five worst cases, but cmfb_over_rf down to 1.9 (fs
       125 C passives low, 1.71 V) and the output common mode 27 mV off the reference.
       Rejected.
   * - 3
     - 1, and both input pairs twice as wide (pfet 384/1, nfet 192/1; the replica with
       them), so that each runs deeper in weak inversion on a lower gate voltage
     - Schematic, all 57 cases: a1cm_vv at least 8.52, cmfb_over_rf at least 7.9, pm_dm
       at least 74.8 deg; pm_cm 62.8 deg at ff_m40, 1.5 deg under the old circuit's
       schematic there, which extraction took to 57.43.
   * - 4
     - 3, and the stage-1 tails at L 1 um
     - The tails then mirror their L 0.5 um diodes at another ratio: the pfet tail fell
       to 2 to 60 uA and the outputs rose to 1.13 to 1.49 V. Rejected.
   * - 5
     - 3, and CZ 29 x 29 um (26 x 26 um before); tried beside it, the CMFB sense
       capacitors at 20 x 20 um in place of 16 x 16 um
     - pm_cm at least 68.5 deg over the 57 schematic cases (the sense capacitors alone:
       62.8, no change). Extracted, locked corners, 1.8 V: pm_cm 68.05 to 72.72 deg,
       a1cm_vv 32.8 to 63.6, noise 3.35 to 5.14 nV/rtHz; but o1_lo_us 3.57 us at sf_m40
       (goal 2 us): the higher vhi left the high-rail detector too weak.
   * - 6
     - 5, and the high-rail detector's tail four times as wide (m_dh_t 8/2) with its
       bleeder (m_dh_b 4/1.5)
     - Schematic, sf_m40: o1_lo_us 3.38 to 1.22 us. The tail alone let the detector's
       diode sit 0.28 V under VDD at fs 125 C passives low (the detector half on); with
       the bleeder 0.05 V. vhi at 0.70 VDD in its place left o1_lo_us at 3.7 us. Kept:
       the figures of the final runs are in studies/crossings/README.md.

.. list-table:: Bench changes found on the way, and what covers each
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case without it
     - Covered by
   * - Bench cm in the TIA's network with every loop closed, its coefficients from two
       AC runs (a common-mode current into the inputs, a voltage in series with the
       sense ports)
     - With the loops opened by 1 MH and 1 F, and then by 10 MOhm and 1 F, the operating
       point left Newton's method at sf -40 C (1.89 V), tt -40 C and ff -40 C, and the
       transient fallback could not settle those elements: minutes of CPU, or a1cm_vv
       -0.013 from a state with the outputs at 0 V
     - Second computation: 32.3 and 16.8 (a1cm_vv, cmfb_over_rf) at tt_27 on the old
       circuit's schematic, against 31.93 and 16.80 from the opened loops
   * - The output load's common node held by 1 GOhm in benches ac_ol and noise
     - Floating, it sent the noise analysis's operating point at ff_m40 to the transient
       fallback, which ended off it: vn_nv 42.07 nV/rtHz
     - Row noise at the seven corners
   * - Bench op's fallback 10 ms in steps of at most 1 us; a start from the rails whose
       solution lies outside the rails counts 0 mA, and says so
     - The default 10 us left a start at ss -40 C 4.4 % off in supply current (schematic);
       at fs 125 C and 1.89 V every start converged to a state with vpark at -1.16 V (the
       poly resistors' voltage coefficient), whose range check voided the run
     - Goal dc_states at the locked corners; run supply of `make crossings`
   * - Benches startup and ramp at 1.71 V, tt_27, on the extracted layout in make test
     - On the schematic the EN edge kicks the CMFB pair's sources to -0.56 V (no wiring
       capacitance holds them), which voids the run; extracted, it stays within range
     - tests/simcheck.test startup-low-supply

Overload and noise in the TIA
-----------------------------

Findings 21, 24, 30 and 33 of the reviews of the mended block (shared design review),
with what now covers each. Extracted figures come from `signoff sim signoff/lstia.toml`
on the seven locked corners, at the commit before the mend (76aed18, with the benches of
this work) and at the commit of the mend; studies/overload/README.md holds them corner by
corner.

.. list-table:: Findings 21, 24, 30 and 33
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Overload holds a wrong-sign output: at ss_m40, +120 uA differential, the
       low-rail detector tripped on the sagging mean of the outputs and held -0.30 V
       where +0.96 V was due (the block of 877d31f).
     - high
     - Each rail detector senses both outputs through two devices in series (m_dl_sp
       and m_dl_sn, pfet_01v8_lvt 40/0.5; m_dh_sp and m_dh_sn, nfet_01v8_lvt 40/0.5), so
       it takes its tail only when both outputs lie beyond its threshold, a latch, and
       never on a differential signal.
     - Bench overload, project rows overload_sign and overload_recovery with goals at
       every locked corner in CI; run supply of `make crossings` (every corner at 1.71,
       1.8 and 1.89 V).
   * - 24
     - Noise in the TIA's network over the limit: 6.14 nV/rtHz at ss_125 (877d31f),
       against 5.72 open loop.
     - medium
     - None needed on this block: the input pairs twice as wide (the crossings work)
       give 5.853 nV/rtHz at ss_125, the worst corner; no current added.
     - Bench noise prints vn_tia_nv; project row noise_tia with a goal of at most
       6 nV/rtHz; runs crossing, rf_cf_scaled and rf_cf_kept of `make crossings`; hand
       sum in studies/noise_tia/ (within 20 %).
   * - 30
     - A latched block passed the overload goal: a window of 2 us against a bound of
       2 us, and no rule for a run that stops before the step ends.
     - high
     - The window after the release is 4 us; a run that stops early or never settles
       prints 4 us, and sign_ok 0 where it stops before the step's end.
     - tests/benches.test (overload-never, overload-stopped, sign-stopped) and the
       second reading studies/overload/read_raw.tcl.
   * - 33
     - More stage-2 source current for the overload breaks idd: 140 uA at ss_m40 puts
       idd at ff_125 over 1 mA.
     - medium
     - Not taken: the detectors' change adds no current (idd 0.943 mA at ff_125 before
       and after).
     - Row idd.

Before the mend the block of 76aed18 held the sign at the seven locked corners, but its
detectors still acted on the overload. With the floating drive at ss_m40, where the
stage-2 source runs out, the outputs' mean fell to 0.44 to 0.65 V, under the low-rail
detector's threshold, and the detector pulled on both stage-1 outputs: the differential
output wandered between 0.47 and 0.82 V through the step and the release took 0.378 us.
After the mend the mean falls further (0.34 V), since nothing pulls it back, but the
differential output holds at 0.66 V and the release takes 0.230 us.

.. list-table:: Attempts on the overload
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Change
     - Measured
   * - 1
     - None (76aed18), bench overload as committed
     - sign_ok 1 at every locked corner; recover_us 0.038 to 0.378 us (ss_m40, where
       the low-rail detector acts during the step); vn_tia_nv 3.789 to 5.851 nV/rtHz.
   * - 2
     - The detectors' sense sides of two devices in series, each twice the old device's
       width, gated by the outputs (the sense ports)
     - sign_ok 1 at every locked corner and over the 57 cases of 19 corners at 1.71,
       1.8 and 1.89 V; recover_us 0.038 to 0.230 us; vn_tia_nv 3.789 to 5.853 nV/rtHz;
       pm_dm 76.38 deg least (77.34 before: the sense devices now load the outputs);
       every start-up goal held (o1_lo_us 1.27 us at sf_m40); area 60414 um2 (57899
       before).

No reviewer outside the design took part. What series sense devices could break, and
where each stands, follows. The sense devices now load the outputs rather than the sense
resistors' middle node (pm_dm 1 deg lower, above). A detector no longer frees a block
whose outputs sit at opposite rails, which the differential loop's negative feedback does
not hold without an input; bench op's one-DC-state check starts from both outputs at one
rail, as before. The node between the two sense devices has no DC path while the
detector idles, which the solver found hard at ff -40 C (last table). The trip points
move by the second device's drop; the start-ups from the rails held their goals at every
locked corner (o1_lo_us 1.27 us, sf_m40).

.. list-table:: Bench changes found on the way, and what covers each
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case without it
     - Covered by
   * - The overload driven by a floating step in series with 5 kOhm into each input, which
       carries no current at DC, so that the first operating point and the transient's
       are of one circuit
     - Through 1 F in series, the solver's voltage tolerance became current: the
       differential output jumped by 1 to 1.5 mV for tens of ns long after the recovery,
       and recover_us read 0.82 to 3.54 us at tt_27, ff_125 and fs_125 (1.71, 1.8 and
       1.89 V). From sources whose levels were set to the inputs' voltages between the
       two operating points, the transient's converged at fs 125 C, 1.89 V on a state no
       circuit reaches (the outputs at -0.69 V), which voided the run. From sources on
       nodes held at the inputs' voltages by 1 GOhm and 1 F, ngspice's transient
       fallback for the transient's operating point at sf -40 C passives high, 1.71 V
       left the held nodes at 0.46 V, and recover_us read 4 us against enabled values
       31 mV away
     - Rows overload_sign and overload_recovery; run supply of `make crossings`
   * - ngspice's itl2 at 300 in every bench (the iterations of a gmin or source step)
     - At 50, the operating points at ff and sf -40 C left gmin stepping for the
       transient fallback in benches op, noise, loop, cm, burst and overload; bench op's
       fallback took minutes of CPU, and its states lay up to 0.26 % apart in supply
       current (dc_spread_pct 0.47 % at sf_m40, now under 1e-6 %); at ff_m40 ngspice's
       own fallback left the overload's operating point at vocm 1.085 V
     - Goal dc_states; the rows at ff_m40 and sf_m40
   * - A start point for the node between each detector's two sense devices
     - Left to the solver, the operating point of bench noise at ff_m40 ended in the
       transient fallback and vn_nv read 117.5 nV/rtHz
     - Row noise at ff_m40

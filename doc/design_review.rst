Design review
=============

lstia_ota is the two-stage OTA of lstia, the SKY130 transimpedance amplifier that lustersizer sizes.
The tables below hold the findings of each review of its design, in the order of the reviews and
numbered as in the design review of the architecture, each with its failing case, its severity, the
fix as built (or the reason for none) and the test or run that covers it. "Pending" means the
covering test or run does not exist yet and its line stands in signoff/pending. Findings of the
project's own, which that review does not number, stand in groups of their own after the review
they follow. Later work that changes the architecture gets the same review and adds its rows here.

Severity is the review's: high when the block or the flow fails a binding requirement as planned,
medium when a prediction, check or run gives a wrong or empty answer. Failing cases are the review's
runs, and every other figure names the run that made it.

Review of the architecture
--------------------------

Findings 1 to 9, held on the plan before any design work. The first cut's figures come from
`signoff run signoff/lstia.toml` in `.ci/run` on a clean clone of commit d8430cb (extracted) and
from `studies/first_cut/run.sh DECK` (schematic), and studies/first_cut/README.md holds both.

.. list-table:: Findings of the review of the architecture
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one tail, the other half of the pair runs at a fixed gate voltage, since Rf holds the
       inputs at the output common mode, and its current spans three decades over the corners.
     - high
     - Two tails set by the bias, each mirrored from one branch of the degenerated pfet CMFB pair
       in opposite senses (architecture, section 2).
     - Rows idd and noise at the seven corners (idd 0.323 to 0.856 mA at d8430cb). Pending: the
       sizer's stack check (lustersizer:step:size).
   * - 2
     - With one tail, stage 1 inverts the common mode, so the loop through Rf is positive feedback.
     - high
     - The sign is measured (architecture, section 4), and a feed-forward in the CMFB pair keeps
       stage 1 non-inverting (finding 10).
     - Bench cm (rows stage1_cm_gain and stage1_cm_gain_supply) and bench loop (row pm_cm).
       Pending: studies/two_inverting.sp.
   * - 3
     - Outputs parked at a rail put the inputs there through Rf, and the block stays latched.
     - high
     - With EN low the always-on divider holds the outputs at 0.8 V. Rail detectors pull the
       stage-1 outputs when the outputs near a rail (architecture, sections 2 and 7).
     - Bench startup's releases from each rail (goals of 2 us, worst 1.62 us at a6de04f), bench
       release (every net released from each rail, finding 43) and fault narrow_tail.
   * - 4
     - The seed's LP2 formula leaves out CL, which puts the loop outside verify's 25 %.
     - medium
     - None yet, since the first cut is sized by hand and has no LP2 prediction.
     - Pending: the seed example's test, verify's LP2 item and the ideal small-signal deck
       (lustersizer:step:verify, lustersizer:study:lp2).
   * - 5
     - The planned CI ran over the specification's 60 minutes on 2 cores.
     - high
     - The views are built once, and the rows over mismatch share one deck with one model load a
       sample (architecture, section 10).
     - `.ci/run` prints each step's time, 1902 s on 2 cores at 5683d87 (README.md, section Cores
       and times). Pending: the mismatch deck.
   * - 6
     - [[rebuilt]] compared each committed view with itself, and fault patches never reached the
       views.
     - high
     - emit and Magic write to build/, signoff reads the built views, and ``make update-views``
       is a developer's step (architecture, section 5).
     - The [[rebuilt]] entries of signoff/lstia.toml; faults cz_halved and narrow_tail build with
       ``make views gds``. Pending: faults open_contact and unbalanced_pair.
   * - 7
     - The start-up figure was undefined at both ends, so a symmetric block and a latched one
       both voided the run.
     - medium
     - startup_us is the window's length where the band does not hold at the window's end.
     - tests/benches.test settle-never, settle-end-cm-past, settle-end-dm-past, settle-stopped;
       fault narrow_tail. Pending: row startup_mismatch.
   * - 8
     - Passive corners never ran against the worst transistor corners.
     - medium
     - Crossings outside CI, each miss made a row or a pending line (architecture, section 1).
     - ``make crossings`` and studies/crossings/README.md; findings 20, 22, 23, 31 and 34.
   * - 9
     - make test held the flow in a budget shorter than the flow.
     - medium
     - make test within 12 minutes, and verify's offset from 40 copies in one deck (architecture,
       sections 3 and 10).
     - make test took 257 s on 2 cores at 5683d87 (README.md). Pending: verify and its planted
       patches (lustersizer:step:verify).

Cases of the second review
--------------------------

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 3 30 35 32

   * - #
     - Case
     - Fix or outcome
     - Covered by
   * - 1
     - Start-up timed against the block's own end value, so a latched block passes.
     - The enabled values come from an operating point of the bench's own deck.
     - tests/benches.test ``settle-*`` and ``cycles-*``. Pending: the mismatch deck.
   * - 2
     - With EN high while VDD rises, drafts of the first cut latched (outputs near 0.08 V).
     - Rail detectors drive the stage-1 outputs, and the CMFB acts on both tails.
     - The VDD ramp (now bench ramp, goal 2 us), 0 to 0.81 us at a6de04f.
   * - 3
     - Nothing set the stage-2 current of a complementary common source.
     - Stage 2 is an nfet common source on a bias-set pfet source (class A).
     - `run.sh op.sp` at d8430cb, 134 to 248 uA a side over 15 corners.

Review of the first cut's changes to the architecture
-----------------------------------------------------

The first cut departs from architecture, section 2, in four places: the CMFB acts on both tails,
rail detectors drive the stage-1 outputs, stage 2 is class A, and the output common-mode reference
is an always-on res_xhigh_po divider. A review with no part in the design tried these changes with
schematic decks at 15 corners on commit 0a077b1 and stopped at the five findings below, numbered
1 to 5 here. What it found within bounds is in studies/first_cut/README.md.

.. list-table:: Findings of the review of the first cut
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - 1
     - Noise 6.09 to 6.17 nV/rtHz at 125 C with passives high (limit 6).
     - high
     - Wider stage-1 tails (finding 13), then input pairs twice as wide (finding 20).
     - Row noise, 5.199 nV/rtHz at most at the crossings (studies/crossings/README.md).
   * - 2
     - The start-up pull-up at l 20 um fell in a kit bin that fails BSIM4's check at ss.
     - medium
     - l = 18 um, and the study runner keeps the model check on.
     - tests/simcheck.test op-model-check, model-check-fails; listed miss limits-model-check.
   * - 3
     - A pm_cm probe at the OTA ports cannot see the CMFB loop inside lstia_ota.
     - medium
     - Sense ports cmsp and cmsn (finding 10), and bench loop breaks the whole loop.
     - Row pm_cm; run supply and the Rf 7.5 kOhm runs of ``make crossings``.
   * - 4
     - The op bench at ss -40 C printed idd_ma 0.0134 mA (0.398 in truth), a node at 1.1e9 V.
     - medium
     - The reference starts at its running state, and a watched node off the rails voids a run.
     - tests/simcheck.test op-range-above, op-range-below_top, op-range-under, op-range-over_bottom.
   * - 5
     - Overload of 140 uA at -40 C starts a limit cycle, and 150 uA gives the wrong sign.
     - medium
     - The rail detectors act on a latch only (finding 21).
     - Goals overload_sign and overload_recovery.

Cases of the first cut tried as a new user
------------------------------------------

The first cut (commit c0f1964) was tried as a new user would and probed with bad input. Most bad
sizings already failed with one line, exit 2 and nothing written, and these eight cases did not.

.. list-table:: Cases of the first cut's trial
   :header-rows: 1
   :widths: 3 30 37 30

   * - #
     - Case
     - Fix
     - Test
   * - 1
     - No upper limit on sizes, so a MOS w of 1e6 um wrote a 441 MB GDS with exit 0.
     - The reader's largest sizes (README.md, section The sizing file). MIM sizes start at 2 um,
       since the kit generator clamps smaller ones silently.
     - tests/sizing.test fail-, keep- and pass- cases of each limit; tests/flow.test
       gds-largest-sizes.
   * - 2
     - A ``make gds`` stopped part-way left Magic running, to write over a later result.
     - Magic draws in build/magic/CELL.PID, and its result moves only when it exits 0 and no
       later run has begun.
     - tests/flow.test gds-corrupt-rebuilt, gds-stopped-term, gds-stopped-kill.
   * - 3
     - Two runs of make test in one clone shared build/tests/.
     - Each run has its own scratch folder build/tests/run-PID.
     - tests/flow.test two-runs.
   * - 4
     - A sizing name or a checkout path with a space broke make, 7 tests and run.sh.
     - Quoted paths, and the kit's models through a link in the run folder.
     - tests/flow.test ``space-*``; tests/simcheck.test op-path-space, deck-quote-in-path.
   * - 5
     - PDK_ROOT unset gave a Magic traceback and 11 test failures.
     - make checks the kit and the tools first and stops with one line.
     - tests/flow.test ``env-*``.
   * - 6
     - Unhelpful messages for bad command lines, repeated devices and empty sizings.
     - Each message names what is wrong (exit 2).
     - tests/emit.test ``cli-*``; tests/sizing.test line-duplicate, empty-says-so; tests/flow.test
       ``study-*``.
   * - 7
     - README.md did not say how to set up, what SIGNOFF OPEN means, or the cores and times.
     - README.md sections on each.
     - None, since it is a document.
   * - 8
     - Pending keys ``lustersizer:tool:*`` read like signoff's own fault rows.
     - Renamed ``lustersizer:step:*``.
     - tests/pending.test pending-keys, pending-known-misses.

Findings of the review of the repairs
-------------------------------------

A second review with no part in the repairs tried them at commit 59f24ce as a new user and with
hostile input, and undid each repair in turn. Each test failed with its repair undone, except those
of the last row, and each test added after that commit failed once with its fix undone.

.. list-table:: Findings of the review of the repairs
   :header-rows: 1
   :widths: 3 40 35 22

   * - #
     - Finding
     - Outcome
     - Test
   * - 1
     - A field given twice on one line named the wrong line.
     - Fixed: the repeats on each line are counted.
     - sizing.test line-duplicate_field
   * - 2
     - A size of 1e309 stopped the tool with a Tcl error naming no key.
     - Fixed: a number that is not finite fails on its key.
     - sizing.test fail-huge_w, huge-says-so
   * - 3
     - A PDK_ROOT with a space broke the decks (ngspice-45 takes no quoted ``.lib`` path).
     - Fixed: the models are named through a link in the run folder.
     - simcheck.test op-kit-path-space
   * - 4
     - INT or HUP sent to make alone does not reach the recipe, so its Magic runs on.
     - Kept: such a result counts only while no later run has begun.
     - flow.test gds-stopped-kill
   * - 5
     - A slack of 1e-9 let w 1000.000000001 through.
     - Fixed: the slack is 1e-12.
     - sizing.test fail-mos_w_hair_high
   * - 6
     - The sizing's name in double quotes let a backquote run a command.
     - Fixed: single quotes. A ``$`` in SIZING is still expanded by make.
     - flow.test space-views; emit.test cli-empty-name
   * - 7
     - A newline in the sizing's path went into the views as live code.
     - Fixed: a control character in the path is refused.
     - emit.test cli-name-newline
   * - 8
     - ``--out -x`` was read as an option of ``file rename``.
     - Fixed: every file command takes ``--``.
     - emit.test cli-out-dash
   * - 9
     - A folder in the place of a view took the view inside it, with exit 0.
     - Fixed: exit 1, one line, nothing written.
     - emit.test cli-out-folder-in-way
   * - 10
     - run.sh took any file as a deck (README.md ran 12 CPU-minutes) and any temperature.
     - Fixed: every argument is checked before a run folder is written.
     - flow.test study-help and ``study-*``
   * - 11
     - Two ``make gds`` at once leave a window of milliseconds between the check and the move.
     - A dropped result's folder is removed. The window is not closed.
     - flow.test gds-stopped-kill
   * - --
     - space-gds and a failing Magic passed with their repair undone.
     - space-gds runs with a PDK_ROOT that holds a space, and gds-magic-fails plants an error.
     - flow.test space-gds, gds-magic-fails

Review of the first cut, measured after extraction
--------------------------------------------------

Findings 10 to 14, measured on the extracted netlist of commit c0f1964. The common-mode work
(commit 6a74a68) mends 10, 13 and 14, and the start-up work 11 and 12, with figures from
`signoff run signoff/lstia.toml` at the commit of each (at a6de04f in `.ci/run` for start-up).
studies/common_mode/README.md and studies/start_up/README.md hold the second computations and the
start-up figures per corner.

.. list-table:: Findings of the review of the first cut, measured after extraction
   :header-rows: 1
   :widths: 3 25 7 33 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The common-mode loop has -25 deg of margin at fs_125, and the loop through Rf is positive
       feedback at DC.
     - high
     - Sense ports cmsp and cmsn, a feed-forward in the CMFB pair from inp and inn, degeneration
       from 114 to about 40 kOhm, CZ 26 x 26 um, and an EN-switched reference ladder (vcmref
       0.8 V, vlo 0.55 V, vhi 1.05 V).
     - Benches loop and cm at the seven corners, pm_cm 57.0 to 62.3 deg and a1cm_vv 6.2 to 30.8
       at the mend. The loop bench is within 0.15 deg of a loop broken by hand.
   * - 11
     - The block does not start after extraction: the common mode oscillates at tt_27.
     - high
     - The ladder in place of the megaohm node, m_dl_c cutting the pfet tail, and bleeders
       m_dl_b and m_dh_b.
     - Rows startup (0.145 to 1.023 us at a6de04f) and burst_startup; fault narrow_tail fails
       with 4 us.
   * - 12
     - A second DC state, with the outputs near ground.
     - high
     - It was real. m_dl_c turns the pfet tail off, so that the detector's pulls win.
     - Bench op's starts from the rails within 0.68 % at a6de04f (10.0 % before, schematic).
   * - 13
     - Noise 6.13 nV/rtHz at ss_125.
     - medium
     - Stage-1 tails 1.25 times wider.
     - Row noise, 3.72 to 5.73 nV/rtHz at the mend. Listed: lustersizer:second:noise_hand_sum.
   * - 14
     - The output common mode wanders, 0.670 V at fs_125.
     - medium
     - Less degeneration, mirrors with equal finger widths (5 um fingers against the diode's
       7.5 um had mirrored 13.9 in place of 16), and detectors against vlo and vhi.
     - Bench op's vocm_v, 0.750 to 0.799 V at the mend. Pending: over mismatch.

Review of the revised plan and the next four work orders
--------------------------------------------------------

Findings 15 to 19 of the review of the revised plan and of the work orders for the repairs, the
common mode, start-up and the tables, each met by the work it names.

.. list-table:: Findings of the review of the revised plan and the next four work orders
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - "rc" extraction and the transient benches break CI's budget, and ``.ic`` with ``uic``
       starts an extracted net mid-rail.
     - high
     - CI extracts "c", the transient benches stop at a count of points, and releases use
       ``.ic`` without ``uic``.
     - Bench startup's releases print the released node at 10 ps. A scratch "rc" run,
       lustersizer:run:rc_pm_cm.
   * - 16
     - A capacitor on the megaohm reference breaks the VDD ramp and the burst cycles.
     - high
     - vcmref from a source that EN switches on, the ladder and since the crossings a replica.
     - Bench ramp (goal startup_ramp) and bench burst (row burst_startup).
   * - 17
     - A VDD ramp timed from its start fails a good block.
     - medium
     - The ramp is timed from VDD at its final value, as ramp_us of bench ramp.
     - Goal startup_ramp; runs crossing and low_supply of ``make crossings``.
   * - 18
     - The table grid misses the circuit's own operating points.
     - high
     - A wider grid and noise points at the curves' ends (The gm/ID tables, below).
     - tests/tables_cover.test; listed miss tables-cover-long.
   * - 19
     - Parts mended by hand drift when the sizer scales stage 1.
     - medium
     - The sizing records cmfb_over_rf, a1cm_least and pull_over_tail as ratios.
     - tests/crossings.test ratios-recorded. Pending: the sizer's biasing step.

The common mode after extraction
--------------------------------

What was measured while mending the common mode (finding 10), and what is known to be weak. No
reviewer outside the design took part.

.. list-table:: The common-mode work: changes and what was measured
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Measured, or known weak
   * - Feed-forward devices in the CMFB pair
     - a1cm_vv is positive at every corner (6.2 at fs_125), and the balance point stays.
   * - Reference ladder switched by EN
     - 11.9 uA at tt 27 C. It floats while disabled, and ipd reads 61.6 to 87.2 nA.
   * - Rail detectors against vlo and vhi
     - With vlo at 0.55 V every op settles near 0.8 V, but a scratch ramp latched (finding 12).
   * - The loop bench's sign check at 1 kHz
     - With "rc" it reads pm_cm 0 at tt_27 and fs_125 (lustersizer:run:rc_pm_cm).
   * - Power-down of the CMFB pair's sources
     - Without it the op at EN low held a node at -10.8 kV (ff_125), now watched.
   * - ngspice option rshunt = 1e12
     - Without it decks of two or four copies found no operating point at -40 C. It adds
       1.2 nA to ipd.
   * - A finger under 0.9 um only at l 18 um or more
     - Narrower fingers at l 1 to 8 um drew drain and source shorted, for a reason not found.
       The emitter refuses such sizes (case layout_finger_long).

Start-up after extraction
-------------------------

What was measured while making the start-up repair (findings 11 and 12), extracted unless marked
schematic, and what is known to be weak. No reviewer outside the design took part.

.. list-table:: The start-up work: changes and what was measured
   :header-rows: 1
   :widths: 30 70

   * - Change, or attempt
     - Measured, or known weak
   * - m_dl_c, the low-rail detector cuts the pfet tail
     - The ramp at fs_125 ends at 0.780 V (schematic), but pm_cm lost 2 to 4 deg at 125 C.
   * - Attempt: 10 x 10 um capacitors on the detectors' diode nodes
     - pm_cm came back, but start-up at ss_125 slowed to 1.909 us. Dropped.
   * - m_dl_b and m_dh_b, bleeders of about 0.5 uA
     - They take the detector pair's leakage off its diode node: pm_cm 57.43 to 63.31 deg, but
       start-up at ss_m40 is slower (1.02 against 0.74 us).
   * - gmin 1e-10 S for the operating points
     - With the default, decks at ff_m40 fell to the transient fallback.
   * - The operating point with every source at its DC value
     - The fallback follows the waveforms, so bench burst gave vocm 0.42 V at ff_m40.
   * - ngspice's trtol at 1 (default 7)
     - With 7 bench burst jumped beyond the supply at tt_27. A run in which a watched node goes
       0.5 V past a rail is now void.
   * - Known weak: the one-DC-state check at ff_m40
     - Three rail starts solve only through the fallback, 0.68 % apart, with the parking
       divider's node at 0.68 V against 0.80 V. Bench release, which replaced the rail starts
       (finding 43), ends in the enabled state from both rails there.
   * - Known weak: the output common mode at fs_125
     - 0.746 V, 54 mV under the sizing's 0.8 V, and no row bounds it.

The gm/ID tables
----------------

The tables (architecture, section 5) depart from the plan where the circuit or the kit asked for
it. Figures come from `taskset -c 4,5 make bench-tables` at commit d01bb8b and
`tclsh tests/tables_cover.test` at commit 5c27370.

.. list-table:: Changes to the tables' plan and what covers each
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case without it
     - Covered by
   * - VDS to 1.6 V and VSB to 1.2 V
     - The mended detectors lie outside the planned grid (m_dh_r at VDS 1.333 V, m_dl_s at VSB
       0.996 V).
     - tests/tables_cover.test
   * - Rows of a fixed width
     - Splitting a corner took seconds, and now it loads in 0.17 s.
     - ``make bench-tables``; tests ``bad-*``
   * - Polarity from the sign of the drain current
     - pfet_01v8_lvt's threshold crosses zero at fs 125 C, which refused the table.
     - tests bad-swapped-rows, bad-swapped-values
   * - Noise also at VGS 1.8 V and at the curve's top
     - A lookup under 5 S/A had no gamma.
     - tests gamma-hand, gmid-edges
   * - Noise targets searched from the curve's top
     - ngspice's meas missed a crossing in the first interval, and the tt run failed.
     - The full build of ``make tables``
   * - A_beta from the pairs' terminal gm
     - The kit's mismatch moves the threshold alone, so A_beta reads only 0.03 to 1.45 % um.
     - tests pelgrom-avt-hand, pelgrom-abeta-small
   * - Known miss: m_st_ld (L 18 um) beyond the tables' 4 um
     - It is biased in saturation at every corner.
     - tables-cover-long
   * - Not looked up: the detectors' idle sense devices
     - They sit at the top of their gm/ID curves.
     - cover-idle-sides: each of the four carries under 5 % of its tail

Review of the mended block, measured after extraction
-----------------------------------------------------

Findings 20 to 29, measured on the block of commit 877d31f. The crossings work mends 20, 22 and 23
and the overload work 21 and 24 (groups below), while 25 and 26 wait for the mismatch deck.
studies/crossings/README.md and studies/overload/README.md hold the figures of the final runs.

.. list-table:: Findings of the review of the mended block, measured after extraction
   :header-rows: 1
   :widths: 3 27 7 32 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Stage 1 inverts the common mode off the locked corners, a1cm_vv -20.5 at fs_125, 1.71 V.
     - high
     - vcmref from a replica of the stage-1 stack, and input pairs twice as wide (attempts 1
       and 3 of the crossings).
     - Row stage1_cm_gain_supply in CI; run supply, least a1cm_vv 6.394 (sf_m40_plo, 1.71 V).
   * - 21
     - Overload at ss_m40 held -0.30 V where +0.96 V was due.
     - high
     - Each rail detector senses both outputs through two devices in series.
     - Goals overload_sign and overload_recovery in CI and over the 57 cases of run supply.
   * - 22
     - pm_cm 55.65 deg at ss -40 C passives low, 1.71 V.
     - medium
     - CZ 29 x 29 um (attempt 5 of the crossings).
     - Row pm_cm; run supply, least 66.40 deg (ss_m40_plo, 1.71 V).
   * - 23
     - Bench startup cannot run off 1.8 V.
     - medium
     - Every waveform follows {vdd}, and the ramp has a bench of its own.
     - tests/simcheck.test startup-low-supply; runs crossing and low_supply.
   * - 24
     - Noise in the TIA's network 6.14 nV/rtHz at ss_125.
     - medium
     - None needed: the wider pairs of finding 20 give 5.853 nV/rtHz at ss_125.
     - Row noise_tia (goal at most 6 nV/rtHz); the hand sum in studies/noise_tia/README.md.
   * - 25
     - Supply current over 1 mA in 5 of 40 mismatch samples at ff_125.
     - medium
     - None yet, since there is no mismatch deck.
     - Pending: lustersizer:bench:mismatch, lustersizer:step:size.
   * - 26
     - Start points lead the solver to states that cannot exist (vcms at 728 V, fs_125).
     - high for the mismatch deck
     - None yet. The mismatch deck must run the range check on each sample.
     - Pending: lustersizer:bench:mismatch.
   * - 27
     - A leading zero was read as octal: ``w 060`` was emitted as w=48 and ``c_z w 026 l 026``
       drawn 22 x 22 um, with exit 0.
     - medium
     - Every number the tool reads (the sizing file and the lookup's arguments) is read as
       decimal, leading zeros included (``060`` is 60, ``08`` is 8), the same for every key.
     - tests/sizing.test decimal-leading-zero and decimal-eight (cases leading_zero and
       leading_zero_eight of tests/cases/); tests/tables.test lookup-decimal.
   * - 28
     - ``make views SIZING=mine`` then ``make gds`` re-emitted the default sizing, and a stage-2
       source 100 times too weak passed ``make views gds`` and the op bench (idd 0.188 mA),
       failing only ac_ol and loop.
     - medium
     - make views records the sizing it emitted (build/views/sizing). gds, test, update-views,
       crossings and the default goal use it unless SIZING is given, and stop with one line when
       that file is gone. The op bench does not yet print each branch current against the
       sizing's currents. The review's too-weak stage 2 fails benches ac_ol and loop in signoff.
     - tests/flow.test sizing-kept and sizing-gone. Pending: lustersizer:bench:op_branches.
   * - 29
     - A stopped make test left a test process running: after TERM to make, tests/flow.test ran
       on, driving make and Magic 49 s later.
     - medium
     - make test runs the test runner in a process group of its own and stops the whole group on
       TERM, INT or HUP, naming the scratch folder it leaves.
     - tests/flow.test test-stopped-term and test-stopped-int.

Review of the revised plan and the next three work orders
---------------------------------------------------------

Findings 30 to 34 of the review of the plan revised after findings 20 to 29 and of the work orders
for crossings, overload and noise in the TIA, met by those works.

.. list-table:: Findings of the review of the revised plan and the next three work orders
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The overload goal passed a latched block, with a 2 us window against a 2 us bound.
     - high
     - The window is 4 us, and a run that stops before the step's end prints sign_ok 0.
     - tests/benches.test recover-never, recover-stopped, sign-stopped; tests/studies.test
       overload-stopped.
   * - 31
     - a1cm_vv -48.45 at fs 125 C passives low, 1.71 V.
     - high
     - As finding 20, sized against all 57 cases.
     - Run supply; tests/crossings.test ratios-recorded.
   * - 32
     - The budget leaves the mismatch rows half the time they need.
     - high
     - The ramp copy moved out of bench startup, and no transient bench made dearer.
     - The step times of `.ci/run` in README.md.
   * - 33
     - More stage-2 source current for the overload puts idd over 1 mA at ff_125.
     - medium
     - Not taken: the detectors' change adds no current (idd 0.943 mA at ff_125).
     - Row idd.
   * - 34
     - ``make crossings`` through ``signoff run`` cannot give a verdict.
     - medium
     - ``make crossings`` calls ``signoff sim`` with an output folder a run.
     - tests/crossings.test cli-sim-fails, values-missing-case, values-blank.

Crossings and supply tolerance
------------------------------

The crossings work's attempts on stage 1's common mode and the common-mode loop (findings 20, 22
and 31), and its bench changes. Before it, the extracted circuit of commit 1442e05 gave a1cm_vv
-83.6 at fs -40 C and -52.4 at sf -40 C, passives low and 1.71 V, since the stage-1 stack is too
tall for a fixed reference at 0.444 VDD. Attempts 1 to 4 are schematic runs at the worst cases, and
5 and 6 were also extracted. studies/crossings/README.md holds the figures of the final runs.

.. list-table:: Attempts on stage 1's common mode and the common-mode loop
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Change
     - Measured
   * - 1
     - A replica of the stage-1 stack in place of the ladder's middle tap, vhi from 0.58 to
       0.65 VDD
     - The tails within 35 mV of each other, but a1cm_vv -12.3 at ss -40 C passives low,
       1.71 V.
   * - 2
     - 1, and the feed-forward twice as heavy
     - a1cm_vv at least 64 at the worst cases, but cmfb_over_rf down to 1.9. Rejected.
   * - 3
     - 1, and both input pairs twice as wide (pfet 384/1, nfet 192/1)
     - Over the 57 cases a1cm_vv at least 8.52, cmfb_over_rf at least 7.9, but pm_cm 62.8 deg at
       ff_m40.
   * - 4
     - 3, and the stage-1 tails at L 1 um
     - The pfet tail fell to 2 to 60 uA and the outputs rose to 1.13 to 1.49 V. Rejected.
   * - 5
     - 3, and CZ 29 x 29 um
     - pm_cm at least 68.5 deg (68.05 to 72.72 extracted at the locked corners), but o1_lo_us
       3.57 us at sf_m40, since the higher vhi left the high-rail detector too weak.
   * - 6
     - 5, and the high-rail detector's tail four times as wide (m_dh_t 8/2) with its bleeder
       (m_dh_b 4/1.5)
     - o1_lo_us at sf_m40 from 3.38 to 1.22 us (schematic), and vhi at 0.70 VDD instead gave
       3.7 us. Kept, and sf_m40 at 1.71 V still misses (lustersizer:crossing:sf_m40_1v71).

.. list-table:: Bench changes of the crossings work
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Failing case without it
     - Covered by
   * - Bench cm with every loop closed
     - With the loops opened the -40 C cases took minutes of CPU.
     - a1cm_vv 32.3 against 31.93 with the loops opened (tt_27, old schematic)
   * - The output load's common node held by 1 GOhm
     - Bench noise at ff_m40 read 42.07 nV/rtHz.
     - Row noise
   * - Bench op's fallback in steps of 1 us
     - A start at ss -40 C read 4.4 % off.
     - Row idd at ss_m40; benches overload and release use the same fallback
   * - Benches startup and ramp extracted in make test
     - On the schematic the EN edge voids the run.
     - tests/simcheck.test startup-low-supply

Overload and noise in the TIA
-----------------------------

The overload work's attempts for finding 21, its bench changes, and what its series sense devices
could break. No reviewer outside the design took part. studies/overload/README.md holds the figures
before the mend (commit 76aed18) and after it, corner by corner.

.. list-table:: Attempts on the overload
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Change
     - Measured
   * - 1
     - None (76aed18)
     - sign_ok 1 at every locked corner, but at ss_m40 the outputs' mean fell to 0.44 to 0.65 V,
       the low-rail detector pulled both stage-1 outputs, and the release took 0.378 us.
   * - 2
     - The detectors' sense sides of two devices in series
     - sign_ok 1 over the 57 cases, release 0.230 us at most, pm_dm 76.38 deg (77.34 before),
       area 60414 um2 (57899 before).

.. list-table:: Bench changes of the overload work, and what is known to be weak
   :header-rows: 1
   :widths: 30 40 30

   * - Change, or known weak
     - Failing case without it, or the weakness
     - Covered by
   * - A floating step through 5 kOhm into each input
     - Through 1 F recover_us read 0.82 to 3.54 us.
     - Goal overload_recovery
   * - ngspice's itl2 at 300
     - At 50 the -40 C operating points fell to the transient fallback.
     - Every bench's operating points at ff_m40 and sf_m40
   * - A start point between each detector's two sense devices
     - Bench noise at ff_m40 read 117.5 nV/rtHz.
     - Row noise at ff_m40
   * - Known weak: the sense devices load the outputs
     - pm_dm is 1 deg lower.
     - Row pm_dm
   * - Known weak: outputs at opposite rails
     - A detector no longer frees them, and the loop does not hold them without an input.
     - None
   * - Known weak: the trip points move
     - The starts from the rails held their goals.
     - The goals of bench startup

Review of the block after crossings and overload
------------------------------------------------

Findings 43, 44, 45, 47 and 50 of the review of the block of commit 5683d87, met by the repairs
that follow it. Findings 40 to 42, 46, 48 and 49 belong to the mismatch deck, the sizer's
current step and lstia_fb, and stand in signoff/pending until those are built.

.. list-table:: Findings of the review after crossings and overload
   :header-rows: 1
   :widths: 3 27 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - Bench op's starts from the rails converged outside the rails and counted 0 mA at
       ff_125_phi 1.8 V, fs_125_phi 1.71 V and tt_125 1.71 V, where a transient release ends in
       the enabled state.
     - medium
     - Bench release replaces the starts. Its command writes a ``.ic`` line for every net of the
       netlist signoff hands over (234 on the extracted cell) and releases them all from 0 V and
       from the supply, EN high, for 5 us. The output common mode must end within 1 %, the
       differential output within 1 mV, and the supply current averaged over the last
       microsecond within 1 % of the enabled operating point.
     - Goals dc_states_cm, dc_states_dm and dc_states_idd at the seven corners in CI, and over
       the 57 cases of the supply run of ``make crossings``; tests/benches.test ``release-*`` and
       tests/release.test. On a copy with tests/faults/narrow_tail.patch the release from 0 V
       ended latched (output common mode 99 % off at ff_m40, sf_m40 and tt_27).
   * - 44
     - The lookup interpolated linearly between the tables' temperatures and lengths, 64 % off in
       ID/W at 85 C, with exit 0.
     - high
     - A temperature or length between the table's values stops the lookup with one line naming
       them (exit 2). VDS and VSB are still interpolated. The lookup prints its request and each
       figure's unit.
     - tests/lookup_direct.test, against direct operating points written by
       tests/cases/lookup_direct/make_direct.tcl (the three failing cases refused, their on-grid
       neighbours within 0.3 %).
   * - 45
     - One changed digit in tt.tsv and one deleted row of noise.tsv were used, with exit 0.
     - medium
     - Each table's header holds its row count and the CRC-32 of its rows, checked on every load
       and on a read-back before the build moves it into place.
     - tests/table_integrity.test, the tests named ``integrity-*``.
   * - 47
     - Fault cz_halved was caught through pm_dm by 2.9 deg, while pm_cm falls further.
     - high
     - A second entry cz_halved_cm with the same patch fails pm_cm. The retargeting of the
       patches waits for the sizer, which retires the hand sizing.
     - The [[fault]] entries of signoff/lstia.toml. In `.ci/run` at 69b67bc cz_halved_cm put pm_cm
       at 45.53 deg (ff_m40), under 55 at 6 of 7 corners, and cz_halved pm_dm at 52.07 deg
       (ff_125). tests/faults.test checks that each patch is a deliberate test bug, applies to a
       clean copy and changes the netlist.
   * - 50
     - ``make tables`` printed nothing for 32 s and left a 206 MB run folder when stopped;
       ``--out`` on a file was refused after the build; a crossings run printed nothing for
       144 s and failed with no hint before ``make gds``.
     - medium
     - ``make tables`` names its run folder first, prints a line a finished job, and checks its
       output folder before any job. ``lustersizer crossings`` prints each run's case count before
       it and a line when it ends, and stops with one line (exit 2) when the layout or a view it
       needs is not built.
     - tests/table_integrity.test ``out-*``, progress-lines, stopped-term and stopped-int;
       tests/crossings.test cli-progress, cli-unbuilt, cli-unbuilt-gds and ``unbuilt-*``.
   * - --
     - Two grid points of the review's direct check (pfet_01v8_lvt, L 0.5 um, -40 C, ss and ff)
       were 3.3 % and -2.6 % off a direct operating point in ID.
     - low
     - None needed. The kit's pfet_01v8_lvt changes bins at L 0.5 um, and the direct points had
       run without the kit's ``ngbehavior=hsa``, which picks the other bin. With it the direct
       point equals the table.
     - README.md, section The gm/ID tables.

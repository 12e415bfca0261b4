..
   ==============================================================================
   design_review.rst -- review findings of the mobilekey plan
   ==============================================================================

mobilekey design review
=======================

1. Scope
--------

The plan was reviewed before design work against the specification and the locked limits, and a second
set of cases was raised later by reading the plan. Each finding below was worked into the design or the
benches. The table gives the failing case, its severity, the fix and the run or test that covers it.
Figures quoted in sections 2 and 3 come from the schematic of the first macro, in run S1 and the
review runs of that design. Those of sections 4 and 5 come from the runs named in the README,
sections 3 and 5, and those of section 6 from the runs named in the README's run table. The review
of section 5 was made by reading the specification, the changed plan and the SPICE files, with no
simulation of its own. The review of section 6 read only the specification, the plan and the
revised sequencer plan, and computed its LFSR and screening figures with scripts of its own.

2. Findings of the first review
-------------------------------

The ten findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset through precharged bitlines leaves the high node 0.6 to 0.75 V ahead, so every later
       evaluation repeats the first response.
     - serious
     - Reset discharges both bitlines to VSS with the wordline high, every pull-down challenge
       device on and every pull-up one off (LINE = 1111_0000).
     - Macro bench figure ``reevaluation_diff_bits`` (first challenge evaluated again at the end)
       and the reset bench figure ``reset_diff_mv`` at tt, ss_cold and ff_hot from both previous
       states. Since the power-down from a powered state was added, ``reevaluation_diff_bits`` is
       1 bit at ss_cold and sf_cold, seed 1 (run S4, extracted tile), from a cell whose mismatch
       cancels, while ``reset_diff_mv`` stays at most 0.0076 mV. The row is on the pending list.
       See section 5 and the failure notes 21 to 23.
   * - 2
     - A registered PD synchronizer put VALID at 218 to 220 ns against the 200 ns wake limit.
     - serious
     - SLEEP is PD gated by the power-down state, so release starts the header ramp at once. The two
       synchronizer cycles count inside the wake.
     - Macro bench ``wake_ns`` at ss_cold (179.9 ns, runs S4 and F1, extracted tile). The release
       offsets of 0.1, 2 and 19 ns after a clock edge were run once (README, section 5). The logic
       bench compares VALID with its reference model in every cycle from the release of PD,
       with a START held from that release and START or READ given in each cycle of wake (run
       LG2, RTL).
   * - 3
     - A bench bias current for the header driver cannot be cut in power-down.
     - serious
     - The macro takes no bias. The header gate is pulled down by a long-channel device
       (0.42/4.0 um) with no static current.
     - Leakage bench ``pd_leakage_na`` at ff_hot with VVDD starting at 0 V.
   * - 4
     - The CPU budgets did not close.
     - serious
     - Lumped column loads, KLU, saved nodes only, and a sequencer that takes a new command in the
       capture cycle.
     - Run times of each bench are recorded in the README beside the budget, the model, logic and
       flow benches included (runs MD1, LG2 and FL2). The macro run stays over its budget, which
       the pending list carries.
   * - 5
     - Planted-fault reruns and a 2-core machine were not budgeted.
     - serious
     - Planted faults are aimed at one-run checks.
     - The four planted faults are aimed at the leakage row, the tile's LVS, the model bench's
       offset row and the logic bench, and took 8.3 minutes of run F1 on 8 cores. The whole of
       ``.ci/run`` pinned to 2 cores took 125.8 minutes on commit c07cbcb, before the model, logic
       and flow benches (run C2), against the 120 minutes allowed, so the time stays listed.
   * - 6
     - The first release after wake resolved all 128 cells at once.
     - moderate
     - A settle cycle with the challenge applied and every wordline low ends the wake. Drivers run
       on VDD.
     - Macro bench ``vvdd_release_min_v``.
   * - 7
     - A read that never strobes could still agree with the cell.
     - moderate
     - Every read of row 0 follows a read of row 1. A row 0 read bit counts only when its
       evaluation bit and the bit of the row 1 read before it also agreed with their cells, so a
       latch that holds the evaluation result cannot agree.
     - Macro bench scoring and its unit tests. A copy of the sequencer with the read strobe removed
       gave 134 and 178 of 256 agreeing read bits at tt (README, section 4).
   * - 8
     - The disturb bench could not see a flip when release applied the read bias.
     - moderate
     - Each cell is read in both states, and the bench prints its worst read margin.
     - Disturb bench ``flipped_cells`` and ``read_margin_mv``. Copies with 2.0 and 8.0 um access
       devices did not flip, because a bitline is only about 22 fF. The margin fell from 1468 to
       1093 and 749 mV, but the bench did not fail, which is a listed miss.
   * - 9
     - 100 seeds without a flip bound the flip probability only near 3 %.
     - moderate
     - The cell is held to a read margin above zero at its mean minus 4.5 sigma over the 200 disturb
       runs.
     - Disturb bench ``read_margin_mv`` over 100 seeds at -40 and 85 C: 1507 and 1449 mV mean with
       24 and 26 mV sigma, so the mean minus 4.5 sigma stays above 1330 mV.
   * - 10
     - Challenge lines charged from VVDD dipped it by up to 0.35 V, differently for each challenge.
     - moderate
     - The challenge drivers run on VDD, and the model bench's perturbation runs carry the row's
       own header and VVDD network.
     - Macro bench ``vvdd_release_min_v``, and the model bench (run MD1).

3. Cases of the second review
-----------------------------

The four cases below were raised later. Each was checked against the built design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With DIS and LINE changing on one edge, a skew between the side A and side B pull-up lines
       gives one side a head start larger than the mismatch, so most chips answer alike.
     - serious
     - The challenge is applied at mid-cycle of the reset cycle while DIS still clamps both
       bitlines, and the common DIS edge at the next clock edge starts the decision. The access
       devices are minimum length so that the clamp holds both nodes below the nfet threshold at
       ff_hot. A clamp timed by a delay chain in the macro was tried and raised the flip rate,
       because its length moved with supply and temperature (see the failure notes).
     - Reset bench ``release_offset_mv`` (node difference at the end of the clamp), macro and
       stats benches. With the side A lines 0.2 ns ahead of and behind side B (``make skew``, 8
       seeds), 0.90 % and 0.94 % of the response bits change and hd_inter stays at 49 %.
   * - 2
     - The function row could pass with every evaluation response wrong, because read bits alone
       reach 256.
     - serious
     - A read bit counts only if it and the bit captured by its own evaluation both equal the
       settled cell. The wake figure is taken at the first evaluation whose 16 bits all agree.
     - ``tests/test_macro_score.py``.
   * - 3
     - Flips on cells that had not settled were left out of the flip rate.
     - moderate
     - Every cell stays in the denominator, and a cell unsettled in either condition counts as a
       flip.
     - ``tests/test_stats_score.py``.
   * - 4
     - With no idle phase defined, a late START finds floating cells, and a READ after a long idle
       reads leaked nodes.
     - moderate
     - Idle holds LINE at the last legal challenge (0101_0101 after reset), and settle applies a
       waiting START's challenge or that default.
     - Logic bench (run LG2): a START that arrives late after wake, and a READ after a long idle
       with LINE checked legal in every cycle while powered. The analog effect of a long idle on
       the cells is not simulated at transistor level.

4. Findings on the first macro and the row rail
-----------------------------------------------

The as-built first macro (run S1) was reviewed against the specification, and the revised evaluation
on a switched row rail was reviewed before it was built. The ten findings are listed in the table
below. The runs named here are those of the README, section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The energy window ended at the read's VALID, and PRE_B, DIS and SAE were charged from the
       bench supply.
     - serious
     - The core buffers PRE_B, DIS, SAE, ISO and RAIL on VDD (``mobilekey_control_driver``), the
       bench cells drive only those inputs, and the window ends with the capture cycle after the
       first read.
     - Macro bench ``energy_pj_per_bit`` and its unit tests, per-class energies in the README.
   * - 12
     - The energy row was judged on a one-branch challenge.
     - serious
     - The macro sequence evaluates 1111_1111, the costliest class, first.
     - Macro bench ``energy_eval_up2_down2_pj`` and the other class figures.
   * - 13
     - A read that flips a cell could still agree with the settled cell.
     - serious
     - A row 0 read bit counts only where it also equals the last evaluation response of row 0.
     - ``tests/test_macro_score.py``.
   * - 14
     - Under the clamp the pull-up current alone set the decision, and the clamp current dominated
       the energy.
     - serious
     - The row rail of the second revision: no branch conducts from VVDD while DIS clamps, and the
       cell decides on its own nodes with the wordline low.
     - Stats bench runs D1 to D4 (flip rates, ``hd_challenge_pct``, ``distinct_responses``, energy
       per evaluation), macro bench ``energy_eval_*_pj``.
   * - 15
     - release_supply measured the strobe cycle.
     - moderate
     - The lowest VVDD is taken over settle, reset and release.
     - Macro bench ``vvdd_release_min_v`` with its one- and two-branch parts.
   * - 16
     - The column load and lumped wordline gates kept l = 0.45, and the stats bitlines carried 12 fF
       where a macro bitline carries its sense amplifier and precharge.
     - moderate
     - Loads at l = 0.15. The stats bitlines carry the sense amplifier input devices, precharge,
       column load and wire as the macro's do.
     - ``benches/blocks/bitline_load.sp``: 24.0 fF on a stats and on a macro bitline at 0 V, 30.0
       fF with the cell node (run D7).
   * - 17
     - The reset lines reached every row, so a READ of another row could return a re-resolution.
     - moderate
     - The row rail moves only on the selected row, and the macro sequence evaluates row 1 once
       before row 0 and reads it at the end.
     - Macro bench ``row1_read_diff_bits`` (row ``row_hold``).
   * - 18
     - With the rail at VSS for the whole reset, the old high side's stacks could keep about 80 mV
       when cold.
     - serious
     - The first half of reset keeps the rail at VVDD with every pull-up challenge device off, and
       the rail falls at mid-reset.
     - Reset bench with each state held 2 us, measured where the nodes cross 0.3 V after the rail
       rises, at tt, ss_cold and ff_hot and at tt, -40 C (run D8).
   * - 19
     - With the wordline high, charging through the bitlines still favours the pull-ups.
     - serious
     - Both releases were tried, and the release with the wordline low was kept.
     - Stats bench ``pulldown_alike_pct``: 96.2 % with the wordline high (D2), 92.5 % with it low
       (D3). The pull-down bits still move few responses in either, so the finding stands open and
       is listed.
   * - 20
     - A floating unpowered row picks up the other rows' data at 85 C.
     - moderate
     - An NMOS equalizer on RAIL holds BL and BLB together while the rail is low. Since the change
       of section 5, DIS holds the bitlines for as long as the rail is low, and the equalizer is
       only load.
     - Resolve bench at 1.98 V and 85 C with the other rows holding one state on BL and then on
       BLB: at most 0.31 mV before the rail rises, 0.16 mV of it following the stored data (run
       D9).

5. Findings on the release timing
---------------------------------

The release was changed after run S3, so that DIS holds the bitlines while the wordline falls and
the precharge is interlocked with DIS (failure notes 21 and 22). The change was reviewed before its
sign-off run by working the cases below through the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The precharge of 16 columns starts while the cells decide, so VVDD and VPU dip on both sides
       of every cell, and the dip follows the timing of DIS against RAIL.
     - moderate
     - None yet. The interlock delays the precharge by the NOR and output stage only.
     - Macro bench ``vvdd_release_min_v``, which takes the dip: 1.763 V at tt and 1.596 V at
       sf_cold (runs D12 and D10, extracted tile), about 40 mV and 25 mV below the supply, not the 100 to 150 mV
       that the review estimated. The macro with DIS and PRE_B moved by 5 and 50 ps against RAIL
       is not run, and stands on the pending list.
   * - 22
     - The stats bench fed both rows from one header and one set of challenge and control drivers,
       so every driver carried two macros' load, and the reset and resolve benches loaded DIS,
       PRE_B and RAIL with two precharge stages instead of sixteen.
     - moderate
     - Each stats row has its own header, challenge, control and precharge drivers. The reset and
       resolve benches carry the precharge stages of the other 14 columns.
     - Stats bench in run S4 and the reset and resolve benches as built. The edge times of DIS_D
       and PRE_B_D were not compared between the macro and the stats bench in a run.
   * - 23
     - DIS formed as dis_reg OR (release in its first half) has two inputs that change in opposite
       directions on the release edge, which can glitch after synthesis.
     - minor
     - dis_reg now stays set through release and DIS = dis_reg AND NOT release_fall, so one input
       changes at each edge.
     - The macro bench in run S4. The routed sequencer, simulated with SDF at the slow and fast
       corners against the RTL (run G1), shows no pulse on DIS, PRE_B, SAE, SEL, RAIL, ISO or
       SLEEP, but found 0.5 ns pulses on LINE at the start of reset, where the reset mask and the
       new challenge met in one multiplexer (failure note 24). LINE is now formed glitch-free, and
       the flow bench holds every control to no pulse (row control_glitches, run FL2).
   * - 24
     - With the bitlines clamped, the floating nodes near -85 mV recover through the off access
       devices during the first half of release, a few mV per ns at ff_hot.
     - minor
     - None. The drift is common to both nodes.
     - The hot flip rate of the stats bench, which contains it (run S4).
   * - 25
     - The precharge driver had no bench of its own.
     - minor
     - The drivers bench drives DIS and PRE_B on one edge into the 16 precharge stages of the
       macro.
     - ``precharge_gap_ns`` at least 0.09 ns at tt and at four crossings (run X2, schematic), checked by
       ``make crossings``.
   * - 26
     - The NOR threshold against the discharge nfet threshold at the crossings.
     - none
     - None.
     - As 25.
   * - 27
     - Power-down leakage of the new driver on VDD.
     - none
     - None. Two series hvt devices are off in power-down.
     - Leakage bench 3.61 nA at ff_hot (run D12, schematic).
   * - 28
     - Wake, settle, idle, capture, a READ after idle and reset after capture.
     - none
     - None. PRE_B still rises first through its own input.
     - Macro bench in run S4 on the extracted tile, wake 179.9 ns.
   * - 29
     - With the bitlines clamped while the rail is low, the NMOS equalizer on RAIL never acts.
     - none
     - Kept as load. The resolve figures of run D9 no longer describe the macro.
     - Resolve bench as built.

6. Findings on screening and the scrambler
------------------------------------------

Screening and a response scrambler were added to the sequencer as its third revision. The change
was reviewed before it was built, from the specification, the plan and the revised sequencer plan
alone. The reviewer worked the LFSR's maps exactly, and the screening figures from a Monte Carlo
run of the plan's Gaussian decision model. The energy a step and the time points a cycle are the
reviewer's estimates. The eleven findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The low 16 bits of the 32-bit LFSR loaded with {R, ~R} map two raw responses to one word at
       130 of the 255 step counts (255 steps: 0x18F3 and 0x8000 both give 0xD141; 32 steps:
       0x7FFF and 0x8000 both give 0x6100).
     - serious
     - RESPONSE is 32 bits wide. It carries the whole LFSR state after N steps, and every step is
       invertible, so every raw response gives its own word. With the bypass the raw response is
       in bits 15 to 0.
     - Logic bench (run LG2): for every N from 1 to 255 the images of 0 and of the 16 unit
       responses against the reference model, and rank 16. The two collisions above are known
       answers.
   * - 31
     - Each scrambled bit is the XOR of 5 to 8 raw bits at 255 steps, so a raw error rate of 15 %
       becomes 45 %. For up to 9 steps the output is a rotation with inversion of the response.
     - moderate
     - Keys are formed with SCRAMBLE = 0 and the UNSTABLE mask. The scrambler serves
       challenge-response use, and the datasheet says so.
     - Datasheet, section on screening and scrambling.
   * - 32
     - Repeats at one condition catch only the cells that noise turns, not those that supply and
       temperature turn, which leaves 7 to 13 % of environmental flips.
     - moderate
     - Enrolment is defined as three screened evaluations, at nominal, cold and hot conditions,
       and the host drops every cell flagged or differing in any of them.
     - Model bench (run MD1, REPEATS = 15): enrolment at three conditions discards 30.0 % of the
       cells and leaves 0.19 % residual flips, one screened START at 1.8 V and 27 C discards
       18.2 % and leaves 3.23 %. Both are printed on every landing.
   * - 33
     - REPEATS and SCRAMBLE lengthen the wake and raise the energy of a sequence past the wake and
       energy rows.
     - moderate
     - Both rows are measured with REPEATS = 0 and SCRAMBLE = 0, which the macro host ties. The
       datasheet gives 4 cycles a repeat and 1 cycle a step.
     - Logic bench (run LG2): VALID comes 3 + 4r + N cycles after a START and 1 + N after a READ.
       A repeat runs the four cycles reset, release, resolve and capture, not the three that the
       review assumed.
   * - 34
     - A START held for one cycle during wake is dropped, because BUSY is high in wake.
     - moderate
     - A START or READ that arrives during wake or settle, once PD has passed the synchronizer,
       is held and run at the first cycle it can be, and a legal START seen in wake still runs
       from settle. A pulse in the two synchronizer cycles is still ignored.
     - Logic bench (run LG2), a START or READ in each cycle of wake and settle. ``make
       logic-compare`` ran revision 2 against the new sequencer with commands held as levels,
       400,000 cycles with 1,300 wakes, and found no difference on any output.
   * - 35
     - The plan loaded the LFSR from the last repeat, while RESPONSE is the first response.
     - minor
     - The LFSR is loaded from the first response. A READ returns the array's state, which equals
       the raw RESPONSE where UNSTABLE is 0 and no power-down has followed.
     - Logic bench (run LG2), with an array model that turns unstable cells between repeats.
   * - 36
     - A challenge register that resets to 0 would leave LINE at 0 in settle and idle, so no
       branch conducts.
     - moderate
     - The challenge register resets to 0101_0101. LINE is 0 only in power-down and wake.
     - Icarus reset test (LINE legal once settle is reached) and the logic bench's RST_N, wake and
       READ with no START (run LG2).
   * - 37
     - The effect of an illegal START on RESPONSE, UNSTABLE, the LFSR and VALID was not defined.
     - minor
     - An illegal START sets ERROR and clears VALID. RESPONSE, UNSTABLE and the LFSR keep their
       values, and no step runs.
     - Logic bench (run LG2), an illegal START after RST_N and after a good evaluation, SCRAMBLE
       0 and 10. The LFSR state is not visible at the ports, so the check is that no step runs.
   * - 38
     - 255 steps cost 255 clocked cycles of the sequencer, with VVDD held up.
     - moderate
     - None in the logic. The LFSR and its counter change only when enabled, and PD is taken once
       the steps are done. The datasheet gives the sequencer's power from the flow.
     - Flow (run FL2): 865 uW at 50 MHz with the inputs held and 1,880 uW at the tool's default
       activity, so each step costs 17 to 38 pJ in the sequencer. The energy of a response with
       real switching activity from the logic bench is not computed.
   * - 39
     - Repeats and steps in the transistor benches would cost far more CPU time than the budget.
     - minor
     - The full ranges are checked in the Verilator bench. The macro bench keeps REPEATS and
       SCRAMBLE at 0.
     - Logic bench (run LG2), REPEATS 0 to 15 and SCRAMBLE 0 to 255.
   * - 40
     - The plan's area estimate of about 60 gates for the scrambler is low.
     - minor
     - None. Area is reported, not bound.
     - Flow (run FL2): 1,148 cells in a 24,605 um2 core at 40 % utilization, with the scrambler
       and the command hold. The same flow gave 575 cells before them.

7. Findings of the third review on the built macro
--------------------------------------------------

The built macro of runs S4 and F1 was reviewed against the specification, and six of its findings
concern the energy figure, the READ command, the disturb bench, the sizing reasons and the time the
sign-off takes. They are listed below. The runs named are those of the README's run record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The energy row counts the macro alone, while the routed sequencer draws about 17 pJ a cycle
       over the same window, and the row was scored on 1111_1111 although the class with two
       pull-up and one pull-down branch per side measured costlier (13.24 against 12.41 pJ at tt,
       run B0).
     - moderate
     - The wake evaluates 0101_1111, and the score adds the amount by which any class of the run
       measured costlier than the wake's. The flow bench simulates the routed sequencer with SDF
       on the macro bench's own command sequence and prints its energy over the same window. The
       sequencer is not clock-gated.
     - Macro bench ``energy_pj_per_bit`` and ``energy_class_shortfall_pj`` (run MV5), the flow
       bench's ``sequencer_energy_pj_per_bit`` with its own row (run FL3, 15.30 pJ per bit
       against the macro's 3.217, run MV9), and the unit tests of the class correction in both
       orders.
   * - 42
     - A READ after a wake returns what the settle cycle resolved, with VALID and no ERROR, while
       the documents promised the row's last evaluation.
     - moderate
     - A READ of a row that no START has evaluated since the last power-down or RST_N is refused
       like an illegal START. The mark is set in the capture cycle of a legal START's last repeat
       and cleared on entry to power-down.
     - Logic bench and Icarus reset test (run LG3, 78,162 checks of a READ after a wake, and
       three broken versions of the rule caught), and the macro bench, which reads row 1 after
       the second wake and fails unless that READ is refused.
   * - 43
     - The disturb bench turned the precharge off before the wordline rose, so the overlap of the
       precharge with the wordline at the end of a read, the worst case for a flip, was never
       simulated.
     - moderate
     - Both edges come from one clock edge through the real precharge, control and wordline
       drivers, loaded as in the macro.
     - Disturb bench at fs_hot, -40 and 85 C, 100 seeds (run DB1).
   * - 44
     - Device comments gave reasons that no longer held: the access length and the precharge clamp
       sized for a clamp current that the row rail removed, a 4 mV sense amplifier offset against a
       15 to 18 mV sigma, and no word on a cell ratio of 0.5.
     - moderate
     - Every device comment was rewritten to the reason that holds, and the README states the read
       margin with the cell ratio and what unselected rows do in the first half of reset.
     - Reading, and the disturb bench's read margin (run DB1).
   * - 45
     - The sign-off no longer fitted the machine: every macro run hit its 20-minute time-out on a
       clean clone, and a 2-core machine took 125.8 minutes.
     - serious
     - The macro makes its clock in the co-simulation, steps at 2 ns outside the decisions and at
       0.43 ns at most inside them, uses device bypass and drops the guard reads (section 8). The
       stats bench simulates one row a run. Each bench's time-out is about three times its run
       under load.
     - The budget table of the README, and ``.ci/run`` on a clean clone, timed (run F3: 25.8
       minutes on 8 cores and 145.4 CPU minutes, against aims of 30 and 200).
   * - 46
     - At the measured 50 us a transistor and time point the planned budget could not close.
     - serious
     - The budget is kept from counted time points and devices, and every macro run prints its
       points.
     - The budget table of the README (runs MV5, S5, DB1, MD4 and F3).

8. Findings on the sign-off revision
------------------------------------

The changes that make the sign-off fit the machine (the macro bench's clock, time step, device
bypass, sequence and strobe check, the class correction of the energy figure, the READ rule, the
stats bench of one row, the disturb bench's edges and the sequencer's energy) were written up as a
revision of the plan and reviewed by working cases through the specification and that text alone,
with hand calculations and a reading of ngspice's dac_bridge model and step control. The reviewer
ran no simulation of the project. Its seven findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The revision's own per-run aims add up to 203 CPU minutes, and at 50 us a transistor and
       point a macro run of 9,500 points would take 13 to 18 minutes, so the time-outs would be
       hit again.
     - serious
     - The budget is taken from measured runs, not aims. A macro run took 7,800 to 8,900 points and
       5.5 to 5.9 minutes with the machine loaded (about 40 us a transistor and point), and its
       time-out is 20 minutes.
     - The README's budget table and the timed ``.ci/run`` (run F3).
   * - 48
     - A final read of row 1 made after the second wake would be refused by the new READ rule, so
       row_hold would find no response.
     - serious
     - No fault in the built sequence: the last read of row 1 is made before the power-down. A read
       of row 1 after the second wake is now made on purpose, and the score fails the run unless
       it is refused.
     - Macro bench at every corner (runs MV4 and MV5), and a unit test of the score.
   * - 49
     - hd_inter taken between the two halves of one row cannot see a bias confined to one half:
       with columns 0 to 7 always 1 the halves give 50 % while two real instances differ in 25 %.
     - serious
     - Each half's share of ones is printed, and two own rows hold its mean over the 16 seeds
       within 15.8 points of 50 %, the bias at which a half alone would put the distance between
       two instances below 45 % (2p(1 - p) = 0.45). A single seed's half spreads too widely for a
       bound on every run, because a cell answers most challenges alike.
     - Stats rows ``hd_inter_balance_low`` and ``_high`` at tt, 16 seeds (45.2 and 52.9 %, run
       S5), and a unit test with one half tied to 1.
   * - 50
     - The wake row was taken on 0101_1111, which decides faster than the single-branch
       challenges.
     - moderate
     - The first wake keeps the costliest class for the energy row. The second wake evaluates
       0101_0101, the re-evaluation compares it with its evaluation before the power-down, and
       wake_ns is the later of the two wakes. That wake follows a power-down in which VVDD does not
       collapse.
     - Macro bench at ss_cold and sf_cold (run MV4): 179.9 ns at both wakes, re-evaluation 0
       bits at all five corners.
   * - 51
     - The finely stepped window ended with the release half-cycle, and nothing showed that the
       decisions ended inside it.
     - moderate
     - A row holds each evaluation's latest decision (the last sign change of Q - QB, or the first
       pass beyond 80 % of VVDD) inside the window. At ss_cold one cell passed 80 % only 13.2 ns
       after DIS, once the wordline had risen, so the marks now run from DIS until the strobe of
       the resolve cycle.
     - Macro row ``decision_time`` at every corner, at most 10.5 ns (ss_cold, run MV4), and
       ``decision_step`` at most 0.43 ns.
   * - 52
     - The READ rule's marks were not defined for an illegal START or for repeats.
     - moderate
     - A row is marked only in the capture cycle of a legal START's last repeat, and a READ
       returns that repeat's decision, as section 4 of the README says.
     - Logic bench (run LG3): an illegal START then a READ, REPEATS then a READ, PD between them,
       and RST_N.
   * - 53
     - The class correction covers the four cycles of an evaluation but not the settle cycle of
       the wake, and holds only if the run evaluates every class.
     - moderate
     - The score fails the run unless all four classes are evaluated. The settle cycle's class
       dependence is not measured. Settle charges from VDD one pull-down challenge line for each
       pull-down bit of the challenge, so 1111_1111 charges two more lines than 0101_1111, about
       2 x 0.15 pF x (1.8 V)^2 = 1 pJ, or 0.06 pJ per bit. It stands on the pending list.
     - Unit test of the score with a class missing. Pending ``review_wake_settle_class``.

9. Findings of the third review on the drawn tile
-------------------------------------------------

The third review's findings on the drawn tile, on the cell that the statistics decide on and on
the wiring of the lumped rows are listed below with what was done. The runs named are those of
the README's run record. Where a row is still missed or a part is not built yet, the pending list
says so with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - The drawn tile gave every cell the same head start, because side B was side A turned by
       180 degrees while the wordline and bitlines were not: about 69 % ones in the macro.
     - serious
     - The cell is drawn mirror-symmetric about its vertical axis, every m2 line runs across the
       whole cell, and Q and QB cross the axis between two VSS tracks. Every switching line now
       couples alike to Q and QB within 6.3 aF, the enabled lines of a legal challenge within
       1.7 aF, and VVDD and VSS within 6.5 and 13.8 aF (runs L2, L3). VSS shields between the
       challenge lines and VPU, WL and the VVDD band make every moving line couple alike to each
       A line and its B partner within 0.011 fF a tile (run L4, failure note 38).
     - The tile's release_offset row at tt, ss_cold and ff_hot, 1.82 to 3.37 % of the spread
       of D against 5 % (run T7), and the macro's share of ones (runs MV6, MV8 and MV9).
   * - 55
     - A release offset sampled before the bitline edge passes the fault it was written for.
     - serious
     - release_offset is found by bisecting a start difference between Q and QB until the
       decision of the macro's whole release turns, on 0101_0101 and 0110_0110, cells 00 and
       01. The planted fault is a QB spur in li under BLB on side B only.
     - The planted fault gives release_offset 15.0 % at tt (run TF1) and fails the row in the
       tile configuration's fault check.
   * - 56
     - An exact mirror of the cell cannot be drawn, and in 16 of the 25 challenges the enabled
       branches sit at different positions on the two sides.
     - moderate
     - Branches 0 and 1 of each side are mirror images about the ground contact and the VPU
       contact, and the challenge stubs run to the same track, so the positions differ only in
       a via.
     - The tile bench on 0110_0110 (run T7, -0.68 to -1.33 mV) and the macro's row 1 on the
       crossed challenge 0110_1111 (runs MV6, MV8 and MV9).
   * - 57
     - The tile's row measured the replaced clamped evaluation against a 30 ns window.
     - serious
     - The tile bench runs the macro's release through the macro's own drivers, precharge stages
       and sense amplifiers, with the other columns lumped as one precharged bitline node.
     - tile_resolve at tt, ss_cold and ff_hot (run T7): 1.93, 12.02 and 1.23 ns against 10 ns.
       The ss_cold figure is missed and listed (failure note 33).
   * - 58
     - tile_resolve from 0.1 mV is judged on the sign of the residual offset.
     - serious
     - Each start is taken from the balance point that the bisection found, plus and minus 6, 1
       and 0.1 mV, on the magnitude of Q minus QB, and the slower side counts.
     - tile_resolve (runs T5 and T7).
   * - 59
     - The stats and model cells decide on half the drawn node capacitance.
     - serious
     - mobilekey_bitcell_wired carries the devices of the cell and the wiring of cell 00 of the
       extracted tile (run L3), printed by ``layout/wire_estimates.py``. The stats and model
       benches and the full cells of column 15 use it, the stats and model rows carry the
       column and row wiring of the lumped parts, and a unit test holds its devices equal to
       the cell's.
     - The stats bench at tt, 16 seeds (run S6 on the wiring of run L3, and the CI run F4), and
       the model bench (run MD7, nominal offset 0.83 %). The convergence table is listed as not
       done.
   * - 60
     - Flip rates and the re-evaluation miss are not converged in time, and windows that end when
       the nodes are apart leave late decisions at the coarse step.
     - serious
     - Not done in full. The stats bench's windows are to run from the rail edge to the latest
       sign change of Q minus QB over its seeds, found in a run fine throughout.
     - Listed on the pending list.
   * - 61
     - The six lumped rows carry almost none of their wiring.
     - serious
     - The column load carries the drawn wiring of its six cells (mobilekey_column_wiring), the
       array carries the same for column 15 and the wiring of each lumped row's VPU and
       wordline (mobilekey_row_wiring), all scaled from run L4.
     - The macro's energy row: 3.217 pJ per bit at tt against 2 on the wiring of run L4 (run
       MV9; 3.01 on that of run L3, runs E6 and MV6), listed with its energy by part (failure
       note 36). Function, wake, reevaluation and row_hold held at every corner (runs MV6 and
       MV8).

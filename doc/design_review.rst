=====================================
araneus-taps design review
=====================================

1. Scope
========

The plan was reviewed before any circuit existed, in one round of three
independent readings, and a second reading of the plan and the specification
later added six cases (S1 to S6). Each finding below was shown with a failing
case. No requirement was eased. A test marked "not built yet" comes with the
part that it guards and is held on the pending list until then.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A PFD released right after ck0 at D = 1.01 T pairs the wrong edges,
       pumps dn for 0.99 T and lock toggles every 3 to 4 cycles.
     - blocker
     - pfd_dyn is held in reset while lock is low, and the second guard latch
       releases it on the falling edge of ck0. A sticky dropped flag catches
       any fall of lock.
     - Built: bench loop, one start line-short under lead and one line-long
       under lag, at every corner. At ss the fast preset of band 0 already
       lies at 0.81 T, so that start begins inside the window and the PFD
       alone closes it. Built: bench first_pulse at tt and ss, whose first
       PFD cycle carries dn at 0.9 T and up at 1.25 T, and whose lock,
       dropped on a ck0 rise, leaves no dn and no more than a forced cycle.
       Built: bench model steps the reference 100 to 200, 140 to 200 and
       200 to 100 MHz while locked and during the search, at every corner.
   * - R2
     - A model with twice or half the loop gain stays inside the 20 %
       agreement row, because a phase step passes straight through a DLL.
     - major
     - agree compares only the correction after the step, normalised to the
       transistor run's peak correction.
     - Built: bench agree at every corner, with unit tests of the
       comparison on first-order responses at g and 2 g. The row misses
       (design failures section 12.7), so a planted model fault can't turn
       it from pass to fail. The planted pump-reference fault moves
       bandwidth_low instead.
   * - R3
     - At a normalised supply sensitivity of 0.25 the line alone gives
       14 ps pk-pk, and the split adds up to about 20 ps against 15.
     - major
     - Line sensitivity below 0.15 at 20 MHz, vss-referenced capacitance on
       vctrl below 0.6 % of C_loop, split 8.5, 4.5 and 2 ps.
     - Bench ripple at every corner (misses, design failures section 10.3);
       the bias supply bench is not built yet.
   * - R4
     - The static error falls on the wrap step ph[0] to ph[1], which a line
       bench set to D = T never sees.
     - major
     - The line bench takes the static error of the same seed and measures
       all 16 delivered steps. Every tap carries dummies up to ck0's load.
     - Built: bench line at the slow corner with 8 seeds, which takes the
       front end of the same seed and then times all 16 delivered steps,
       the wrap step included, at the delay the loop settles to. A unit
       test of the step figures shows a +30 ps static error failing the
       10 % row. The row misses under mismatch, so the planted short-bench
       fault (band bit 1 capacitors drawn at bit 0's width) aims at bench
       bands instead.
   * - R5
     - Band ends read at the monotonic edge pass the row while calibration,
       reading the presets, fails. A railed loop looks locked.
     - major
     - Band rows are measured at the presets, set through cp_sb's own preset
       switches. Clamps sit outside the presets and raise rail.
     - Built: bench bands through cp_sb's preset switches at every corner.
       Built: bench railed_lag at every corner, where rail holds high but
       vctrl stops 120 to 174 mV beyond the fast preset (schematic, row
       pending). Built: bench model's sweep of 100 to 200 MHz in 0.5 %
       steps (row model_sweep_cal_fail), and logic bench case rail_held,
       locked at 99 % of a slow end and then run 3 % slower.
   * - R6
     - A stopped reference freezes the logic, a latched lead or lag rails
       vctrl, and nothing recalibrates when the reference returns.
     - major
     - ref_mon raises ref_lost after 200 to 800 ns without an edge, which
       resets the sequencer and sets a sticky status bit.
     - Built: bench div_mon (stops of 1 us, high and low), logic bench
       cases stop_locked_high and stop_search_low, and bench model's
       stop_locked run.
   * - R7
     - lock_ok is qualified while 74 to 148 ps of settling error remain.
     - minor
     - 20 divided cycles of settling before 8 of qualification, and a model
       assertion of 30 ps whenever lock_ok is high.
     - Built: logic bench case settle_count, and bench model's row
       model_lock_ok_error over its whole grid.
   * - R8
     - Buffer offset and leakage double to quadruple at 100 MHz, and the
       static-error split comes to 34 to 40 ps there.
     - major
     - The split is written at 100 MHz, the row runs at 100 and 200 MHz, and
       vctrl leakage is held under 0.5 ps at 200 MHz at the slow corner.
     - Built: bench spe at 100 and 200 MHz at every corner with 8 seeds.
   * - R9
     - The run-time table had no margin and an unmeasured unit cost.
     - major
     - The first transistor loop times a 20 ns run at the slow corner and
       the table is rebased on it.
     - Built: the measured run-time table in the run-time record.
   * - R10
     - A vctrl ramp moves the slow band end by about 10 % while an edge
       crosses the line.
     - major
     - bands and the model's fits time edges at held control voltages.
     - Built: bench bands holds vctrl through the preset switches, and make
       ramp compares band 3's slow end at ss held (16.92 ns, schematic)
       with a 200 ns ramp (3.7 % off) and one 8 times slower (0.4 % off).
   * - R11
     - The power split left out the logic.
     - minor
     - The power bench adds a labelled gate-level estimate of dll_ctrl.
     - Bench power at tt: the transistor loop in lock and the dll_ctrl
       estimate, printed as core_mw, ctrl_mw and total_mw. The estimate
       now comes from the routed netlist of the stock flow with its
       parasitics.

3. Second review
================

The cases below came from a second reading of the plan and the
specification. Each entry gives what was run and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A clamp at the preset level conducts while the loop locks 1 to 2 mV
       from it, rail stays high and calibration accepts and restarts the same
       band forever.
     - major
     - Clamp and rail thresholds are placed outside each preset by more than
       clamp turn-on, offset and drift.
     - Built: rows clamp_fast_inside, clamp_slow_inside,
       clamp_fast_outside and clamp_slow_outside on bench pfd_cp, at every
       corner. Built: bench model fits the clamp curve and rail levels
       through cp_sb and runs periods at 99 % of each band's slow-preset
       delay.
   * - S2
     - ck0's buffer has no lane load in the IP, so the loop aligns unequal
       buffers and the wrap step is about 35 ps long.
     - major
     - dll_core carries a permanent replica of the lane load, wire included,
       on ck0. Benches load only the 16 delivered phases.
     - Bench loop loads ph0 to ph15 only, and bench line times the 16
       delivered steps of dll_core with that replica in place.
   * - S3
     - The band rows are measured with vctrl held by a source, without the
       block that makes the presets.
     - major
     - bands sets vctrl through cp_sb's own preset switches, with no source
       on that node.
     - Built: bench bands, and bench model, whose preset levels are taken
       through cp_sb's own switches.
   * - S4
     - The static phase error row leaves out up to 5 ps of loop error.
     - major
     - static_error_ps adds the magnitude of fe_gap_ps of the same corner and
       frequency, and the gap is also measured at 100 MHz.
     - Built: bench spe adds a bound of the gap from its own vctrl probe,
       bench loop runs the front end and prints fe_gap_ps against a 5 ps
       project row, and bench gap (make gap100) starts the loop near lock
       at 100 MHz. There the gap reads 1.8 ps against the bound's 0.33 ps
       (tt, extrapolated), so the case stays open.
   * - S5
     - lock_ok can stay high on a railed loop when auto-relock is clear.
     - major
     - lock_ok falls on any drop or held rail, whatever auto-relock says, and
       needs rail low before it is asserted.
     - Built: logic bench cases drop_no_relock, rail_held_manual,
       rail_at_release and rail_flicker.
   * - S6
     - A reference change during the search ends in cal_fail with no defined
       way out.
     - major
     - After cal_fail the search restarts from band 0, with cal_fail held
       until a search succeeds.
     - Built: logic bench cases cal_fail_restart and step_searching, and
       bench model's 50 MHz case and its reference steps during the
       search (row model_fail_50).

4. Review of the first loop and of the changed plan
===================================================

The first transistor loop was reviewed against its own runs (L1 to L7), and
the plan that changed after it was read again for faults (R12 to R16). The
table below lists both.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - phase_buf spread 54 to 585 ps over 4 seeds and moved 8 to 11 ps for a
       20 mV supply step, against 31 ps of tap step and 15 ps of supply
       jitter.
     - major
     - phase_buf was redrawn with its tail on vbn, a W 1.5 um L 0.3 um pair
       with diode loads and a weak cross-coupled pfet, and a folded mirror
       stage, in three recorded attempts.
     - Bench phase_buf with 8 seeds at every corner at 100 and 200 MHz
       (rows buffer_skew, buffer_supply_step, buffer_duty). Skew 18 to
       70 ps against 6 and supply step up to 5.2 ps against 3 stay
       pending (design failures sections 5.5 to 5.7).
   * - L2
     - At the same held preset the line ran 10 to 12 % slower at 200 MHz in
       the loop than in the 50 MHz bands bench.
     - major
     - The loop timed its start on the first edge after the operating point,
       5 to 6 % slow. It now holds its preset for six edges and times the
       last, and bench bands times fast ends at 200 MHz and slow ends at
       100 MHz (design failures section 1).
     - Rows loop_start and bands_start at each corner, with goals
       start_gap holding the two within 2 %.
   * - L3
     - The error shrank 8 to 10 % a cycle at ss against 15 % at tt and ff, a
       bandwidth of 1.3 to 1.7 % of f_ref near the 1 % limit, unmeasured in
       bands 2 and 3.
     - major
     - The spread lies in the line (K_D I_tail 27 % lower and C_loop 12 %
       higher at ss), not in the pump. The pump reference was widened by
       28 % and band 1 cut to 10 units.
     - Bench model's bandwidth rows (locked 1 to 5 %, project 1.5 to 4 %
       and loop_gain_max 0.19) at every corner, and make loop100 (tt,
       band 3, 100 MHz, recorded in the run-time record). At ss the
       model's lowest bandwidth stays under 1.5 % (pending).
   * - L4
     - With no mismatch the loop settled 7.2 ps from T at tt and 12.6 to
       14.6 ps at ss, while the zero-charge skew of PFD and pump was 1 to
       4.4 ps.
     - major
     - The pfd_cp bench is not the loop's front end (plain drivers, vctrl
       at half vdd, no ck0 and ck16 loads). Bench spe uses the real front
       end, whose zero-charge skew matches the loop started near lock.
     - Bench loop prints fe_gap_ps at every corner (project row fe_gap,
       5 ps), and make gap100 measures it at 100 MHz (1.8 ps at tt,
       above spe's own bound, so case_static_error_gap stays open).
   * - L5
     - Lock falls on the ck0 rise, on which the PFD's reference half
       evaluates, so a drop can cut an up pulse short or leave the PFD half
       reset.
     - minor
     - None in the circuit yet. The bench shows what a drop costs.
     - Bench first_pulse drops lock on a ck0 rise and holds that
       cycle's charge to no more than a wholly forced cycle and of the
       same sign (row drop_cycle_charge, tt and ss).
   * - L6
     - CI took 18 minutes and 106 CPU minutes with 7 binding rows measured,
       and the benches still to come add three loop runs a corner.
     - major
     - Loop starts run only as long as settling needs at the corner's
       gain, locked benches start at a control voltage found by their own
       held sweep, long sweeps moved to make targets, bench agree fits only
       the line bands it can use, and the large decks save only the traces
       they write.
     - .ci/run prints its CPU time, and the run-time record gives each
       bench's measured cost. The whole still takes 316 CPU minutes and
       51 minutes (pending row ci_budget).
   * - L7
     - At ss the fast preset of band 0 sits at 0.81 T, so the hand-over from
       lead to the PFD was never exercised at the corner of lowest gain.
     - minor
     - The hand-over at ss is exercised by its own bench rather than by a
       preset start, because band 0's fast preset reads lock at ss.
     - Bench first_pulse at ss starts at 0.9 T and 1.25 T with the
       detector's own decode from the second ck0 rise.
   * - R12
     - At g = 0.27, inside the bandwidth window, lock can rise at 1.37 T,
       past the lag boundary, and the loop toggles between lead and lag.
     - major
     - Loop gain at most 0.19 a cycle everywhere, with the spread over
       process found at its cause before any scaling.
     - Bench model's release sweep at the highest fitted g over every
       crossing phase (row model_release_lock, 1.2 T, and
       model_release_drops), g fitted at every corner, band and
       frequency (row loop_gain_max), and bench loop at tt, ss and ff. At
       ff the fitted gain reaches 0.204 a cycle and lock rises at 1.27 T
       in the release sweep (bench model, schematic), so both rows stand
       open.
   * - R13
     - At the measured unit cost the benches still to come would take CI
       past 200 CPU minutes.
     - major
     - Runs only as long as settling needs, one transistor run a corner for
       agree, locked runs started at a control voltage found by the bench,
       ten held points a band in one run.
     - The CPU time of the whole CI run, printed by .ci/run, with each
       bench's cost in the run-time record.
   * - R14
     - The phase buffer's budget was set at 200 MHz at tt, where it is
       easiest, and a larger pair on ck0 and ck16 alone would unbalance the
       taps.
     - major
     - The budget holds at 100 MHz at ss, and every tap carries the same
       buffer input, counted in band 0's fast end.
     - Bench phase_buf at 100 MHz at ss with 8 seeds on vbn, bench bands
       at ss with that buffer, and bench spe at 100 MHz.
   * - R15
     - 5 ps of PFD width skew and 8 ps of pump offset, each passing, add
       13 ps on the wrap step where 8 ps is allowed.
     - major
     - The drawn blocks' rows are 3 ps and 5 ps, and the pump's figure is
       the worst of every band at both presets.
     - Benches pfd_edges and pump_charge run on the extractions in the
       blocks' own configurations. pfd_edges reads 0.60 ps (tt), 0.69 ps
       (ss) and 1.22 ps (ff) against 3. pump_charge misses 5 ps already
       on the schematic, 13.4 ps at band 0's fast preset (signoff sim
       --schematic), and on the extraction the drawn switch drivers drop
       the reset-overlap pulses (design failures section 16.1). At the
       slow presets of bands 2 and 3, the bands used at 100 MHz, the
       schematic gives -2.4 ps (tt), 2.1 to 3.6 ps (ss) and -0.3 to
       -0.8 ps (ff), small beside spe's zero-charge skew at 100 MHz.
   * - R16
     - The bands cover 90 and 220 MHz at every corner, so the planned
       cal_fail cases lock and no reference in range reaches the too-fast or
       gap branches.
     - major
     - Calibration must fail at 50 MHz and keep failing until a step to
       150 MHz locks. The logic bench moves the model's band ends for the
       too-fast and gap branches.
     - Bench model's 50 MHz case at every corner (row model_fail_50), and
       logic bench cases cal_fail_too_fast, cal_fail_too_slow and
       cal_fail_gap, with the model's band ends moved by their own
       parameter files.

5. Review of the drawn blocks and of the changed plan
=====================================================

The tree with pfd_dyn and bias_rep drawn was read again with every corner
run (R17 to R29), the plan changed by those findings was read for faults
(R30 to R35), and the tree with cp_sb drawn was read against a clean-clone
CI run (R36 to R41). C1 came from a band run at a crossing of the supply
and temperature ranges. The table below lists the findings, the fix taken and
the test or run that covers each. A row that says "open" is held on the
pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - On the drawn cp_sb at tt the complement driver outputs dipped only to
       0.78 V (up_c) and 1.61 V (dn_c) in the 161 ps reset overlap, so the
       dn switch never conducted and pump_charge printed no offset.
     - blocker
     - Stronger output stages with their latch at about a fifth, skewed
       against each other (up p 6 um n 1 um, dn p 3 um n 4.5 um) to cancel
       most of the drawn pump's fixed charge, gating out of the pulse path
       and W 0.5 um steering switches. The switch-gate edges are 55, 72 and
       45 ps on the extraction (tt, ss, ff), near a third of the detector's
       pulse (design failures sections 18.5 and 18.12).
     - pump_charge on the extraction at every corner, band and preset,
       driven by the extracted pfd_dyn (shares 0.83 and more), and make
       driver_study with 0 and 8 fF on the schematic. pump_offset still
       misses at 7.8, 6.8 and 11.0 ps (cp_sb pending row).
   * - R18
     - layout/cp_sb.py read the schematic, packed tracks and searched met3
       columns, so driver nodes carried 2.4 to 4.5 fF and the up and dn
       drivers were wired differently (about 2 fC an edge into ps).
     - blocker
     - Only in part. The drawing reads no netlist and the dn cluster is the
       up cluster's function mirrored, with twins within 3 %, but its
       strip columns are still placed from computed gaps (pending row
       cp_sb:layout_script).
     - DRC and LVS of cp_sb's configuration, and make twins (every up-side
       driver node within 3 % of its dn twin).
   * - R19
     - The folded phase buffer's mirrors slew and set its offset, and a W
       1.5 um pair alone gives about 9.5 ps a buffer at the measured tap
       slope of 0.75 mV/ps, so the 6 ps buffer row can't be met.
     - major
     - Eleven poly-loaded first stages within 55 uA read worse than the
       folded buffer (design failures section 18.3). The folded buffer
       keeps its topology with a W 2.4 um pair, a W 9 um tail and
       lighter cross-coupled loads (section 18.4), at about 133 uA
       with its lane load.
     - Bench phase_buf with 8 seeds at every corner at 100 and 200 MHz, make
       buffer_split at ss, and bench bands at every corner.
       buffer_skew stays pending.
   * - R20
     - spe printed the front end's zero-charge skew and a ripple bound,
       while the loop started from its presets settled 7 to 16 ps away
       from it and no loop ran at 100 MHz in CI.
     - major
     - The figure held at 30 ps is the seed's front-end offset (bench spe)
       plus the loop's gap from a run started near lock at the same
       frequency (bench gap), summed by the goal
       static_error_with_gap_ps.
     - Bench gap's runs at 100 and 200 MHz at every corner, made inside
       bench loop (rows fe_gap 5 ps and fe_gap_200 2 ps), and a unit test in which the two offsets add
       with both signs.
   * - R21
     - Without mismatch the front end read 10.9 ps (tt) and 13.8 ps (ss):
       ck0 carried a 4 fF wire estimate and lock_det's dynamic clocks
       against plain gate dummies on ph0.
     - major
     - ck0 and ck16 reach lock_det and pfd_dyn through one non-inverting
       local buffer each (local_buf), every other phase carries its
       first inverter as the dummy, balancing gates on ck16_local make
       up lock_det's clock load, and both local clocks carry equal
       wire.
     - Bench spe without mismatch at every corner at 100 and 200 MHz, with
       each change's share in design failures section 18.11 (-6.4 to
       4.1 ps, against 3.1 to 13.0 ps before).
   * - R22
     - The line moves 0.4 to 0.6 of the supply's relative change, most
       likely through vbp's 30 fF of vss-referenced wire on a weak
       replica, not through vctrl.
     - major
     - Not built yet. vbp shielded by vdd, a stronger replica, and the
       diagnostics of the finding first.
     - Bench ripple at every corner (row supply_jitter, pending).
   * - R23
     - Power read 6.76 mW against 6, with about 98 uA a buffer, 0.34 mW in
       detector dummies and 0.5 mW in the replica amplifier.
     - major
     - The detector dummies are now the local buffer's first inverter, about
       the same switched gate, and the phase buffers draw more
       (section 18.4), so the power split is not met yet.
     - Bench power at tt (row power, pending).
   * - R24
     - run_loop.py matched 'timestep too small' and 'Error' by case, so an
       aborted transient with a partial table printed figures with exit 0.
     - major
     - One check of every ngspice log, without regard to case, that fails
       on errors, 'simulation(s) aborted', 'Timestep too small' and the
       transient operating-point fallback, and a check that each table
       reaches its stop time.
     - Unit tests with the real abort text and a truncated table, which
       fail, for the shared check and for each bench script that reads
       tables.
   * - R25
     - Every synthetic sweep gave ck0 and ck16 the same buffer delay, the
       ripple tone was never measured and the power window admitted a
       loop still rising.
     - minor
     - Tests of spe and line with ck16's buffer 12 ps slower than ck0's. The
       ripple tone and the power window are not built yet.
     - Unit tests of spe_figures and line_figures. Ripple and power tests
       pending.
   * - R26
     - With dropped ignored or the slow-end check skipped under override,
       all 40 logic cases still passed.
     - major
     - Not built yet.
     - Logic bench cases of the finding (pending).
   * - R27
     - The model's preset time constant is fixed at 15 ns and measured
       nowhere.
     - minor
     - Not built yet.
     - A transistor preset step fitted at each corner (pending).
   * - R28
     - A clean-clone CI took 40 minutes and 240 CPU minutes on 8 cores,
       too long for 2 cores.
     - major
     - Bench spe searches its zero-charge skew with one coarse run and one to
       four fine one-cycle runs on net charge, which costs about as
       much as the three-skew fit it replaced. The near-lock gap runs
       add about 38 CPU minutes.
     - .ci/run prints its CPU time, and the run-time record gives each
       bench's cost (row ci_budget, pending).
   * - R29
     - At ff the loop's last cycles swung by 10 to 20 ps a cycle at a
       50 ps step cap, a swing that a 12.5 ps cap removes.
     - major
     - Bench loop and bench gap run at a 12.5 ps step cap at every corner,
       shown converged at ff. At tt a 6.25 ps run was not made, and at
       ss a 25 ps cap aborts (design failures section 18.9). ripple,
       power and agree have no convergence run yet.
     - Row cycle_jump (2 ps at every corner) and the convergence pairs in the
       run-time record.
   * - R30
     - A single local inverter ahead of lock_det flips the latching edge,
       so taps read lag at D = T, and ahead of pfd_dyn it compares the
       falling edges and pairs the wrong ones.
     - blocker
     - Each local clock is non-inverting: a small first inverter, which
       every other phase carries as its dummy, then a second sized for the
       blocks.
     - Bench lock_det (lock_release_t 0.55 to 0.58 T) and bench first_pulse
       at 0.9 T and 1.25 T at tt and ss with the local buffers, all
       rows met.
   * - R31
     - Taking the higher band wherever two hold T moves 200 MHz at tt into
       band 1, which draws about 1.44 times the current.
     - major
     - The search takes b + 1 only where its fast end reads lead, below
       0.8 T, and bench power locks in the band the logic picks.
     - The logic bench's cases band_above_lead and band_above_window, the
       model grid's band_100mhz and band_200mhz at every corner, and
       bench power's logic_band beside start_band (both 0 at tt and
       200 MHz).
   * - R32
     - The rebalanced splits left out the buffers' and pfd_dyn's measured
       sigmas and the loop's gap on the wrap step.
     - major
     - A wider detector with its local buffers held a width-difference sigma
       of 2.7 ps at worst, but cut the pump's charge a picosecond of
       skew by a third and moved pfd_cp past 8 ps, so it is not kept
       (design failures section 18.11). Bench line adds the 2 ps gap
       to the wrap step with the worse sign, and fe_gap is held at 2
       ps at 200 MHz.
     - pfd_edges with 8 seeds at every corner on the wider detector
       (recorded), unit tests of line's gap with both signs, and row
       fe_gap_200.
   * - R33
     - A wider overlap multiplies an up and dn current mismatch that comes
       from the legs' drain voltages.
     - major
     - The copy leg repeats the source leg, the switches and the sink, with
       its middle node held at vctrl, so both legs see the same drain
       voltages. The detector's overlap is kept, since the new
       driver's slowest edge is under a third of it.
     - pump_charge prints the held up less dn current at both presets and two
       inner levels of every band, within 0.05 % at every corner.
   * - R34
     - The benches built sum to about 210 CPU minutes before the new
       runs.
     - major
     - Not met. The run-time record gives each bench's measured cost, and the
       near-lock gap runs raise the total.
     - Row ci_budget (pending) with the run-time record.
   * - R35
     - On a fresh clone `make venv loop` stopped after 22 s because the
       drawn blocks' GDS were not built.
     - major
     - Every make target that simulates a drawn block builds its layout
       first, and the main job writes its plot under build/.
     - The README's two commands on a fresh clone with an empty HOME, at
       the end of every change to the Makefile, the layouts or the
       configuration.
   * - R36
     - At ss and 100 MHz the loop locked in band 1 beside its slow preset,
       where the pump is weakest, though band 2's fast end read 0.76 T.
     - major
     - dll_ctrl, the model and spe's lock point take band b + 1 wherever
       its fast end reads lead. With the heavier phase-buffer input, band
       2's fast end at ss now reads near 0.8 T, so in the CI run of
       01fcd9a the rule fires there for some seeds only, and the model's
       grid takes band 1 at ss (pending case_band_rule_margin).
     - The logic bench's band_above_lead case, the model grid's
       band_100mhz at every corner, and spe's printed band.
   * - R37
     - pump_charge drove 143 to 150 ps pulses where the detector makes 119
       to 208 ps.
     - major
     - pump_charge drives cp_sb from the extracted pfd_dyn, at both presets
       and two inner levels of every band, which stand in for the lock
       voltages at 100 and 200 MHz.
     - cp_sb's configuration at every corner (shares 0.70 to 0.97).
   * - R38
     - The comparator bias resistor, drawn in ten segments, broke the ff
       operating point of every bench with the extracted pump.
     - major
     - xrcb is one bar, and every bench script checks its logs with one
       shared check that refuses the transient operating-point fallback.
     - cp_sb's operating points at ss and ff at both presets with no
       fallback, and unit tests of the shared check.
   * - R39
     - loop.sp ran at a 50 ps cap, and run_loop.py and first_pulse.py
       matched their logs by case.
     - major
     - As R24 and R29.
     - As R24 and R29.
   * - R40
     - The planted pump-reference fault changed only the drawing.
     - major
     - The patch changes the schematic and the drawing together, so cp_sb's
       LVS still matches with it applied.
     - The faults check of araneus (bandwidth_low moves), and cp_sb's LVS
       with the patch applied.
   * - R41
     - Bench power started from a forced vctrl drifted for hundreds of
       nanoseconds, about 0.3 mW high.
     - major
     - Not built yet.
     - Pending, with the power and ripple rows.
   * - C1
     - Fast devices at 1.89 V and 125 °C put band 3's slow end at 8.95 ns,
       short of 100 MHz.
     - major
     - Slow preset from a diode copy of the cell load.
     - Row lock_range_slow_hot, bench bands at ff and 125 °C.
   * - C2
     - The model's pump gain was the held current; pulse pairs move 1.6
       times its charge per unit of skew, so ff read 5.3 % of f_ref.
     - major
     - Gain fitted to that charge; xnref W 1.3, C_loop 30 µm square.
     - Bench model, bandwidth rows.
   * - C3
     - The charge fit left out dll_core's wire load on up and dn, so the
       model read the loop gain about a quarter low.
     - major
     - The deck loads up and dn as dll_core does.
     - Bench model, bandwidth and loop gain rows.

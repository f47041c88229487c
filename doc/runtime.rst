=====================================
araneus-taps bench run times
=====================================

1. Unit cost
============

The unit cost of the transistor loop was measured on one core, at the slow
corner (ss_1v71_125c), on the line-short deck that scripts/run_loop.py writes
for bench loop. The deck was run twice by plain ngspice 45 with KLU, the trap
method and a 50 ps print step: once with a 0.05 ns stop (operating point
alone) and once with a 20 ns stop. Other simulations shared the machine, so
the figures are CPU seconds, not wall time.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU seconds
   * - operating point
     - 51.6
   * - operating point and 20 ns
     - 64.6
   * - 20 ns of transient alone
     - 13.0

One dll_core with its 16 lane loads holds about 1,150 MOSFETs. Its cost is
about 0.65 CPU seconds a nanosecond, with the matrix load, not the solve,
taking four fifths of it. Each ngspice process of the loop also spends about
43 CPU seconds expanding the kit's device subcircuits and about 26 CPU
seconds on the operating point before its transient starts (rusage at tt,
bench power), and a front-end process about 10 CPU seconds on the
expansion.

2. Cost of each bench
=====================

The table below gives the CPU time of each bench at one corner, measured by
`signoff sim` (or /usr/bin/time around it) while other simulations shared
the machine, on the schematic. Benches with samples run once for each seed
and, where the row names two frequencies, for each of them.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - CPU seconds a corner
   * - loop
     - two starts with six held edges and 45 to 70 cycles, and at every
       corner bench gap's runs at 100 and 200 MHz, three loop runs at a
       time
     - 627 (tt), 529 (ss) with the front end and the counts of 38 to 64
       cycles, before the loop's gain fell by a third and the counts grew
       by half
   * - bands
     - fast ends at 200 MHz (160 ns), slow ends at 100 MHz (320 ns), the
       reference stopped before each band change, seven traces saved
     - about 167 a run, from 2,007 CPU seconds for the twelve crossings of
       1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff on eight cores
       (extracted pump and bias). CI runs it at the three corners and at ff
       at 125 °C. Before the stops, with 120 and 160 ns, 186 (tt)
   * - model
     - pump, clamp, PFD and C_loop fits, then line fits in four runs and
       eight charge runs (two held levels a band, 45 ns each at a 5 ps
       step) four at a time, then the model over 184 grid runs in Icarus
     - 476 (tt) with the line fits saving four traces, against 595 and 601
       (tt, two runs), 478 (ss) and 747 (ff) with every node saved, and
       984 (tt) and 846 (ss) when every line fit ran twice (design failures
       section 12.10)
   * - agree
     - pump, PFD and C_loop fits and the lines of bands 0 and 1, with a
       higher band's line added to the same fits only where that band
       could still be chosen at 200 MHz (band 2 at ff), the two charge
       runs of the chosen band, then one
       transistor loop run at a 12.5 ps step cap with a phase step and a
       2 % period step that ends after its last compared edge, and the
       same steps on the model. A run whose log shows a failure, such as
       the loop run's fallback to a transient operating point at ff, is
       stopped at once
     - 1,104 (tt) at the 12.5 ps step cap, against 585 (tt) at 50 ps
       with the fits and the loop run saving only their traces, and 814
       (tt), 870 (ss) and 1,511 (ff, with a second pass of the pump, PFD
       and band 0 fits beside band 2) with every node saved, of which the
       loop run took 690 at ff. With all four line fits the bench took
       944 at tt on a less loaded machine
   * - spe
     - lock point on a 100-device deck, then a five-cycle skew sweep of the
       front end at a 10 ps step, 8 seeds at 100 and 200 MHz. The sweep
       takes nine tenths of a sample (design failures section 11.7)
     - 527 (tt) and 425 (ss) for seeds 1 to 3 at both frequencies, so
       about 108 to 122 a sample at 100 MHz and 55 to 68 at 200 MHz at tt,
       and 90 to 97 and 41 to 47 at ss
   * - line
     - the spe front end with its sweep ended after the three fit cycles,
       then dll_core held at two levels for 8.5 cycles, 8 seeds at ss only
     - 660 at ss for the 8 seeds (83 a sample) with the held run saving
       its 17 traces, against 286 for seeds 1 to 3 with every node saved
       and 301 with the five-cycle sweep. Plain ngspice ran seed 1's two
       sweep decks back to back in 27.6 and 42.5
   * - ripple
     - held line sweep of 61 ns in band 0, followed by the whole 129 ns
       in bands 0 and 1 where band 0 does not reach the period (ff), then
       262 ns of the loop started in lock at a 25 ps step
     - 496 (tt), 385 (ss), 582 (ff, with both held sweeps)
   * - power
     - held line sweep of 61 ns, 86 ns of the loop in lock, dll_ctrl estimate
     - 189 (tt)
   * - phase_buf
     - two buffers on a tap of four stages, 100 and 200 MHz, 8 seeds
     - 121 to 154 for 18 runs
   * - first_pulse
     - held sweep of 77 ns, then 20 ns and 40 ns of dll_core (tt and ss)
     - 243 (tt) with the held sweep saving its traces, on a machine shared
       with four other benches; 174 (tt) and 147 (ss) earlier
   * - railed_lag
     - 205 ns of PFD, pump, bias and loop capacitor
     - 16 to 19
   * - pfd_cp
     - skew sweep of 35 ns at a 5 ps step, then 102 ns of overrides,
       clamps and presets, four fronts
     - 189 (tt)
   * - lock_det
     - six detectors for 85 ns with device bypass
     - 100 (tt), 125 (ss), 126 (ff)
   * - div_mon
     - two divider and monitor pairs for 3.5 us at a 1 ns step cap
     - 54 (tt), 37 (ss), 42 (ff)
   * - bias
     - line with a phase_buf on each of its 17 taps and a copy of the
       pump's reference leg on vbn, held vctrl for 900 ns
     - 154 (tt) with the resized amplifier of design failures section
       15.1, against 46 with the line alone on vbn, and 226 (tt), 179
       (ss) and 369 (ff) on its extraction in a later run on a shared
       machine
   * - vcdl_cell, ref_rx
     - block benches of the first loop
     - part of the 900 taken by six block benches in the first loop
   * - logic
     - 40 cases in Icarus (no corner)
     - 36
   * - reset
     - Icarus reset test (no corner)
     - 2
   * - rj
     - held run of a four-stage line with ref_rx, buffers and lane loads
       (three points, band 1 added where band 0 misses the period), 530 ns
       with 48 charge kicks at a 25 ps step, then .noise at the crossings
       on a line deck and a receiver deck
     - 55 (tt), 62 (ss), 67 (ff), rj_rms_ps 5.41, 4.79 and 4.22 (estimate)
   * - flow
     - dll_ctrl through the stock flow on sky130hd to the routed design,
       then OpenSTA at the slow and fast Liberty corners and power at
       typical (no corner)
     - 189 at two cores, 146 s of wall time, of which routing takes about
       140
   * - power
     - held line sweep of 61 ns, 86 ns of the loop in lock, and the flow of
       dll_ctrl for its routed power estimate
     - 237 (tt), 203 s of wall time
   * - railed_pfd
     - two fronts (PFD, pump, bias, C_loop) for 325 ns, the detector's
       pulses driving vctrl into the fast and the slow clamp
     - 45 (tt), 41 (ss), 68 (ff) when the run lasted 225 ns
   * - loop, at 12.5 ps
     - a seed run for each start's operating point, then two starts at a
       12.5 ps step cap, the front end moved to bench gap
     - 578 (tt), 609 (ss), 628 (ff) in plain ngspice runs of its decks,
       one at a time on a shared machine
   * - gap
     - spe's front end without mismatch, then the loop started at its lock
       point for 64 cycles (32 in band 3) at a 12.5 ps step cap, at 100
       and 200 MHz; CI makes these runs inside bench loop
     - 788 (tt), 714 (ss), 754 (ff) for both frequencies at 40 cycles,
       of which the 100 MHz runs take 444 to 478
   * - spe, charge search
     - cp_sb's two preset levels from an operating point (about 1.3 CPU
       seconds, also in benches line and gap), lock point, a coarse run of
       four cycles at a 40 ps cap with the vctrl probe, then one to four
       fine one-cycle runs at a 10 ps cap
     - 432 for two seeds at each of the six corner and frequency cases,
       against 408 for the three-skew fit on the same netlists; 26 to 37 a
       sample at 100 MHz and 18 to 45 at 200 MHz
   * - pump_charge (cp_sb)
     - one transient a held point (four levels of four bands) with
       pfd_dyn's extraction driving the pump, and a calibration of the
       lone up pulse at each corner
     - about 180 a corner, 8.5 to 9 CPU minutes for the whole cp_sb
       configuration

Without a save list ngspice keeps every node of the deck at every time
point, about 7,000 vectors for dll_core with its loads. The line fits, the
agree loop run, bands, line and the held sweep of first_pulse therefore
save only the traces that they write. The runs of bands, model and agree
at tt, line at ss and first_pulse at tt with the save lists (signoff sim,
schematic, the five benches at once on the 8 cores, /usr/bin/time) printed
every figure equal to the runs before the change.

Bench agree caps the step of its transistor loop run at 12.5 ps, where the
step correction has converged (design failures section 12.13). The loop run
alone took 368 CPU seconds at 50 ps, 543 at 25 ps and 888 at 12.5 ps at tt,
713 at 25 ps and 1,278 at 12.5 ps at ss, and 854 at 12.5 ps at ff (plain
ngspice on the decks of the CI sign-off run of b490639, schematic, one
process a core, /usr/bin/time). The whole bench at tt took 1,104 CPU seconds
at the 12.5 ps cap against 585 at 50 ps (signoff sim, schematic,
/usr/bin/time), and printed step_error_pct 85.27 % as the plain run did. At
ff the bench used to run the pump, PFD and band 0 fits a second time beside
band 2's line, and now adds band 2's line to the fits made once. Replayed on
the stored outputs of that CI run at ff, every deck that the bench writes,
the model's parameter file and every figure that it prints were equal to the
run before the change. The second pass had taken about 330 CPU seconds
there, an estimate from its file times on a loaded machine.

Benches ripple and power try the band 0 held sweep at every corner, and
run the whole sweep only where band 0 does not reach the period. At ff
band 0's slow preset reads 4.48 ns, so the band 0 run of 61 ns comes on top
of the whole sweep there. That run took 52 CPU seconds alone and read band
0's three delays equal to the whole sweep's. Bench ripple at ff took 582
CPU seconds this way (signoff sim, schematic) and printed every figure
equal to the CI sign-off run of b490639 (dj_pkpk_ps 27.431).

The bands, pfd_cp, lock_det and div_mon figures are user and system CPU
seconds of `signoff sim` under /usr/bin/time, one corner at a time, with
up to ten other ngspice processes on the 8 cores. Before the step cap of
div_mon and the bypass of lock_det the same runs took 127 (tt), 85 (ss)
and 104 (ff) for div_mon and 159 (tt), 142 (ss) and 167 (ff) for lock_det.
Bands stays above its 3-minute share at tt and ff, and pfd_cp and lock_det
above half their earlier cost (design failures section 6.5).

The charge runs of bench model took 339 (ff) to 383 (tt) seconds of wall
time from the last line fit to the last charge table, two at a time with
three model benches and a loop bench on the 8 cores (signoff sim, file
times), so about 700 CPU seconds a corner, an estimate. Bench agree's two
charge runs add about a quarter of that.

In bench model at tt the four line fits took about 390 CPU seconds, the
pump sweeps 38, the PFD run 8, and the Icarus grid with the scripts the
remaining 160 (the 595 s run above, each ngspice process sampled every
2 s). The split moves by up to 40 % between runs with the load on the
machine. Each plateau of the line fits already ends within one reference
period after its edge leaves the line, so a shorter schedule would change
how long each level settles and move the fitted delays (design failures
section 12.10). A pump ramp of 400 ns moved the pump currents by about 1 %
and the slow rail level by 3.6 mV (plain ngspice on the tt deck).
Since the pump and PFD fit decks carry held copies of every tail on vbn
(design failures section 15.6), the pump sweeps take 69 CPU seconds at tt
(plain ngspice), and bench model took 624 (tt), 604 (ss) and 944 (ff)
CPU seconds with the extracted bias_rep and pfd_dyn (signoff sim). With the held line itself
in place of the copies it took 878 (tt), 747 (ss) and 1,150 (ff).

The loop, ripple and power rows were measured again on 2026-12-21, with
/usr/bin/time around `signoff sim` on the schematic and two simulations of
this bench set at a time on a shared machine. The before column is commit
28519f1, the after column the runs cut as described in design failures
section 6.6. The figures that the rows judge are given for both runs.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU seconds before
     - CPU seconds after
     - Figures before
     - Figures after
   * - loop, tt
     - 726
     - 627
     - hold_error_ps 11.24, start_error_ps 1902, lock_asserted 1, duty 51.64
       to 52.18 %, fe_gap_ps 4.94
     - hold_error_ps 11.24, start_error_ps 1902, lock_asserted 1, duty 51.64
       to 52.18 %, fe_gap_ps 4.97
   * - loop, ss
     - 578
     - 529
     - hold_error_ps 12.44, start_error_ps 935.7, lock_asserted 1, duty 51.73
       to 52.43 %, fe_gap_ps 9.77
     - hold_error_ps 12.17, start_error_ps 935.7, lock_asserted 1, duty 51.73
       to 52.44 %, fe_gap_ps 9.83
   * - ripple, tt
     - 664
     - 496
     - dj_pkpk_ps 43.721
     - dj_pkpk_ps 43.721
   * - ripple, ss
     - 559
     - 385
     - dj_pkpk_ps 44.975
     - dj_pkpk_ps 44.975
   * - power, tt
     - 284
     - 189
     - total_mw 6.5547
     - total_mw 6.5400

The targets below run outside CI, and their cost is recorded here with
their results.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - CPU seconds
   * - make loop100
     - bench loop at 100 MHz in band 3 at tt, one start. Start error
       2983 ps, g 0.158 a cycle, hold error 9.5 ps, lock held (schematic)
     - 428
   * - make gap, gap100
     - bench gap at one corner and frequency, whose runs CI makes at every
       corner inside bench loop (section 2); before it joined CI, the same run at a 10 ps
       step took 600 (200 MHz) and 1,380 (100 MHz)
     - 310 to 478
   * - make ramp
     - band 3's slow end at ss held and on two vctrl ramps
     - 68
   * - make crossings
     - the block benches at four crossings of the corner ranges
     - 2,316

Step caps of the locked loop
----------------------------

Each locked-loop run takes a step cap that a halving shows converged. The
table below gives the pairs for bench loop at 200 MHz, run in plain ngspice
one at a time on the decks that bench loop writes (cp_sb's earlier drawing,
before the merge of the pump, detector-clock and buffer changes), with the
CPU seconds of the loop run alone. Bench loop and bench gap now run at
12.5 ps at every corner.

.. list-table::
   :header-rows: 1

   * - Corner and start
     - Cap (ps)
     - hold_error_ps
     - final error (ps)
     - cycle_jump_ps
     - CPU seconds
   * - ff, short
     - 50, 25, 12.5, 6.25
     - 11.13, 0.078, 0.948, 1.102
     - 4.37, 0.073, 0.944, 1.051
     - 18.3, 0.004, 0.006, 0.028
     - 148, 155, 250, 551
   * - ff, long
     - 25, 12.5, 6.25
     - 0.709, 3.092, 2.772
     - -0.695, -2.572, -2.220
     - 0.003, 0.188, 0.206
     - 194, 315, 659
   * - tt, short
     - 50, 25, 12.5
     - 2.04, 4.71, 6.50
     - -0.13, 2.74, 2.65
     - 0.65, 1.24, 1.35
     - 97, 154, 203
   * - tt, long
     - 50, 25, 12.5
     - 6.14, 6.65, 4.75
     - -6.14, -6.39, -4.33
     - 0.013, 0.027, 0.047
     - 135, 239, 346
   * - ss, short
     - 25, 12.5
     - aborted, 0.64
     - aborted, -0.28
     - aborted, 0.067
     - 47, 325
   * - ss, long
     - 25, 12.5
     - aborted, 9.71
     - aborted, -4.15
     - aborted, 0.47
     - 60, 245

At ff the halving from 12.5 ps moves the settled figures by 0.02 to
0.35 ps and the start figures by 1.2 to 1.7 ps. At tt the step from 25 to
12.5 ps still moves the errors by about 2 ps and no 6.25 ps pair was run,
and at ss a 25 ps cap aborts ('Timestep too small'), so 12.5 ps is the
largest cap that runs there and no 6.25 ps pair was run. Benches ripple,
power and agree have had no convergence run. Both gaps stay open on the
pending list (case_step_cap).

Drawn blocks
------------

Each drawn block has a configuration of its own, which checks its layout in
KLayout's and Magic's DRC decks, matches it in Netgen, extracts it
(capacitance only) and runs its bench on the extraction. The table below
gives the CPU time of each bench at one corner and of the whole
configuration (signoff run, /usr/bin/time), measured while other runs
shared the machine.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Bench CPU seconds a corner
     - Whole configuration, CPU seconds
   * - pfd_dyn
     - pfd_edges, 21 ns at 200 MHz through phase_buf's output stage, a
       cp_sb on the detector's outputs
     - 27.0 (tt), 42.9 (ss), 28.7 (ff) with copies of the earlier pump's
       input gates, before cp_sb itself loaded the detector
     - 110, with the planted layout fault and the copies; the spec check
       alone took 134 s with cp_sb in the CI run of 88a596a
   * - cp_sb
     - pump_charge, eight held levels (four bands at two presets), with
       bias_rep on vbn and vbp
     - 236 to 273 (tt, driver F of design failures section 16.1)
     - 713 (three cores, the pump in place)
   * - bias_rep
     - bias_step, two 20 mV steps at each preset with every gate on vbn
     - 14.6 (tt), 14.3 (ss), 15.1 (ff)
     - 57, with the planted layout fault, and 85 in a later run on two
       cores

`make implants`, the own check of nsdm and psdm around diffusion and tap
in the three drawn GDS, took 0.2 s (0.16 CPU s), and its unit tests 2.3 s
(2.2 CPU s), measured with /usr/bin/time on this machine.

The models configuration extracts pfd_dyn and bias_rep once for each run
and simulates their extractions in every bench. Bench loop at tt took 548 CPU seconds with
a drawn cp_sb and 627 on the schematic (signoff sim), so the
capacitance-only extraction does not raise the transistor runs' cost by a
measurable amount.

3. CI
=====

The whole of `.ci/run` was run on a clean clone with an empty HOME and
shared/ beside it, on this 8-core machine. The table below gives the
runs, with the CPU time that .ci/run prints.

.. list-table::
   :header-rows: 1

   * - Commit and date
     - Wall time
     - CPU minutes
     - Verdict
   * - bb3c429, 2026-12-20
     - 61 min
     - 371.5
     - SIGNOFF FAIL (three regressions, design failures section 13)
   * - 28519f1, 2026-12-21
     - 75 min
     - 455.5
     - SIGNOFF OPEN
   * - 35be7d5, 2026-12-21
     - 51 min
     - 316.1
     - SIGNOFF OPEN
   * - f1f4a0a, 2026-12-21
     - 59 min
     - 355.6
     - SIGNOFF FAIL (the drawn blocks' first return to the loop, design
       failures sections 15.6 and 16.3)
   * - 37aee38, 2026-12-21
     - 49 min
     - 302.4
     - SIGNOFF OPEN
   * - 1ad51f4, 2026-12-21
     - 70 min
     - 422.4
     - SIGNOFF OPEN
   * - 88a596a, 2026-12-21
     - 68 min
     - 406.5
     - SIGNOFF OPEN
   * - ab44056, 2026-12-22
     - 67 min
     - 415.4
     - SIGNOFF FAIL (a planted circuit fault of cp_sb no longer reaches
       the extraction, design failures section 16.10)
   * - 42474b9, 2026-12-22
     - 72 min
     - 435.1
     - SIGNOFF OPEN
   * - a9a816d, 2026-12-22
     - 28.6 min
     - 170.5
     - SIGNOFF OPEN (the machine to itself)
   * - 395b668, 2026-12-22
     - 32.6 min
     - 202.9
     - SIGNOFF OPEN (the machine to itself)
   * - c7c4424, 2026-12-22
     - 33.9 min
     - 211.9
     - SIGNOFF OPEN (the machine to itself)
   * - db1e027, 2026-12-23
     - 36.1 min
     - 226.2
     - SIGNOFF OPEN (the machine to itself)
   * - bf9edae, 2026-12-23
     - 31.6 min
     - 197.9
     - SIGNOFF OPEN (the machine to itself)
   * - 344a5bd, 2026-12-23
     - 51.9 min
     - 301.7
     - SIGNOFF FAIL (first_pulse at ss, cycle_jump and fe_gap at ff; one helper's simulation on the machine)
   * - 01fcd9a, 2026-12-23
     - 57.4 min
     - 353.3
     - SIGNOFF OPEN (two document helpers and a fresh-clone loop run on the machine)
   * - 707eb94, 2026-12-23
     - 65.5 min
     - 397.3
     - SIGNOFF FAIL (the planted pump-reference fault left bench model at ss
       without a value, design failures section 19.6)
   * - 2ed89eb, 2026-12-23
     - 68.2 min
     - 409.9
     - SIGNOFF OPEN (no other simulation on the machine)
   * - 0f5de9a, 2026-12-24
     - stopped
     - not measured
     - spec check failed after 3,836 s (fe_gap and fe_gap_200 at ss,
       railed_pfd_counted at ss); stopped in its faults stage
   * - 54963f5, 2026-12-24
     - stopped
     - not measured
     - spec check: bench loop at tt ran past its 30-minute limit, so its
       rows gave errors (other simulations on the machine); stopped in its
       faults stage
   * - bb1aaaa, 2026-12-24
     - 89.6 min
     - 506.7
     - SIGNOFF OPEN (no other simulation on the machine)
   * - 72adc44, 2026-12-24
     - 94.3 min
     - 567.2
     - SIGNOFF OPEN (no other simulation on the machine)
   * - 4d1f732, 2026-12-24
     - 94.1 min
     - 534.9
     - SIGNOFF FAIL (the planted pump-reference fault not caught, design
       failures section 20.8; no other simulation on the machine)
   * - 92c2eb3, 2026-12-24
     - 86.3 min
     - 496.9
     - SIGNOFF OPEN (no other simulation on the machine)
   * - b427502, 2026-12-26
     - 97.3 min
     - 555.1
     - SIGNOFF OPEN (no other simulation on the machine)
   * - efba4b1, 2026-12-26
     - 100.0 min
     - 565.1
     - SIGNOFF OPEN (no other simulation on the machine); past CI's two
       hours on the submitting machine (design failures section 6.7)
   * - a758fb9, 2026-12-26
     - stopped
     - not measured
     - spec check SIGNOFF OPEN as before in 4,634 s; stopped in its faults
       stage (a single-corner loop bench shared its last 20 minutes)

The run on 28519f1 shared the machine with other simulations at the
lowest priority. It gave bench bands a 30-minute limit in place of 10,
because the CI run of the commit before gave no bands figures at ff, and
the bands deck at ff took 6 minutes alone and 10.6 minutes in the loaded
run. Between it and 35be7d5 the benches were cut as section 2 and design
failures sections 6.5, 6.6, 11.7 and 12.10 describe, and every figure that a row judges
stayed the same, except for changes under 0.3 % in div_mon and lock_det,
0.27 ps in the loop's hold error at ss, 0.06 ps in fe_gap and 0.22 % in
power. In the run on 35be7d5 the sign-off's spec check took 2,128 s and its faults
899 s. That is still about 1.6 times the 200 CPU minutes and 30 minutes that
CI may use, so the item stays on the pending list as ci_budget. On a
machine with only 2 cores the run is expected to take about 160 minutes,
which is an estimate from the CPU time, not a measurement, and is past CI's
two-hour limit.

The run on 37aee38 adds the configurations of the drawn pfd_dyn and cp_sb
ahead of the IP's (about 4 CPU minutes together), simulates pfd_dyn's
extraction in every bench, runs bench agree at its converged 12.5 ps step
and bench bias with every gate on vbn. Its spec check took 2,037 s and its
faults 626 s. It is still about 1.5 times the 200 CPU minutes and 1.6 times
the 30 minutes that CI may use, so ci_budget stays on the pending list.

The run on 1ad51f4 adds bias_rep's configuration, simulates the
extractions of pfd_dyn and bias_rep in every bench, and loads vbn in bench
model's pump and PFD fits with copies of every tail on it (design failures
section 15.6). Its spec check took 2,748 s and its faults 1,040 s, and the
three drawn blocks' configurations took about 5 minutes together. The run
had the machine to itself. It is about 2.1 times the 200 CPU minutes and
2.3 times the 30 minutes that CI may use, so ci_budget stays on the
pending list. Which benches grew was not measured one by one.

The run on 88a596a draws bias_rep's reference resistor as one bar and
loads pfd_dyn's bench with cp_sb itself. Its spec check took 2,606 s and
its faults 939 s, and every bench gave a value except one seed of bench
line (its settled error outside the held settings). It is about 2 times
the 200 CPU minutes and 2.3 times the 30 minutes that CI may use, so
ci_budget stays on the pending list. An earlier run on e5e776c, with the
matched-leg pump of design failures section 16.4, was stopped after its
spec check, once bench model showed that it had moved (section 16.7).

The run on ab44056 simulates cp_sb from its extraction as well, and runs
the loop's long start at tt and short start at ss for 64 cycles. Its spec
check took 2,737 s and its faults 783 s, for 415.4 CPU minutes in all.

The run on 42474b9 has the planted pump-reference fault drawn in
layout/cp_sb.py, and the faults check caught all three planted faults
(960 s). Its spec check took 2,834 s. Four short ngspice runs of the pump
bench shared the machine during about one minute of it. At 435.1 CPU
minutes it is about 2.2 times the 200 that CI may use, so ci_budget stays
on the pending list.

The runs on a9a816d and 395b668 had the machine to themselves, so their
figures stand for CI's own cost. 395b668 adds bench rj at every corner
(about 1 CPU minute a corner), bench flow and the flow run inside bench
power (about 3 CPU minutes each), and bench railed_pfd (about 2.6 CPU
minutes over the three corners), about 12 CPU minutes in all. Its spec
check took 1,349 s and its faults 348 s. The rest of the difference from
a9a816d is the spread between runs, which section 2 puts at up to 40 %
for a single bench. The run on c7c4424, whose benches differ only in how
run_rj writes its decks, printed every figure equal and took 211.9 CPU
minutes, its spec check 1,424 s and its faults 370 s. The run on
db1e027, which changed only documents and pending texts, again printed
every figure equal and took 226.2 CPU minutes (spec check 1,508 s, faults
397 s). Bench rj at tt alone took 57.4 CPU seconds before these runs and
60.7 after them, so part of the rise comes from the machine. The run on
bf9edae, again with documents and pending texts alone changed, printed
every figure equal in 197.9 CPU minutes (spec check 1,327 s, faults
339 s). One run of the four lies under the 200 CPU minutes that CI may
use and three lie over, so ci_budget stays on the pending list. In both, bench agree at ff spent about 10 minutes on a transistor
loop run that completed and was then rejected, because ngspice's source
stepping printed a singular-matrix warning before its transient operating
point succeeded.

The run on 344a5bd adds the band rule, spe's charge search, the wider
phase-buffer pair, the local clock buffers, the first new pump drive,
bench loop at a 12.5 ps step cap and bench gap at every corner and both
frequencies. It failed on three items: the short hand-over start at ss
could not reach 0.9 T with the heavier buffer input, cycle_jump missed at
tt, and some front-end runs at ff fell back to a transient operating
point. The run on 01fcd9a starts the short hand-over at ss from the fast
preset, repeats a front-end run that falls back from a seeded start, and
carries the skewed pump drive. Its spec check took 2,712 s and its faults
414 s, and it is green. Both runs shared the machine, so their CPU time
is high by an unmeasured amount, but bench gap (about 38 CPU minutes) and
the 12.5 ps cap of bench loop (about 5) are real additions, and ci_budget
stays on the pending list.

The runs on 707eb94 and 2ed89eb add the diode-referred slow preset of
cp_sb, bench bands at ff and 125 °C, the bands bench's stops before each
band change (160 and 320 ns in place of 120 and 160 ns), an operating
point of cp_sb in every front-end bench, and, on 2ed89eb, bench model's
8 ns wait at each line-fit level. The spec check of 2ed89eb took 3,131 s
and its faults 525 s. Which benches grew was not measured one by one. At
409.9 CPU minutes the run is about 2 times the 200 CPU minutes and 2.3
times the 30 minutes that CI may use, so ci_budget stays on the pending
list.

The run on 0f5de9a adds bench model's eight charge runs and bench
agree's two, and bench loop's counts grown by half. Its spec check took
3,836 s against 3,131 s for 2ed89eb; the run was stopped in its faults
stage, so its whole time was not measured. Commit 54963f5 also runs bench
gap for 64 cycles in place of 40 and bench railed_pfd for 325 ns in place
of 225. In its CI run, which shared the machine with other simulations,
bench loop at tt ran past its 30-minute limit (it had taken 25.6 minutes
in the run on 0f5de9a), so 3683cbd gives bench loop 45 minutes. The run on
bb1aaaa, whose benches are those of 3683cbd, had the machine to itself:
its spec check took 3,718 s and its faults 1,301 s, for 89.6 minutes and
506.7 CPU minutes in all, about 2.5 times the 200 CPU minutes and 3 times
the 30 minutes that CI may use, so ci_budget stays on the pending list.
Which benches grew was not measured one by one.

72adc44 changes only documents after bb1aaaa: its spec check took 4,348 s
and its faults 913 s. 4d1f732 loads up and dn in bench model's charge
runs with two 2 fF capacitors, and its spec check took 4,104 s; the
model bench's own cost was not measured apart. Apart from documents,
92c2eb3 changes only how bench model reports a settle case that can't be
fitted; its spec check took 3,753 s and its faults 971 s.

b427502 moves the ends of cp_sb's tap rails by up to 5 nm and adds `make
implants` to `make test` (0.2 s). Its spec check took 4,343 s and its
faults 1,105 s. The spec figures it printed that the README's table shows
(read here: bands, model, loop, spe, line, ripple, rj, power and flow
rows) equal those of the run on 92c2eb3, and cp_sb's pump_offset and
wiring (507.7 fF) are unchanged. Where its 11 minutes more than the run
on 92c2eb3 went was not traced; the run on 72adc44, which changed only
documents, took 94.3 minutes.

The run on efba4b1 changed documents only. On the submitting machine it
passed CI's two hours, with a spec check of 5,299 s and bench gap at ff
and 100 MHz past its 30-minute limit, so the cuts of design failures
section 6.7 followed: bench gap's runs inside bench loop, 32 cycles for
its band 3 runs, shorter loop starts at tt and ff, bench model's fits four
at a time, early stops on a failed run in benches model and agree, and
the drawn blocks' configurations side by side. The run on a758fb9, which
has all of them but the first, took 4,634 s for its spec check on a
machine whose single benches ran 25 to 40 % slower than in the run on
efba4b1 (bench line 103 to 137 s a seed against 73 to 102, bench rj 76 to
96 s against 61 to 63), so the two spec checks can't be compared. Its
bench model took 880 to 1,055 s against 866 to 1,004, bench agree at ff
1,031 s against 1,433, and its band 3 gap runs stopped after 32 cycles,
but bench gap again started only after every bench of the
specification's rows, about 2,800 s in. Each ngspice process of the loop
holds about 1 GB, so bench loop runs three loop runs at a time, about
3 GB a corner. That run peaked at 14.3 GB of the machine's 24 with
bench gap still apart.


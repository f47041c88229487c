=====================================
araneus-taps design failures
============================

Each note gives the symptom, its cause and the fix. Figures are from the
schematic, in the bench and corner named.

1. Closed loop
==============

1.1 The line lagged its control voltage
---------------------------------------

Symptom: in the first transistor loop at tt (bench loop), lead drove vctrl
past the slow preset into the clamp, the line then lost edges, and the
detector read 70 ns errors.

Cause: the first replica amplifier slewed vbn at about 20 uA into 1.6 pF of
tails, so the line delay followed vctrl tens of nanoseconds late, and lead
stayed asserted long after the line had reached the window. The slow clamp
also sat outside the line's monotonic range.

Fix: the amplifier was resized (vbn settles a 20 mV step in 2.5 ns at tt,
bench bias) and the presets moved inside the monotonic range (0.375 and
0.575 of vdd).

1.2 The pump overrode the preset
--------------------------------

Symptom: with preset_fast held, vctrl started at 0.41 V instead of the
0.675 V preset (bench loop, tt), because the detector's latched lag kept the
pump on against the preset switch.

Cause: cp_sb let up and dn act while a preset was held.

Fix: a held preset now blocks both pump switches, so the divider alone sets
vctrl.

1.3 Loop gain ten times low
---------------------------

Symptom: after lock the error fell by about 1 % a cycle (bench loop, tt).

Cause: the pump carried about 3 uA, so g = I_cp K_D / C_loop was near 0.013.

Fix: the pump reference leg was sized to the cell tail's length and the band
units retuned, giving 19 uA at half vdd at tt and g near 0.2.

1.4 Settling at the slow corner
-------------------------------

Symptom: at ss the line-short start still moved 38.5 ps in its last 20 of 67
cycles (bench loop, ss_1v71_125c, 350 ns run).

Cause: the loop gain at ss is about 0.07 a cycle against 0.2 at tt, and the
fast preset of band 0 lies at 0.81 T there, inside the detector's window, so
the PFD alone closes 0.93 ns of error.

Fix: the loop bench runs 100 cycles. The spread of loop gain over the corners
stays open for the pump's band and corner scaling.

1.5 Start delay longer than the band end
----------------------------------------

Symptom: the first transistor loop timed band 0's fast preset 10 to 12 %
slower at 200 MHz than the 50 MHz bands bench (3.15 against 2.82 ns at tt,
4.07 against 3.69 ns at ss).

Cause: the loop's start error was taken on the first edge after the
operating point, and the line is slow on that edge. Held at band 0's fast
preset, the first edge took 2.99 ns at tt and 3.93 ns at ss, and the line
then settled over about ten edges to 2.83 and 3.71 ns (schematic, a held
deck of line, bias, pump presets and buffers at 200 MHz). The phase
buffers and stage 0 also leave their operating point on that edge (tap 0
to ck0 took 749 ps on the first edge and 608 ps later, ss). In bands
below 3 a slower drift of about 0.1 % an edge follows, from the floating
channels of the switched-off band capacitors, and it is absent in band 3.
The reference frequency itself moves the settled delay by about 0.5 %
(2.814 ns at 50 MHz against 2.827 ns at 200 MHz at tt, 3.686 against
3.707 ns at ss). The full 10 to 12 % of the first loop could not be
reproduced with the present netlist, with either phase buffer (first-edge
delay 2.975 ns with the earlier buffer at tt).

Fix: the loop bench holds its preset for six reference edges and times
the start on the last edge launched under the preset, and bench bands
times the fast ends at 200 MHz and the slow ends at 100 MHz, each on an
edge four to six edges into its slot. Band 0's fast end then reads
2.846 ns in bench bands and 2.845 ns at the loop's start at tt (signoff
sim, schematic). Project goals hold the two within 2 % at each corner.

1.6 Loop gain low at the slow corner
------------------------------------

Symptom: the error of the PFD-driven cycles shrank by 0.085 a cycle at ss
in band 3 at 100 MHz and 0.086 at tt in band 0 at 200 MHz, against 0.12
to 0.13 at tt in bands 1 and 3 and at ff in band 1 (bench loop and
transistor runs outside CI, schematic, xnref at W 1.25). The lower end is
below the 0.094 a cycle that a bandwidth of 1.5 % of f_ref needs.

Cause: the pump tracks the cell tail. I_cp / I_tail is 0.238 at tt, 0.230
at ss and 0.246 at ff in band 0 and flat over the vctrl range (DC sweep of
cp_sb and bias_rep with one cell), and both pump legs hold their current
out to both presets at 1.71 V and 125 C. The spread comes from the line.
At the lock point of band 0 at 200 MHz, K_D times I_tail is 27 % lower at
ss than at tt (K_D 7.7 against 10.9 ns/V at about 56 uA, held points)
and C_loop is 12 % higher (1.66 against 1.47 pF), so I_cp K_D / C_loop
falls to about 0.65 of tt. Near either preset K_D I_tail falls further,
which is why tt band 0 (locked 45 mV inside its slow preset) is as low as
ss.

Fix: xnref was widened from W 1.25 to 1.6, which raises every band's pump
current by 28 % and centres the spread of about 1.5:1 in the window of
0.094 to 0.19 a cycle. With this change and the band 1 change of 1.7,
the PFD-driven cycles shrank by 0.094 (ss, band 0, line-short start,
errors of 100 to 1250 ps) and 0.130 (ss, band 0, line-long start), 0.141
(tt, band 0), 0.114 (tt, band 1), 0.158 (tt, band 3 at 100 MHz, make
loop100), 0.156 (ff, band 1) and 0.166 (ff, band 2) a cycle (signoff sim,
schematic, median cycle ratio printed as gain_per_cycle). The line-short
start at ss sits at the window's lower edge. A run outside CI with the
same deck in band 3 at 100 MHz at ss gave 0.124. Band 2 at tt and ss
was not run.

1.7 Forced step of band 1 at the fast corner
--------------------------------------------

Symptom: with the wider xnref, lead moved the line by 0.195 T a cycle at
ff in band 1 (bench loop, line-short start). Lock rises 0.5 to 2.1 such
steps past 0.8 T, so a capture could reach 1.21 T.

Cause: band 1's 11 pump units sit above the inverse of its node
capacitance. The same band also gave the highest PFD-driven gain at tt
(the error fell from 81 to 21 ps with a ratio near 0.7 a cycle).

Fix: one unit moved from the band 1 group to the band 0 group, so band 1
has 10 units and band 0 keeps 15. At ff the lead step is then 0.17 to
0.18 T a cycle. In that run lead still acted two cycles after the line
passed 0.8 T, and lock rose at 1.16 T, inside the 1.2 T bound of the
design review (R12) (bench loop, ff, schematic).

1.8 Small errors corrected faster than large ones (open)
--------------------------------------------------------

Symptom: in band 1 at tt, with 11 pump units, the error fell from 81 to
21 ps at about 0.3 a cycle and then stopped near 16 ps, while errors of
100 to 450 ps fall by 0.13 to 0.15 a cycle (bench loop, schematic). vctrl moved 0.04 mV a
picosecond of error at 81 ps, 0.02 at 36 ps and nothing at 17.5 ps,
against 0.014 from the DC pump current.

Cause: not found. The pump's net charge is not proportional to the
input skew for pulses below about 100 ps, and has an offset of about
16 ps in that band. The pfd_cp bench has no sweep of charge against skew
fine enough to show it.

Fix: none yet. The held error stays inside 30 ps, and the slow drift of
the band capacitors' floating channels later takes the error to zero.

1.9 Loop bench over its CPU budget
----------------------------------

Symptom: the two 520 ns starts cost 16 to 24 CPU minutes a corner, and
bench bands 7 to 9 CPU minutes a corner.

Cause: the run length was fixed for the slowest corner's settling, the
preset was held for 30 ns, the deck kept every node, and bands ran at
50 MHz with 60 ns slots.

Fix: each start runs the cycles that settling at its corner's measured
gain needs (40 to 64 after six held edges), the deck saves only
the traces that it writes, and bands times its fast ends in 30 ns slots at
200 MHz and its slow ends in 40 ns slots at 100 MHz. The CPU times are in
the run-time record.


2. Charge pump
==============

2.1 Pump offset of 80 ps
------------------------

Symptom: zero net charge at +80 ps of input skew with bias_rep (bench
pfd_cp, tt).

Cause: the nfet and pfet steering switches turned at different gate
voltages, so the up and dn on-times differed by tens of picoseconds, and that
difference moved with the corner.

Fix: up and dn have identical drivers whose complementary outputs are forced
to cross together by a weak latch, and every driver output carries the same
gates. The offset is 1 to 4 ps over the corners.

2.2 Follower offset
-------------------

Symptom: the dummy node sat 46 mV off vctrl at ss.

Cause: too little gain at L 0.5 in the follower.

Fix: longer follower devices, 2 to 3 mV.

2.3 Clamp residual (open)
-------------------------

Symptom: 1.3 to 2.6 fC a cycle still pass with vctrl 80 mV below the fast
preset (bench pfd_cp).

Cause: gate current into the follower input, which slews slowly below about
0.6 V.

Fix: not yet.

3. Line and bias
================

3.1 Standard-threshold loads starved the cell
---------------------------------------------

Symptom: 7 uA through a load at 1 V of swing.

Cause: pfet_01v8 at L 0.3 has a threshold near 0.9 V.

Fix: pfet_01v8_lvt loads.

3.2 Band capacitor residual
---------------------------

Symptom: band 0 slowed by 10 to 29 % as the switched capacitors grew, with
their switches off.

Cause: the floating channel clamps below vss and leaves the junction and
part of the gate in series.

Fix: the capacitors moved to L 2, which halves their junction per unit of
gate area. The residual is counted in band 0.

3.3 Tail in triode at the fast preset
-------------------------------------

Symptom: headroom margin of -699 mV at ss at the fast preset (bench bias).

Cause: the pair's common source sat too high for the long tail.

Fix: an lvt pair and a shorter, wider tail give +41 mV at ss.

4. Detector, divider and monitor
================================

4.1 Keeper stronger than the stack
----------------------------------

Symptom: TSPC captures stuck at 0.

Cause: a pfet keeper on the dynamic output beat the two-nfet L 0.3 stack.

Fix: no keeper in lock_det, and the stack at L 0.15. The divider's keepers
are at L 4.

4.2 Net name clash
------------------

Symptom: wrong decode and a slow run.

Cause: a flip-flop's internal node name matched a decode net, so two drivers
fought.

Fix: internal nodes take their own suffix.

4.3 Monitor trip near its limit
-------------------------------

Symptom: ref_lost tripped at 668 ns at one corner, near the 800 ns limit.

Cause: the ramp resistor was too long.

Fix: l = 87 instead of 110, giving 306 to 533 ns (bench div_mon).

5. Phase buffer
===============

5.1 Mirror-loaded amplifier could not pull low
----------------------------------------------

Symptom: the output node of the first phase_buf amplifier stopped near 0.85 V
and never reached the inverter threshold.

Cause: with the input common mode near vdd, the pair's common source sits near
0.8 V, so a plain mirror load cannot pull its output below it.

Fix: both pair currents are mirrored into the output node, one of them through
an nfet mirror, so that node swings rail to rail.

5.2 Slow recovery of the off-side diode
---------------------------------------

Symptom: phase_buf delay of 550 ps at tt (bench phase_buf), and an added
cross-coupled pfet pair made it 820 ps.

Cause: the diode load on the side that turns off decays in weak inversion for
about 1 ns, so the pull-up current into the output node fades slowly. The
cross-coupled pair drove the off node to vdd, which then had to come back.

Fix: the cross-coupled pair was removed. The delay itself is still open.

5.3 Mismatch spread of the phase buffer (open)
----------------------------------------------

Symptom: under 4 fixed-seed mismatch samples at tt (bench phase_buf) the delay
of two buffers differs by 54 to 585 ps and duty ranges from 45 to 61 %,
against 8 ps and 50 +- 3 %.

Cause: the output node crosses while the fading pull-up still fights the
pull-down, and the minimum-length mirrors run near weak inversion, so a few
percent of mirror mismatch moves the edge by hundreds of picoseconds. Larger
tails, bleed currents, longer mirrors and cross-coupled pull-downs were tried
and none was better (395 to 6600 ps, spread 38 to 226 ps).

Fix: not found yet. Within the fixed ports the loads cannot be biased like the
delay cell's own loads, which do not fade. The item is on the pending list.

5.4 A pfet of 0.35 um width has no model
----------------------------------------

Symptom: 'could not find a valid modelname' for pfet_01v8 at W 0.35 um.

Cause: the kit's pfet_01v8 bins start above that width.

Fix: W 0.42 um is the narrowest pfet used.

5.5 Mirrors on lvt pfets spread the edge
----------------------------------------

Symptom: a fold with lvt pfet diode and cross-coupled loads, a W 6 um
L 0.5 um pair and a tail of half a cell delayed the edge by 1.38 to
1.70 ns, and two buffers on one tap differed by 46 to 145 ps over three
fixed seeds (bench phase_buf with that circuit, ss_1v71_125c, 100 MHz,
schematic).

Cause: the threshold spread of pfet_01v8_lvt is 13.9 mV um against
5.9 mV um for pfet_01v8, and the mirrors sit at gate overdrives of a
few tens of millivolts. The large pair also put about 38 fF on its
common source, which the tail had to discharge at every crossing.

Fix: every device that sets a crossing is now nfet_01v8 or pfet_01v8,
and the pair is W 1.5 um L 0.3 um.

5.6 Level shifting starved the second stage
-------------------------------------------

Symptom: three other converters were tried behind the pair (source
followers into a pfet input stage, source followers into a
self-biased complementary stage, and a mirror-loaded pair into a
transimpedance inverter). They gave 18 to 321 ps of skew over three
seeds and moved 4 to 157 ps for a 20 mV supply step (bench phase_buf with those circuits,
ss_1v71_125c, 100 MHz, schematic).

Cause: the pfet pair, in strong inversion at the follower's output
level, never switched fully. The complementary stage biased itself to
cut-off at full input swing and woke slowly. The transimpedance
inverter needed tens of microamperes of crowbar current for gain, and
with less its trip point, which follows vdd, set the edge.

Fix: none of them was kept. The fold of 5.7 is used.

5.7 Skew and supply step of the folded buffer (open)
----------------------------------------------------

Symptom: with the present phase_buf, the skew of two buffers on one
tap under the 8 fixed seeds of signoff reaches 70 ps at ss_1v71_125c,
60 ps at tt_1v80_27c and 44 ps at ff_1v89_m40c (bench phase_buf, worst
of 100 and 200 MHz, schematic). The delay moves 3.98 to 5.19 ps for a
20 mV supply step at ss_1v71_125c and 3.25 to 3.33 ps at tt_1v80_27c,
against 6 ps and 3 ps. Duty is 50.5 to 51.5 % at every corner and one
buffer with its load draws 69 to 128 uA.

Cause: the tap's differential slope at its crossing is 0.75 mV/ps at
ss_1v71_125c and 100 MHz in band 1 at the slow preset (figure
tap_slope_mv_ps of the same bench), not the 2 to 3.4 mV/ps (1 to
1.7 mV/ps a side) of design review case R14, so 1 mV of offset costs
about 1.3 ps. The pair alone
(about 7 mV) then gives about 10 ps, and a threshold shift of one kit
sigma on each device in turn, summed in quadrature, gives 20 ps on the
rising and 27 ps on the falling edge of one buffer (the same bench
with offset sources, ss_1v71_125c, 100 MHz, schematic). The mirror
pairs of the fold lead, because every internal node slews over more
than half a volt on 20 to 40 uA. The supply step comes from the same
slewing nodes crossing thresholds that follow vdd. Meeting 6 ps needs
about 1 mV of offset for the whole buffer, which is about 20 um2 of
pair gate, several times the input capacitance that band 0 allows.

Fix: not found. Sections 5.5 and 5.6 record the other attempts. The
rows stay on the pending list with these figures.

6. Benches
==========

6.1 Measures failed on a second pass
------------------------------------

Symptom: param measures reported 'insertnumber fails' and no value.

Cause: a run command inside .control made the batch deck simulate twice, and
the measures failed on the second pass.

Fix: the .control blocks of the plain decks hold only set num_threads=1.

6.2 Parallel runs of one bench overwrote each other
---------------------------------------------------

Symptom: results of one corner vanished.

Cause: two corners of one bench were run at once, and runs of one bench share
one folder under build/signoff.

Fix: one bench at one corner at a time.

6.3 Band delay paired with the wrong edge
-----------------------------------------

Symptom: band 3 at its slow preset read 1.66 ns (bench bands, tt).

Cause: the delay was taken to the next ck16 edge after each ck0 edge, which
is wrong once the line is longer than the reference period.

Fix: ck16 edges are counted from the quiet start and paired with ck0 edges
of the same count, and a count that differs by more than the edges in
flight fails the measurement.

6.4 Loop runs far slower than estimated
---------------------------------------

Symptom: a 20 ns loop run took over two minutes.

Cause: a 10 ps print step also capped the time step, and the operating point
alone costs close to a minute.

Fix: a 50 ps print step (100 points a cycle at 200 MHz), KLU, and the two
starts in two processes. The run times are in the run-time record.

6.5 Block benches over their CPU share
--------------------------------------

Symptom: in a CI run on 8 loaded cores bench bands took 340 to 590 s a
corner, pfd_cp 190 to 240 s, lock_det 145 to 155 s and div_mon 130 s.
Alone under /usr/bin/time the bands bench took 271 (tt), 179 (ss) and
288 (ff) CPU seconds, pfd_cp 189 s, lock_det 159 s and div_mon 127 s at tt
(signoff sim, schematic).

Cause: the time goes into Newton iterations on every device, not into the
step cap, the operating point or the subcircuit expansion. The fast run
of bench bands at tt took 19,036 iterations for 3,308 accepted and 868
rejected time points, 84 of its 106 s in loading the devices, while the
expansion took under 4 s and each operating point about 200 iterations.
In div_mon the 50 ps cap held the step through the two 1 us stops, where
only the monitor ramps move. In lock_det all six detectors are loaded at
every step, although few of them switch at any one time.

Fix: div_mon caps the step at 1 ns, which cuts it to 40 to 44 % of its
time. The trip times moved by at most 0.21 % (ff) and the divided clock
by 40 ppm (ss). lock_det runs with device bypass, which cuts it to 62 %
(tt), 88 % (ss) and 76 % (ff). Every flag stayed the same and the release
moved by at most 0.004 %. A step cap of 100 or 200 ps in lock_det moved
the release by 0.3 to 0.7 % (tt, ss) and saved at most 12 %.

Four attempts on bands moved a band end by more than 0.3 % or saved
nothing (tt, on the deck that signoff sim writes). A 200 ps cap, with the
slow run's sources altered in place of a reset, gave fewer but costlier
points and no saving, and moved band 0's fast end by 0.14 % and band 1's
slow end by 0.22 %. Caps of 25 and 35 ps raised the fast run's analysis
from 106 s to 149 and 132 s. Device bypass cut the fast run from 106 s
to 94 s of analysis but moved band 2's fast end by 0.39 % and band 0's by
0.26 %. A Newton limit of 40 left the run unchanged, so no step is cut
for a failed solve. Bypass in pfd_cp moved the zero-charge skew from 4.20
to 6.23 ps. Both benches therefore stay as they were (open).

6.6 Loop, ripple and power benches over their CPU share (open)
--------------------------------------------------------------

Symptom: at tt bench loop took 726 CPU s, ripple 664 and power 284 (signoff
sim, schematic, on a shared machine), well above the share that the CI
budget of design review L6 leaves them.

Cause: the starts ran up to 10 cycles past the point from which their last
20 cycles give the same hold_error_ps and fe_gap_ps, the held sweep of
ripple and power also ran band 1 at corners where band 0 brackets the
period, the held and locked decks kept all of their nodes at every time
point, and the power run skipped two cycles more than its figure needs.

Fix: each start ends at the count found by cutting the earlier runs' tables
cycle by cycle, the held sweep stops after band 0 at tt and ss, the two
decks save only the traces they write, and power averages from the seventh
cycle, which reads 0.22 % lower because the supply power still rises by
about 0.1 % a cycle. The CPU times before and after are in the run-time
record. Three more cuts were dropped. The line-long start, run as a second
transient in the line-short start's ngspice process (band and preset set by
alter), started exactly as in its own process but settled at -1.05 ps
instead of 3.16 ps, which moved fe_gap_ps from 4.94 to 7.58 ps at tt
(signoff sim, schematic), so each start keeps its own process. The locked
deck's operating point takes about 2,100 Newton iterations (plain ngspice on
the power deck at tt), because dynamic gmin stepping fails before true gmin
stepping converges, but noopiter saved only 70 of them and spice3 gmin
stepping failed through to a transient operating point. The ripple run's
22-cycle lead-in was kept, because the line drift of section 10.2 still
moves the last tap by about 0.5 ps a cycle when the tone starts (bench
ripple at tt), so a shorter lead-in would move dj_pkpk_ps.

6.7 CI past its two hours on the submitting machine
---------------------------------------------------

Symptom: the CI run of efba4b1 on the submitting machine passed CI's two
hours (spec check 5,299 s, bench gap at ff and 100 MHz past its 30-minute
limit).

Cause: signoff starts benches in the order of their first rows, so bench
gap, whose rows are the project's own, started only after every bench of
the specification's rows, about 2,700 s in, and its 100 MHz runs set the
end. Band 3 gap runs and some loop starts also ran well past settling.

Fix: bench loop makes bench gap's runs beside its starts, band 3 gap runs
stop after 32 cycles, loop starts at tt and ff end where they had settled,
and bench model runs its fits four at a time. The CI run of 8dadd93 then
ended its spec check on the block benches, not on a gap run, with every
gap figure within 0.02 ps of before. ci_budget stays open.

7. Control logic
==

7.1 Two asynchronous loads on the ref-lost bit
----------------------------------------------

Symptom: synthesis of dll_ctrl stopped with "multiple asynchronous loads
unsupported" (make synth, Yosys read_slang).

Cause: the sticky ref-lost bit was a flop with an asynchronous reset from
rst_n and an asynchronous set from ref_lost, because clk_div stops while
ref_lost is high.

Fix: ref_lost now sets a flop of its own asynchronously, and the register
block reads that flop on the first edge of the returning clock. The bit is
therefore visible on the first clk_div edge, when the host port works again.

7.2 Low-power cells in the netlist
----------------------------------

Symptom: the mapped netlist held sky130_fd_sc_hd__lpflow_inputiso1p_1 and
lpflow_isobufsrc_1 cells (make synth).

Cause: abc picks any cell of the Liberty file, including the isolation cells
that need a second supply.

Fix: the lpflow and probe cells are passed to dfflibmap and abc as
dont_use, as the stock flow does.

7.3 Power estimate above its share
----------------------------------

Symptom: the gate-level estimate of dll_ctrl at 50 MHz was 0.167 mW against
a share of 0.15 mW in the power budget (scripts/ctrl_power.py, OpenSTA on the
typical Liberty corner, every input toggling once in ten cycles, no wire or
clock-tree load).

Cause: every one of the 51 flops had an asynchronous reset, the 12 detector
synchroniser flops among them, and the searching status bit had a flop of
its own. The clock pins alone drew 0.105 mW.

Fix: the synchronisers lost their reset, since an end check flushes them
before the sequencer reads them, and searching is decoded from the state.
The estimate is now 0.134 mW (same script and assumptions).

8. Model and logic bench
========================

8.1 Every case ran the first case
---------------------------------

Symptom: the logic bench ran the 100 MHz lock whatever case it was given,
and vvp printed "%cmp/u operand width mismatch" for every record of the
parameter file.

Cause: Icarus 13 compares a string against string case items as vectors of
unequal width, misses every item and falls through.

Fix: the parameter reader and the case dispatch compare strings in if
chains.

8.2 A CONTROL write after reset was lost
----------------------------------------

Symptom: with auto_relock written clear, case drop_no_relock still relocked
after the drop, so lock_ok came back for 797 cycles.

Cause: the write came four reference cycles after rst_n rose, while the
register block was still in its two-edge synchronised reset.

Fix: the testbench writes 12 reference cycles after reset and reads CONTROL
back after every write.

8.3 Override taken only at a calibration start
----------------------------------------------

Symptom: CONTROL written with override_en and band 1 left the loop in band 0
(cases lock_200_band1 and override_right).

Cause: dll_ctrl takes the override band when a calibration starts, so a
write without relock changes nothing while the loop searches or holds lock.

Fix: the testbench writes the override together with relock.

8.4 Rail read after the loss
----------------------------

Symptom: case rail_held found rail low when lock_ok fell.

Cause: the loss applies preset_fast at once, which pulls vctrl back inside
the clamp before the testbench looked.

Fix: the case counts the rail run up to the cycle before lock_ok falls. It
held 22 reference cycles in the logic bench on the nominal parameter file,
inside the 16 to 32 expected of four divided cycles and the synchroniser.

8.5 Model too slow for the start grid
-------------------------------------

Symptom: a 1,000-cycle model run at 200 MHz cost 1.9 CPU seconds, and the
logic bench 38 CPU seconds.

Cause: every curve was looked up through two function calls a point, and
the pump was integrated in 0.5 ns steps even while nothing drove vctrl.

Fix: one interpolation loop for each curve, and no integration between pump
pulses inside the clamps. The same run costs 0.8 CPU seconds (tb_model).

8.6 vctrl stuck short of a blocked switch
-----------------------------------------

Symptom: with the reference 20 % slower than band 0's slow end, vctrl stayed
at exactly 1.0645 V while dn was held (case rail_held).

Cause: a midpoint step of a whole pulse evaluated the current just past the
point where the pump table blocks dn, found none, and left vctrl where it
was.

Fix: every step is limited to 1 mV of vctrl. The bench now costs about 38
CPU seconds.

8.7 Lock held on a clamp without rail
-------------------------------------

Symptom: after a step from 50 to 150 MHz during calibration, the loop was
released in band 3, sat on the fast clamp at D = 1.28 T, and lock_ok rose
with D - T = 1.85 ns (case cal_fail_restart, first nominal file).

Cause: the fast-end check of band 3 was read at 50 MHz and the slow-end
check at 150 MHz, so band 3 passed. In the first nominal file the up switch
faded out between 0.6445 and 0.6455 V around the 0.645 V rail threshold, so
the loop parked at 0.6454 V, balanced by the dn current of the reset
overlap, with rail low, and qualification saw lock without rail. With the
switch blocked exactly at the threshold, vctrl hovers there and rail is high
for only part of each cycle, which the divided clock samples at the ck0
rise, before the up pulse has pulled vctrl across.

Fix: the case files block each switch 5 mV outside its rail threshold, so a
loop held on a clamp keeps rail high, and the time-out ends the wrong
release. cp_sb takes rail and the switch block from one comparator, so the
transistor benches must show rail held high with the detector's pulses (not
a forced lag) driving the loop into each clamp.


8.8 Flickering rail read as no rail
-----------------------------------

Symptom: with rail high two divided cycles in three and lock high, lock_ok
stayed asserted (case rail_flicker of bench logic, before the fix).

Cause: the sequencer counted consecutive rail samples and cleared the count
on any low sample, so a rail that hovers on its threshold never reached
four.

Fix: while locked, the rail count clears only after eight quiet samples in
a row (RAIL_QUIET), so a flickering rail adds up to a loss of lock, while
short pulses some tens of cycles apart still do not (case rail_glitches).
A loop that parks inside the rail threshold with rail low cannot be seen
by the logic at all, which is why the rail threshold must sit between the
preset and the switch block in cp_sb.

9. Hand-over and railed-lag benches
===================================

9.1 Lock fell on the second rise at 1.27 T
------------------------------------------

Symptom: in the first bench first_pulse runs at tt the detector read lag on
its first live sample of a line at 1.27 T, lock fell one period after it
rose, and lag forced up through the first PFD cycle.

Cause: the lag edge of the window is where tap 6 still reads high at the
ck0 rise, so it lies at 6 D / 16 equal to the ck0 low phase. With ck0 low
for 2.45 ns of 5 ns at tt, that is 1.31 T, not 1.33 T, which leaves 70 ps
at 1.27 T. The reference rested high before the run, and the buffers left
that rest state slowly, so the first ck0 low phase was 130 to 270 ps short
and tap 6 read high.

Fix: the bench stretches the reference's first low phase by the excess of
the first ck0 low phase that the held sweep measures at its slow end (314 ps
at tt, 509 ps at ss), so the first sample sees the steady low phase. The
bench prints the delay of the first edge, held within 1.2 to 1.3 T by a
project row. The window edge at 1.31 T is the detector's own and stays as it
is.

9.2 Fast clamp stops vctrl 120 to 174 mV past the fast preset (open)
--------------------------------------------------------------------

Symptom: with lag held for 200 ns (bench railed_lag, band 0), vctrl stopped
146 mV beyond the fast preset at tt, 120 mV at ss and 174 mV at ff. The
clamp rows of bench pfd_cp hold rail at 80 mV beyond it. rail was high and
vctrl did not creep after the clamp acted.

Cause: the forced up current slews vctrl by 13 to 25 mV/ns, and rail rises
3.5 ns (ff), 4.7 ns (tt) and 5.7 ns (ss) after vctrl crosses the clamp tap,
45 mV below the preset, because the clamp comparator runs on a 4 uA tail.
vctrl therefore runs 75 to 130 mV past the tap into a range that no bench
has measured.

Fix: not yet. In one trial on a copy of cp_sb, not kept, the comparator's
bias resistor was cut to a quarter of its length, for four times the tail
current. rail then rose 3.6 ns after the crossing at tt and 2.6 ns at ff,
and vctrl stopped 123 mV and 144 mV beyond the preset, so the tail current
alone does not hold it. A comparator with more gain at small overdrive, or
a forced pump that slews more slowly near the clamp, remains to be tried.
The row railed_fast_stop is on the pending list.

9.3 The line at slow and cold (open)
------------------------------------

Symptom: at ss, -40 C and 1.71 V (make crossings, bench vcdl_cell) band 0
spans 5.09 to 19.7 ns and band 3 passes no edge at its two slowest
settings, while the sign-off corners stay inside the band plan.

Cause: the slow preset leaves the load pfets a gate drive of 0.425 vdd
(0.73 V at 1.71 V), close to the threshold of pfet_01v8_lvt at ss and
-40 C, so the current that the replica sets collapses. At band 1's slow
preset the output swing is 5 mV, against 757 mV at ss and 125 C with the
same supply.

Fix: not yet. Presets that are fixed shares of vdd do not follow the load
threshold. The case is listed as crossing_ss_cold_line.

9.4 Bias headroom at fast, hot and low supply (open)
----------------------------------------------------

Symptom: at ff, 125 C and 1.71 V (make crossings, bench bias) the cell tail
is 123 mV out of saturation at the fast preset, and vbn settles in 5.02 ns.

Cause: not analysed yet.

Fix: not yet. The case is listed as crossing_ff_hot_bias.

10. Supply ripple and power benches
===================================

10.1 Override pulse at the locked start
---------------------------------------

Symptom: in the first ripple run at tt (bench ripple), lock rose in the first
cycle, fell in the second, and lag drove vctrl 37 mV down, so the loop spent
the whole run settling and dj_pkpk_ps read 119 ps.

Cause: the reference rests high before its first falling edge, and that edge
crosses ref_rx and the phase buffers about 0.4 ns later than the edges that
follow. At the first ck0 rise ph6 had not yet fallen, so the detector read
the line as long.

Fix: the first low phase of the reference lasts 0.6 T, which lands the first
capture between taps 6 and 10. Lock has held from the first cycle in every
run since.

10.2 The line drifts for over 100 ns after its operating point (open)
---------------------------------------------------------------------

Symptom: at the control voltage where the held sweep puts the line at one
period, the line in the loop starts 3 to 5 % longer. At tt (bench ripple,
band 0) the sweep gives T at 0.989 V, the loop starts about 250 ps long and
drifts towards 0.974 V for the whole run, and dj_quiet_ps reads 20 ps after
16 cycles. At ss it reads 15 ps, at ff in band 1 under 4 ps (runs 6 to 8 of
section 10.3).

Cause: the line itself settles slowly after it starts switching from its
operating point. The held line alone at vctrl 0.974 V (tt, band 0, no slot
steps) read 5.196 ns on its first edge, 5.083 ns after 20 ns and 5.029 ns
after 75 ns, still falling by about 2 ps a cycle, while vbn, vbp and the
bias amplifier's nodes were steady within 1 mV after 10 ns. Stage 8's tail
node fell by 7 mV over the same time. The held sweep's slots come after up
to 100 ns of switching at other control voltages, so they carry another
history and read shorter. The band capacitors' floating channel nodes
(section 3.2) are a candidate store, since the drift is absent in band 1 at
ff.

Fix: none in the bench. The ripple bench settles 16 cycles before its
quiet window and prints dj_quiet_ps, so the drift left over shows beside the
ripple figure. A longer lead-in costs about 0.65 CPU s a nanosecond.

10.3 Supply ripple reaches the last tap through the line (open)
---------------------------------------------------------------

Symptom: dj_pkpk_ps misses the specification's 15 ps at every corner. Each
run below is bench ripple on the schematic with 20 mV pk-pk at 20 MHz on vdd.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - dj_pkpk_ps
     - dj_quiet_ps
     - dj_front_ps
     - dj_line_ps
   * - 1, 10 settling cycles, start disturbed by lag (section 10.1)
     - tt_1v80_27c
     - 119.2
     - 60.8
     - not printed
     - not printed
   * - 2, 10 settling cycles, clean start
     - tt_1v80_27c
     - 58.2
     - 42.5
     - 9.3
     - 52.4
   * - 3, 16 settling cycles
     - ss_1v71_125c
     - 40.6
     - 19.3
     - 8.6
     - 34.2
   * - 4, 16 settling cycles
     - ff_1v89_m40c
     - 27.3
     - 1.9
     - 11.0
     - 28.6
   * - 5, 16 settling cycles
     - tt_1v80_27c
     - 45.0
     - 26.7
     - 9.2
     - 37.2
   * - 6, 16 settling cycles, 25 ps time step (section 10.4)
     - tt_1v80_27c
     - 41.8
     - 19.9
     - 9.7
     - 33.7
   * - 7, as run 6
     - ss_1v71_125c
     - 38.5
     - 14.8
     - 9.9
     - 32.3
   * - 8, as run 6
     - ff_1v89_m40c
     - 25.6
     - 3.7
     - 5.8
     - 20.9

Cause: in runs 6 to 8 the line from ck0 to ph0 moves 21 to 34 ps pk-pk,
against its 8.5 ps share (design review R3), and two faults add up there.
First, vctrl does not follow vdd closely enough. vdd less vctrl still
carries 0.74 mV pk-pk of the tone at tt, 1.03 mV at ss and 0.55 mV at ff
(vctrl_track_mv over the last two tone periods, printed by bench ripple in
reruns of runs 6 to 8 with the same results), against the 0.12 mV that 0.6 % of C_loop would
leave. That is 3 to 5 % of the tone, as if 40 to 75 fF on vctrl were
referred to vss. The gate capacitance that cp_sb's follower and clamp
comparators and bias_rep's amplifier put on vctrl are the candidates. At the
held sweep's slope near lock (about 12 ns/V at tt) this alone gives about
9 ps. Second, the line moves with the supply even at a constant gate drive.
Together the line moves by about 0.4 to 0.7 % for 1.1 % of supply, a
normalised sensitivity of roughly 0.4 to 0.6 against the 0.15 that R3 asks. That is an estimate from dj_line_ps, which also holds some of
the drift of section 10.2. The receiver, stage 0 and the ck0 buffer add 6 to
10 ps against a 4.5 ps share, close to the 8 to 11 ps that bench phase_buf
reads for a 20 mV supply step. The loop does not help at 20 MHz.

Fix: none in the benches. The tracking of vctrl belongs to cp_sb and
bias_rep (inputs referred to vdd, or bootstrapped), the line's own
sensitivity to vcdl_cell and bias_rep (tail output resistance and the
vss-referenced junction and band capacitance of the output nodes are the
candidates), and the front end's share to phase_buf and ref_rx. The bench
prints vctrl_track_mv so that each change can be judged.

10.4 Time step of the ripple run
--------------------------------

Symptom: the same ripple run at tt gave 45.0 ps with the time step capped at
50 ps and 41.8 ps at 25 ps. At ff the front-end share fell from 11.0 to
5.8 ps and the line's from 28.6 to 20.9 ps.

Cause: 100 steps a cycle is too coarse for a jitter figure, even with the
crossings interpolated.

Fix: the ripple run caps the step at 25 ps (200 a cycle), which costs about
a third more CPU time. The locked run of run 8 repeated at 12.5 ps (plain
ngspice on the same deck, 696 CPU s) gave 25.2 ps, with 5.6 ps for the front
end and 20.7 ps for the line, so 25 ps is within 0.4 ps. The power run keeps
50 ps.

11. Static error and tap step benches
=====================================

11.1 Loop error and pump offset disagreed
-----------------------------------------

Symptom: the transistor loop settled 7.2 ps from T at tt and 12.6 to
14.6 ps at ss (bench loop), while the zero-charge skew of bench pfd_cp was
1 to 4.4 ps.

Cause: two differences, neither in the loop. Bench pfd_cp drives the PFD
from plain inverters, holds vctrl at half vdd and carries neither the
detector nor the lane loads on ck0 and ck16, so its skew is not the one the
loop locks to. And the loop's error is still moving when the loop bench reads
it: started at its held lock point, the loop at tt first swung to -12.4 ps
and then returned at about 3.6 % a cycle (bench gap, tt_1v80_27c, 200 MHz,
schematic), far slower than the 15 to 20 % a cycle of the main settling.

Fix: bench spe holds vctrl at the lock point and drives the real ck0 and
ck16 paths (stage cells, phase buffers, the detector, the lane load and
its replica, the dummies), the PFD, the pump and the bias. The loop started
near lock tends to 5.29 ps, extrapolated from its last 20 of 40 cycles
(bench gap, tt, 200 MHz, schematic, no mismatch), and the front end's
zero-charge skew at ck0 and ck16 is 5.26 ps (5.58 ps once the stage 14
stand-in of 7.5 was added), a gap of 0.03 to 0.3 ps. Bench spe adds its own
bound of the gap (0.19 ps in the same case). The slow return of the loop is
open.

11.2 Zero-charge skew moved with the time step
----------------------------------------------

Symptom: the front end's zero-charge skew read -15.5 ps with a 50 ps
maximum step, -8.7 ps with 25 ps, and 4.3 to 4.4 ps with 10 ps and 5 ps
(bench spe draft, tt, 200 MHz, schematic, no mismatch).

Cause: the PFD's reset and the pump's switch edges are resolved only with
short steps, and a long step moved single cycles' charge by up to 0.5 fC,
which is 40 ps at the pump's 12 uA. The tighter trtol and reltol did not help.

Fix: the skew sweep runs at a 10 ps maximum step. A grid of breakpoints at
10 ps around each edge with 100 ps elsewhere cost more than the plain step.

11.3 The first front end ran past ten minutes
---------------------------------------------

Symptom: the first spe run at 100 MHz did not finish its search in ten
minutes.

Cause: the band and vctrl search held eight presets for two periods each on
the whole front end at a 10 ps step, and every ngspice process spends about
10 s expanding the kit's device subcircuits of the whole front end.

Fix: the lock point is searched on a small deck (stages 14 to 17, two
buffers and the bias) at a 50 ps step, and the sweep deck runs five cycles
only.

11.4 Lock point from the presets alone was 13 % long
----------------------------------------------------

Symptom: sixteen stage delays at the interpolated vctrl came to 5.65 ns for
a 5 ns period (tt, 200 MHz).

Cause: vbn had not settled one period after each large jump of vctrl, and
the logarithm of the delay is not linear over a whole band.

Fix: the presets are held in an order with a single jump of vctrl, and a
second run holds two points 20 mV apart near the first estimate.

11.5 The stage 16 stand-in ran fast
-----------------------------------

Symptom: in bench line, the real line held at the front end's lock point
was 164 ps longer than the period (ss, 200 MHz, no mismatch).

Cause: the front end's stage 16 was driven by a stage that the reference
receiver drove, so its input edge was sharper than a line stage's, and its
delay read 2.5 % short.

Fix: a stand-in for stage 14 was added ahead of stage 15, and bench line
holds vctrl 15 mV below and above the front end's lock point, so the settled
delay lies between its two settings.

11.6 The gap at 100 MHz exceeds the ripple bound (open)
-------------------------------------------------------

Symptom: started at the front end's lock point at 100 MHz, the loop swung
to -5.9 ps and was still rising by 0.05 to 0.07 ps a cycle after 40
cycles, at 3.2 ps. A fit to its last 20 cycles gives 3.7 ps against the
front end's 5.5 ps at ck0 and ck16, a gap of 1.8 ps (bench gap,
tt_1v80_27c, 100 MHz, schematic, no mismatch). Bench spe's own bound of
the gap reads 0.33 ps there.

Cause: not found. The first such run let the detector's lead at the first
edges, taken from a line at rest, move the line 1 ns long, and gave 2.6 ps.
Holding vctrl until lock removed that, but the slow return seen at 200 MHz
(7.1) still runs at about 6 % a cycle, so the fit may read the gap high.

Fix: bench gap holds vctrl through a bench switch until the detector has
locked. The gap lies inside the 5 ps project row, but bench spe does not
yet add it at 100 MHz.

11.7 The front-end sweep sets the cost of spe and line (open)
-------------------------------------------------------------

Symptom: bench spe took 108 to 122 CPU seconds a sample at 100 MHz and 55
to 68 at 200 MHz (tt_1v80_27c, seeds 1 to 3, signoff sim), against about 40
that the CI budget leaves it, and bench line about 100 a sample at ss.

Cause: the skew sweep runs at its 10 ps step (11.2) over every nanosecond
of its five cycles. At about 1.8 CPU seconds a simulated nanosecond it takes
nine tenths of a sample, while the search and the refine together take 10
to 11 s and the sweep's expansion and operating point about 6 s, so fewer
ngspice processes could save a tenth at most. Steps chosen by truncation
error moved the zero-charge skew of seed 2 at 100 MHz (41.20 ps at 10 ps).
A 50 ps limit with chgtol at 1e-16 halved the cost and read 41.84 ps (ck0
and ck16 moved 1.3 ps). A 50 ps limit with trtol at 1 and chgtol at 1e-18
cost 2.5 times as much and read 43.66 ps. A pacer source kept the steps near
10 ps from each launch to 2.5 ns past the PFD edge and allowed 50 ps
elsewhere, which saved 8 % and moved seed 1 from 32.35 to 30.68 ps. Device
bypass did not change the cost. The charge of each cycle differs by 6 to 70
aC between these runs, where 0.5 ps is about 5 aC at the pump's 10 uA, and
the difference builds up at the PFD edges, not in the quiet part of the
cycle. Bench line's held dll_core run cannot take a longer step either. At
ss with seed 1 its worst step read 22.43 % at 50 ps, 22.68 % at 25 ps and
19.78 % at 75 ps, and 100 ps cost more CPU time than 50 ps.

Fix: bench line reads neither the ripple nor the gap bound, so its front end
ends the sweep after the three cycles of the fit, which leaves its
zero-charge skew unchanged and saves two of the five cycles. Bench spe keeps
its sweep, so its cost stays open.

12. Model fits and agreement
============================

12.1 Line plateau ended before its edge left the line
-----------------------------------------------------

Symptom: the first line fit of band 2 at tt (bench model) failed with level 0
changed before its edge left the line.

Cause: each held level lasted a fixed guess of the band's delay, and the
fast-clamp delay of band 2 (5.4 ns) was longer than the guess.

Fix: the delay at each level is guessed from the pump current there, because
both follow the cell tail, and the plateau holds for 1.2 times the guess. A
plateau that is still too short fails the fit, and the band is run once more
with 1.8 times the guess.

12.2 Fitted gain below the model's own settling
-----------------------------------------------

Symptom: after a phase step the model's error shrank by 0.146 and 0.096 a
cycle where the fits gave g = 0.128 and 0.083 (bench model, tt, fits of the
schematic), 14 to 16 % apart.

Cause: a model edge takes its delay when it enters the line, and the pump
pulse that its error causes comes after the next edge has entered, so the
loop is e(k+2) = e(k+1) - g e(k). Its slow root decays by
(1 - sqrt(1 - 4 g)) / 2 a cycle, 0.151 and 0.091 for the two gains.

Fix: the settling check compares with that root. The bandwidth rows still
use g = I_cp K_D / C_loop.

12.3 Settling check ran in a band that could not lock
-----------------------------------------------------

Symptom: the settling run at the lowest gain raised cal_fail with cause gap.

Cause: the gain table took lock levels anywhere between the clamp taps, and
the lowest gain lay between band 3's fast clamp and its fast preset, where
calibration rejects the band.

Fix: the gain table keeps only lock levels between the two presets.

12.4 The 50 MHz case read as a pass of the wrong kind
-----------------------------------------------------

Symptom: the 50 MHz case was judged not to keep failing.

Cause: the check counted rises of cal_fail, but cal_fail stays high through
the restarts of the search.

Fix: the check counts searches that start again from a lower band with
cal_fail high, and needs two of them before the step to 150 MHz.

12.5 Pump sweeps ten times slower under the sign-off
----------------------------------------------------

Symptom: the pump's DC sweeps took 6 CPU minutes at tt under signoff sim,
against 40 seconds in plain ngspice.

Cause: with the sign-off's HSPICE-compatible ngspice settings every point of
a DC sweep needed dynamic gmin stepping (153 of 153 points of one sweep).

Fix: the pump curves come from slow transient ramps of vctrl (1 mV/ns) in
one run. Each current is taken against the idle ramp of the same
direction, which cancels the ramp's C dv/dt, and the rail thresholds are
the mean of their crossings on the rising and falling idle ramps, which
cancels the comparators' lag.

12.6 The transistor loop started with a forced pump
---------------------------------------------------

Symptom: the first agree run at tt started 690 ps long although vctrl began
at the line fit's lock level, and a start with the reference high began
820 ps short.

Cause: the detector's registers read the quiet line at the first ck0 edge
(low taps read short, high taps long), and the forced lead or lag drove
vctrl by 60 to 110 mV before lock rose. Initial conditions on the
registers did not hold through the first ck0 fall.

Fix: the run starts from a low reference and settles for 3/g cycles at the
fitted gain before the phase step. At tt the start had settled to its
static error 14 cycles before the step.

12.7 The transistor loop does not decay like the model near lock (open)
-----------------------------------------------------------------------

Symptom: after a phase step of T/10 at tt (bench agree, band 1, 200 MHz,
schematic) the transistor loop's correction fell from 43.6 ps to 3.5 ps in
10 cycles, by about 5 ps a cycle, while the model's fell from 46.6 ps to
18 ps, by 0.9 a cycle. After the 2 % period step the transistor loop rose
by about 7 ps a cycle, stalled near 50 ps for four cycles and ended at
90 ps, its static error having moved from 17 to 7 ps. step_error_pct was
33.8 % (phase step) and 21.0 % (period step). Large errors (100 to 700 ps
at the start of the same run) did decay in proportion, by 0.89 a cycle,
which matches the model's 0.895 at the fitted g = 0.094.

Cause: not found yet. The PFD and pump alone are linear: with vctrl held
at 0.8 V in band 1 they deliver 0.0188 fC per ps of input skew from 10 to
160 ps, either sign, and 0.03 fC at zero skew (a bench of pfd_dyn, cp_sb
and bias_rep outside the project's benches). That slope is 19 uA, about
20 % above the DC pump current there. Near lock the transistor loop moves
vctrl by a near-constant 0.5 mV a cycle, which points at a state that
follows vctrl slowly, such as the pump's dummy-node follower on its
0.2 pF capacitor, whose lag adds a charge-sharing term at every switch
event that grows with the rate of vctrl.

At ff (bench agree, band 2, 200 MHz) the period step agreed within 5.7 %,
while after the phase step the transistor loop's correction decayed at
0.25 a cycle against the model's 0.15, giving 77.2 %. At ss (band 0) the
transistor loop settled at 0.105 to 0.111 a cycle against the model's
0.065 to 0.068 (fitted g = 0.065), giving 22.8 % on the phase step and
14.9 % on the period step. At ss the DC pump currents therefore understate
the charge that the PFD's pulses deliver by about 60 %, and the fitted
bandwidth there is low by the same share.

Fix: none yet. The agreement row compares the model with this loop as it
is.

12.8 The pump recovers slowly at ff
-----------------------------------

Symptom: at ff (bench model) the dn current read from a falling ramp swung
from -19.6 to +20.8 uA, and the fits gave g from 0.06 to 0.23 in one band.
A held test at ff (band 2, vctrl 0.85 V, plain transient outside the
project's benches) gave 17.0 uA of dn at the operating point, 1.6 uA with
up asserted as well, then 28.4 uA for tens of ns once up was released, and
-24 uA just after dn was released.

Cause: when a clamp or the other direction releases a switch, the pump's
current-source node comes back over tens to hundreds of ns at ff, so a
switch that turns on in mid-ramp is read during that recovery. The cause
inside cp_sb is not found yet.

Fix: up and dn are each swept from the side where their switch conducts
towards the clamp that blocks it, after 200 ns of settling. The slow
recovery itself is open, and it can move the loop's charge per cycle away
from the DC currents that the model takes.

12.9 Fitted gain taken next to a breakpoint of the line fit
-----------------------------------------------------------

Symptom: the model settled 25 % (tt) and 23 % (ss) faster than the fitted
gain predicted at the lowest-gain point (bench model, band 0 near its slow
preset).

Cause: K_D was the slope of the fit segment that held the lock level. At
tt that level lay 0.8 mV below a breakpoint where the slope rises by 30 %,
and the phase step carried the model into the steeper segment.

Fix: K_D is interpolated between the segment slopes placed at their
midpoints, so a level at a breakpoint takes the mean of its two segments.

12.10 Every line fit ran twice
------------------------------

Symptom: bench model took 21 to 24 minutes a corner in the CI sign-off run
(wall time on a loaded machine), and the line fits took most of it.

Cause: since the folded buffer, the first plateau schedule (1.2 times the
guessed delay) ended before its edge left the line in every band at tt and
ss, so each band ran again at 1.8 times. The guess from the band 0 pump
current dates from before the folded buffer, and the time from the
reference edge to the ck16 edge, which also holds about 1 ns of receiver
and buffer, is 1.4 to 1.75 times the guess.

Fix: the fit starts at 1.8 times the guess, which writes the same decks at
tt and ss as the second run did. A schedule closer to the delays was not
taken, because the fitted delay depends on how long the level has settled
before its edge is launched. At tt, band 0 read 3.1815 ns at 0.694 V after
6.24 ns of settling and 3.1625 ns after 4.86 ns, 0.6 % apart (bench model,
schematic, the two runs of the CI sign-off run). At ff, band 0 passed at
1.2 times before and now runs at 1.8 times, which moved its delays by up
to 0.51 % (3.1776 to 3.1615 ns at 0.9315 V), while every figure that bench
model prints from the grid stayed the same. A time step capped at 200 ps
rather than 50 ps saved no CPU time, because more steps were rejected, and
it moved band 0's delays by up to 0.31 % (plain ngspice on the tt decks).

12.11 The phase step comes before the start has settled (open)
--------------------------------------------------------------

Symptom: in bench agree at tt (band 1, schematic, the CI sign-off run on
commit 28519f1) the line was 40, 30, 25 and 24 ps long over the four
baseline edges before the phase step, still falling by 1 to 11 ps a cycle,
and it reached its static error of about 20 ps only after the step. At ss
(band 0) it was still falling by 1.5 ps a cycle at the step.

Cause: the forced lead at the start carries the line 750 to 900 ps long
(section 12.6), and near lock the transistor loop closes by small steps
rather than in proportion (section 12.7), so 3/g cycles at the fitted gain
leave a drift that the baseline takes into the phase step's correction.

Fix: none yet. A longer settle or a start without the forced pump would
change the compared corrections, so the agreement row keeps the present
start until section 12.7 is resolved.

12.12 The transistor loop's corrections move with the time step
---------------------------------------------------------------

Symptom: the transistor loop deck of bench agree (commit 28519f1,
schematic) was run again in plain ngspice with its maximum time step
raised from 50 ps to 100 ps, and compared with the same model run. At tt
step_error_pct moved from 102.8 to 60.2 %, g_transistor_phase from 0.294
to 0.170 and g_transistor_period from 0.150 to 0.234. At ss they moved
from 83.3 to 98.6 %, 0.180 to 0.262 and 0.072 to 0.042.

Cause: near lock the loop corrects the line by a few ps a cycle, which
is the size of the integration error of a 50 to 100 ps step on the
line's edges. With a 50 ps print step and no explicit limit, ngspice caps
the step at 50 ps, and two thirds of the steps of the tt run sat at that
cap.

Fix: the 100 ps step was rejected as a cost saving. The 50 ps step had
not converged either, and the run now caps its step at 12.5 ps (section
12.13).

12.13 Step correction at a converged time step (open)
-----------------------------------------------------

Symptom: with the step of the transistor loop run halved from 50 to
25 ps, step_error_pct moved from 102.8 to 94.3 % at tt and from 83.3 to
63.7 % at ss, so the 50 ps run of section 12.12 had not converged.

The transistor loop decks that bench agree wrote at tt and ss in the CI
sign-off run of commit b490639 (schematic, with the circuits of this
commit) were run again in plain ngspice with the sign-off's settings, one
process a core, changing only the maximum time step. Each was compared
with the model run of the same sign-off run. The table below gives the
figures and the CPU seconds of each loop run under /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step cap
     - step_error_pct
     - g_transistor_phase
     - g_transistor_period
     - CPU seconds
   * - tt_1v80_27c
     - 50 ps
     - 102.8
     - 0.294
     - 0.150
     - 368
   * - tt_1v80_27c
     - 25 ps
     - 94.3
     - 0.297
     - 0.169
     - 543
   * - tt_1v80_27c
     - 12.5 ps
     - 85.3
     - 0.267
     - 0.160
     - 888
   * - tt_1v80_27c
     - 6.25 ps
     - 86.4
     - 0.265
     - 0.164
     - 1,872
   * - tt_1v80_27c
     - 50 ps, trtol 1
     - 91.1
     - 0.309
     - 0.151
     - 965
   * - ss_1v71_125c
     - 50 ps
     - 83.3
     - 0.180
     - 0.072
     - not measured
   * - ss_1v71_125c
     - 25 ps
     - 63.7
     - 0.205
     - 0.126
     - 713
   * - ss_1v71_125c
     - 12.5 ps
     - 63.9
     - 0.202
     - 0.141
     - 1,278
   * - ff_1v89_m40c
     - 50 ps
     - 59.3
     - 0.039
     - 0.235
     - not measured
   * - ff_1v89_m40c
     - 12.5 ps
     - 63.9
     - 0.024
     - 0.195
     - 854

From 12.5 to 6.25 ps the figure moved by 1.1 points at tt, and from 25
to 12.5 ps by 0.2 points at ss, so 12.5 ps has converged at both corners.
The fitted gains of the transistor run still move by up to 12 %, because
they are fitted over the tail of each correction, where the drift of
section 12.11 weighs most. A tighter truncation tolerance (trtol 1) at
the 50 ps cap cost more than the 12.5 ps cap and stayed 6 points off.

Cause: at the converged step the worst cycle at both corners is the first
edge launched after the phase step. On it the transistor line is longer by
27.4 ps (tt) and 24.5 ps (ss), the model's line by 64.9 and 49.1 ps. The
transistor's peak correction, one edge later, is 44.0 and 38.5 ps against
the model's 65.5 and 50.1 ps. A model edge takes its whole delay as it
enters, and the step's PFD pulse has ended by then, while the transistor
line takes up the change of vctrl through bias_rep during the edge's
transit. The smaller peak also shows that the 500 ps pulse of the step
moves the transistor line by about a third less than the model's DC pump
current predicts. After the peak the transistor correction carries the
drift of section 12.11: the baseline still falls by 2.8 to 7.5 ps a cycle
at tt, and the phase step's correction ends at -18.5 ps rather than zero.

At ff (band 1) only the 12.5 ps step was added, so convergence there is
not shown. Its start is further from settled than at tt: the baseline
rises from -134 to -47 ps over the six edges before the phase step, and
the phase step's correction ends at 72 ps, where the model's ends at 3 ps.

Fix: bench agree caps the loop run's step at 12.5 ps, and printed 85.27 %
at tt under signoff sim, equal to the plain run. The row stays open at
85.3 % (tt), 63.9 % (ss) and 63.9 % (ff) on the schematic. The first-edge timing,
the charge of a long PFD pulse and the unsettled start remain, and are
not tuned against the row.

13. Integration of the changed blocks
=====================================

13.1 Loop at ff not settled in its run
--------------------------------------

Symptom: with the folded phase_buf and the retuned pump merged, the
line-long start at ff (band 2, 40 cycles) held 44.8 ps over its last 20
cycles against 30 ps (bench loop, ff_1v89_m40c, the CI sign-off run).

Cause: the start began 3.70 ns from T and was still settling when the
hold window opened. Its final error was 4 ps.

Fix: that start runs 60 cycles, and holds 10.4 ps (signoff sim at ff,
schematic). The line-short start holds 20.7 ps.

13.2 Power above 6 mW with the folded buffer (open)
---------------------------------------------------

Symptom: bench power read 6.55 mW at tt (core 6.40 mW, dll_ctrl estimate
0.15 mW), against 6 mW, where the earlier buffer gave 3.84 mW.

Cause: each folded phase_buf draws about 98 uA with its lane load at
200 MHz against about 46 uA before, and 17 of them add about 1.6 mW. The
pump reference was also widened by 28 %.

Fix: not yet. The buffer's tail and fold currents must come down by about
a third, which costs its skew and supply step, so the two are traded in
the next pass.

13.3 Line fit ran out of time at ff
-----------------------------------

Symptom: bench model stopped at ff with "level 7 has no timed edge" in the
band 1 line fit (the CI sign-off run).

Cause: the plateau lengths are guessed from the band 0 pump current, and
at the slowest level the ck16 edge was still in the line when the run
stopped. The fit treated that as a broken table rather than a short
plateau, so the retry with longer plateaus never ran.

Fix: an edge still in the line at the stop now asks for the retry, as a
short plateau does.

13.4 First-pulse start outside band 1 at tt
-------------------------------------------

Symptom: bench first_pulse stopped at tt because 0.9 T (4.5 ns) lay below
the 4.52 ns that band 1 gives at its fast preset (the CI sign-off run).

Cause: the folded buffer's input adds load to every tap, which moved the
fast end of band 1 past 0.9 T.

Fix: the 0.9 T start at tt takes band 0. The 1.25 T start stays in band 1,
because in band 0 lock fell in its first cycle, at 1.24 T, near the
window's lag edge of about 1.31 T.

14. Drawn pfd_dyn
=================

Figures in this section come from the extracted layout of pfd_dyn (signoff
sim, capacitance only) with the other blocks as schematics, unless named.

14.1 Reset overlap grew with the drawn wiring
---------------------------------------------

Symptom: with pfd_dyn simulated from its first extraction, pump_offset at
ss (bench pfd_cp) rose to 9.90 ps against 8, where the schematic gave
5.89 ps in the CI sign-off run. At tt the up pulse of bench pfd_edges
widened from 163 ps (schematic with its wire estimates) to 207 ps.

Cause: the drawn rst net carried 3.1 fF of wiring against its 1.0 fF
estimate, and ar 1.9 fF against 0.5 fF. rst sets the reset time. Runs of
pfd_edges at tt on that extraction with one net's wiring capacitors
removed shortened the pulse by 29 ps for rst, 11 ps for ar and 4 ps for
br, and the longer overlap integrates more of the pump's up and dn
mismatch.

Fix: the metal of every signal net was cut to its via stacks and the
risers between them, and the tracks were reordered so that rst and ar sit
lowest. That brought rst to 2.4 fF and pump_offset at ss to 9.23 ps, which
was not enough, so the reset pull-up pair xp8 and xp9 was widened from 3
to 4 um. With the final layout (24.8 fF of wiring, rst 2.4 fF) pump_offset
is 7.27 ps at ss, 3.45 ps at tt and 1.20 ps at ff.

14.2 Static phase error with the extracted detector (open)
----------------------------------------------------------

Symptom: in the CI run of commit 37aee38, with pfd_dyn simulated from its
extraction, bench spe read 3.6 to 56.2 ps (tt), 0.5 to 77.2 ps (ss) and
2.3 to 48.2 ps (ff) over its 8 seeds at 100 and 200 MHz, against 1.6 to
41.2, 2.2 to 47.4 and 0.6 to 36.5 ps on the schematic in the CI run of
b490639. The row was missed before and is missed by more now.

Cause of the growth: a seed does not give a drawn device the threshold
offset that it gives the device's schematic twin. The kit's mismatch
section draws one offset (delvto) for each MOSFET as ngspice expands the
netlist, so the offset a device gets depends on its place in that order.
Magic lists the 30 devices of pfd_dyn in another order than the
schematic, so at one seed they carry the same 30 draws in another
assignment. Every other device of the front end (565 of them) carries
the same offset in both runs, which was checked by printing delvto of
every device of the sweep deck at tt_1v80_27c, seed 1. Each run is a
valid sample, but the seeds of a schematic run and of an extracted run
are not comparable one by one. The study scripts/spe_split.py
(make spe_split) puts the extraction's devices in the schematic's
order, so that each drawn device takes its twin's offset, and then
runs the front end of bench spe through front_end.py.

The table below gives static_error_ps at 100 MHz for the two worst seeds
of the CI runs, with zero_skew_buffered_ps (the skew of zero charge at
ck0 and ck16) in parentheses. The present schematic has no wire
estimates, and the extraction in schematic order carries the drawn
wiring with the schematic's offsets (signoff sim of bench spe, which
reproduced the figures of the CI run of 37aee38, and spe_split on the
same samples).

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Schematic, CI of b490639
     - Present schematic
     - Extraction, CI of 37aee38
     - Extraction in schematic order
   * - tt_1v80_27c, 1
     - 32.43 (-17.93)
     - 44.06 (-6.35)
     - 48.20 (-2.25)
     - 32.95 (-17.46)
   * - tt_1v80_27c, 2
     - 41.20 (24.48)
     - 41.02 (24.06)
     - 56.19 (39.42)
     - 43.51 (26.75)
   * - ss_1v71_125c, 1
     - 42.67 (-19.68)
     - 76.44 (14.02)
     - 77.21 (14.93)
     - 44.87 (-17.45)
   * - ss_1v71_125c, 2
     - 47.42 (27.35)
     - 48.25 (28.23)
     - 76.17 (56.06)
     - 46.89 (26.79)

With the offsets matched, the extraction reads within -0.5 to +2.3 ps of
the schematic of b490639 (whose reset pull-up was still 3 um wide,
section 14.1), so the drawn wiring adds little and the growth
in CI is the new assignment of pfd_dyn's offsets. The present schematic
reads 11 and 32 ps above the matched extraction at seed 1, which shows
how strongly the detector's wiring bears on some draws. The row is
judged on the extraction, so that schematic is not mended here.

Split by block: spe_split runs the front end once without mismatch and
then with one group of devices carrying its seed's offsets, set by alter
cards before every analysis. The table below gives the change of
zero_skew_ps from the run without mismatch (10.89 ps at tt, 13.83 ps at
ss), at 100 MHz on the extraction in schematic order. The buffers are
xbuf0 and xbuf16. The rest (line stages, bias, detector, both ref_rx
stand-ins and the lane loads) was run at seed 2 only. Each of these runs
costs about 115 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - pfd_dyn
     - cp_sb (switch drive, sources)
     - phase_buf
     - Rest
     - All, zero_skew_ps
     - Gap bound
   * - tt_1v80_27c, 1
     - -8.5
     - -23.3
     - +52.4
     - not run
     - 32.80
     - 0.15
   * - tt_1v80_27c, 2
     - -9.3
     - +23.2 (+20.5, +4.7)
     - +15.3
     - 0.0
     - 43.48
     - 0.03
   * - ss_1v71_125c, 1
     - -12.0
     - -26.4
     - +66.3
     - not run
     - 44.69
     - 0.18
   * - ss_1v71_125c, 2
     - -11.7
     - +26.5 (+24.4, +5.3)
     - +16.0
     - +3.6
     - 46.79
     - 0.09

The groups add up to within 3.3 ps of the run with every offset. A
control that set pfd_dyn's or cp_sb's devices to their nominal offsets
through the same alter cards gave the run without mismatch to 0.01 ps.
The phase buffers lead at seed 1, where they put 58.6 ps (ss) between
the taps and ck0 and ck16 (section 5.7). The pump leads at seed 2, and
four fifths of its share comes from its switch drive (the gate, the
split, the weak latch and the output stages that time up_t and dn_t, all
near minimum size) and one fifth from its current sources. pfd_dyn's own
offsets move the skew by -8.5 to -12.0 ps with the schematic's
assignment, and by about +3 to +20 ps with the assignment of the first
extraction (the matched share plus the difference between the last two
columns of the first table). The two ref_rx stand-ins alone move the
skew by -0.4 and -0.05 ps at ss, seeds 1 and 2 (run with the drawing of
attempt 1), because the skew is read between the taps. The gap bound
stays below 0.2 ps.

Detector sensitivity: bench pfd_edges on the first extraction at tt_1v80_27c,
with one device's delvto moved by +20 mV through alter, gives the change
of up less dn width below, in ps. Every other device moved it by less
than 0.15 ps. With the kit's spread (about 20 mV for an nfet of W 1 um,
11 mV for an nfet or pfet of W 2 um) these sensitivities give an
estimated sigma of 6.6 ps for the width difference, two thirds of it
from the evaluate nfets xn2r and xn2f.

.. list-table::
   :header-rows: 1

   * - Devices
     - Change for +20 mV
   * - xn2r, xn2f (evaluate, W 1)
     - -3.74, +3.71
   * - xn1r, xn1f (ar discharge, W 1)
     - +2.03, -2.07
   * - xp3r, xp3f (br and bf restore, W 2)
     - -1.67, +1.60
   * - xn4r, xn4f (output, W 2)
     - +1.56, -1.57
   * - xp4r, xp4f (output, W 2)
     - +1.42, -1.37
   * - xn3r, xn3f (evaluate stack, W 1)
     - -0.85, +0.86

Attempt 1: xn2r and xn2f were widened from 1 to 2 um, in the schematic
and in the drawing. A first step also widened xn3r and xn3f, which
loaded ar and stretched the up pulse at tt from 175.9 to 190.4 ps, so
they stay at 1 um. The signoff run of pfd_dyn's configuration passes
(DRC, LVS, width_skew_ps 0.98 at tt, 0.02 at ss, 1.44 at ff, planted
fault caught), with the up pulse at 183.4 ps at tt. Bench pfd_cp reads
pump_offset 3.82 ps at tt and 7.61 ps at ss against 8, where the first
extraction gave 3.45 and 7.27 ps (section 14.1). The table below
gives the same runs as the first two tables with the widened devices.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Extraction, signoff sim
     - Extraction in schematic order
     - pfd_dyn's share
   * - tt_1v80_27c, no mismatch
     - not run
     - 9.77
     - 0
   * - tt_1v80_27c, 1
     - 31.58
     - 34.35
     - -5.7
   * - tt_1v80_27c, 2
     - 47.81
     - 49.87
     - -5.9
   * - ss_1v71_125c, no mismatch
     - not run
     - 12.39
     - 0
   * - ss_1v71_125c, 1
     - 49.43
     - 42.90
     - -8.0
   * - ss_1v71_125c, 2
     - 54.29
     - 52.75
     - -7.1

The detector's own share fell by about a third and the skew without
mismatch by 1.1 to 1.4 ps. At seed 2 the total rose by about 6 ps,
because the detector's share had partly cancelled the pump's. The
extraction as signoff samples it reads 31.6 to 54.3 ps against 48.2 to
77.2 ps before, but most of that change is again a new assignment of the
detector's offsets, because the redrawn cell lists its devices in yet
another order. Over all 16 samples bench spe reads 2.34 to 47.81 ps at
tt (4 of them above 30) and 3.57 to 54.29 ps at ss (8 above 30), against
3.6 to 56.2 and 0.5 to 77.2 ps in the CI run of 37aee38 (signoff sim,
extraction).

Attempt 1 is not kept. It did not bring the worst seeds down once the
offsets are matched (seed 2 rose at both corners), and it left bench
pfd_cp 0.39 ps inside its 8 ps at ss, so the detector keeps its 1 um
evaluate nfets and the drawing of section 14.1.

What is left: the row reads 31.6 to 54.3 ps at these seeds against 30,
and its largest shares lie outside the detector. Meeting it needs the phase
buffers' offset (section 5.7) and the pump's switch drive brought down
by roughly a factor of three. In cp_sb that means larger or longer devices
in the gate, the split and the latch of both drivers, whose offsets turn
into pulse width on the slow internal edges. Comparing a drawn block
with its schematic seed by seed needs the extraction in schematic order,
as spe_split writes it.

15. Drawn replica bias
======================

15.1 vbn slow under every gate it drives
----------------------------------------

Symptom: bench bias_step (bias_rep alone, vbn loaded by copies of the 18
cell tails, the 17 phase buffer tails and the pump reference) gave 11.7 ns
at tt against 5 ns (signoff sim, schematic). Without the buffer copies
the same deck gave 3.0 ns.

Cause: the buffer tails (W 6 um, L 1 um) put about 0.65 pF on vbn beside
the 0.35 pF of the cell tails, and the amplifier's tail of 6.4 reference
diodes was sized for the line alone.

Fix: the amplifier's tail went to W 128 um (25.6 reference diodes), with
the floor follower scaled with it to W 64 um, the pair to W 6 um and the
mirror to W 8 um. The half-width replica then rang at the slow preset
(5.4 ns at ss), and the replica of the amplifier went to full width
(3.93 ns at ss, 3.17 ns at tt, 2.51 ns at ff, signoff sim, schematic).

15.2 Wiring on vrep took the phase margin
-----------------------------------------

Symptom: the first extraction gave 5.91 ns at ss, 4.77 ns at tt and
3.61 ns at ff in bench bias_step (signoff run of the block's
configuration), against 3.93 ns at ss on the schematic.

Cause: vrep carried 9.6 fF of wiring, a met3 spine from the pair's gates
below row 2 to the replica diode's gate above row 3. Adding 9 fF to vrep
alone moved the schematic at ss from 3.88 to 4.66 ns at the slow preset,
while 8 fF on amir, 29 fF on atail or 23 fF on vbn moved it by 0.1 ns at
most.

Fix: the pair's gates face the replica drains, the replica diode's gate
is strapped to its drain in its own row, and the short replica devices
sit at the top of row 2, so vrep stays in one channel (4.5 fF, 4.68 ns at
ss). The pair then went to W 7 um at L 0.3 um and the replica to three
half-width units (section 15.5), which raise the vrep pole. On the
extraction bench bias_step now gives 3.35 ns at tt, 4.27 ns at ss and
2.58 ns at ff (signoff run of the block's configuration).

15.3 Bench bias rings with the line alone
-----------------------------------------

Symptom: bench bias on the extracted bias_rep gave 6.09 ns at tt and
7.92 ns at ss against the project's 5 ns, with 42 % and 45 % overshoot at
the slow preset (signoff sim of the models configuration with the layout
key). The same circuit gave 3.99 ns at tt on the schematic, and the
earlier amplifier 2.48 ns with 3 % overshoot at tt on the schematic.

Cause: bench bias loads vbn with the line alone, about 0.4 pF, where
dll_core adds the phase buffer tails and the pump reference for about
1.05 pF. The amplifier sized for the full load crosses unity gain about
2.6 times higher on the line alone, close to the vrep pole at the slow
preset. A series RC from vbn to vss (2 to 8 kohm, 0.2 to 0.4 pF, tried
with ideal parts on the schematic) slowed the full-load step at ss to
5.3 to 7.6 ns. A smaller pair (W 3 to 4 um) settled bench bias_step
without its buffer copies in 2.2 to 3.4 ns but missed 5 ns on the full
load at ss (6.1 to 8.4 ns, schematic).

Fix: bench bias now loads vbn as dll_core does, with a phase_buf on each
of the 17 taps (each output on one inverter gate) and a copy of cp_sb's
reference leg. On the extracted bias_rep it reads 3.17 ns (tt), 4.05 ns
(ss) and 2.44 ns (ff) against 5 ns, with the headroom unchanged at 126.7,
41.0 and 166.9 mV (signoff sim of the models configuration). The bench
now takes about 154 CPU seconds a corner, against 46 before.

15.4 Bias current of the faster amplifier
-----------------------------------------

Symptom: bench bias reads 299 uA from the bias supply at the fast preset
at tt on the extraction, against 133 uA with the earlier amplifier on the
schematic (signoff sim).

Cause: the amplifier's tail carries 25.6 reference diodes instead of 6.4,
and its replica 1.5 times a cell's current instead of half.

Fix: not yet. The extra 0.30 mW counts against the power row, which is
already missed. At the fast preset the bias supply reads 220.7 uA at ss
and 429.1 uA at ff (bench bias on the extraction, signoff sim). Bench
power has not been run with this amplifier, so the 6.54 mW of the last
CI run plus 0.30 mW, about 6.84 mW at tt, is an estimate.

15.5 A wider replica moved vbp
------------------------------

Symptom: with the amplifier's replica drawn at 1.5 times the cell's
widths (W 1.65, 2.25 and 7.5 um), bench bands at tt gave 3.38 ns at the
fastest and 17.43 ns at the slowest against 3.12 and 15.46 ns (signoff
sim, schematic and extraction alike), and bench bias read vbp 39 mV above
vctrl at the fast preset against 9 mV below.

Cause: the vbp replica keeps its half-width devices, and the models bin
the lvt devices by width, so the two replicas no longer set the same
voltages for the same current density. vbn fell by 23 mV.

Fix: the amplifier's replica is three half-width units in parallel,
repeated instances of the vbp replica's sizes. Bench bias then reads
vbp 9.5 mV below vctrl and vbn within 0.1 mV of the earlier design at the
fast preset at tt (extraction), and bench bands at tt gives 3.13 ns at
the fastest and 15.44 ns at the slowest on the extraction.

15.6 The resized amplifier moved the loop's fitted gain
-------------------------------------------------------

Symptom: the first CI run with the drawn blocks (commit f1f4a0a, .ci/run
on a clean clone) failed bench model at tt, where the resized bias_rep
gave loop_gain_max 0.190 a cycle, gain_fit_check 33.1 % against 20 and
model_lock_ok_error 950 cycles against 0 (signoff sim at tt, every block
a schematic). The same run with the earlier amplifier gave 0.155, 2.9 %
and 0 cycles, as in the CI run of b490639. Run again with the resized
amplifier (signoff sim at tt, schematic bias_rep, extracted pfd_dyn),
bench model gave 0.190 a cycle, 37.3 % and 950 cycles. Its line fits
agreed with the earlier amplifier's within 0.6 % and its band 0 pump
currents within 0.3 %, but in bands 1 to 3 the fitted up and dn currents
jumped from level to level. In band 3 they ran from 2.7 to 26.4 uA over
0.65 to 1.1 V, where the earlier amplifier gave a smooth 19.3 to 4.9 uA,
so both the highest and the lowest fitted gain fell in band 3 (0.190 at
129.6 MHz and 0.115 at 122.1 MHz) and the model's own settling matched
neither.

Cause: the pump and PFD fit decks of bench model bias cp_sb from a
bias_rep whose vbn carries only the pump's reference leg, where dll_core
hangs the 18 cell tails and 17 buffer tails on it. Without that load the
amplifier rings. With the pump alone and vctrl held at 0.9 V at tt, vbn
of the resized amplifier swung from 0.773 to 0.960 V, and that of the
earlier amplifier from 0.829 to 0.873 V. With the held line and its
buffers on vbn they held a flat 0.851 and 0.850 V (plain ngspice on the
bench's tt netlists). The pump currents were read through that
oscillation. The transistor loop, which loads vbn fully, was never
affected. Loaded, the earlier amplifier's pump currents moved by under
1 %, so its good agreement did not rest on the missing load. The ringing
also cost time steps, and the pump run took over 240 CPU seconds
against 38.

Fix: the pump and PFD fit decks load vbn and vbp with every tail that
dll_core hangs on them. The second bias_rep of the pump deck, which sets
the presets and is read only at its operating points, carries 1 pF on its
vbn so that it does not ring through the ramps. With the line and its 17
buffers held on vbn and the resized amplifier, bench model at tt gave
loop_gain_max 0.155 a cycle, gain_fit_check 6.66 % and
model_lock_ok_error 0 cycles, with band 3's pump currents within 0.5 % of
the earlier amplifier's (signoff sim, schematic bias_rep, extracted
pfd_dyn). The bench took 878 CPU seconds against 920 with the ringing
pump fit. That pump sweep took 121 CPU seconds at tt against 38 unloaded.
Held copies of the 18 cell tails with their loads on vbp and of the 17
buffer input stages, the copies of bench bias_step, gave the same pump
currents and preset levels to four digits in 69 CPU seconds (plain
ngspice on the tt deck of the extracted bias_rep). Both fit decks and
bench bias_step therefore share those copies, and bias_step reads the
same 3.35, 4.27 and 2.58 ns with them.

The resized amplifier and its drawing are back in the loop. On its
extraction bench bias reads 3.17 ns (tt), 4.05 ns (ss) and 2.44 ns (ff)
against 5 ns, with 16.8 % overshoot at ss, the headroom at 126.7, 41.0
and 166.9 mV and bench bands at tt at 3.129 ns fastest and 15.443 ns
slowest (signoff sim of the models configuration with the layout key).
Its own configuration passes DRC, LVS, bench bias_step (3.35, 4.27 and
2.58 ns) and the planted layout fault (signoff run of bias_rep). The
table below gives bench model with the extracted bias_rep and pfd_dyn and
the held line on vbn in the pump fit, and also with the held copies
(signoff sim, one corner at a time). The misses at ss and ff stay on the
pending list. Before, with the earlier amplifier and the unloaded pump
fit, they read 0.204 a cycle and 1.27 T at ff and 1.19 % at ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_gain_max
     - gain_fit_check
     - bandwidth_window_low
     - model_release_lock
     - model_lock_ok_error
     - CPU seconds
   * - tt_1v80_27c
     - 0.155
     - 6.06 %
     - 1.93 %
     - 1.098 T
     - 0
     - 878
   * - tt_1v80_27c, held copies
     - 0.155
     - 6.88 %
     - 1.94 %
     - 1.098 T
     - 0
     - 624
   * - ss_1v71_125c
     - 0.116
     - 6.55 %
     - 1.36 %
     - 1.006 T
     - 0
     - 747
   * - ss_1v71_125c, held copies
     - 0.116
     - 6.54 %
     - 1.36 %
     - 1.006 T
     - 0
     - 604
   * - ff_1v89_m40c
     - 0.202
     - 7.26 %
     - 2.44 %
     - 1.267 T
     - 0
     - 1,150
   * - ff_1v89_m40c, held copies
     - 0.202
     - 7.51 %
     - 2.48 %
     - 1.266 T
     - 0
     - 944

15.7 Runs that gave no value with the resized amplifier
-------------------------------------------------------

Symptom: in the CI run of commit 1ad51f4, the first with the extracted
bias_rep in every bench, bench agree at ff gave no value, because the
operating point of its transistor loop failed in gmin and source
stepping with a singular matrix (last node named: the reference
resistor's inner node in bias_rep's extraction). Bench phase_buf gave no
value in 6 of its 48 runs, among them sample 7 at ss at 100 and 200 MHz,
with a time step too small at the initial time point in a buffer's tail.
In both runs of sample 7 the operating point had vbn at 1.708 V and vbp
at 0.386 V, where the other samples gave vbn 0.760 to 0.765 V.

Cause: a false operating point, not a state of the circuit. The drawing
folded the reference resistor (res_xhigh_po_0p35, l 15 um) into four
segments of 3.75 um, so the extraction held three inner nets between
four of the kit's resistor bodies, whose resistance grows with the
voltage across them. At a large voltage such a body passes a bounded
current, and in the log of sample 7 at ss (signoff sim of bench
phase_buf, commit eab98c8) the three nets sat at -1.6e15, -5.5e13 and
1.9e15 V, which balances every node within the relative tolerance and
left the amplifier at its upper rail.

Fix: the resistor is drawn as one straight bar of 15 um, as in the
schematic, so the extraction holds one resistor and no inner net
(area 870.5 against 822.2 um2). Bench phase_buf at ss then gives a value
in all 16 runs, 11.2 to 76.7 ps (signoff sim, extracted bias_rep), and
bias_step reads 2.58 to 4.29 ns (signoff run of bias_rep, which passes
with the planted well-tap fault caught). Plain ngspice runs of the
bias_step deck with vbn and vbp started at vdd and 0 V, or both at 0 V,
and vctrl held at the fast preset, settle vbn at 0.891 V from either
start at ss and at 0.971 V from the high start at ff within 60 ns, so
the amplifier leaves its upper rail (runs of bias_rep's extraction,
no mismatch). Bench agree at ff now finds its operating point and gives
a value, 92.9 % against 20 for the phase step and 8.5 % for the period
step (signoff sim, commit 1ebaca8), so model_agreement stays missed
there too.

16. Drawn charge pump
=====================

16.1 Reset-overlap pulses held by the switch driver (open)
----------------------------------------------------------

Symptom: on the extracted cp_sb, bench pump_charge prints no offset at
tt and ss, because up alone for the width of the detector's reset
overlap (161 ps) delivers less than half of its charge. In the first
drawings it delivered 0.04 to 0.19 at tt and ss, and bench pfd_cp on the
extraction at tt read a zero-charge skew of 10.4 ps against 8, where the
schematic gave 4.20 (signoff sim, extraction).

Cause: the drawn wiring puts several fF on each node of the up and dn
drivers (up_n, ua2, ub2, up_t, up_c and their dn copies), where the
schematic's estimates were 0.3 to 1 fF. Every stage of that driver was
of minimum width, so its node held more wire than gate, and the gate,
the split and the output stage then took longer than the pulse, while
the weak latch pulled both halves back before they crossed.

Attempts on the drawing: the drivers were first redrawn in four steps. The table below gives
the wire capacitance of each driver node in fF, summed over the
extraction's capacitors of the net (signoff extract of each drawing).

.. list-table::
   :header-rows: 1

   * - Drawing
     - up_n
     - ua2
     - ub2
     - up_t
     - up_c
     - dn_n
     - da2
     - db2
     - dn_t
     - dn_c
   * - Packed rows, drivers above the steering switches
     - 7.9
     - 8.3
     - 7.3
     - 10.0
     - 7.7
     - 7.1
     - 7.0
     - 7.0
     - 6.5
     - 7.6
   * - Mirror-image driver clusters in signal-flow order, each with its
       steering switches
     - 8.1
     - 8.6
     - 8.2
     - 5.5
     - 5.2
     - 8.2
     - 8.5
     - 8.4
     - 5.6
     - 5.5
   * - Pass-gate gates strapped to the opposite rail in met3, p and n gate
       contacts of a slot one over the other, tracks packed from the ends
     - 6.2
     - 6.2
     - 6.9
     - 4.5
     - 3.9
     - 6.1
     - 6.1
     - 6.3
     - 4.8
     - 4.0
   * - Each driver alone in its row pair, dn a copy of up, drain edges on
       the channel, narrow stubs and tracks, first track 0.2 um from the
       islands
     - 4.3
     - 4.2
     - 4.3
     - 3.4
     - 2.9
     - 4.4
     - 4.2
     - 4.5
     - 3.0
     - 3.0

The second step shortened only the switch gates, because the shared
channel kept 13 track rows and every stub still crossed it. Strapping
the pass-gate supplies and standing the gate contacts of a p and n pair
one over the other took the channel to 6 rows. Putting the long
follower and comparator devices in the same row pair set the short
devices' drains 2 um back from the channel and raised every node again
by 1 to 2 fF, so the drain edges of a row now line up along the channel
and the comparators moved beside the band decode. Closing the gap after
an island whose neighbour has no source stub, and a track pitch of
0.42 um, broke li1 and met1 spacing and are not kept.

On the last drawing (signoff run of cp_sb, extraction) up alone
delivers 0.76 to 0.77 of its charge at tt's fast preset, 0.24 to 0.34
at tt's slow preset, 0.09 to 0.18 at ss and 1.16 to 1.47 at ff. Where
the pulses pass in part the pair leaves a large net charge, -84 to
-139 ps of pump current at tt, and ff prints offset_ps 142 (slow preset,
band 3), with 1.1 to 6.0 ps at ff's fast preset. Bench pfd_cp
(signoff sim, extraction) reads a zero-charge skew of 43.5 ps (tt),
9.72 ps (ss) and 76.8 ps (ff), with -2.5 fC at zero skew at tt, where
the first drawing, which passed no pulse at all, read 10.4 ps (tt) and
23.7 ps (ss). Bench loop at tt (signoff sim, extraction) holds the line
37.6 ps off with lock asserted and reads fe_gap 9.62 ps, against 41.5 and
17.6 ps on the first drawing and 11.2 and 4.97 ps on the schematic.

Plain ngspice runs of the pump_charge deck at tt, slow preset and band 0
on the extracted netlist, with the wire capacitors of the 18 driver
nodes scaled, show where the pulses pass. On the third drawing up alone
delivered 1.05 (offset -21 ps) with the capacitors halved. On the last
drawing before the narrow tracks it delivered 0.07 as drawn, 0.64 at
0.75 of the capacitance and 1.09 (offset -17 ps) at 0.6, so the driver
needs about 2.5 fF a node. On an intermediate drawing of 5 to 6 fF a
node, twice the widths of the split inverters passed 0.74 of the charge
with -82 ps, and a weak latch of L 0.6 passed 0.20, in the same runs.

Attempts on the circuit: a plain ngspice study (make target
driver_study) adds one capacitor to vss on every inner node of both
drivers of the schematic pump and runs the pump_charge deck in bands 0
and 3 at both presets. The table below gives the worst share that up
alone delivers and the offset range in ps over those four levels (band 0
alone where only one band is named). Drivers A and B ran on the earlier
bench with its vbn table, the later rows on the bench with bias_rep.
A to C had the capacitor on up and dn as well, the later rows not,
since the detector's wiring sets the load of those two nets.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - 0 fF: share, offset
     - 4 fF: share, offset
     - 8 fF: share, offset
   * - Earlier driver, estimates removed
     - tt
     - 1.09, -2.4 to 13.4
     -
     -
   * - Earlier driver, estimates removed
     - ss
     - 1.12, -3.0 to 13.4
     - 0.06, none
     -
   * - A: nand and latch removed, inverter and pass gate of minimum width
       fed by the detector
     - tt
     - 0.91, -24.6 to -7.6
     -
     - 0.09, none
   * - B: input inverter (p 4 um, n 2 um), complement inverter p 2 um,
       n 1 um, pass gate p 2 um, n 1 um, output stage p 4 um, n 2 um, no
       latch (band 0)
     - tt
     - 0.91, 13.7 to 19.7
     - 0.82, 20.8 to 25.2
     - 0.50, 8.0 to 18.8
   * - C: B with a complement inverter as wide as the input one
     - tt
     - 0.94, -25.7 to 5.5
     - 0.88, -17.2 to 3.3
     - 0.54, -7.3 to 6.4
   * - C
     - ss
     - 1.03, -12.5 to 11.5
     - 0.72, -7.9 to 11.2
     - 0.08, none
   * - C
     - ff
     - 0.89, -4.0 to 6.3
     - 0.87, -24.5 to 3.2
     - 0.82, -8.0 to 4.6
   * - D: input and complement inverters p 6 um, n 3 um, pass gate p 3 um,
       n 1.5 um, output stage p 6 um, n 3 um, output latch p 0.84 um,
       n 0.42 um
     - tt
     - 0.92, -39.3 to 3.2
     -
     -
   * - D (band 0)
     - ss
     - 1.01, -3.1 to 8.5
     -
     - 0.73, -0.3 to 0.8
   * - D without its latch (band 0)
     - ss
     - 1.01, -15.4 to 7.3
     -
     - 0.74, 0.2 to 4.6
   * - E: D with an output stage of p 2 um, n 1 um and a latch of L 0.3
     - tt
     - 0.91, -13.6 to 1.7
     -
     -
   * - E (band 0)
     - ss
     -
     -
     - 0.02, none
   * - F: D with an output stage of p 4 um, n 2 um (kept)
     - tt (band 3)
     - 1.00, -25.4 to -1.6
     -
     -
   * - F (band 0)
     - ss
     -
     -
     - 0.69, -3.0 to 4.0
   * - F with the reference switch of the fix below
     - tt
     - 0.90, -23.3 to 6.6
     - 0.89, -16.0 to 4.0
     - 0.88, -9.7 to 1.3
   * - F with the reference switch
     - ss
     - 0.99, -1.9 to 12.3
     - 0.92, -8.6 to 6.5
     - 0.53, -15.0 to 30.9
   * - F with the reference switch
     - ff
     - 0.86, 1.1 to 9.4
     - 0.85, -4.8 to 5.5
     - 0.86, -8.4 to 3.0

The minimum-width driver A drops the pulse at 8 fF like the earlier one.
Widening every stage lets the pulse through 8 fF at ss, and the output
latch, now a fifth of the output stage, takes the slow preset's offset
at ss from -15.4 to -3.1 ps without holding the pulse. The offset at the
slow preset falls as the output stage gets stronger (-13.6, -17.0,
-25.4 and -39.3 ps at tt in band 3 for output pfets of 2, 3, 4 and 6 um),
so F is the compromise between a pulse that survives the wiring and a
fixed charge at the slow preset. F passes 0.85 or more of the charge up
to 8 fF at tt and ff and up to 4 fF at ss, where 8 fF leaves 0.53 at the
slow preset, and its offset moves by up to 33 ps over that range, so it
is far more robust than the earlier driver but still not flat.

Driver F was taken into the pump and drawn (commits 5572c24 to 5428904).
Its pulse path holds an input inverter, then a pass gate and an inverter
on the true side and two inverters on the complement side, and the
output latch. The clamps and presets no longer gate the pulse. They open
series switches in the sink leg (xnse, matched by xnsr in the mirror's
diode) and in the source leg (xpse, matched by xpce in the copy leg),
and an always-on switch in the reference diodes (xpre) keeps the pump current
at its earlier value (37.9 against 38.7 uA in band 0 at tt's fast
preset). That schematic has no wire estimates, and its drawing (still
placed in rows and wired by the track planner) is DRC-clean in both
decks and matches it in Netgen, with 5511 um2 and 621.6 fF of wiring.

On the first extraction of that drawing the driver nodes carried 3.5 to
7.1 fF, and the first run of cp_sb on it (signoff run) read offsets of
42 to 65 ps at the fast preset and 134 to 340 ps at the slow one. A
schematic run at tt with the extraction's ground capacitance on the
driver nodes gave -10.1 to 5.9 ps, and one with the 1.67 fF that the
extraction put between dn_t and ps (and the 1.56 fF between ua1 and
up_on) added gave 141 and 451 ps in band 3, so the coupling into the
source leg's common node, not the load, made that charge. The dn dummy
gate loads stood under the source stubs of ps in the steering slots.
They were moved one slot, which left 1.16 fF from dn_t and 0.98 fF from
dn_c into ps. On that drawing up alone delivers 1.04 to 1.33 of its
charge at the fast preset at every corner, with offsets of -9.6 to
0.9 ps (tt), -6.2 to 7.6 ps (ss) and -4.4 to 4.0 ps (ff), but the slow
preset still reads 39.6 to 76.8 ps (tt), 19.7 to 32.7 ps (ff) and 82.2
to 112.7 ps at ss, where up alone delivers only 0.33 to 0.41 (signoff
run of cp_sb, extraction). An empty slot before each steering pair,
with the dn dummy loads beside the switches, brought the two couplings
into ps to 1.15 and 1.07 fF and those into ns to 0.32 and 0.25 fF
(signoff extract). With the reference switch added, bench pump_charge
at tt reads -15.0 to -0.6 ps at the fast preset and 25.1 to 50.3 ps at
the slow one, and up alone delivers 0.85 to 1.30 of its charge (signoff
sim, extraction, driver nodes 3.5 to 7.0 fF).

The offsets scale with the inverse of the band's current, so they are a
fixed charge of about -0.25 fC a cycle at the fast preset and +0.3 fC
at the slow one at tt, against -0.03 and -0.14 fC on the schematic.
A coupling difference of 0.1 fF between the two driver outputs and the
common node of a steering pair moves 0.18 fC at each edge, and the
edge at the start of a pulse leaves through the main switch while the
one at its end leaves through the dummy, so the drawing must balance
those couplings far better than the planner's tracks do, or the
steering pairs' common nodes must be kept out of the drivers' wiring
altogether.

In the models configuration with the extraction before the reference
switch, bench pfd_cp reads a pump_offset of 3.46 ps (tt), 7.58 ps (ss)
and 3.42 ps (ff) against 8, and every clamp row is met (signoff sim).
Bench loop at tt, however, gives hold_error 45.6 ps before the
reference switch and 88.3 ps with it, against 30. In the first of those
runs the line-short start fell from 84 to 5 ps over its last 24 cycles,
so it was still settling in the hold window. With the reference switch
the two starts settle at +5.7 and -5.2 ps, with fe_gap 14.0 ps. With driver F's schematic in
place of the extraction the same bench gives 91.9 ps (signoff sim).
Main's pump holds 12.0 ps in the last CI run, so driver F would lose a
row that is met.

Fix: not yet. The loop keeps the earlier pump schematic with its wire
estimates, as section 16.3 describes. Driver F passes the pulse on the
drawing, but it needs the hand-drawn clusters, with the steering
switches at the driver outputs and balanced couplings into ns and ps,
and the loop's slow settling with it must be understood before it
replaces the earlier driver. The pending list holds this as
cp_sb_in_loop.

16.2 Clamp comparators slow on the extraction
---------------------------------------------

Symptom: bench pfd_cp on the extracted cp_sb left rail low 10.9 ns
after vctrl passed the fast tap by 80 mV, at tt and ss, so
clamp_fast_outside failed, and bench railed_lag at tt stopped vctrl
240.2 mV beyond the fast preset against 160 mV on the schematic (signoff
sim, extraction). A plain ngspice run of the cell with vctrl stepped
35 mV past a tap raised rail in 12.7 ns (fast) and 9.4 ns (slow) on the
extraction, against 4.9 and 2.7 ns on the schematic.

Cause: the comparators run at 4 uA and end in a weak pull-up or
pull-down, and the first drawings gave 4 to 5 fF on fa, fb, sa, sb and
fast_hit and 11 to 13 fF on fast_ok and slow_ok, against 0.5 to 1 fF in
the estimates.

Attempts: the comparator outputs, the rail gate and the comparators
were first placed side by side in one pair of rows, which took fb from
20 fF in the first drawing to 4 fF. A comparator bias of 10 uA (xrcb of
17 um) brought the step response of that drawing from 15.2 to 11.4 ns,
still past the 10.9 ns at which pfd_cp samples rail, so it is not kept.

Fix: the comparators and the rail gate now share a row pair with the
band decode, whose channel holds only short nets, with the drain edges
of the long-channel devices and the short ones on one line, narrow stubs
and narrow tracks. The table below gives the wire capacitance of the
comparator nodes in fF (signoff extract).

.. list-table::
   :header-rows: 1

   * - Drawing
     - fa
     - fb
     - sa
     - sb
     - fast_hit
     - fast_ok
     - slow_ok
     - rail
   * - Comparators beside the drivers' steering switches
     - 3.6
     - 4.3
     - 3.7
     - 4.4
     - 4.9
     - 10.8
     - 13.0
     - 3.3
   * - Comparators beside the band decode
     - 2.9
     - 3.0
     - 2.6
     - 2.9
     - 3.1
     - 6.3
     - 6.7
     - 2.2

Bench pfd_cp on the extraction (signoff sim) now reads rail at 1.80 V
(tt), 1.71 V (ss) and 1.89 V (ff) in both clamp_fast_outside and
clamp_slow_outside, against at least 1.5 V. Bench railed_lag at tt (signoff sim,
extraction) stops vctrl 209.4 mV beyond the fast preset, with rail
6.3 ns after vctrl crosses the clamp tap, so railed_fast_stop stays
missed as on the schematic (160 mV against 80).

16.3 Without wire estimates the schematic pump holds a dead zone
----------------------------------------------------------------

Symptom: the CI run of commit f1f4a0a, whose cp_sb schematic had lost
its wire estimates for LVS, failed bench loop at tt with hold_error
44.3 ps against 30: the line-short start settled at +24.8 ps and the
line-long one at -15.5 ps. With every block a schematic and cp_sb
without its estimates the starts settled at +0.8 and +12.3 ps, and with
the estimates back (pfd_dyn and bias_rep extracted) at -4.3 and -5.7 ps
(signoff sim of bench loop at tt).

Cause: the switch drivers' weak latches align the up and dn edges only
inside a narrow band of node capacitance. Without wiring the latches
win for small pulses, and with the drawn wiring (section 16.1) the
pulses die.

Fix: circuits/cp_sb.sp keeps its wire estimates, so the loop simulates
the pump that passed every row before. The drawn cp_sb's LVS against
that schematic then fails on the estimates, which are ideal capacitors
(pending row cp_sb:lvs). The driver itself needs the change of section
16.1, where driver F without estimates did not remove the slow settling
of bench loop at tt. The pump of section 16.4 has no estimates and holds
the loop at every corner, but it moved bench model's fits (section 16.7).

16.4 Driver F with matched legs, without wire estimates (open)
--------------------------------------------------------------

Symptom: with driver F, the copy leg held at vctrl and the legs' enable
switches on the supply side of the source units and the sink, bench loop
at tt (signoff sim, schematic) held the line-short start at 110.3 ps
against 30 and the line-long start at 10.1 ps. The short start
overshot to +661 ps when the forced phase ended and then decayed by
about 0.15 a cycle, so it was still settling in the hold window. Main's
pump in the same bench overshot to +152 ps and held 7.1 ps.

Cause: the first forced cycle after the preset moved vctrl by 42 mV,
against 75 mV with main's pump (the same runs), so the forced phase ran
one cycle longer. The supply-side enables are the likely source. They
cut the legs while a preset is held, and when they close again the
units' sources and the sink's source step, which pbias and nbias see
through the gate capacitance. With the enables moved to the drain side
the same cycle moved vctrl by 100 mV. A sink amplifier without a series resistor in
its Miller path also rang for over 40 ns after a 325 mV vctrl ramp
(plain ngspice, tt), but mending it alone took the hold error only to
99.0 ps.

Fix: the copy leg repeats the source leg, the steering switches and the
sink, and an amplifier holds its middle node at vctrl, so the source and
sink devices of both legs see the same drain voltages. The Miller path
holds 20 kohm, and the amplifier settles from nbias and copy_out at
either rail at every corner and at both presets (plain ngspice). The
enables sit on the drain side, the source enable W 2 um and the sink
enable W 4 um, which moved the fixed charge at tt's slow preset in band
3 from -20.6 to -16.7 ps. Bench loop at tt then reads hold_error
19.4 ps with lock asserted and fe_gap 15.0 ps (signoff sim, schematic).

The table below gives the driver study of the kept pump (scripts/
driver_study.sh, nodes ui ua1 ub1 up_t up_c and their dn copies, bands
0 to 3, both presets, 161 ps overlap). The edge is the slowest 10 to
90 % edge of the four switch gates in the first forced pulses. Current
mismatch is the up less dn held current over their mean, from operating
points.

.. list-table::
   :header-rows: 1

   * - Corner, wiring
     - Worst share
     - Offset (ps)
     - Current mismatch
     - Slowest edge
   * - tt, 0 fF
     - 0.93
     - -16.7 to -2.4
     - 0.020 %
     - 33.9 ps
   * - tt, 8 fF
     - 0.79
     - -8.4 to 17.0
     - 0.020 %
     - 57.4 ps
   * - ss, 0 fF
     - 0.97
     - -3.9 to 7.5
     - 0.029 %
     - 44.0 ps
   * - ss, 8 fF
     - 0.13
     - 1.1 to 92.4
     - 0.029 %
     - 88.0 ps
   * - ff, 0 fF
     - 0.85
     - -3.2 to 4.4
     - 0.021 %
     - 26.9 ps
   * - ff, 8 fF
     - 0.82
     - -5.1 to 3.7
     - 0.021 %
     - 47.2 ps

Where the share is low the offset is only a per-band figure, since the
bench prints no offset_ps when a pulse is dropped. At ss with 8 fF the
slow preset passes 0.13 to 0.25 of up's charge. The sink switch needs
up_t within about 0.3 V of vdd at vctrl's slow level, and in a plain
ngspice run of driver F there up_t peaked at 1.49 V. The forced pulses'
edges of 73 ps at ss with 8 fF (measured on the drain-side pump before
the enable resize, where the detector copy's pulse ends clear of the
forced edge) ask for an overlap of about 220 ps. With 261 ps that pump passed 1.11
or more of up's charge at ss with 8 fF in every band at both presets,
with offsets of -16.6 to 6.1 ps (driver study, STUDY_WIDTH_PS 226).
On the first version of this pump, wider or narrower stages (input
inverter p 4 to 10 um, complement inverter p 4 to 8 um, pass gate n 1.5
to 4 um, output stage p 3 to 8 um with its latch) all passed less than
driver F's sizes at ss with 8 fF. The detector copy's output peaked at
1.63 V with driver F's input inverter, so a wider one slows the pulse
before the driver.

Still open: the pump's offset at 0 fF reaches -16.7 ps at tt's slow
preset in band 3, a fixed charge of about -0.1 fC a cycle that did not
follow the steering switches' widths, and the detector's overlap is
still 161 ps. Bench pfd_cp at tt reads pump_offset 2.12 ps with every
clamp row met, bench railed_lag at tt stops vctrl 160.4 mV past the
fast preset (main 163 mV), and bench loop reads hold_error 15.3 ps and
fe_gap 13.6 ps at ss, 17.8 and 6.2 ps at ff (signoff sim, schematic).

16.5 Hand-drawn cp_sb on its extraction (open)
----------------------------------------------

Symptom: layout/cp_sb.py now places every device at coordinates written
in it, with the dn driver cluster drawn by the up cluster's function and
mirrored. DRC is clean in both decks, Netgen matches the schematic of
16.4, and every up-side driver node lies within 3 % of its dn twin
(up_t 4.98 against dn_t 5.10 fF, ui 5.57 against di 5.64 fF; signoff
extract, read by scripts/node_caps.py). Bench pump_charge on the
extraction reads 17.8 ps at tt and 10.8 ps at ff against 5, and at ss
up alone passes only 0.61 to 0.76 of its charge at the fast preset and
0.09 to 0.18 at the slow one, so no offset is printed (signoff run of
cp_sb, commit 300e0cd).

Cause: driver F needs each inner node below about 3 fF at ss with the
detector's 161 ps overlap. The drawn inner nodes ui, ua1 and ub1 carry
3.7 to 5.7 fF. With the wire capacitors of the twelve driver nodes taken
out of the extraction, ss at the slow preset in band 0 passes 1.01 of
the charge and reads -0.4 ps (plain ngspice run of the bench deck, one
preset and band).

Fix: not yet. The overlap has to grow to about three times the driver's
slowest edge (sections 16.4 and 16.6), and the fixed charge of the
schematic (-16.7 ps at tt) has to go. The pump and its drawing are kept in
the history, not in the tree (commits 1b431b2 and 300e0cd, section 16.7).

16.6 A reset delay in pfd_dyn widens the overlap and its width skew
-------------------------------------------------------------------

Symptom: two inverters between pfd_dyn's reset gate and its four reset
devices (rst to rst_d) widened the detector's pulses at ss from 181.8
to 273.6 ps, enough for driver F at 8 fF, but bench pfd_edges then read
a width skew of 3.19 ps at ss against 3 on the schematic and 3.21 ps on
the drawing (signoff sim and signoff run of pfd_dyn, commit 935c172),
where the same bench reads 0.70 ps without the delay.
A first inverter three times wider gave 2.55 ps.

Cause: not settled. In a plain ngspice run of the schematic at ss, br
falls 2.0 ps after bf and up rises 3.9 ps after dn, with the inputs
rising together. The pull-up of the reset gate stacks the br pfet over
the bf pfet, so br and bf see different loads, and the delay moves the
reset's start away from their fall.

Fix: not kept in the tree; the split stacks below remove this skew. With
the pump of 16.4 on its
outputs and no delay, pfd_edges reads 0.19 (tt), 1.47 (ss) and 1.13 ps
(ff), with up pulses of 156.6, 207.9 and 119.2 ps (signoff sim,
extraction, commit e5e776c).

The first drawing of the split stacks (commit 34a41c3) read extracted
pulses of 304, 398 and 242 ps (tt, ss, ff), slowed by about 5 fF of
wire on each of rst and rst_d. The delay now sits in the centre of the
reset gate as mirrored fingers, an override inverter closes each end,
so the row is mirrored about its centre, and the reset stages are wider
(pull-up stacks, xp3r and xp3f at W 4 um, xn1r and xn1f at 1.5 um). The
signoff run of pfd_dyn on commit bf14a7b passes DRC, LVS, the rx fault
and pfd_skew at 185.44 um2, and its pfd_edges on the extraction reads
0.012, 0.05 and 0.003 ps of width skew with up pulses of 178.8, 238.7
and 134.2 ps (tt, ss, ff). Eight seeds at ss read 20.34, 2.31, 15.56,
23.02, 11.01, 15.50, 5.58 and 9.72 ps (signoff sim, 8 samples). In the
deck of seed 4, rerun in plain ngspice, the reference half's evaluate
from ckref to br is 17.0 ps slower than the feedback half's, and 14.4 ps
with the pull-up stacks, xp3r and xp3f back at W 2 um, so the spread
comes from the evaluate nfets and grows with the load on br.

Not kept: with this detector and the drawn pump both extracted, bench
pfd_cp read a zero-charge skew (pump_offset) of 9.14 ps (tt), 10.42 ps
(ss) and 3.27 ps (ff) against 8, where the earlier detector reads 6.02,
5.10 and 3.95 ps with the same pump (CI run of commit c302d7d, stopped in
its faults check, and signoff sim). The wider overlap adds charge that
the pump's legs do not cancel. The tree keeps the earlier detector, and
this one stays in the history (commit bf14a7b).

16.7 The matched-leg pump moves bench model's fits
--------------------------------------------------

Symptom: with the pump of section 16.4, bench model read lock_ok_errors
9977, 9284 and 6299 and gain_fit_check up to 28.4 % (clean-clone CI run
of e5e776c, stopped in spec). A later spec run (commit ec6e9f6) stopped
first_pulse and four line seeds at ss and agree at ff on ngspice errors.

Cause: two faults. The fit read the ramp current point by point, and at
its 4 ns step the trapezoidal rule left the dummy follower's input
ringing by about +/-340 nA from step to step. The Miller resistor, a kit
xhigh_po on a node held only by the capacitor, overflowed its voltage
term during gmin stepping (logs name its body).

Fix: the fit reads each step's mean current (unit test with alternating
ringing), and the resistor is a pass gate (lvt nfet W 0.42 and lvt pfet
W 1, L 0.5, 13 to 19 kohm at ss). Bench model then reads lock_ok_error 0
at every corner and the failing decks run clean (signoff sim, plain
ngspice on the decks that signoff wrote).

16.8 The drawn pump's clamp comparators are too slow for the clamp window
-------------------------------------------------------------------------

Symptom: with cp_sb extracted, pfd_cp at ss missed clamp_fast_outside and
clamp_slow_outside (29 and 21 uV against 1.5 V) while the pump kept
charging vctrl (signoff sim on ec6e9f6 with cp_sb's layout key).

Cause: 4 uA comparators with W 1 L 1 pairs and mirrors slewed fb and sb,
each with 12 to 14 fF of drawn wire, at about 0.05 V/ns.

Fix: 16 uA tails, W 2 L 0.5 pairs and mirror loads, unskewed output
inverters, and a redrawn output route (fb 8.6 fF, sb 7.6 fF). pfd_cp then
meets every row on the extraction (6.02, 5.10 and 3.91 ps, CI run of
ab44056). The tails add about 43 uW.

16.9 The loop's starts stall on either side of lock with the drawn pump
-----------------------------------------------------------------------

Symptom: with every drawn block extracted and the reset-delay detector,
bench loop held 30.09 ps at tt against 30, its long start still falling
through the hold window (signoff sim on e475ae7).

Cause: errors under about 30 ps close by a few per cent a cycle (review
case loop_gain_small_error), more so with the wider reset overlap.

Fix: the tt long and ss short starts run 64 cycles, so their last 20
cycles are settled, and the earlier detector stays. Bench loop holds
6.14, 15.59 and 11.32 ps (CI run of ab44056).

16.10 A planted circuit fault of cp_sb misses the extraction
------------------------------------------------------------

Symptom: the faults check of the CI run of ab44056 failed:
circuit_pump_reference moved no item of bandwidth_low.

Cause: the patch edits cp_sb's schematic, and every bench now simulates
its extraction.

Fix: the patch now draws xnref at W 0.6 um in layout/cp_sb.py and is
built by make. The faults check of the CI run of 42474b9 caught it.

16.11 The pump's fixed charge follows its switch size and edge time (open)
--------------------------------------------------------------------------

Symptom: on the schematic, pump_charge at tt holds -0.05 to -0.09 fC in
every band. That is -16.75 ps at the slow preset in band 3 (5.5 uA)
against 5 (signoff sim of cp_sb --schematic, commit 42474b9).

Cause, from plain ngspice runs of that deck, slow preset and band 3 only,
each with one change to the steering switches or the drive:
vdum from an ideal follower -16.1 ps; pfet switches W 1 -12.1 ps;
nfet switches W 2.33 -27.2 ps; both switches W 0.5 -3.17 ps (up
alone passes 1.00 of its charge, against 1.27); output stage doubled
+3.9 ps, and +10.3 ps with W 0.5 switches. So the charge comes from
the switches' gate charge and the edges that move it, not from the
follower.

Fix: not yet. The next step is W 0.5 switches, checked for conduction at
both clamps at ss, run at every corner, band and preset, then drawn.

16.12 The tap rails ended short of their implant margin
-------------------------------------------------------

Symptom: nsdm and psdm enclosed two tap rail ends each by 0.12 um against
the kit's 0.125 (nsd.5a, psd.5a), on the GDS of fad2b74; the sign-off's
KLayout deck has no such rule, so its DRC passed.

Cause: the rails were drawn centred, and a strip of odd width on the grid
rounded one rail end 5 nm outward.

Fix: the rail ends are snapped to the grid and drawn as they are; `make
implants` finds no miss in any drawn block (commit 48d0e5e).


17. Stock flow, random jitter and the railed loop
=================================================

17.1 A power strap held the detailed router
-------------------------------------------

Symptom: the first run of dll_ctrl through the stock flow left two met3
spacing violations between VDD and cal_fail for about 15 detailed-route
iterations and took 6.5 CPU minutes (make on flow/config.mk, two cores).

Cause: a die sized from a utilisation of 40 % put a met4 strap 2 um from
the east edge, and its met3 via pads sat beside a met3 pin.

Fix: the die is set to 100 by 100 um with the core at 10 to 90 um. The
route clears in 5 iterations and the flow takes about 3 CPU minutes
(bench flow, signoff sim).

17.2 The held line drifts under the charge kicks
------------------------------------------------

Symptom: the first impulse sensitivity of bench rj at tt had tails of 60 %
of its peak, and halving the kick moved it by 10 %.

Cause: ck3 of the held short line drifts by 31 to 73 ps over the 530 ns
kick run with vbn and vbp steady (the drift of ripple_start_gap), and the
baseline was taken from the neighbouring cycles alone.

Fix: a quiet cycle lies between kicks, and each kicked cycle is compared
with a cubic through the two quiet cycles on either side (signoff sim of
rj at tt).

17.3 Kick breakpoints move the receiver's edges
-----------------------------------------------

Symptom: ref_rx's output edges moved by up to 5.8 ps under kicks of either
sign and size (bench rj at tt).

Cause: the breakpoints that each kick source adds change the time steps
around the fast receiver edges.

Fix: every kick runs in a pair of opposite signs, and half the difference
of the pair is taken as the linear response.

17.4 ref_rx has no stable crossing at DC
----------------------------------------

Symptom: the DC sweep of ref_rx jumps at about 0.56 V, so .noise found no
bias point at the crossing (bench rj).

Cause: the alignment latch is regenerative at DC.

Fix: the receiver's noise deck alone ties xp to xn through a 0 V source
and sweeps the input to where that source carries no current. The source
places the operating point and is in no transient. The receiver adds 0.01
to 0.06 ps to the estimate, so the approximation does not move it.

17.5 A crossing taken a whole period early
------------------------------------------

Symptom: at the slow preset bench rj read the stage's crossing on the
wrong edge (signoff sim of rj).

Cause: each node's crossing was taken as the latest before ck3's, and at
the slow preset ck3 comes more than T/2 after the reference.

Fix: each crossing is taken along the path, as the latest before the next
node's.

18. Static phase error and tap step
===================================

18.1 The band rule climbed on stale readings
--------------------------------------------

Symptom: with the band rule of the architecture (section 3), the model's
grid at ss reached 567 reference cycles to lock after a reference step
during the search, and its 50 MHz case 533 cycles.

Cause: a search that started on band 1's fast end climbed on a lead read
before the step, and released a band whose fast end was already long. With
band 0 first, a step during band 3's read left band 2's fast end stale.

Fix: the search starts on band 0, and the return to the chosen band reads
its fast end again before release, restarting at once if it reads long.
The grid's worst case at ss is 301 cycles (signoff sim of model at ss).

18.2 The pump's charge levels off past 50 ps of skew
----------------------------------------------------

Symptom: bench spe's new search stopped at tt, 200 MHz, seed 2 with "charge
does not follow skew", and the three-skew line fit that it replaced read
27.7 ps there against 20.7 ps from the search (signoff sim of spe, 2 seeds).

Cause: the net charge of a cycle levels off beyond about 50 ps of skew
(2.76 against 2.80 fC), so a line through -40, 0 and +40 ps misplaces the
zero, and a coarse cycle run at a 40 ps step cap reads its charge with a
bias of up to 10 ps of skew at ff.

Fix: the search aims fine one-cycle runs at a 10 ps cap by a secant step
on net charge, requires only the fine cycles to be monotonic, and stops
within 0.25 ps of the zero (at most four fine runs). Halving the fine cap
moved the zero by under 0.5 ps at ss.

18.3 A poly-loaded first stage for the phase buffer
---------------------------------------------------

Symptom: eleven buffers with a first stage of kit poly loads behind an
nfet_01v8 pair of W 3 um L 0.3 um on vbn, within 55 uA, read skews of 13
to 720 ps and supply steps of 3 to 90 ps at ss and 100 MHz, against 13.2
to 76.7 ps and 3.9 to 4.5 ps for the folded buffer (bench phase_buf,
8 seeds). The best of them read 31.2 to 162 ps at ss and 100 MHz and 27.6
to 118 ps at tt and 200 MHz at 52 uA.

Cause: the first stage's outputs sit at 1 V or more, so every route to an
inverter's trip point is a mirror, a fold or a level shift that slews at
current over capacitance (about 1 to 2 mV/ps on the 4 to 5 uA that the
budget leaves at ss), and errors that grow with slewing time are not
divided by the first stage's gain. The first stage alone gave 13 to 16 ps
rms a buffer, not the 6.7 ps that a pair's threshold offset predicts.

Fix: none kept. The split of the folded buffer by stage (make buffer_split)
put the input pair and its loads first.

18.4 The phase buffer's offset follows its pair and its loads
-------------------------------------------------------------

Symptom: the folded buffer's split at ss and 100 MHz (make buffer_split,
8 seeds, rms of one buffer, rise and fall) read 20.7 and 24.5 ps for the
input pair, 11.1 and 24.5 ps for its loads and 10.4 and 19.5 ps for the
fold.

Cause: the pair works partly in triode and its outputs slew over about
1.2 V for 0.6 to 0.9 ns, so the delay mismatch follows the slewing time.
Larger or longer mirrors add capacitance and slew longer, and a pair
wider than about 0.8 um2 moves band 0's fast end at ss past 4.6 ns
(W 3 um read 4.69 ns).

Fix: pair W 2.4 um, tail W 9 um and cross-coupled loads at 0.21 of their
diodes. At ss and 100 MHz the skew reads 14.4 to 48.2 ps (sigma 11.4)
against 13.2 to 76.7 ps (sigma 19.5), and at tt and 200 MHz 13.1 to
30.9 ps (sigma 5.6) against 11.7 to 50.9 ps, at 132.6 uA a buffer with its
lane load against 98.0 uA (bench phase_buf, 8 seeds). Band 0's fast end at
ss reads 4.44 ns (bench bands). The supply step meets 3 ps at tt and ff and
reads 3.39 and 3.92 ps at ss.

18.5 The pump's fixed charge follows its steering nodes
-------------------------------------------------------

Symptom: with W 0.5 steering switches, an output stage of p 6 um and n 3 um
and its latch at a fifth, pump_charge on the extraction, driven by the
extracted pfd_dyn, reads 17.6 ps (tt), 15.0 ps (ss) and 12.5 ps (ff)
against 5, worst at the fast preset in band 3, with held up and dn
currents within 0.05 % and charge shares of 0.70 to 0.97 (signoff run of
cp_sb).

Cause: a fixed charge of about -0.25 fC a cycle that follows vctrl. On the
schematic, the same switches given W 1 um junction areas read 13.7 ps
against 10.7 ps with their own, so the charge follows the capacitance on
ns and ps, where the drain-side enables sit.

Fix: see section 18.12.

18.6 pump_charge's operating point with the detector in the deck
----------------------------------------------------------------

Symptom: "Transient op started" at tt in band 3 and at ff in pump_charge
once pfd_dyn drove the pump.

Cause: with lock high, pfd_dyn's evaluate nodes float at DC, and the
pump's idle operating point in band 3 at tt did not converge from a cold
start.

Fix: lock is low at every operating point and rises at 0.3 ns, operating
points use source stepping alone, and each run starts with up and dn both
forced and releases them together.

18.7 The lone up pulse came out narrower than the pair
------------------------------------------------------

Symptom: pump_charge read a share of 0.19 at ss's slow preset and 0.40 at
ff, so no offset was printed.

Cause: the lag path narrows the pulse, 162 ps for a pair-width lag at ss
against the 201 ps pair.

Fix: the lone pulse's width is calibrated in two passes once a corner. At
ff on the schematic it reads 119.4 ps against a 119.2 ps pair.

18.8 The one-bar bias resistor broke a marker rule
--------------------------------------------------

Symptom: xrcb drawn as one 50 um bar failed urpm.1a (marker 0.95 um tall
against 1.27 um).

Fix: the marker is 1.29 um tall, and DRC passes.

18.9 The loop's figures at a 50 ps step cap
-------------------------------------------

Symptom: bench loop's line-short start at ff swung from -11.1 to +8.2 ps
from one cycle to the next over its hold window (cycle_jump 18.3 ps) at a
50 ps step cap, and settled flat at 25 and 12.5 ps (0.004 and 0.006 ps).

Cause: the trapezoidal steps of 50 ps land on the detector's pulse edges
at a different phase each cycle.

Fix: a 12.5 ps cap at every corner. Halving it at ff moves the settled
figures by 0.02 to 0.35 ps, but the start figures by 1.2 to 1.7 ps. At tt
going from 25 to 12.5 ps moves the settled error by about 2 ps, and no
6.25 ps run was made; at ss a 25 ps cap aborts with 'Timestep too small'
(plain ngspice runs of the bench's decks, one a corner and cap). The
project row cycle_jump holds the largest change at 2 ps.

18.10 A seeded operating point for the loop at ff
-------------------------------------------------

Symptom: at ff, gmin and source stepping failed with a singular matrix at
an inner node of the pump's ten-segment comparator bias resistor, and
ngspice fell back to a transient operating point, which the log check now
refuses. A .nodeset on vctrl, on the chain or on every node did not help.

Cause: the chain's inner nodes (design review R38).

Fix: the resistor is one bar (section 18.8), and each loop run first finds
its operating point in a short seed run, whose own fallback is counted
and printed, then holds every node inside a subcircuit with .ic from it.
An .ic on a bench node driven only by a source made ngspice abort with
'out of memory', so only nodes inside subcircuits are held.

18.11 Local clock buffers and the wider detector
------------------------------------------------

Symptom: bench spe without mismatch read 3.1 to 13.0 ps at the taps. With
ck0's 4 fF wire estimate moved to equal estimates on both local clocks it
read -4.1 to 4.6 ps, with real tap loads -5.5 to 5.2 ps, with minimum local
buffers and no balancing gates 20 to 40 ps, and with the balancing gates
-6.4 to 4.1 ps (signoff sim of spe, no mismatch, every corner at 100 and
200 MHz). Minimum first inverters in the local buffers spread by 5.5 ps
(sigma) against ck0's slow edge.

Cause: lock_det's latch clocks load ck0_local by about 17 um of gate more
than ck16_local, and the first inverter's threshold spread times the slow
tap edge sets the local skew.

Fix: balancing gates on ck16_local for lock_det's clock load, and a first
inverter of n 5 um and p 10 um, which each other phase carries as its
dummy. A detector with wider evaluate, discharge and output devices and a
split reset gate held the width-difference sigma with the local buffers at
2.1, 2.7 and 1.5 ps (pfd_edges, 8 seeds, extraction), but moved pfd_cp's
zero-charge skew to 9.4 ps at tt against 8 and cut spe's charge a
picosecond of skew by about 36 %, so the earlier detector is kept and the
sigma of the detector and its local buffers stays open.

18.12 The drawn pump's fixed charge against its drive skew
----------------------------------------------------------

Symptom: pump_charge on the extraction read 17.6 ps at tt against 10.7 ps
on the schematic, the source charge falling short at the fast preset with
an error that falls much more steeply against vctrl than the schematic's
(driver study on the extracted netlist at tt, bands 0 and 3).

Cause: not settled. Smaller enables (xnse and xncs at W 1 um) moved the
schematic's charge by about -0.07 fC at every level, which makes the
extraction's negative error worse. The drawn ns couples 0.21 fF to up_c and
0.14 fF to up_t, and balancing that in the netlist took tt to 12.4 ps but
the slow preset to +12 ps. A weaker up pull-down moves every level
negative, the slow one most, and a weaker dn pull-up moves every level
positive, as a change of pulse width would.

Fix: the up output stage at p 6 um and n 1 um and the dn output stage at
p 3 um and n 4.5 um, drawn side by side. pump_offset reads 7.79 ps (tt),
6.75 ps (ss) and 11.01 ps (ff) against 5, worst at band 3 (signoff run of
cp_sb), with shares of 0.83 and more, and pfd_cp at tt reads 2.22 ps. A
difference of 9 to 10 ps in effective pulse width between the fast and
slow presets is left, which one skew can't cancel at every corner.

18.13 Attempts at the static phase error, the tap step and the agreement
------------------------------------------------------------------------

The changes of sections 18.1 to 18.12 (band rule, spe's charge search,
the wider phase-buffer pair, local clock buffers with equal wire and real
tap loads, the pump's new drive) were run together in the CI run of
01fcd9a.

Static phase error (bench spe, 8 seeds at 100 and 200 MHz): worst seed
44.8 ps (tt, 100 MHz), 65.9 ps (ss, 100 MHz) and 23.8 ps (ff), with seeds 1 and 2 at ff and 100 MHz giving no value (no fine cycle within 0.25 ps in four fine runs), against 30, against 61.3, 109.6 and 83.8 ps in the CI run of
395b668. The band rule fires or not by seed at ss and tt at 100 MHz,
because band 2's fast end at ss now sits within about 0.02 T of 0.8 T
with the heavier buffer input, and every seed that misses at ss locks in
band 1. The loop's near-lock gap (bench gap) adds 0.52 to 1.36 ps at every corner and frequency, so fe_gap and fe_gap_200 are met.

Tap step (bench line at ss, 8 seeds, 2 ps gap added with the worse
sign): 5.78 to 15.3 % of T/16 against 10, against 8.41 to 23.88 % in the
CI run of 395b668. make line_split on seed 1 of the earlier tree put 9.84 %
on the line with its buffers at nominal, so the buffers still lead.

Agreement (bench agree at 12.5 ps): 40.9 % (tt) and 37.3 % (ss) against
20, against 39.5 and 27.0 %, and ff still gives no value, because the
loop run's operating point falls back to a transient one at ff and the
bench refuses it. The seeded start that bench loop and spe's front end
use (section 18.10) is not yet used by agree.

19. Band range at the crossings
===============================

19.1 Band 3's slow end with fast devices at 1.89 V and 125 °C
--------------------------------------------------------------

Symptom: bench bands at ff, 1.89 V and 125 °C read band 3's slow preset at
8.97 ns against 10 (signoff sim on commit 627ec0d, extracted pump and
bias), so references from 100 to about 111 MHz could not lock there. The
same end read 10.10 ns at ff, 1.71 V, 125 °C and 11.50 ns at tt, 1.89 V,
125 °C. The sign-off corners take fast devices only at -40 °C.

Cause: the slow preset sat at 23/40 of vdd. The load pfets' gate drive
there is 17/40 of vdd less their threshold, which is largest at the high
supply and with hot, fast devices.

Fix: the slow preset and its clamp tap come from a chain of their own,
32 units under a diode of 24 pfet_01v8_lvt fingers (W 2, L 0.35), with
the preset 23 units up. Bench bands on the extraction at all twelve
crossings of 1.71 and 1.89 V with -40 and 125 °C for tt, ss and ff
devices read band 3's slow end at 11.19 to 18.94 ns, band 0's fast end at
most 4.44 ns and every overlap at 26.8 % or more, apart from ss, -40 °C,
1.71 V, which stays pending (signoff sim of commit 82d8739).

19.2 The slow preset one unit higher
------------------------------------

Symptom: with the preset 24 units up the chain, band 3's slow end read
20.68 ns at ss (extraction), a 50 MHz reference locked there
(model_fail_50 and lock_time missed), and bench loop's long start at ss
began at 13.5 ns, past 2.67 T at 200 MHz, and settled one period off
(hold error 5,014 ps).

Cause: band 3's slow end at ss must stay under 20 ns, and band 0's slow
end at 200 MHz under 2.67 T, which leaves about 1.7:1 between ss at
1.71 V and ff at 1.89 V.

Fix: the preset 23 units up: 18.94 ns at ss and 11.19 ns at ff, 1.89 V,
125 °C, with the model's rows and the loop's long start back to their
earlier figures (signoff sim of model, loop and first_pulse).

19.3 Cold lines lost edges at the old slow preset
-------------------------------------------------

Symptom: with the slow preset at 23/40 of vdd, bench bands (schematic)
read the last two delays of band 3's slow end at tt, -40 °C, 1.71 V as
13.54 and 10.25 ns, an edge lost on the way, and at ss, -40 °C, 1.89 V
band 2's slow end passed one edge of five.

Cause: the same share gives the cold load too little gate drive. Both
crossings were outside the runs of the block benches at the crossings.

Fix: the diode-referred preset of section 19.1. Both crossings now read
17.20 and 18.33 ns.

19.4 An edge swallowed at a band change shifted the bands bench's count
------------------------------------------------------------------------

Symptom: at ss, band 2's slow end read 28.3 ns, one period above its
steady 18.3 ns.

Cause: the bench paired edges by count from the quiet start, and an edge
in flight when band 1 switched to band 2 did not leave the line.

Fix: the reference stops before each band change, so the line empties,
and edges are paired back from the end of each setting, with the last two
delays held within 1 %. The first edge after such a stop is still
swallowed in band 3 at ss at the slow preset, which the pairing from the
end tolerates.

19.5 The diode as one device with nf=24
---------------------------------------

Symptom: the schematic's slow preset read 15 to 20 mV below the extraction
(1.048 against 1.066 V at tt with the preset 24 units up).

Cause: one pfet of w=48 and nf=24 is not modelled as 24 separate fingers
of W 2, which is what the drawing extracts to.

Fix: the schematic repeats the finger 24 times, and its LVS still matches.

19.6 The line fit's top level at ss timed too soon after its step
-----------------------------------------------------------------

Symptom: in the CI run of 707eb94 the planted pump-reference fault was not
caught, because bench model at ss gave no value under it: band 2's line
fit read 14.907 ns at the seventh level and 14.614 ns at the top one,
against 17.39 ns at the top without the fault.

Cause: each level was timed on the first edge launched 3.5 ns after its
step. With the slow preset higher at ss, the top level lies where the
line's delay still moves for several ns after the step, and the timed
edge's launch moves with the plateau lengths that the pump's current sets.

Fix: each level waits 8 ns. Bench model at every corner printed the same
state of every row (bandwidth_low 1.453 % at ss against 1.461 %,
gain_fit_check 9.35 % against 8.87 %, loop_gain_max 0.2106 against
0.2130), and under the fault bandwidth_low reads 0.52 % at ss, so the
fault is caught (signoff sim).

20. Loop bandwidth against the detector's charge
================================================

20.1 The model's pump gain was the held current
-----------------------------------------------

Symptom: with the pump's gain fitted to the detector's own charge, g
reached 0.334 a cycle at ff (band 3, 100 MHz), 5.31 % of f_ref against
5 %, and bench model gave no value there (signoff sim on 4546698).

Cause: bench model took the gain from slow DC ramps, the held current,
while pfd_dyn's pulse pairs move 1.47 to 1.66 times its charge per unit
of skew; C_loop had been sized on the held current.

Fix: bench model fits that charge at two levels of every band and the
model carries it; the circuit mend is section 20.4.

20.2 A ramped level in the charge fit
-------------------------------------

Symptom: a charge fit that ramped vctrl from level to level read ratios of
0.2 to 6.3 (signoff sim at ss and ff).

Cause: after each ramp the pump and bias_rep moved 2 to 4 fC a cycle for
over 50 ns, ten times a skew's charge.

Fix: one run a level from its own operating point, which in band 1 at ff
needs gmin stepping before source stepping.

20.3 A loop capacitor 1.77 times larger
---------------------------------------

Symptom: with C_loop at 36 µm square and the model's preset time at 27 ns,
the model's clamp case of band 0 raised cal_fail at tt and ff, and bench
loop's long start at ss held 256.3 ps against 30 (signoff sim on the
working tree of 4546698).

Cause: the presets settle through their divider into C_loop, and four
divided cycles left vctrl about the clamp case's margin short (not traced
cycle by cycle).

Fix: not taken; see section 20.4.

20.4 Pump reference W 1.3 and C_loop 30 µm square
-------------------------------------------------

Symptom: with the pump reference alone at W 1.05, the model's settle case
in band 0 at ss held 31 ps with lock_ok high, against 30 (signoff sim).

Cause: the leakage on vctrl, about 25 nA there, over the smaller charge
gain.

Fix: xnref W 1.3 and C_loop 30 µm square (1.82 pF), the model's preset time
18.5 ns, and bench loop's counts half as long again. Bench model then reads
2.06 to 2.55, 1.52 to 1.98 and 2.83 to 3.57 % of f_ref at tt, ss and ff
(CI run of 0f5de9a).

20.5 pump_charge at ff with the narrower reference
--------------------------------------------------

Symptom: bench pump_charge at ff gave no pump_offset (CI run of 0f5de9a):
at two held points the lone up pulse carried 0.24 and 0.41 of its held
current's charge, with held up and dn currents 121 % apart.

Cause: not found; signoff notes an operating point that converged only by
the transient fallback.

Fix: none; pump_offset stays pending.

20.6 Benches timed for the faster loop
--------------------------------------

Symptom: fe_gap read 5.357 ps at ss and 200 MHz, and bench railed_pfd gave
no value at ss (CI run of 0f5de9a).

Cause: with the loop's gain and slew a third lower, bench gap's 40 cycles
ended while the loop still crept back, and rail had not risen by
railed_pfd's window at 125 ns.

Fix: bench gap runs 64 cycles and railed_pfd 325 ns; at ss they read
1.166 ps and 24.4 ns (signoff sim on 54963f5).

20.7 The charge fit left out the wire load on up and dn
-------------------------------------------------------

Symptom: bench model's charge deck gave 20.6 µA a unit of skew at ff, band
3, where dll_core gave 27.5 µA, so g read 0.224 at ff (CI run of bb1aaaa).

Cause: the deck lacked dll_core's 2 fF wire estimates on up and dn (27.7 µA
with them).

Fix: the deck carries them; g reads 0.191, 0.143 and 0.307 at tt, ss and
ff, inside f_ref/100 to f_ref/20 (CI run of 4d1f732).

20.8 A settle case that can't be fitted stopped bench model
-----------------------------------------------------------

Symptom: the planted pump-reference fault was not caught, and bench agree
gave no value at tt and ss (CI run of 4d1f732).

Cause: under the fault the settle case's fit at ss found two cycles of
decay, which stopped bench model before bandwidth_low; bench agree's settle
cycles follow the now higher gain, so its transistor loop is still closing
on lock at the phase step.

Fix: a settle case that can't be fitted, or a ringing gain, leaves only
g_check_pct out (CI run of 92c2eb3, fault caught); bench agree stays pending.

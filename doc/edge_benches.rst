========================================
araneus-taps hand-over and clamp benches
========================================

1. Hand-over to the PFD
=======================

Bench first_pulse shows that the PFD, released by the lock detector on a ck0
fall, pairs ck16 of edge n with ck0 of edge n + 1. It runs dll_core at
200 MHz, with lane loads on ph0, ph2, ph6 and ph10, in two runs of at most
ten cycles that start with lock low and the line at 0.9 T and at 1.25 T.
The control voltage of each run comes from a held sweep of the same line,
bias and buffers over five levels of its band, made by the bench itself.
Charge is taken from the current into the loop capacitor, so dn is
positive.

The detector starts with its tap latches holding the reading of a running
line in the window and its registers clear. From the second ck0 rise on,
every decision is its own reading of the line. The reference rests high
and falls first, and its first low phase is stretched by the excess that
the held sweep measures on the first ck0 low phase, so that the first
sample sees the steady low phase (section 9.1 of the design failures).

The 1.25 T run then steps the band one band slower on the reference fall
after its third rise. The detector reads the line as long on the next rise
and drops lock on the rise after that, on which the PFD's reference half
starts an up pulse. The charge of that cycle is compared with that of the
next cycle, which lag forces whole. Each cycle runs from a quarter period
before one ck0 rise to a quarter period before the next.

The table below gives the figures of `signoff sim` at each corner run, from
the schematic, with the phase buffer as it stood before the folded
phase_buf was merged. The rows hold the bench at tt and ss. The ff run was
made once outside CI, where 1.25 T needs band 2 and so a second sweep.

The folded buffer loads every tap more, so band 1's fast end at tt moved
past 0.9 T, and the 0.9 T start at tt now takes band 0. With that buffer
lock falls in the first cycle of the 1.25 T start at tt (1.24 T) and ss
(1.21 T), which the row handover_long_held reports as open (design
failures section 13.4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - band of the short and long starts
     - 1, 1
     - 0, 0
     - 1, 2
   * - first ck0 low phase excess, ps
     - 314
     - 509
     - 205, 251
   * - first edge delay, short start, T
     - 0.892
     - 0.878
     - 0.890
   * - lock release after the ck0 rise, T
     - 0.571
     - 0.586
     - 0.558
   * - first PFD cycle charge at 0.9 T, fC
     - +10.6
     - +10.3
     - +9.7
   * - first edge delay, long start, T
     - 1.249
     - 1.244
     - 1.247
   * - first PFD cycle charge at 1.25 T, fC
     - -13.6
     - -10.4
     - -15.9
   * - lock held through the first cycle
     - both
     - both
     - both
   * - charge of the dropped cycle, fC
     - -31.9
     - -24.3
     - -42.9
   * - charge of the next, forced, cycle, fC
     - -48.5
     - -37.3
     - -67.4
   * - dropped over forced
     - 0.66
     - 0.65
     - 0.64
   * - CPU seconds of the bench
     - 174
     - 147
     - 233

In every corner the up pulse that the PFD starts on the dropped rise runs on
into the forced up of lag with no gap, and the dropped cycle carries no dn.

2. Lag and detector pulses at the clamps
========================================

Bench railed_lag holds lag high through 1 kohm for 200 ns into pfd_dyn,
with cp_sb in band 0, bias_rep, the loop capacitor and the line's gate loads
on vbn and vbp. vctrl starts halfway between the presets of band 0.

The table below gives the figures of `signoff sim` at each corner, from the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - rail rises after lag, ns
     - 21.0
     - 29.7
     - 13.7
   * - fast preset, V
     - 0.675
     - 0.641
     - 0.709
   * - clamp tap, V
     - 0.630
     - 0.599
     - 0.662
   * - rail after vctrl crosses the clamp tap, ns
     - 4.67
     - 5.68
     - 3.45
   * - vctrl when rail rises, V
     - 0.537
     - 0.528
     - 0.545
   * - vctrl after 200 ns, V
     - 0.529
     - 0.522
     - 0.535
   * - beyond the fast preset, mV
     - 146
     - 120
     - 174
   * - drift over the last 100 ns, mV
     - 0.0002
     - 0.001
     - 0.0002
   * - rail over the last 100 ns, V
     - 1.80
     - 1.71
     - 1.89

rail holds high and vctrl does not creep once the clamp acts, but it stops
120 to 174 mV beyond the fast preset against the 80 mV of the clamp rows
(section 9.2 of the design failures).

Bench railed_pfd drives the loop into each clamp with the detector's own
pulses instead of a forced lag. Two fronts of pfd_dyn, cp_sb in band 0,
bias_rep, the loop capacitor and the line's gate loads run side by side
with lock held high, one with ck16 late by T/8 (up pulses, fast clamp) and
one with ck16 early by T/8 (dn pulses, slow clamp). vctrl starts at each
preset, and the run lasts 325 ns at 200 MHz, 225 ns before the pump
reference and C_loop of the bandwidth mend slowed vctrl's slew. Because cp_sb takes rail and
the switch block from one comparator, a loop pushed into a clamp can park
on the comparator's threshold. dll_ctrl clears its rail count only after
eight quiet clk_div samples in a row, so a rail-low stretch must stay under
seven divided periods (140 ns at 200 MHz) for a railed loop to count as a
loss of lock. The table below gives the figures of `signoff sim` of the
225 ns run at each corner (extracted pfd_dyn, cp_sb and bias_rep), over
its last 100 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - rail high, share of time, fast clamp
     - 0.75
     - 0.68
     - 0.80
   * - rail high, share of time, slow clamp
     - 0.62
     - 0.69
     - 0.81
   * - longest rail-low stretch, ns
     - 16.1
     - 18.9
     - 7.5
   * - beyond the fast preset after 225 ns, mV
     - 60.2
     - 23.9
     - 39.0
   * - beyond the slow preset after 225 ns, mV
     - 41.5
     - 40.5
     - 48.8

The loop does park on the threshold, and rail flickers rather than holding
high, but its low stretches are about a tenth of what would clear the
count. The project row railed_pfd_counted holds the longest stretch at
140 ns at every corner.

3. Slow band end held and on ramps
==================================

`make ramp` times band 3 at its slow preset at ss_1v71_125c and 100 MHz,
held through cp_sb's preset switch, and then on two control ramps through
the same level. The first ramp has the slope of the whole preset range in
200 ns, the second is eight times slower. A ramp gives each edge the control
voltage at its launch, as a ramp sweep would. The table below gives the
figures of the one run made, from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - held control voltage, V
     - 0.983
   * - delay held, ns
     - 16.915
   * - two held edges apart, %
     - 0.25
   * - delay on the 200 ns ramp, ns
     - 17.534
   * - error of the 200 ns ramp, %
     - 3.66
   * - delay on the 1600 ns ramp, ns
     - 16.977
   * - error of the 1600 ns ramp, %
     - 0.36

The 200 ns ramp misses the held delay by 3.7 %, more than the 3 points of
overlap margin that the design review names, so the band ends stay held.
The slower ramp agrees within 1 %, so at this band end the review's
expectation that only held timing is good to 1 % is not borne out. The run
took 68 CPU seconds.

4. Corner crossings
===================

`make crossings` runs each block bench once at four crossings of the
specification's ranges, beyond the three sign-off corners. The corners are
defined in benches/sweeps.toml, which includes the sign-off configuration and
sets res and cap apart from the process. The table below names them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_1v71_m40c
     - ss
     - 1.71
     - -40
     - high
   * - ff_1v71_125c
     - ff
     - 1.71
     - 125
     - low
   * - ss_rclow_1v71_125c
     - ss
     - 1.71
     - 125
     - low
   * - ff_rchigh_1v89_m40c
     - ff
     - 1.89
     - -40
     - high

The one run made took 38.6 CPU minutes on one core. The table below gives
its outcome for each bench, from the schematic, with the project rows that
each bench carries.

.. list-table::
   :header-rows: 1

   * - Bench
     - Outcome
   * - lock_det
     - Every detector row is met at all four crossings (release at 0.545 to
       0.570 T). At ss_1v71_m40c, lead or lag overlaps lock once, 6.4 ns
       into the run, where the other corners show none. No row holds that
       figure.
   * - pfd_cp
     - Every pump and clamp row is met (zero-charge skew 1.2 to 6.5 ps,
       the largest at ff_1v71_125c).
   * - div_mon
     - Every divider and monitor row is met (trip 296 to 557 ns).
   * - ref_rx
     - Runs at all four crossings. It carries no row.
   * - bias
     - At ff_1v71_125c the cell tail is 123 mV out of saturation at the
       fast preset (row bias_headroom) and vbn settles in 5.02 ns (row
       bias_settling, 5 ns). Both rows are met at the other crossings.
   * - vcdl_cell
     - At ss_1v71_m40c the line is far slower than at any sign-off corner:
       band 0 spans 5.09 to 19.7 ns (t0 to t16 at held vctrl, 100 MHz
       drive), band 1 reaches 49.4 ns at its slow preset, and band 3 passes
       no edge within its 40 ns slot at the two slowest settings. Band 0's
       fast end is above its 4.6 ns budget and above T at 200 MHz. The other
       crossings run in full.
   * - phase_buf
     - Run later on its own, on commit a9a816d (below). At ss_1v71_m40c the
       buffer fails. At 100 MHz its output passes no edge in the measured
       window, and at 200 MHz it draws 22 uA, delays the tap by 6.2 ns and
       gives a duty of 42.0 %. Six of the eight mismatch seeds at 200 MHz
       and all eight at 100 MHz gave no value. At the other three crossings
       it runs like the sign-off corners: skew 5.2 to 35.3 ps (ff_1v71_125c),
       11.1 to 76.6 ps (ss_rclow_1v71_125c) and 6.6 to 40.9 ps
       (ff_rchigh_1v89_m40c) over 8 seeds at 100 and 200 MHz against 6, a
       supply step of 1.3 to 5.9 ps against 3, and a duty of 49.4 to 54.3 %.

The phase_buf run was made later with `signoff sim benches/sweeps.toml
phase_buf` at the four crossings on commit a9a816d (schematic of the buffer
and the line, extracted bias_rep, two processes at a time). It took 4.9 CPU
minutes.

These cases stand on the pending list as crossing items until they are
mended and kept as rows.

=====================================
araneus-taps datasheet
=====================================

1. Description
==============

araneus-taps is the receive-clock IP of a four-lane serial-link chip on
SKY130. It locks a 16-stage differential voltage-controlled delay line to
exactly one period of a 100 to 200 MHz reference and delivers 16 evenly
spaced CMOS phases, 312.5 ps apart at 200 MHz, to the phase-picking
samplers of the four lanes. It runs at 1.8 V ± 5 % from −40 to 125 °C.

The loop is a first-order self-biased DLL after Maneatis ("Low-jitter
process-independent DLL and PLL based on self-biased techniques", IEEE
JSSC, November 1996). A replica bias sets the current of every delay cell
and of the charge pump from the control voltage vctrl, so the loop
bandwidth tracks the reference. The loop has one MIM capacitor and no
divider. A lock detector after Liu and Wang ("A 1-4 GHz DLL Based
Low-Jitter Multi-Phase Clock Generator for Low-Band Ultra-Wideband
Application", sections II and III) latches taps 2, 6 and 10 on the
reference edge and overrides the phase detector until the line delay lies
in the one-period window, so the loop never settles on two periods.

Four switched-load bands cover the delay range. The pump's preset switches
and clamps hold vctrl between the two presets of the band that calibration
has judged. The fast preset is 15/40 of vdd from a resistor divider. The
slow preset hangs from a diode copy of the delay cell's load, so the slow
end of each band holds over process, temperature and supply. The synthesised controller dll_ctrl, clocked at a quarter of
the reference, finds the band, releases the loop, qualifies lock and
watches for its loss.

The signal path is shown below. Stage 0 turns the CMOS reference into the
line's swing, so every counted stage (1 to 16) sees the same input and
load, and a dummy stage 17 loads tap 16 like the others. ck0 carries a
permanent replica of one lane load inside dll_core, so the buffers of ck0
and ck16 drive equal loads. Each of the two reaches lock_det and pfd_dyn
through its own non-inverting local buffer (local_buf). Every other phase
carries the local buffer's first inverter as a dummy, gates on ck16_local
balance the clock load of lock_det, and both local clocks carry equal
wire.

::

   ref ─► ref_rx ─┬─► stage 0 ─► stage 1 ─► ... ─► stage 16 ─► stage 17 (dummy)
                  │     │ tap0     │ tap1             │ tap16
                  │  phase_buf  phase_buf   ...    phase_buf        (tails on vbn)
                  │     │ ck0      └─► ph[1] .. ph[15] └─► ph[0], ck16
                  │     ▼
                  │  local_buf × 2 (ck0, ck16) ─► ck0_local, ck16_local
                  │     ▼
                  │  pfd_dyn ────────────── up dn ──► cp_sb ─► vctrl ─┬─ C_loop ─ vdd
                  │     ▲ lead lag lock                 │ rail        ▼
                  │  lock_det (ph2 ph6 ph10)            │          bias_rep ─► vbp vbn ─► stages, buffers
                  │     │ lead lag lock early dropped   │
                  ▼     ▼                               ▼
              div4_tspc ─► clk_div ─► dll_ctrl ─► band[1:0] preset_fast preset_slow clear
                  └──► ref_mon ─► ref_lost ─┘          lock_ok cal_fail, register port

Phase ph[k] is the buffered tap k for k = 1 to 15, and ph[0] is the
buffered tap 16, so ph[k] lies k·T/16 after ck0. An up pulse shortens the
line and a dn pulse lengthens it. The loop capacitor sits between vctrl and
vdd, so vctrl follows a supply step.

2. Pins
=======

2.1 dll_core
------------

dll_core (circuits/dll_core.sp) is the analog top. Its pins are listed
below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 56

   * - Name
     - Direction
     - Domain
     - Function
   * - ref
     - in
     - reference
     - CMOS reference, 100 to 200 MHz, received by ref_rx
   * - ph0
     - out
     - ck0
     - Buffered tap 16 (ck16), one period after ck0, and through its local
       buffer the feedback clock of pfd_dyn and lock_det
   * - ph1 to ph15
     - out
     - ck0
     - Buffered tap k, k·T/16 after ck0, each driving one lane load
   * - clk_div
     - out
     - reference / 4
     - Clock of dll_ctrl, 25 to 50 MHz, from the TSPC divider
   * - ref_lost
     - out
     - asynchronous
     - High when clk_div has had no edge for 200 to 800 ns
   * - lead
     - out
     - ck0
     - Line short of the lock window, pump forced to dn
   * - lag
     - out
     - ck0
     - Line past the lock window, pump forced to up
   * - lock
     - out
     - ck0
     - Line inside the one-period window after both guard latches, PFD
       drives the pump
   * - early
     - out
     - ck0
     - ck16 sampled by ck0, high when the line is shorter than T inside the
       window
   * - dropped
     - out
     - ck0
     - Sticky flag set by any fall of lock, cleared while clear is high
   * - clear
     - in
     - clk_div
     - Clears dropped
   * - rail
     - out
     - level
     - High while a vctrl clamp of cp_sb conducts
   * - band0, band1
     - in
     - clk_div
     - Delay band, 0 fastest to 3 slowest, switching the load capacitors of
       every cell and scaling the pump current
   * - preset_fast
     - in
     - clk_div
     - Holds vctrl at the fast preset of the band and blocks the pump
   * - preset_slow
     - in
     - clk_div
     - Holds vctrl at the slow preset of the band and blocks the pump
   * - vdd, vss
     - supply
     - none
     - 1.8 V ± 5 % and ground

2.2 dll_ctrl
------------

dll_ctrl (rtl/dll_ctrl.sv) is synthesisable SystemVerilog clocked by
clk_div. Every input from the reference domain passes a two-flop
synchroniser, and every output to dll_core leaves through a flop, so none
of them glitches. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 56

   * - Name
     - Direction
     - Domain
     - Function
   * - clk_div
     - in
     - clock
     - Logic clock from dll_core, a quarter of the reference
   * - rst_n
     - in
     - asynchronous
     - Active-low reset of the registers and the sequencer, released through
       a two-flop synchroniser
   * - ref_lost
     - in
     - asynchronous
     - Resets the sequencer while high and sets ref_lost_seen
   * - lead, lag, lock, early, dropped
     - in
     - ck0
     - Detector outputs, each through a two-flop synchroniser
   * - rail
     - in
     - level
     - Clamp flag of cp_sb, through a two-flop synchroniser
   * - clear
     - out
     - clk_div
     - Held high outside QUALIFY, LOCKED and LOST
   * - band[1:0]
     - out
     - clk_div
     - Band under test or in use, to band1 and band0
   * - preset_fast
     - out
     - clk_div
     - High in IDLE, FAST_CHECK, NEXT_CHECK and RETURN, and in reset
   * - preset_slow
     - out
     - clk_div
     - High in SLOW_CHECK
   * - reg_addr[1:0]
     - in
     - clk_div
     - Register address
   * - reg_wr
     - in
     - clk_div
     - Write strobe, sampled on the rising edge of clk_div
   * - reg_wdata[7:0]
     - in
     - clk_div
     - Write data
   * - reg_rdata[7:0]
     - out
     - clk_div
     - Read data, decoded from reg_addr without a read strobe
   * - lock_ok
     - out
     - clk_div
     - Lock qualified, high in LOCKED only
   * - cal_fail
     - out
     - clk_div
     - Calibration found no band, high until the fast end of a chosen band
       passes its read before release

3. Register map
===============

The host port is synchronous to clk_div. A write takes effect on the
rising edge of clk_div with reg_wr high, and a read returns the addressed
register in the same cycle. The registers are reset by rst_n alone, so
ref_lost and the sequencer's own reset leave them as they are. The map is
given below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 20

   * - Address
     - Register
     - Access
     - Reset value
   * - 0
     - CONTROL
     - read and write
     - 0x11
   * - 1
     - STATUS
     - read only
     - 0x00
   * - 2
     - STICKY
     - read, write 1 to clear
     - 0x00
   * - 3
     - reserved
     - reads 0, writes ignored
     - 0x00

The CONTROL fields are listed below. A write to CONTROL sets every field,
so relock is written together with the other fields at the values wanted.
An override takes effect at the next calibration, so it is written
together with relock.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 10 46

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - enable
     - read and write
     - 1
     - Runs the sequencer. Low holds it in IDLE with preset_fast and clear
       high.
   * - 1
     - override_en
     - read and write
     - 0
     - Calibration checks override_band alone instead of searching. The
       two end checks still run.
   * - 3:2
     - override_band
     - read and write
     - 0
     - Band used under override
   * - 4
     - auto_relock
     - read and write
     - 1
     - A loss of lock restarts calibration. Low waits in LOST.
   * - 5
     - relock
     - write, reads 0
     - 0
     - Writing 1 restarts calibration from any state but IDLE
   * - 7:6
     - none
     - reads 0
     - 0
     - Reserved

The STATUS fields are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 10 46

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - lock_ok
     - read
     - 0
     - Lock qualified, same as the pin
   * - 2:1
     - band
     - read
     - 0
     - Band under test or in use
   * - 3
     - searching
     - read
     - 0
     - Sequencer outside IDLE, LOCKED and LOST
   * - 4
     - cal_fail
     - read
     - 0
     - Same as the pin
   * - 6:5
     - fail_cause
     - read
     - 0
     - 0 none, 1 too_fast (band 0's fast end already long), 2 too_slow
       (slow end of band 3 or of the override band still short), 3 gap
       (fast end of a band above 0 already long, or a slow end still short
       where the fast end of the band above reads long)
   * - 7
     - none
     - reads 0
     - 0
     - Reserved

The STICKY fields are listed below. A setting event wins over a clear
written in the same cycle.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 10 46

   * - Bits
     - Field
     - Access
     - Reset
     - Function
   * - 0
     - loss_of_lock
     - read, write 1 to clear
     - 0
     - Set by every loss of lock in LOCKED
   * - 1
     - ref_lost_seen
     - read, write 1 to clear
     - 0
     - Set when ref_lost has been high. The reset that ref_lost applies to
       the sequencer does not clear it.
   * - 7:2
     - none
     - reads 0
     - 0
     - Reserved

4. Operating conditions
=======================

The conditions under which the IP is specified are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
     -
   * - Temperature
     - −40
     - 27
     - 125
     - °C
     -
   * - Reference frequency
     - 100
     -
     - 200
     - MHz
     -
   * - Reference duty
     -
     - 50
     -
     - %
     - The detector's window edges follow the duty, and the benches run
       50 % only
   * - Reference edge in the benches
     -
     - 80
     -
     - ps
     - Through 500 Ω and 5 fF in the loop benches, 100 ps through 1 kΩ in
       the ref_rx bench
   * - clk_div
     - 25
     -
     - 50
     - MHz
     - A quarter of the reference
   * - Load on each phase
     -
     - 1
     -
     - lane load
     - See below

Each phase drives the lane load fixture of the benches. It is four sampler
clock inputs, each an nfet_01v8 of W 2 µm and two pfet_01v8 of W 1 µm at
L 0.15 µm, at the far end of 150 µm of met2 (W 0.14 µm) modelled as three
RC sections. The wire's resistance is the PDK's res_generic_m2 and follows
the resistor corner, and its capacitance of 0.2 fF/µm (30 fF in all) is an
estimate, not an extraction. ck0 carries the same load inside dll_core.

Sign-off runs every row at the corners below. The mismatch rows (static
phase error and tap step) run 8 fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 32

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt_1v80_27c
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_1v71_125c
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - ff_1v89_m40c
     - ff
     - 1.89 V
     - −40 °C
     - low

5. Performance
==============

The figures below come from the CI sign-off run (`.ci/run` on a clean clone)
of commit 92c2eb3 on 2026-12-24. In it cp_sb ended SIGNOFF OPEN and
pfd_dyn and bias_rep SIGNOFF PASS, each with its planted fault caught.
araneus ended SIGNOFF OPEN: every item that failed its spec check stands
on the pending list.

The source of each figure is named in its row. "Extracted layout" means
that pfd_dyn, cp_sb and bias_rep were simulated from their capacitance-only
extractions and every other block, local_buf included, from its schematic
with estimated wire loads and junction areas. "Model" means the
real-number SystemVerilog model, fitted to block runs made at the same
corner in the same run. "Estimate" means a figure computed from device
noise or a routed-netlist report rather than a transistor run. A row is
met, missed, or a stretch row, which gates nothing. A row that gave no
value at a corner says so.

5.1 Lock range and bands
------------------------

The delay at the two ends of the band range is given below, each at the
preset that calibration reads (bench bands).

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Fastest band at its fast preset (bands.fastest_ns)
     - ≤ 5.0 ns
     - 3.42 ns
     - 4.44 ns
     - 2.46 ns
     - extracted layout
     - met
   * - Slowest band at its slow preset (bands.slowest_ns)
     - ≥ 10.0 ns
     - 15.58 ns
     - 18.95 ns
     - 11.62 ns
     - extracted layout
     - met
   * - Slowest band at its slow preset, ff at 1.89 V and 125 °C
       (bands.slowest_ns)
     - ≥ 10.0 ns
     - not run
     - not run
     - 11.19 ns
     - extracted layout
     - met
   * - Smallest overlap of adjacent bands (bands.overlap_min_pct)
     - ≥ 5 %
     - 33.2 %
     - 33.7 %
     - 31.9 %
     - extracted layout
     - met

5.2 Acquisition and loop dynamics
---------------------------------

Lock time, false lock and bandwidth come from the model over its start
grid (every band, vctrl from clamp to clamp, 100 to 200 MHz, reference
steps, a stopped reference and a reference below range). The model's
pump gain is the charge that pfd_dyn's pulse pairs put through cp_sb per
unit of skew at a held vctrl, with up and dn carrying dll_core's wire
load, fitted at two levels of every band: 1.72 to 1.87 (tt), 1.79 to
2.02 (ss) and 1.99 to 2.19 (ff) times the held current. The loop gain is
g = I_cp K_D / C_loop with that charge gain as I_cp, and the bandwidth
g f_ref / 2π. The model's agreement with the transistor loop is given in
the last row.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Reference cycles to lock_ok, worst of the grid (model.lock_cycles_max)
     - ≤ 1,000
     - 265
     - 301
     - 265
     - model
     - met
   * - Runs locked or settled on two or more periods (model.false_locks)
     - 0
     - 0
     - 0
     - 0
     - model
     - met
   * - Lowest loop bandwidth (model.bw_pct_min)
     - ≥ 1 % of f_ref
     - 2.41 %
     - 1.81 %
     - 3.69 %
     - model
     - met
   * - Highest loop bandwidth (model.bw_pct_max)
     - ≤ 5 % of f_ref
     - 3.04 %
     - 2.27 %
     - 4.88 %
     - model
     - met
   * - Model against transistors, correction after a phase and a period
       step (agree.step_error_pct)
     - ≤ 20 %
     - no value
     - no value
     - no value
     - model and extracted layout
     - missed (no value)

The highest loop gain is 0.191 a cycle at tt, 0.143 at ss and 0.307 at
ff, each in band 3 near 100 MHz, so at ff the highest bandwidth reads
4.88 % of f_ref against the limit of 5 %. Bench agree gives no value at
any corner. At tt and
ss its transistor loop is still closing on lock from its start level when
the phase step comes (at tt the line delay falls from 5,504 to 5,054 ps
over the 15 cycles before it), so the correction after the step changes
sign after its first cycle and has no decay to fit. At ff the operating
point of its transistor loop run falls back to ngspice's transient start,
which the shared log check refuses.

5.3 Lock on transistors
-----------------------

The whole loop runs at 200 MHz on transistors from preset codes and a
preset vctrl with a phase error, once line-short and once line-long, and
the worse start is printed (bench loop). Each start runs at a 12.5 ps step
cap from an operating point found in a short seeded run.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Phase error over the last 20 cycles, typical corner
       (loop.hold_error_ps)
     - ≤ 30 ps
     - 6.1 ps
     - not run
     - not run
     - extracted layout
     - met
   * - Phase error over the last 20 cycles, every corner
       (loop.hold_error_ps)
     - ≤ 30 ps
     - 6.1 ps
     - 10.2 ps
     - 4.7 ps
     - extracted layout
     - met
   * - Phase error at the start (loop.start_error_ps)
     - ≥ 500 ps
     - 1,610 ps
     - 580 ps
     - 1,639 ps
     - extracted layout
     - met
   * - Lock held through the last 20 cycles (loop.lock_asserted)
     - 1
     - 1
     - 1
     - 1
     - extracted layout
     - met

The project row cycle_jump holds at 2 ps the largest change of the phase
error from one cycle to the next over the last 20 cycles of the worse start,
so that the figures above are converged in time step. It reads 0.09 ps at
tt, 0.95 ps at ss and 0.01 ps at ff (extracted layout), so it is met.

5.4 Timing accuracy
-------------------

The static phase error is held at 30 ps as the sum of two figures. Bench
spe gives each of 8 seeds its front-end offset under mismatch, untrimmed,
at 100 and 200 MHz. It holds vctrl at the lock point of the band that the
search's band rule takes, finds the skew of zero net pump charge in one
coarse and one to four fine runs, and adds a bound of the gap from vctrl
ripple. Bench gap starts the loop near lock without mismatch at 100 and
200 MHz and gives its settled error less the front end's zero-charge skew
(rows fe_gap, 5 ps, and fe_gap_200, 2 ps). CI makes its runs inside bench
loop, whose figures the two rows read. The tap step is the worst of
the 16 delivered steps at 200 MHz, the wrap through ph[0] included, as a
share of T/16 = 312.5 ps (bench line). Bench line adds a 2 ps bound of
the loop's gap to the wrap step with the worse sign. The table below
gives spe and line as the range over 8 seeds and the gap at 100 and
200 MHz.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Front-end static phase error, 8 seeds, 100 and 200 MHz
       (spe.static_error_ps)
     - ≤ 30 ps
     - 1.2 to 48.2 ps
     - 0.3 to 85.5 ps
     - 1.1 to 44.0 ps
     - extracted layout
     - missed
   * - Loop's gap to the front end, 100 and 200 MHz (loop.fe_gap_ps)
     - ≤ 5 ps
     - 0.62, 0.85 ps
     - 0.96, 1.17 ps
     - 1.11, 1.26 ps
     - extracted layout
     - met
   * - Worst tap step, 8 seeds, 200 MHz (line.step_error_max_pct)
     - ≤ 10 % of T/16
     - not run
     - 6.4 to 16.6 %
     - not run
     - extracted layout
     - missed

Every seed gave a value. The goal static_error_with_gap_ps sums the worst
seed (85.5 ps at ss, 100 MHz) and the worst gap (1.26 ps at ff, 200 MHz)
to 86.7 ps against 30 ps.

5.5 Jitter
----------

Supply jitter is the peak-to-peak movement of the last tap at 200 MHz in
lock with 20 mV pk-pk on vdd at 20 MHz (bench ripple). Random jitter is the
rms jitter that the line and buffers add at 200 MHz (bench rj).

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Supply jitter, 20 mV pk-pk at 20 MHz (ripple.dj_pkpk_ps)
     - ≤ 15 ps pk-pk
     - 36.8 ps
     - 36.6 ps
     - 36.7 ps
     - extracted layout
     - missed
   * - Random jitter at 200 MHz (rj.rj_rms_ps)
     - ≤ 6 ps rms
     - 4.76 ps
     - 4.21 ps
     - 5.32 ps
     - estimate
     - met

5.6 Power
---------

Power is taken at 200 MHz in lock at the typical corner with the 16 lane
loads, in the band that calibration takes (bench power). It includes the
routed-netlist estimate of dll_ctrl.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Power with buffers and lane loads (power.total_mw)
     - ≤ 6 mW
     - 9.46 mW
     - not run
     - not run
     - extracted layout and estimate
     - missed
   * - Power, stretch (power.total_mw)
     - ≤ 4 mW
     - 9.46 mW
     - not run
     - not run
     - extracted layout and estimate
     - stretch, missed

5.7 Duty cycle
--------------

The duty cycle of the 16 phases in lock is a stretch row (bench loop).

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 16 16

   * - Row (bench figure)
     - Limit
     - tt
     - ss
     - ff
     - From
     - State
   * - Lowest duty of the 16 phases (loop.duty_min_pct)
     - ≥ 47 %
     - 51.5 %
     - 51.6 %
     - 51.5 %
     - extracted layout
     - stretch, met
   * - Highest duty of the 16 phases (loop.duty_max_pct)
     - ≤ 53 %
     - 52.4 %
     - 52.7 %
     - 52.1 %
     - extracted layout
     - stretch, met

5.8 Control logic
-----------------

The logic rows simulate no transistor corner and are recorded once. The
logic bench closes dll_ctrl's loops around the model, the reset test runs
the RTL in Icarus, and the flow rows come from the PDK's stock OpenROAD
flow timed at its slow and fast Liberty corners with a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 38 16 14 16 16

   * - Row (bench figure)
     - Limit
     - Figure
     - From
     - State
   * - Logic bench failures (logic.failures)
     - 0
     - 0
     - RTL around the model
     - met
   * - Logic bench cases, one that cannot calibrate among them
       (logic.cases)
     - ≥ 5
     - 43
     - RTL around the model
     - met
   * - Outputs unknown after reset (reset.unknown_outputs)
     - 0
     - 0
     - RTL in Icarus
     - met
   * - Worst setup slack (flow.setup_slack_ns)
     - ≥ 0 ns
     - 4.382 ns
     - routed netlist
     - met
   * - Worst hold slack (flow.hold_slack_ns)
     - ≥ 0 ns
     - 0.0726 ns
     - routed netlist
     - met
   * - Detailed-route DRC violations (flow.drc_violations)
     - 0
     - 0
     - routed layout
     - met
   * - Antenna violations (flow.antenna_violations)
     - 0
     - 0
     - routed layout
     - met

6. Lock sequence
================

dll_ctrl calibrates the band from band 0 upwards before it closes the loop.
Each end check holds vctrl at one preset of a band and reads the detector.
A reading is short when lead is high, or lock with early. It is long when
lag is high, or lock without early. A band holds one period when its fast
end reads short and its slow end reads long. Where the fast end of band
b + 1 reads lead (below 0.8 T), band b + 1 is taken in place of band b,
because the period then lies nearer the fast preset, where the pump is
stronger. The search therefore reads the fast end of the band above before
it reads the slow end of the band below. Before release the fast end of
the chosen band is read once more, so a reference that has moved during
the search restarts it at once. The loop is then released from the fast
end, allowed to settle, and qualified. cp_sb clamps vctrl at the same two
preset levels, so the closed loop can't leave the range that calibration
judged. The states and their counts, in divided cycles (four reference
cycles each), are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 50

   * - State
     - Outputs high
     - Divided cycles
     - Next state
   * - IDLE
     - preset_fast, clear
     - 1 with enable set
     - FAST_CHECK in band 0, or in the override band
   * - FAST_CHECK
     - preset_fast, clear
     - 7 (4 settling, 3 read)
     - On a short reading NEXT_CHECK in the band above, or SLOW_CHECK in
       band 3 and under override. Any other reading raises cal_fail
       (too_fast in band 0, gap above it) and checks the first band again.
   * - NEXT_CHECK
     - preset_fast, clear
     - 3 (read)
     - Reads the fast end of band b + 1. On lead NEXT_CHECK in the band
       above, or SLOW_CHECK in band 3. Any other reading is kept, and
       SLOW_CHECK follows in band b.
   * - SLOW_CHECK
     - preset_slow, clear
     - 7 (4 settling, 3 read)
     - RETURN on a long reading. On a short reading the slow end of band
       b + 1 is checked next if its fast end read short, and cal_fail
       (gap) is raised if it read long. In band 3 and under override a
       short reading raises cal_fail (too_slow). A short slow end of band
       b + 1 leads to FAST_CHECK in the band above it. Each cal_fail checks
       the first band again.
   * - RETURN
     - preset_fast, clear
     - 7 (4 settling, 3 read)
     - SETTLE on a short reading of the chosen band's fast end, which clears
       cal_fail and releases the loop. Any other reading checks the first
       band again.
   * - SETTLE
     - clear
     - 25 (5 release and slew, 20 settling)
     - QUALIFY
   * - QUALIFY
     - none
     - 8 samples of lock with dropped and rail low
     - LOCKED. A miss goes to RECLEAR.
   * - RECLEAR
     - clear
     - 3
     - QUALIFY
   * - LOCKED
     - lock_ok
     - until a loss of lock
     - FAST_CHECK with auto_relock set, LOST without
   * - LOST
     - none
     - until relock is written
     - FAST_CHECK

When the search climbs k bands and stops below band 3, lock_ok rises without
a qualification miss after 1 + 7 + 3 (k + 1) + 7 + 7 + 25 + 8 = 58 + 3k
divided cycles. A search that reaches band 3 reads no further fast end, and
lock_ok rises after 64 divided cycles. Lock therefore takes 232 reference
cycles in band 0, 244 in band 1 and 256 in bands 2 and 3 (1.16 to 1.28 µs at
200 MHz). Over the model's start grid the search takes band 3 at tt, band 1
at ss and band 3 at ff at 100 MHz, and bands 0, 0 and 1 at tt, ss and ff at
200 MHz (model, CI run of bb1aaaa). The model's worst case over the grid,
reference steps included, is 265, 301 and 265 reference cycles at tt, ss and
ff (section 5.2), against 1,000. A time-out of 64 divided cycles (256
reference cycles), counted from release through SETTLE, QUALIFY and RECLEAR,
restarts the search if lock_ok has not risen. A relock write restarts it
from any state but IDLE.

In LOCKED, a dropped flag, lock low, or rail held is a loss of lock. Rail
counts as held after 4 rail samples with no run of 8 quiet samples between
them, because a loop pushed into a clamp parks on the rail threshold. Bench
railed_pfd drives each clamp with the detector's own pulses for 325 ns. In
the CI run of bb1aaaa it showed rail high 52 to 87 % of its window from 225
to 325 ns, with no low stretch longer than 24.4 ns (ss, slow clamp) against
the 140 ns that would clear the count (extracted layout).
A loss drops lock_ok, sets loss_of_lock, and restarts calibration from the
first band when auto_relock is set. The band is not changed in lock. A
temperature or supply change after calibration, within the operating
conditions, can move the period past the chosen band's preset; vctrl then
stops on the clamp, rail is held, lock_ok drops, and calibration restarts
with auto_relock set or waits in LOST without it. lock_ok is asserted only
with rail low, and stays low until a new calibration succeeds. After cal_fail the search
restarts from the first band by itself, so a reference that returns to a
valid frequency ends in lock.

clk_div stops with the reference. ref_mon then raises ref_lost within 200
to 800 ns, which resets the sequencer asynchronously (lock_ok low,
preset_fast high, band 0) and sets ref_lost_seen. A reference held high at
125 °C can let the divider's dynamic nodes leak into stray clk_div edges,
which lower ref_lost until it trips again; ref_lost_seen still records the
stop. The sequencer leaves reset two clk_div edges after the clock returns
and calibrates again.

7. Jitter
=========

7.1 Static phase error
----------------------

The front-end static phase error in section 5.4 lies between 0.3 and 85.5 ps
over the seeds and corners, against 30 ps. At 100 MHz the band of spe's lock
point is band 3 for every seed at tt and follows the seed at ss (bands 1
and 2), because band 2's fast end lies within a few thousandths of 0.8 T
there (design review R36). The project's own rows of the same run show where the
error comes from. The skew of two phase buffers on one tap reads 12.9 to
36.4 ps (tt), 14.1 to 48.5 ps (ss) and 9.9 to 22.6 ps (ff) against the
project's 6 ps (bench phase_buf, 8 seeds at 100 and 200 MHz). The pump's
zero-charge skew without mismatch, with the extracted pfd_dyn behind the
local buffers, reads 2.49, 0.73 and 3.84 ps against 8 ps (bench pfd_cp), and
the loop's gap to the front end 0.62 and 0.85 ps (tt), 0.96 and 1.17 ps (ss)
and 1.11 and 1.26 ps (ff) at 100 and 200 MHz against 5 ps (bench gap,
extracted layout, CI run of bb1aaaa). The mismatch of the ck0 and ck16 phase
buffers is therefore the largest term (design failures sections 14.2 and
18.4). The error falls almost wholly on the wrap step from ph[0] to ph[1].

7.2 Tap step
------------

The worst tap step in section 5.4 is 6.4 to 16.6 % of T/16 at ss, a
deviation of 20.1 to 51.8 ps from 312.5 ps, against 31.25 ps. It includes
the wrap step and thus the static phase error of the same seed, with the 2
ps gap bound added. Phase buffer mismatch dominates. The row is held at the
slow corner only, so tt and ff are not run.

7.3 Supply jitter
-----------------

The supply jitter in section 5.5 is 36.6 to 36.8 ps pk-pk against 15 ps.
Bench ripple splits it into the front end (8.4, 10.4 and 4.5 ps at tt, ss
and ff) and the line between ck0 and ph0 (30.5, 28.1 and 36.1 ps). The
line's normalised supply sensitivity read about 0.4 to 0.6 against the 0.15
that the budget allows in the earlier CI run of commit 1ad51f4 (design
failures section 10.3).

7.4 Random jitter by source
---------------------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. Random jitter is therefore an estimate. Bench rj holds a short
line (ref_rx, stages 0 to 3, a buffer and lane load on every tap, bias_rep
on a held vctrl) at its 200 MHz lock point. 48 charge kicks of both signs in
one transient give the impulse sensitivity of the edge at ck3 to each node,
and .noise at the crossing gives each device's noise. The model's Python
noise budget combines them. The loop removes the line's and the bias's noise
inside its bandwidth, taken as a first-order high-pass at 2 % of f_ref. The
buffers and ref_rx are counted from 1 MHz up, an assumed tracking bandwidth
of the lanes' phase picker, and every source up to the top of the .noise
sweep (about 20 GHz). The bias noise is referred to vctrl and taken through
the line's delay slope, and it adds coherently over the 16 stages. The table
below gives the rms jitter at the last tap from the CI run of bb1aaaa
(schematic with the extracted bias_rep), beside the share that the design
budget allows. The bias leads at every corner, mostly from flicker noise in
the tail of the vbp replica.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Source
     - Budget share
     - tt
     - ss
     - ff
     - From
   * - Stage devices, one stage
     -
     - 0.61 ps
     - 0.63 ps
     - 0.63 ps
     - estimate
   * - Line of 16 stages
     - 4 ps rms
     - 2.50 ps
     - 2.60 ps
     - 2.61 ps
     - estimate
   * - Phase buffer
     - 3 ps rms
     - 0.79 ps
     - 0.91 ps
     - 0.70 ps
     - estimate
   * - Bias (bias_rep, vbp and vbn)
     -
     - 3.98 ps
     - 3.19 ps
     - 4.58 ps
     - estimate
   * - ref_rx
     - 2 ps rms
     - 0.03 ps
     - 0.05 ps
     - 0.02 ps
     - estimate
   * - Total, root sum square
     - 6 ps rms (limit)
     - 4.76 ps
     - 4.21 ps
     - 5.32 ps
     - estimate

8. Jitter budget of the lanes
=============================

Each lane oversamples 4x at up to 800 Mb/s. The unit interval (UI) is
1.25 ns, and the 16 phases at 200 MHz sample it every 312.5 ps. The lane
picks the sample nearest the eye's centre. The budget below is kept for
one side of the eye, from its centre to its edge, at a bit error ratio of
1e-12. It sets what the data and the sampler leave for the clock against
this IP's figures.

8.1 What the lane leaves for the clock
--------------------------------------

The data eye's own jitter at the lane's input is assumed to be 0.3 UI
pk-pk at BER 1e-12 (375 ps), which is usual for a link of this kind but is
not a project figure. Half of it closes each side.

The pick lies within half a phase step of the eye's centre, so the
quantisation costs 312.5 / 2 = 156.25 ps on the worse side.

The sampler is assumed to be a StrongARM-type sense amplifier in SKY130.
The lane load's nfet (W 2 µm, L 0.15 µm) is taken as its clocked tail and
the two pfets (W 1 µm) as its precharge devices. Its aperture is estimated
from two terms.

* The tail conducts from a gate voltage of about 0.5 V and carries most of
  its evaluation current by about 0.8 V. With a clock edge of about 100 ps
  from 10 to 90 % (the phase buffer's output stage is sized for 90 to
  110 ps into the lane load), the clock slews at 1.44 V / 100 ps =
  14.4 mV/ps, so the 0.3 V takes about 21 ps.
* The input pair, assumed to match the tail (W 2 µm, L 0.15 µm), integrates
  on its drain nodes with a time constant C/gm. With about 10 fF a node and
  gm of about 1 mS (about 100 µA a device at a gm/I_D of 10 /V), C/gm is
  about 10 ps.

The aperture is thus about 21 + 10 ≈ 30 ps. A setup and hold window of
50 ps in all is assumed, which adds 20 ps for the sampler's offset at the
data edge's slope, its timing mismatch to the lane's other samplers and
its metastability window. Half of it, 25 ps, falls on each side. Every
figure of this paragraph is an assumption, not a simulation.

The allowance per side is set out below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - ps
     - UI
   * - Half a UI
     - 625.0
     - 0.500
   * - Data jitter, half of 0.3 UI pk-pk (assumed)
     - −187.5
     - −0.150
   * - Pick quantisation, half of 312.5 ps
     - −156.25
     - −0.125
   * - Sampler setup and hold, half of 50 ps (assumed)
     - −25.0
     - −0.020
   * - Left for the clock
     - 256.25
     - 0.205

8.2 The clock's share
---------------------

The clock's errors are counted against that allowance as follows.

* The static phase error and the worst tap step count in full. A picker
  that finds the eye's edge between two samples and counts whole steps to
  the centre carries a step's deviation into its pick. The worst tap step
  already includes the static error whenever the wrap step is the worst,
  so adding both is an upper bound.
* The pick centres the mean sampling instant, so the supply jitter counts
  half of its pk-pk figure on each side.
* Random jitter at BER 1e-12 is RJ_pk-pk = 2 · Q(1e-12) · σ = 2 × 7.035 × σ
  = 14.07 σ, with σ the rms figure. Half of it, 7.035 σ, falls on each
  side.

The table below sets the figures of the CI run of bb1aaaa (extracted layout,
and bench rj's estimate) against the allowance at each corner. The static
phase error is the worst seed of bench spe over 100 and 200 MHz plus the
worst gap of bench gap at the same corner, as the goal
static_error_with_gap_ps sums them. The tap step is held at ss only, so its
ss figure stands in at tt and ff. The last two rows give the margin left on
each side and the largest rms random jitter that would still close it.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Term, ps on one side
     - Specification limit
     - tt
     - ss
     - ff
     - From
   * - Static phase error, worst seed with the loop's gap
     - 30.0
     - 49.0
     - 86.7
     - 45.3
     - extracted layout
   * - Worst tap step deviation (16.6 % of 312.5 ps at ss)
     - 31.25
     - 51.8 (ss)
     - 51.8
     - 51.8 (ss)
     - extracted layout
   * - Supply jitter, half of pk-pk
     - 7.5
     - 18.4
     - 18.3
     - 18.3
     - extracted layout
   * - Sum without random jitter
     - 68.75
     - 119.2
     - 156.8
     - 115.4
     -
   * - Left for random jitter, 256.25 less the sum
     - 187.5
     - 137.0
     - 99.5
     - 140.8
     -
   * - Random jitter, 7.035 σ
     - 42.2 (σ = 6)
     - 33.5 (σ = 4.76)
     - 29.6 (σ = 4.21)
     - 37.4 (σ = 5.32)
     - estimate
   * - Margin left on each side
     - 145.3
     - 103.5
     - 69.8
     - 103.4
     -
   * - Largest σ that closes the side, left / 7.035
     - 26.7
     - 19.5
     - 14.1
     - 20.0
     -

At its specification limits the IP would take 68.75 + 42.2 = 111.0 ps of the
256.25 ps, leaving 145.3 ps (0.116 UI) on each side. With the figures of
this run the side keeps 103.5 ps at tt, 69.8 ps at ss (0.056 UI) and 103.4
ps at ff. At ss the static phase error and the tap step alone take 138.5 ps,
the static phase error at 2.9 times its limit and the tap step at 1.7 times.
The lane therefore closes at every corner with these figures, with the
random jitter estimate below its limit, but the margin rests on the assumed
data jitter and sampler window. The supply jitter, at 2.4 to 2.5 times
its limit, and the static phase error stand furthest from their limits, so
the margin is recovered first there.

8.3 Faster lanes
----------------

At a higher lane rate with 4x oversampling the UI, the phase step and the
quantisation shrink in proportion, and so does the data jitter if it stays
at 0.3 UI. The sampler's window, the static phase error, the supply jitter
and the random jitter are fixed in ps and do not shrink. With the
assumptions of section 8.1 the allowance per side is
0.5 UI − 0.15 UI − 0.125 UI − 25 ps = 0.225 UI − 25 ps. The table below
sets it against the clock's errors at the specification limits (tap step
10 % of UI/4) and against today's ss figures held in ps, both with random
jitter at its 6 ps limit (42.2 ps).

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 14 20 20

   * - Lane rate
     - UI
     - Reference (T = 4 UI)
     - Allowance per side
     - Errors at the limits
     - Margin at the limits
     - Margin with today's ss figures (199.0 ps)
   * - 800 Mb/s
     - 1,250 ps
     - 200 MHz
     - 256.3 ps
     - 111.0 ps
     - 145.3 ps
     - 57.3 ps
   * - 1 Gb/s
     - 1,000 ps
     - 250 MHz
     - 200.0 ps
     - 104.7 ps
     - 95.3 ps
     - 1.0 ps
   * - 1.25 Gb/s
     - 800 ps
     - 312.5 MHz
     - 155.0 ps
     - 99.7 ps
     - 55.3 ps
     - −44.0 ps
   * - 1.6 Gb/s
     - 625 ps
     - 400 MHz
     - 115.6 ps
     - 95.3 ps
     - 20.3 ps
     - −83.4 ps

Running the lanes at 1 Gb/s and above needs three things. The static phase
error and the tap step must come down towards their limits, because today's
ss figures leave 1.0 ps at 1 Gb/s and none at 1.25 Gb/s. The line must
reach T = 4 UI, which is 4.0 ns at 1 Gb/s, while band 0's fast preset reads
4.44 ns at ss (section 5.1, extracted layout), so band 0 needs more speed
with margin for a drawn line. Above about 1.6 Gb/s the 30 ps static phase
error and the 6 ps random jitter take most of a shrunken allowance even at
their limits, so finer phase steps (a phase interpolator behind these taps),
a sampler with a smaller window, or a cleaner data eye would be needed.

9. Power
========

Bench power measures the supply of dll_core as a whole, with the line, the
17 phase buffers with the 16 lane loads and ck0's replica, the two local
buffers and the dummy inverters on the other phases, the bias, the pump, the
detector, the divider and the monitor, and adds an estimate of dll_ctrl from
its routed netlist. The loop is locked in the band that calibration takes
(band 0 at tt and 200 MHz). The bench does not split the core's share by
block. The table below gives the design budget of each block beside the
figures that exist, at 200 MHz and tt, from the CI run of bb1aaaa.

.. list-table::
   :header-rows: 1
   :widths: 44 14 16 26

   * - Block
     - Budget
     - Figure
     - From
   * - Line, 18 cells
     - 1.6 mW
     - in the core
     - extracted layout
   * - bias_rep and cp_sb
     - 0.4 mW
     - in the core
     - extracted layout
   * - 17 phase buffers with lane loads
     - 2.3 mW
     - in the core
     - extracted layout
   * - pfd_dyn, lock_det, the local buffers with their dummies, div4_tspc,
       ref_mon, ref_rx
     - 0.5 mW
     - in the core
     - extracted layout
   * - Core, all of the above
     - 4.8 mW
     - 9.20 mW
     - extracted layout (total less the dll_ctrl estimate)
   * - dll_ctrl, routed netlist at 50 MHz
     - 0.15 mW
     - 0.254 mW
     - estimate
   * - Total
     - ≤ 6 mW (limit)
     - 9.46 mW
     - extracted layout and estimate

The dll_ctrl estimate comes from OpenROAD on the routed netlist with its
parasitics at the typical Liberty corner, with every input toggling once in
ten cycles. The clock tree takes 0.086 mW of it. The budget share was set
against an earlier gate-level estimate of 0.15 mW for the synthesised
netlist, with no wire or clock-tree load. The excess over 6 mW lies mostly
in the phase buffers. Each draws about 133 µA with its lane load at tt and
200 MHz (design failures section 18.4), against a budget of 55 µA, so the 17
buffers take about 4.1 mW. The rest lies in the dummy inverters that the
local buffers put on every other phase, and in the faster bias amplifier
(design failures section 15.4).

10. Area
========

The three drawn blocks are measured from their layouts. Every other block
is estimated from the device sizes of its schematic. Each transistor is
counted as W · (L + 1 µm), the 1 µm covering a contacted diffusion on
either side of the gate, and the sum is multiplied by a packing factor of
2.5 for wells, taps, spacing and local wiring. Resistors are counted as
W · (L + 1 µm) like a transistor. MIM capacitors are counted at their
plate area from a density of about 2 fF/µm², with no packing factor. The
drawn blocks set the packing factor. pfd_dyn's devices sum to 56.4 µm²
and it is drawn in 124.9 µm² (2.2 times), and bias_rep's sum to 405.7 µm²
with its resistor for 870.5 µm² (2.1 times). cp_sb, with mirrored
clusters, a 40-unit fast divider, a 32-unit slow chain with its diode and
221 µm² of MIM plates, holds 697.3 µm² of devices and resistors in
4,359.8 µm², about 5.9 times once the plates are taken out.

The areas of the blocks are given below.

.. list-table::
   :header-rows: 1
   :widths: 36 34 14 16

   * - Block
     - Arithmetic
     - Area
     - From
   * - pfd_dyn
     - drawn
     - 124.9 µm²
     - layout, CI run of bb1aaaa
   * - cp_sb
     - drawn
     - 4,359.8 µm²
     - layout, CI run of bb1aaaa
   * - bias_rep
     - drawn
     - 870.5 µm²
     - layout, CI run of bb1aaaa
   * - Line, 18 vcdl_cell and the dummy load of stage 17
     - (18 × 42.34 + 10.14) µm² × 2.5
     - 1,930.7 µm²
     - estimate
   * - 17 phase_buf
     - 17 × 58.401 µm² × 2.5
     - 2,482.0 µm²
     - estimate
   * - 2 local_buf
     - 2 × 31.05 µm² × 2.5
     - 155.3 µm²
     - estimate
   * - Dummy inverters on ph1 to ph15, balancing gates on ck16_local and
       the ck0 lane replica in dll_core
     - (258.75 + 17.87 + 18.40) µm² × 2.5
     - 737.6 µm²
     - estimate
   * - lock_det
     - 131.86 µm² × 2.5
     - 329.7 µm²
     - estimate
   * - div4_tspc
     - 37.23 µm² × 2.5
     - 93.1 µm²
     - estimate
   * - ref_mon, with its resistor and 0.53 pF MIM capacitor
     - (26.36 + 30.80) µm² × 2.5 + 0.53 pF / 2 fF/µm²
     - 407.9 µm²
     - estimate
   * - ref_rx
     - 23.83 µm² × 2.5
     - 59.6 µm²
     - estimate
   * - C_loop, 1.82 pF of cap_mim_m3_1
     - 1.82 pF / 2 fF/µm²
     - 910 µm²
     - estimate
   * - dll_ctrl, routed
     - stock flow, 100 × 100 µm die holding 350 cells of
       3465.82 µm²
     - 10,000 µm²
     - routed layout, CI run of bb1aaaa
   * - Sum of the blocks
     - 5,355.2 drawn + 10,000 routed + 7,105.9 estimated
     - 22,461.1 µm²
     - estimate
   * - Whole macro
     - 22,461.1 µm² × 1.3 for the top-level routes of the 16 phases,
       the bias rails and the supply straps
     - about 29,200 µm² (0.029 mm²)
     - estimate

The whole-macro figure is an estimate, and the top-level factor of 1.3 is
an assumption. dll_ctrl's die is set by hand and its cells cover about a
third of it, so a die fitted to them at half density would save about
3,000 µm². If the line and the buffers packed as loosely as cp_sb (5.9
times in place of 2.5), their 1,765.1 µm² of devices would add about
6,000 µm² before the top-level factor. Placing the MIM capacitors of
C_loop and ref_mon over other circuits would save up to their 1,175 µm²,
which is not assumed here.

11. Plots
=========

The tuning curves are the line delays that bench model fits at held
control voltages. They come from the CI run of commit bb3c429 at tt and ss
and from a `signoff sim` run of bench model at ff after the line-fit mend
of design failures section 13.3 (schematic).

.. figure:: tuning_curves.png
   :width: 90 %

   Line delay against vctrl for the four bands

The lock transient comes from a `signoff sim` run of bench loop at tt
(schematic), made before the folded phase buffer was merged.

.. figure:: lock_transient.png
   :width: 90 %

   Phase error and lock during a transistor loop start at tt

The random jitter by source is drawn by `make jitter_plot` from a
`signoff sim` run of bench rj at tt (schematic with the extracted
bias_rep), made before the phase buffer's wider pair and tail. Its figures
are estimates and equal those of the CI run of 395b668 (5.41 ps in all at
tt), not those of section 7.4.

.. figure:: jitter_by_source.png
   :width: 90 %

   Estimated random jitter by source

The layouts of the three drawn blocks are drawn from their GDS by
`make layout_png`.

.. figure:: pfd_dyn_layout.png
   :width: 60 %

   pfd_dyn, 124.9 µm²

.. figure:: cp_sb_layout.png
   :width: 90 %

   cp_sb, 4,359.8 µm²

.. figure:: bias_rep_layout.png
   :width: 70 %

   bias_rep, 870.5 µm²

12. Open items
==============

The items below stand on the pending list of the sign-off. No release is
cut while one of them is open.

Rows of the specification missed:

* The static phase error exceeds 30 ps at every corner, led by the
  mismatch of the ck0 and ck16 phase buffers.
* The tap step exceeds 10 % of T/16 at ss, led by phase buffer mismatch.
* The supply jitter exceeds 15 ps pk-pk at every corner, carried mostly by
  the line's own supply sensitivity.
* The power exceeds 6 mW at tt, because of the heavier phase buffers, the
  dummy inverters of the local buffers, the faster bias amplifier and the
  slow preset's level chain.
* Bench agree gives no value at any corner: at tt and ss its transistor
  loop is still closing on lock when the phase step comes, and at ff its
  transistor loop run falls back to ngspice's transient operating point.

Project rows missed:

* The skew of two phase buffers on one tap under mismatch exceeds 6 ps at
  every corner.
* The phase buffer's delay change for a 20 mV supply step exceeds 3 ps at
  ss.
* No line-short start under lead exists at ss, because band 0's fast preset
  lies above 0.8 T there.
* The largest fitted loop gain exceeds 0.19 a cycle at tt (0.191) and ff
  (0.307).
* The highest loop bandwidth at ff, 4.88 % of f_ref, exceeds the project's
  window of 4 %; it lies inside the specification's 5 %.
* The fitted loop gain is not checked against the model's settling at ff,
  because a gain of 0.307 lies where the loop, whose correction arrives a
  cycle late, rings.
* A lag held for 200 ns stops vctrl more than 80 mV past the fast preset at
  every corner.

Review cases open:

* spe's own bound of the loop's gap from vctrl ripple does not cover the
  gap of a loop started near lock at 100 MHz at tt. The goal
  static_error_with_gap_ps adds the gap of bench gap instead.
* Errors under about 30 ps close slowly, because the pump's charge is not
  proportional to skew for pulses under about 100 ps.
* The loop of bench ripple is still settling from its operating point.
* CI took 100.0 minutes and 565.1 CPU minutes on the clean clone of
  efba4b1, against its aim of about 30 minutes and at most 200 (spec
  check 4,366 s, faults 1,219 s), and passed its two hours on the
  submitting machine. The cuts that followed are in design failures
  section 6.7.

Corner crossings not mended:

* At ss, −40 °C and 1.71 V, band 0 is too slow and band 3 passes no edge
  at its two slowest settings.
* At ff, 125 °C and 1.71 V, the cell tail leaves saturation at the fast
  preset.
* At ss, −40 °C and 1.71 V, the phase buffer passes no edge at 100 MHz
  and is 6.2 ns slow at 200 MHz.

Drawn blocks:

* cp_sb's offset on its extraction, driven by the extracted pfd_dyn at
  four levels of every band, reads 7.84 ps (tt) and 6.95 ps (ss) against
  5 ps and gives no value at ff, where two held points read a lone pulse's
  share of 0.24 and 0.41 (signoff run of cp_sb in the CI run of bb1aaaa).

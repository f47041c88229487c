# araneus-taps

araneus-taps is the receive-clock IP of a four-lane serial-link chip on SKY130.
It is a self-biased delay-locked loop that locks a 16-stage differential delay
line to exactly one period of a 100 to 200 MHz reference, and delivers 16
evenly spaced phases (312.5 ps apart at 200 MHz) to the phase-picking samplers
of the four lanes. It runs at 1.8 V ± 5 % from −40 to 125 °C.

The loop follows the self-biased design of Maneatis ("Low-jitter
process-independent DLL and PLL based on self-biased techniques", IEEE JSSC,
November 1996). A replica bias sets the current of every delay cell and of
the charge pump from the control voltage, so the loop bandwidth tracks the
reference. A lock detector after Liu and Wang ("A 1-4 GHz DLL Based Low-Jitter
Multi-Phase Clock Generator for Low-Band Ultra-Wideband Application", sections
II and III) overrides the phase detector until the line delay lies in the
one-period window, so the loop can never settle on two periods. Four switched
load bands cover the range, and cp_sb's preset switches and clamps hold the
control voltage inside the band that calibration judged. Synthesised control
logic (dll_ctrl), clocked at a quarter of the reference, finds the band
itself, releases the loop, qualifies lock and watches for its loss.

The datasheet (doc/datasheet.rst) gives the pins, the register map, every
row at every corner, the jitter budget of the lanes, power and area. The
project is signed off by `signoff`, a tool that it needs on the PATH. Only
a run whose last line reads SIGNOFF PASS is signed off. The IP's own
configuration ends SIGNOFF OPEN today, because the rows on
`signoff/pending` are still missed.

## 1. Block diagram

```
ref ─► ref_rx ─┬─► stage 0 ─► stage 1 ─► ... ─► stage 16 ─► stage 17 (dummy)
               │     │ tap0     │ tap1             │ tap16
               │  phase_buf  phase_buf   ...    phase_buf        (tails on vbn)
               │     │ ck0      └─► ph[1] .. ph[15] └─► ph[0], ck16
               │     ▼
               │  pfd_dyn (ck0, ck16) ── up dn ──► cp_sb ─► vctrl ─┬─ C_loop ─ vdd
               │     ▲ lead lag lock                 │ rail        ▼
               │  lock_det (ck0, ph2 ph6 ph10, ck16) │          bias_rep ─► vbp vbn ─► stages, buffers
               │     │ lead lag lock early dropped   │
               ▼     ▼                               ▼
           div4_tspc ─► clk_div ─► dll_ctrl ─► band[1:0] preset_fast preset_slow clear
               └──► ref_mon ─► ref_lost ─┘          lock_ok cal_fail, register port
```

ck0 carries a permanent replica of one lane load inside dll_core, so the
phase detector compares two equally loaded buffers.

## 2. Results

The table below gives every row of the specification at each corner. A
figure marked X comes from a run in which pfd_dyn, cp_sb and bias_rep are
simulated from their extracted layouts and every other block from its
schematic, S from the schematic alone (estimated wire loads and junction
areas), M from the real-number model fitted to such block runs at the same
corner, and E from an estimate. Figures come from the sign-off run of
`.ci/run` on a clean clone of commit 92c2eb3 on 2026-12-24. Bench loop
runs at a 12.5 ps step cap at every corner (design failures section
18.9). A row marked open stands on `signoff/pending` with its reason.

| Row (bench) | Limit | tt | ss | ff | From | State |
|---|---|---|---|---|---|---|
| Fastest band at its fast preset (bands) | ≤ 5 ns | 3.42 ns | 4.44 ns | 2.46 ns | X | met |
| Slowest band at its slow preset (bands) | ≥ 10 ns | 15.58 ns | 18.95 ns | 11.62 ns | X | met |
| Slowest band at its slow preset, ff at 1.89 V and 125 °C (bands) | ≥ 10 ns | | | 11.19 ns | X | met |
| Smallest band overlap (bands) | ≥ 5 % | 33.2 % | 33.7 % | 31.9 % | X | met |
| Cycles to lock_ok, worst of the grid (model) | ≤ 1,000 | 265 | 301 | 265 | M | met |
| False locks over the grid (model) | 0 | 0 | 0 | 0 | M | met |
| Lowest loop bandwidth (model) | ≥ 1 % of f_ref | 2.41 % | 1.81 % | 3.69 % | M | met |
| Highest loop bandwidth (model) | ≤ 5 % of f_ref | 3.04 % | 2.27 % | 4.88 % | M | met |
| Model against transistors, step correction (agree) | ≤ 20 % | no value | no value | no value | M and X | open |
| Hold error, last 20 cycles (loop) | ≤ 30 ps | 6.1 ps | 10.2 ps | 4.7 ps | X | met |
| Start error (loop) | ≥ 500 ps | 1,610 ps | 580 ps | 1,639 ps | X | met |
| Lock held through the last 20 cycles (loop) | 1 | 1 | 1 | 1 | X | met |
| Static phase error, worst of 8 seeds plus the near-lock gap, 100 and 200 MHz (spe and gap) | ≤ 30 ps | 48.2 + 0.85 = 49.0 ps | 85.5 + 1.17 = 86.7 ps | 44.0 + 1.26 = 45.3 ps | X | open |
| Worst tap step, 8 seeds, 200 MHz (line) | ≤ 10 % of T/16 | | 6.4 to 16.6 % | | X | open |
| Supply jitter, 20 mV at 20 MHz (ripple) | ≤ 15 ps pk-pk | 36.8 ps | 36.6 ps | 36.7 ps | X | open |
| Random jitter added by line and buffers (rj) | ≤ 6 ps rms | 4.76 ps | 4.21 ps | 5.32 ps | E | met |
| Power at 200 MHz with buffers (power) | ≤ 6 mW | 9.46 mW | | | X and E | open |
| Power, stretch (power) | ≤ 4 mW | 9.46 mW | | | X and E | stretch, missed |
| Duty of the 16 phases, stretch (loop) | 47 to 53 % | 51.5 to 52.4 % | 51.6 to 52.7 % | 51.5 to 52.1 % | X | stretch, met |
| Logic bench failures, 43 cases (logic) | 0 | 0 | | | model | met |
| Unknown outputs after reset (reset) | 0 | 0 | | | Icarus | met |
| Stock flow of dll_ctrl, worst setup and hold slack at the slow and fast Liberty corners with a 5 % derate (flow) | ≥ 0 ns | 4.382 ns, 0.0726 ns | | | routed | met |
| Stock flow of dll_ctrl, detailed-route DRC and antenna violations (flow) | 0 | 0, 0 | | | routed | met |

The static phase error is the sum that the goal static_error_with_gap_ps
holds at 30 ps. Each cell gives the worst of bench spe's seeded front-end
offsets at that corner (8 seeds at 100 and 200 MHz), then the worst gap of
bench gap at that corner, and their sum. Bench gap starts the loop near
lock without mismatch and compares its settled error with the front end's
zero-charge skew. CI makes its runs at both frequencies inside bench loop,
so that they start with the first benches. Both figures are magnitudes, so the sum bounds the error
at the taps for either sign of either offset. Every seed gave a value in
this run. The worst seed (ss, 100 MHz, seed 1) and the worst gap
(ff, 200 MHz) sum to 86.7 ps against 30.

The power figure holds the transistor loop in lock with its 16 lane loads
(schematic with the extracted pfd_dyn, cp_sb and bias_rep, 9.20 mW) and
adds an estimate of dll_ctrl at 50 MHz from OpenROAD on its routed netlist
with parasitics at the typical Liberty corner, every input toggling once
in ten cycles (0.254 mW, of which the clock tree takes 0.086 mW). The
bench routes dll_ctrl itself. Each phase buffer draws about 131 µA with
its lane load at tt and 200 MHz in bench phase_buf, since its pair and
tail were widened (design failures section 18.4). Bench agree gave no
value at tt, where its fit of the transistor loop's correction after the
phase step found one cycle of decay, and at ff, where the loop run fell
back to ngspice's transient operating point, which the bench refuses.

Random jitter is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so bench rj puts a short line
(ref_rx, stages 0 to 3, a buffer and lane load on every tap, bias_rep on a
held vctrl) at its 200 MHz lock point, measures the impulse sensitivity of
the edge at ck3 with 48 charge kicks in one transient, and takes each
device's noise from .noise at the crossing. The Python noise budget
(model/noise_budget.py) sums the sources at the last tap. The line's 16
stages and the bias are high-passed by the loop at 2 % of f_ref, and the
buffers and ref_rx are counted from 1 MHz up, an assumed tracking
bandwidth of the lanes' phase picker. The bias leads at every corner
(3.98, 3.19 and 4.58 ps rms at tt, ss and ff), mostly from flicker
noise in the tail of the vbp replica. The figure below is drawn by
`make jitter_plot` from the tt run.

![Random jitter by source at tt, estimate](doc/jitter_by_source.png)

dll_ctrl goes through the stock OpenROAD flow on sky130hd (`make flow`,
scripts/run_flow.py) at 50 MHz, with the detector flags and resets
constrained as inputs to two-flop synchronisers. It routes to 350 cells
and 3,466 µm² of standard-cell area on a 100 × 100 µm die, with no DRC or
antenna violation. The routed design is timed at the slow (ss, 100 °C,
1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with a 5 % derate,
giving setup slack of 4.38 and 4.81 ns and hold slack of 0.087 and
0.073 ns. The parasitics come from the flow's nominal extraction rules.

The project's own rows add the block budgets. Their figures from the same
run are in the table below, with the source letters of the first table.

| Row (bench) | Limit | tt | ss | ff | From | State |
|---|---|---|---|---|---|---|
| Buffer skew, two buffers on one tap, 8 seeds (phase_buf) | ≤ 6 ps | 12.9 to 36.4 ps | 14.1 to 48.5 ps | 9.9 to 22.6 ps | X | open |
| Buffer delay change for a 20 mV supply step (phase_buf) | ≤ 3 ps | 2.17 to 2.92 ps | 3.37 to 3.89 ps | 0.75 to 1.98 ps | X | open at ss |
| vbn settling with every gate on vbn (bias) | ≤ 5 ns | 3.50 ns | 4.32 ns | 2.72 ns | X | met |
| Project bandwidth window (model) | 1.5 to 4 % | 2.41 to 3.04 % | 1.81 to 2.27 % | 3.69 to 4.88 % | M | open at ff |
| Largest fitted loop gain a cycle (model) | ≤ 0.19 | 0.191 | 0.143 | 0.307 | M | open at tt and ff |
| Fitted loop gain against the model's own settling (model) | ≤ 20 % | 4.6 % | 7.9 % | no value | M | open at ff |
| Lock on release at the highest gain (model) | ≤ 1.2 T | 1.00 T | 0.96 T | 1.14 T | M | met |
| Lock held through the first cycle at 1.25 T (first_pulse) | 1 | 1 | 1 | | X | met |
| Largest change of the error from one cycle to the next, last 20 cycles (loop) | ≤ 2 ps | 0.09 ps | 0.95 ps | 0.01 ps | X | met |
| Loop error less the front end's zero-charge skew, loop started near lock, 100 and 200 MHz (gap) | ≤ 5 ps | 0.62 and 0.85 ps | 0.96 and 1.17 ps | 1.11 and 1.26 ps | X | met |
| The same gap at 200 MHz (gap) | ≤ 2 ps | 0.85 ps | 1.17 ps | 1.26 ps | X | met |
| Pump zero-charge skew (pfd_cp) | ≤ 8 ps | 2.49 ps | 0.73 ps | 3.84 ps | X | met |
| Lag held 200 ns, stop past the fast preset (railed_lag) | ≤ 80 mV | 106 mV | 81.8 mV | 126 mV | X | open |
| Longest rail-low stretch, detector pulses into either clamp (railed_pfd) | ≤ 140 ns | 14.8 ns | 24.4 ns | 10.6 ns | X | met |

Bench loop's starts run half as many cycles again as before the bandwidth
mend, and every start has settled in its hold window. The hand-over rows of bench
first_pulse are all met at tt and ss in this run, including the charge
share of the cycle in which lock falls (0.57 and 0.62). Bench gap gave a
value in all six of its runs, and bench phase_buf in all 48.

The table below sets rows of four CI runs side by side: every block a
schematic (S, commit b490639), pfd_dyn extracted (X1, commit 37aee38),
pfd_dyn and bias_rep extracted (X2, commit 1ad51f4), and all three drawn
blocks extracted with the matched-leg pump (X3, commit ab44056). Between
the first two pfd_dyn's reset pull-ups were widened for the drawn rst wire
and bench agree moved to its converged 12.5 ps step. Between the last two
the resized bias amplifier came in with its drawing, and bench model's
fits began to load vbn as dll_core does. A seed gives each device the
offset of its place in the netlist, so the mismatch rows of the four runs
are different draws (design failures section 14.2). Each figure of the
mismatch rows is the run's worst. The table ends before the CI runs of
01fcd9a, 2ed89eb, 0f5de9a and bb1aaaa, whose loop runs at a 12.5 ps step
cap and whose static phase error includes the near-lock gap.

| Row (bench) | Limit | tt S / X1 / X2 / X3 | ss S / X1 / X2 / X3 | ff S / X1 / X2 / X3 |
|---|---|---|---|---|
| Hold error (loop) | ≤ 30 ps | 11.2 / 12.0 / 7.1 / 6.1 ps | 12.2 / 11.5 / 12.1 / 15.6 ps | 20.7 / 19.8 / 20.9 / 11.3 ps |
| Loop error less the zero-charge skew (loop) | ≤ 5 ps | 4.97 / 14.85 / 13.3 / 7.61 ps | 9.8 / 7.07 / 7.17 / 3.54 ps | 10.8 / 6.34 / 16.12 / 7.88 ps |
| Static phase error, worst seed (spe) | ≤ 30 ps | 41.2 / 56.2 / 88.4 / 61.3 ps | 47.4 / 77.2 / 124.9 / 109.6 ps | 36.5 / 48.2 / 69.1 / 83.8 ps |
| Worst tap step (line) | ≤ 10 % of T/16 | | 22.4 / 23.5 / 22.8 / 23.9 % | |
| Pump zero-charge skew (pfd_cp) | ≤ 8 ps | 4.20 / 3.45 / 3.46 / 6.02 ps | 5.89 / 7.27 / 7.28 / 5.10 ps | 0.49 / 1.20 / 1.20 / 3.91 ps |
| Supply jitter (ripple) | ≤ 15 ps pk-pk | 43.7 / 42.2 / 41.7 / 45.7 ps | 45.0 / 44.2 / 39.9 / 43.4 ps | 27.4 / 26.4 / 25.4 / 29.0 ps |
| Power (power) | ≤ 6 mW | 6.54 / 6.54 / 6.76 / 6.93 mW | | |
| Lag held, stop past the fast preset (railed_lag) | ≤ 80 mV | 160 / 162 / 163 / 129 mV | 131 / 132 / 133 / 101 mV | 191 / 191 / 195 / 153 mV |
| Model against transistors (agree) | ≤ 20 % | 102.8 / 86.3 / 55.2 / 39.5 % | 83.3 / 64.4 / 32.6 / 27.0 % | 59.3 / 35.6 / no value / no value |
| vbn settling (bias) | ≤ 5 ns | 2.48 / 10.8 / 3.17 / 3.18 ns | 3.80 / 15.8 / 4.05 / 4.07 ns | 1.88 / 7.8 / 2.44 / 2.44 ns |

Bench bias loaded vbn with the line alone in the run of b490639 and with
every gate on vbn in the later two. cp_sb is simulated from its schematic
in the first three runs (section 3). The growth of the static phase error from
S to X1 is a new assignment of pfd_dyn's offsets, and with the
schematic's assignment the extraction reads within 2.3 ps of it (design
failures section 14.2); the run of X2 was not split.

![Lock transient at tt](doc/lock_transient.png)

The lock transient is drawn by scripts/plot_lock.py from a `signoff sim`
run of bench loop at tt (schematic) made before the folded phase_buf was
merged. The tuning curves below are the line delays that bench model fits
at held control voltages, drawn by scripts/plot_tuning.py (`make tuning`
after a sign-off run) from the CI run of commit bb3c429 at tt and ss and a
`signoff sim` run of bench model at ff after the line-fit mend of design
failures section 13.3.

![Tuning curves](doc/tuning_curves.png)

## 3. Layout

The phase detector, the charge pump and the replica bias are drawn by one
short klayout.db script each (layout/), which places the devices in matched
groups and wires them. `make layout` writes their GDS under build/gds, and
each block has a sign-off configuration of its own (signoff/pfd_dyn.toml,
signoff/cp_sb.toml and signoff/bias_rep.toml) that checks it in KLayout's
and Magic's DRC decks, matches it in Netgen, extracts it (capacitance only)
and runs its bench on the extraction, driven through a real source
impedance and loaded by its next stage. The kit's KLayout deck that the
sign-off runs holds no rule on how far nsdm and psdm enclose diffusion and
tap (nsd.5a and psd.5a, 0.125 µm), so `make implants`
(scripts/implant_enclosure.py, run by `make test`) checks every drawn block
for it. The table below gives the figures of the CI run named in section 2,
in which pfd_dyn and bias_rep end SIGNOFF PASS and cp_sb ends SIGNOFF OPEN
on its pump offset.

| Block | Area | Wiring | DRC | LVS | Bench on the extraction | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|---|---|---|---|---|
| pfd_dyn | 124.9 µm² | 24.8 fF | clean | match | up less dn pulse width, cp_sb on its outputs (pfd_edges) | ≤ 3 ps | 1.49 ps | 0.47 ps | 1.99 ps | met |
| cp_sb | 4,359.8 µm² | 507.7 fF | clean | match | pump offset, driven by the extracted pfd_dyn, worst of 4 bands at 4 levels each (pump_charge) | ≤ 5 ps | 7.84 ps | 6.95 ps | no value | open |
| bias_rep | 870.5 µm² | 106.0 fF | clean | match | vbn settling after a 20 mV step with every gate on vbn (bias_step) | ≤ 5 ns | 3.39 ns | 4.32 ns | 2.61 ns | met |

All three drawn blocks replace their schematics in every bench of the IP's
configuration, the loop at every corner included.

pfd_dyn's reset overlap on its extraction is 146, 197 and 107 ps (tt, ss
and ff, bench model's fit). A detector with a two-inverter reset delay
widened it to 239 ps at ss, but with the drawn pump it moved pfd_cp's
zero-charge skew past 8 ps, so it is kept in the history (design failures
section 16.6).

cp_sb's switch drivers pass the detector's pulses with no static gate in
the pulse path, and its copy leg is held at vctrl by a small amplifier, so
the up and dn currents agree within 0.05 % at every corner, band and
level. Its schematic carries no wire estimates. The dn cluster is drawn as
the mirror of the up cluster, and `make twins` holds each up-side driver
node within 10 % of its dn twin in the extraction (within 3.0 % in this
drawing). The clamp comparators were resized for their drawn output wire
(section 16.8), and the Miller path's series resistor is a pass gate,
because the kit's poly resistor there overflowed while ngspice searched
for an operating point (section 16.7). Bench pump_charge drives the
extracted pump from the extracted pfd_dyn at both presets of every band
and at two inner levels, which stand in for the band's lock voltages at
100 and 200 MHz. The up and dn output stages are skewed against each other
to cancel most of the drawn pump's fixed charge, but the fast and slow
presets still differ in effective pulse width, which one skew can't cancel
at every corner (design failures section 18.12). The worst level is band
3's fast preset at tt (−7.8 ps), band 1's slow preset at ss (+7.0 ps) and
band 3's inner level nearer the fast preset at ff (−11.6 ps), and the up
pulse alone passes 0.77 of its charge or more. One operating point of the
bench converged only through ngspice's transient fallback, which the
configuration notes. The slow preset hangs from a diode copy of the
delay cell's load, a 32-unit chain under 24 pfet_01v8_lvt fingers, so
that each band's slow end holds over process, temperature and supply
(design failures section 19.1).

bias_rep's reference resistor is drawn as one straight bar. Folded in four
segments, it left three inner nets between the kit's voltage-dependent
resistor bodies, and the operating point of some runs settled them at
about 1e15 V with vbn at its upper rail (section 15.7).

bias_rep is drawn for the faster amplifier, which settles vbn within 5 ns
under every gate on it. Bench model's fits now load vbn as dll_core does,
which removed the ringing that had moved the fitted gain with this
amplifier (design failures section 15.6).

![pfd_dyn layout](doc/pfd_dyn_layout.png)

![cp_sb layout](doc/cp_sb_layout.png)

![bias_rep layout](doc/bias_rep_layout.png)

The views are drawn by layout/plot.py from the GDS (`make layout_png`).

## 4. Calibration and lock

dll_ctrl (rtl/dll_ctrl.sv) runs on clk_div, a quarter of the reference. It
calibrates the band from band 0 upwards. For each band it presets vctrl to
the fast end and reads the detector, then to the slow end and reads it
again, and it takes the first band whose fast end is short and whose slow
end is long. The loop is then released from the fast end, and lock_ok is
asserted once lock has held through the settling and qualification counts
with rail low. Every count below is a parameter, in divided cycles.

| State | Outputs | Leaves when |
|---|---|---|
| IDLE | preset_fast, clear | enable is set |
| FAST_CHECK | preset_fast, clear | after 4 + 3 cycles: a short reading (lead, or lock with early) goes on to SLOW_CHECK, any other raises cal_fail (too_fast in band 0, gap above it) and restarts the search |
| SLOW_CHECK | preset_slow, clear | after 4 + 3 cycles: a long reading (lag, or lock without early) takes the band, any other moves to the next band, or raises cal_fail (too_slow) in band 3 or under override |
| RETURN | preset_fast, clear | after 4 cycles |
| SETTLE | clear | after 5 + 20 cycles |
| QUALIFY | none | lock high with dropped and rail low for 8 samples; a miss clears the detector for 3 cycles and qualifies again |
| LOCKED | lock_ok | a dropped flag, lock low, or rail held (4 rail samples with no 8 quiet ones in a row between them) is a loss of lock, which recalibrates with auto_relock set and waits in LOST without |
| LOST | none | a relock write |

A time-out of 64 cycles after release restarts the search, and so does a
relock write from any state. ref_lost resets the sequencer asynchronously
(lock_ok low, preset_fast on), and the sequencer leaves reset through a
two-flop synchroniser once clk_div returns. With a reference held high at
125 °C the divider's dynamic nodes can leak into stray clk_div edges, which
lower ref_lost until it trips again; ref_lost_seen still records the stop.
The band is not changed in lock, so a temperature or supply drift that
moves the period past the band's preset ends in a loss of lock. Every input
from the reference domain passes a two-flop synchroniser, and band, clear
and the presets leave through registers.

The register port is synchronous to clk_div. lock_ok and cal_fail are also
pins.

| Address | Register | Bits (reset value) |
|---|---|---|
| 0 | CONTROL, read and write | [0] enable (1), [1] override_en (0), [3:2] override_band (0), [4] auto_relock (1), [5] relock (write 1, reads 0) |
| 1 | STATUS, read only | [0] lock_ok, [2:1] band, [3] searching, [4] cal_fail, [6:5] fail_cause (0 none, 1 too_fast, 2 too_slow, 3 gap) |
| 2 | STICKY, write 1 to clear | [0] loss_of_lock, [1] ref_lost_seen |
| 3 | reserved | reads 0 |

An override takes effect at the next calibration, so it is written together
with relock.

## 5. Use

The commands below need `signoff`, the project's sign-off tool, on the PATH,
the sky130A kit under `$PDK_ROOT`, ngspice, Python 3, and
OpenROAD-flow-scripts under `$FLOW_HOME` for the logic. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list (`signoff/pending`).

The main job builds the drawn blocks' layouts, runs the transistor loop at
the typical corner (its two preset starts and its near-lock runs at 100
and 200 MHz), prints its figures and writes the lock transient to
`build/lock_transient.png`:

    make venv loop

The tests run the measurement unit tests, the drawn blocks' own checks
(`make twins` and `make implants`) and the whole sign-off:

    make venv test

Two studies run outside CI, one ngspice process at a time, and their results
are recorded in doc/edge_benches.rst: band 3's slow end held against two
control ramps, and the block benches at the crossings of the corner ranges.

    make ramp crossings

dll_ctrl goes through the stock flow alone with `make flow`. After a
sign-off run, `make jitter_plot` redraws doc/jitter_by_source.png from
bench rj's folder at the corner named by CORNER.

## 6. Contents

The table below lists the folders of the project.

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a block; vcdl and dll_core are parents |
| layout/ | klayout.db scripts of the drawn blocks, the kit's layers and rules, the layout view |
| benches/ | ngspice decks of the benches and the lane load fixture |
| scripts/ | bench runners, measurements and plots (Python) |
| rtl/ | dll_ctrl, synthesisable SystemVerilog |
| model/ | real-number SystemVerilog block models and their testbenches, and the Python noise budget |
| flow/ | stock-flow configuration, constraints, synthesis, timing and power scripts of dll_ctrl |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design failures, run times and plots |

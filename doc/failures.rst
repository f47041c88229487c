=====================================
araneus-taps design failures
=====================================

Each note gives the symptom, its cause and the fix. Figures are from the
schematic, in the bench and corner named.

1. Phase buffer
===============

1.1 Mirror-loaded amplifier could not pull low
----------------------------------------------

Symptom: the output node of the first phase_buf amplifier stopped near 0.85 V
and never reached the inverter threshold.

Cause: with the input common mode near vdd, the pair's common source sits near
0.8 V, so a plain mirror load cannot pull its output below it.

Fix: both pair currents are mirrored into the output node, one of them through
an nfet mirror, so that node swings rail to rail.

1.2 Slow recovery of the off-side diode
---------------------------------------

Symptom: phase_buf delay of 550 ps at tt (bench phase_buf), and an added
cross-coupled pfet pair made it 820 ps.

Cause: the diode load on the side that turns off decays in weak inversion for
about 1 ns, so the pull-up current into the output node fades slowly. The
cross-coupled pair drove the off node to vdd, which then had to come back.

Fix: the cross-coupled pair was removed. The delay itself is still open.

1.3 Mismatch spread of the phase buffer (open)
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

1.4 A pfet of 0.35 um width has no model
----------------------------------------

Symptom: 'could not find a valid modelname' for pfet_01v8 at W 0.35 um.

Cause: the kit's pfet_01v8 bins start above that width.

Fix: W 0.42 um is the narrowest pfet used.

2. Benches
==========

2.1 Measures failed on a second pass
------------------------------------

Symptom: param measures reported 'insertnumber fails' and no value.

Cause: a run command inside .control made the batch deck simulate twice, and
the measures failed on the second pass.

Fix: the .control blocks of the plain decks hold only set num_threads=1.

2.2 Parallel runs of one bench overwrote each other
---------------------------------------------------

Symptom: results of one corner vanished.

Cause: two corners of one bench were run at once, and runs of one bench share
one folder under build/signoff.

Fix: one bench at one corner at a time.

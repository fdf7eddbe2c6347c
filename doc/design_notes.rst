=====================
sikloop design notes
=====================

Each entry is a failure met while the blocks were brought up, with its cause
and the fix that was made. Runs are named by the command that made them.
Every figure here is from the schematic with estimated wire loads. Block
figures quoted for the multiplier, the front end and the VCO come from
``signoff sim`` runs of their own benches at the four corners.

1. Front end settling
=====================

**Seen.** In the first whole-core burst at typical (``signoff sim
signoff/sikloop.toml burst --corner typ --at offset_mhz=4``), the carrier at
the I mixer's RF gates grew from 9 mV to 183 mV peak-to-peak over 500 ns, the
arms reached 17 mV instead of 160 mV, and the loop never locked.

**Cause.** Every replica bias voltage was fed by a current source of 10 to
20 uA, and each drives coupling capacitors that start empty after sleep. vb_in
charges the modulator's two 2 pF capacitors (0.8 V at 10 uA is 320 ns), vb_rf
the four mixer RF capacitors and vb_lo the four mixer LO capacitors. vmid came
from a 60 kohm divider and was 35 mV short of its final level at RELEASE.

**Fix.** vb_in comes from a divider of 1.4 kohm Thevenin (about 120 uA), vb_rf
and vb_lo run at four and two units, the mixer's RF coupling capacitors went
from 385 fF to 300 fF with the bias resistor scaled to keep the 84 MHz corner,
and the vmid divider went to 2 x 15 kohm. The bias_start bench now carries the
real coupling capacitors and gates on each replica voltage and prints
replica_settle_ns.

2. Reading long waveform tables
===============================

**Seen.** The burst bench's ngspice run ended after 14 minutes, but the bench
was still reading its 190,000-row table when signoff's 30-minute limit ended
it.

**Cause.** The table reader grew each column with ``lset`` on a nested list,
which copies the column for every row.

**Fix.** Each column is its own list grown with ``lappend``. The same table
now reads in 2.7 s.

3. Band centre at fast_cold
===========================

**Seen.** Read from the bias_start bench, READY comes 6 ns after EN and
RELEASE 24 ns after EN at fast_cold, so the burst bench's fixed 24 ns of
centre and drift windows before RELEASE began before the VCO ran.

**Fix.** The centre and drift windows shrink to half the time between the
VCO's start and RELEASE, 12 ns at most.

4. VCO range at the slow corners
================================

**Seen.** ``signoff sim signoff/sikloop.toml vco_band --corner slow_cold``
gave 1596 to 1849 MHz in the top band, and band 0 did not oscillate at 0.30 V
within the window. fast_cold's band 0 started at 1967 MHz, above 1950 MHz.

**Cause.** The ring of plain inverter stages was limited by its own speed at
1.08 V, not by its current. Driven from an ideal current at slow_cold, the
stages ran at 1.57 GHz with 0.94 V on the rail.

**Fix.** Each stage's pull-up takes its gate from the stage before, which
turns it on one stage delay early. The same run then gave 2.41 GHz. The band
currents are 4.5 + 2.6 x code units of one tuned current.

5. Second mode of the skewed ring
=================================

**Seen.** With 2/3 um cross-coupled pairs, the skewed ring oscillated at the
wrong frequency with 0.3 to 0.9 V of swing.

**Fix.** 4/6 um cross-coupled pairs, which held 90 degrees between LO I and
LO Q at every corner run.

6. Band switches at slow_cold
=============================

**Seen.** The top bands lost current at slow_cold.

**Cause.** The L = 0.13 um switches, with their sources near 0.45 V, were
almost off, because a short nMOS has its threshold about 0.19 V above an
L = 0.5 um one in this kit.

**Fix.** L = 0.5 um switches and enable device, 5 to 20 um wide.

7. Tuning that was not proportional
===================================

**Seen.** The tuning range ran from 27 percent of the frequency in band 0 to
8 percent in band 7.

**Cause.** The tuning tails had a fixed 48 uA share in every band.

**Fix.** One V-to-I sets a tuned unit current, and every band current is a
copy of it, so K_v/f0 is the same in every band.

8. VCO start at slow_cold
=========================

**Seen.** With the tuning chain gated by EN, start_ns was 9.5 ns at
slow_cold, and band 0 at 0.30 V showed a period scatter of 7 percent.

**Fix.** The tuning chain runs whenever nbias does, and EN switches only the
band and ring currents. start_ns fell to 1.5 ns. nbias is off while the IP
sleeps.

9. Multiplier follower gain
===========================

**Seen.** With followers as large as the squaring devices, K_d fell from 8.4
to 4.1 uA/rad.

**Cause.** The squaring currents that flow into each follower's source took
most of its sink current.

**Fix.** Followers twice the squaring width, on 2.5-unit sinks.

10. Multiplier headroom
=======================

**Seen.** At the arms' real common mode (VDD - 0.15 V) the first multiplier
gave 3.85 uA/rad at A = 160 mV against 9.1 at VDD - 0.25 V, and in the
whole core the loop did not pull in at all.

**Cause.** The Q pair's drains sat about 0.1 V above their sources under
PMOS diode loads, so the pair ran in triode.

**Fix.** The Song and Kim core folds its squaring drains into PMOS
common-gate devices held 0.35 V under VDD, and the squaring devices run at
about 0.25 V overdrive. The sources of the fold carry four units, since
3.5 units left only 3.8 uA in the fold at slow_cold.

11. Output mirror offset of the multiplier
==========================================

**Seen.** Split-length output mirrors, tried against the systematic offset,
gave -0.31 uA at typical and -0.60 uA at slow_hot.

**Cause.** The stacked diodes rose, and the upper device of the copy left
saturation at VDD/2.

**Fix.** Plain L = 2 um mirrors. The systematic offset away from typical
(-0.24 to +0.40 uA) is still open.

12. Front-end gain at 2 GHz
===========================

**Seen.** In the whole core the first front end gave about 92 mV peak
differential at the I mixer's RF gates from a 100 mV source, and A was
85 mV.

**Cause.** Each rx_input output carries about 115 fF (two mixer RF inputs,
the bias resistors' plate load, the wiring and its own drains), and the
modulator's switches and the pair's gates lose another 20 to 25 percent.

**Fix.** A 60 um input pair at about 1.2 mA with 300 ohm loads, a 10 um
mixer RF pair with 3.2 kohm bias resistors, and an arm load of 1.75 kohm
with the pole held at 30 MHz. The conversion gain of 1.44 makes up for an
rx_gain of 1.10. arm_mv is 157.5 mV at typical. The corners are still out
of the 12 percent window (82 to 182 mV), because the bias's unit current
moves gm·R of both pairs together.

13. Loop-filter stability bench
===============================

**Seen.** With the skewed-ring VCO as its load, ``pi_filter`` at slow_cold
failed gmin and source stepping and ran its operating point as a transient
for more than 13 CPU minutes. At fast_cold it read a low-frequency loop gain
of 6 dB.

**Cause.** A running ring has no stable operating point. The 1 Mohm DC path
from vctrl to the summing node turned the multiplier's 0.4 uA offset at
fast_cold into 0.4 V on vctrl.

**Fix.** The VCO load is held off (its control input is the same gate), and
an inductor gives the DC path. All four corners then gave 78 to 85 degrees.

14. Loop gain in the whole core
===============================

**Seen.** With the Song and Kim multiplier and the front end at A = 157 mV,
``signoff sim signoff/sikloop.toml burst --corner typ --at offset_mhz=4,-4``
locked at -4 MHz (first bit at 68 ns) but beat at about 5 MHz through the
whole window at +4 MHz. vctrl - vmid swung by only about 9 mV
peak-to-peak over a beat, a third of what K_d = 11 uA/rad and R2 = 2.1 kohm
give from the block benches.

**Cause.** Not found yet. The effective detector gain in the core is below
the multiplier bench's, and the start error (release_step_mv of about +3 mV
at +4 MHz) adds to the +4 MHz offset.

**Fix.** R2 = 4.2 kohm with C = 25 pF, which keeps the zero at 1.5 MHz.
The same runs then gave first_bit_ns of 68.3 ns at +4 MHz and 28.3 ns at
-4 MHz. R2 = 6.3 kohm gave 28.3 ns at +4 MHz. ``pi_filter`` reads 77 to 81
degrees at the four corners with 4.2 kohm. The crossover that the block
figures give is then near 26 MHz, above the plan's window, so the gap
between block and whole-core gain must be closed by the loop_gain bench.

15. Start error under mismatch
==============================

**Seen.** In the first whole CI run, mismatch sample 4 of the burst at
typical (+4 MHz) stepped vctrl - vmid by -17 mV when RELEASE rose, read
9.6 MHz of drift before RELEASE and did not lock within 760 ns (first_bit_ns
588.4). Samples 1 to 3 read 28.4 to 68.3 ns.

**Cause.** Not settled yet. The multiplier's random offset is estimated at
about 1 uA (1 sigma) from its device areas, twenty times the plan's
0.05 uA, and with R2 = 4.2 kohm that alone is about 4 mV at vctrl. The rest
of the step is not yet traced.

**Fix.** None yet. The row ``acquire_mismatch`` stands in
``signoff/pending`` with the sample's figure.

16. flip_burst without an offset
================================

**Seen.** The first whole CI run voided ``flip_burst``: the bench stopped
with "SIGNOFF_OFFSET_MHZ is not set".

**Cause.** The project rows on flip_burst set no ``at`` value, and the
bench needs the offset to place the carrier.

**Fix.** Both flip rows run at offset_mhz = 4.

17. Bias operating point
========================

**Seen.** In the multiplier and arm benches at slow_cold, the DC operating
point of the bias cell landed at nbias 0.478 V in one run and 0.502 V in
another (tail currents of 10.6 and 14.7 uA).

**Cause.** The beta multiplier has more than one DC solution, and the start-up
acts only in a transient.

**Fix.** The block benches take nbias and pbias at the end of an enable step
from sleep. The bias cell itself is unchanged, so any bench that relies on an
operating point alone can still land in the wrong state. The supply-ramp copy
of ``bias_start`` still carries lighter replica loads than the step copy.

18. Loop-filter amplifier loaded by R2
======================================

**Seen.** The first ``loop_gain`` run at typ (``signoff sim
signoff/sikloop.toml loop_gain --corner typ``) gave a phase margin of 35
degrees. The filter's transresistance at 10 MHz read 2.5 kohm at -28
degrees, where R2 = 4.2 kohm and C = 25 pF give 4.25 kohm at -9 degrees.
The voltage gain from sum to the amplifier output was 9.5 at 316 kHz and
1.3 at 10 MHz.

**Cause.** The amplifier was a single stage with a 2 pF load, and the PI
network hangs R2 on its output, so the output impedance that sets the gain
was R2 in series with the sum node. Its DC gain was also only about 20,
because the output pair ran at 0.32 V drain to source. This is the gap
between block and whole-core loop gain of note 14, where R2 was doubled
to make up for it.

**Fix.** A second, common-source stage (200 uA) drives R2, with a 1 pF
Miller capacitor and a 700 ohm zero resistor (first cut). R2 with the capacitance on
sum forms the second pole of the amplifier's loop, so the input pair was
cut from 40 to 10 um2 (1.2 mV offset, 1 sigma). R2 returns to 2 kohm and
C to 50 pF, which puts the zero at 1.6 MHz. Three compensations were run
through ``pi_filter`` and a filter-only copy of ``loop_gain`` at the four
corners (schematic):

==========================================  ==================  ====================
Compensation                                pi_filter pm (deg)  loop pm (deg)
==========================================  ==================  ====================
0.5 pF Miller, 40 um2 pair                  24.6 to 46.7        not run
1.3 pF Miller, 0.7 pF across R2, 40 um2     61.8 to 73.2        41.3 to 49.5
1 pF Miller, 10 um2 pair                    64.5 to 75.5        49.8 to 55.1
==========================================  ==================  ====================

The loop margins above took the multiplier's gain as flat. Once
``loop_gain`` ran the multiplier and the filter together in AC (WC5 in the
design review), the last row read 38.5 to 43.9 degrees. The multiplier's
output mirror then went from 32 to 8 um2 (43.4 to 48.0 degrees), the tail
from 80 to 120 uA with a 1.16 pF Miller capacitor (44.7 to 49.1 degrees),
and R2 from 2.3 to 2.2 kohm, which moved the crossover at typ from 12.5 to
12.0 MHz (45.4 to 49.4 degrees, ``pi_filter`` 62.2 to 73.8 degrees). These
figures come from a copy of ``loop_gain`` that takes A, the arm pole and
K_v from its earlier runs at each corner and runs only the AC part.

19. Slow mode of the ring at slow_cold
======================================

**Seen.** ``vco_band`` read K_v = -919 MHz/V at slow_cold. Band 7 at vctrl
0.59 V read 1892 MHz against 2039 MHz at 0.54 V. A 40 ns copy of that run
showed the ring at 1762 MHz over 3 to 9 ns after enable, 2008 MHz over 9 to
15 ns and 2083 MHz from 14 ns on.

**Cause.** After enable the skewed ring can run for about 10 ns in a slower
mode before it settles into the intended one. ``vco_band`` counted from 5 ns.

**Fix.** ``vco_band`` counts from 12 ns in a 20 ns run. The slow mode itself
is not removed. ``vco_start`` runs band 0 at vctrl 0.3 V only and does not
see it. In the burst, the VCO starts with vctrl at VMID, where no slow mode
was seen.

20. VCO drift before RELEASE
============================

**Seen.** The project row ``release_drift`` (at most 1.5 MHz between the VCO
over the 8 ns before RELEASE and its free-running centre after it) read
2.36 MHz at typ and 7.90 MHz at fast_cold in run B.

**Cause.** A 300 ns copy of the band search with no carrier (band 3,
schematic, typ) showed the VCO still falling by about 8 MHz over the 8 ns
before RELEASE. nbias fell by 1 mV and the VCO's ptune rose by 1.2 mV
between 25 and 33 ns, when the bias cell cut its boost banks. nbias then
settled again through two unit diodes, with a time constant of about 10 ns
on the gate load of every block.

**Attempts.** Each was judged on the same 300 ns run (band 3, about
2.8 GHz there) and then on ``burst``:

1. Second delay stage of RELEASE lengthened to about 20 ns (run B): 2.36
   MHz at typ, 2.84 at slow_cold, 1.67 at slow_hot, 7.90 at fast_cold.
2. Output diodes doubled, banks still cut: drift 3.6 MHz against 6.8 MHz
   on the 300 ns run at typ.
3. Banks never cut: 2.5 MHz on the 300 ns run at typ and 0.8 MHz at
   fast_cold (at 4.3 GHz). The banks were then folded into the outputs
   (five pbias and eight nbias units, 200 uA more), and their switch logic
   removed. ``burst`` at typ then read 2.43 MHz (-4 MHz) and 2.74 MHz
   (+4 MHz), and at slow_hot 2.17 and 1.78 MHz. ``bias_start`` settled in
   5.0 to 15.7 ns at the four corners, against 10.9 to 29.1 ns before.

**State.** Still above 1.5 MHz at typ after three attempts. What remains is
the slow settling of nbias and the VCO's ptune over the first 40 ns. A
longer second stage would cost the same time out of the 250 ns at
slow_hot, where the first bit already comes at 108.6 ns (+4 MHz) and 268.6
ns (-4 MHz). The row stays in ``signoff/pending`` with its best figure.

21. Crossed corners
===================

**Seen.** ``make crossings`` (``signoff sim signoff/crossings.toml ...
--out build/crossings``, commit b8faa28, schematic, table in
``doc/crossings.rst``) met every row at ff 1.08 V 85 C, at ss 1.08 V -40 C
with bcs passives, and at tt with wcs and with bcs passives, except two.
``vco_band`` found no band over 1.95 to 2.05 GHz at ff 1.08 V 85 C (cover
margin -111 MHz), and ``arm`` read 73 mV at ss 1.08 V -40 C with bcs
passives.

**Cause.** At ff 1.08 V 85 C band 0 reaches 1859 MHz and band 1 starts at
2061 MHz. The bands grow as 4.5 + 2.6 code units of one current, so band 1
is 1.58 times band 0 while one band tunes over about 1.17 to 1. The low
bands leave gaps, and at this corner one falls on 2 GHz. The arm amplitude
is the spread of WC3, at its worst with the slow devices and the low rsil.

**Fix.** None yet. The band steps need a smaller ratio at the low codes,
which is a change to the band DAC of the VCO core being drawn. The front
end is under rework for WC3. Both cases stay as rows of
``signoff/crossings.toml`` and are listed in ``signoff/pending``.

**Second run.** ``make crossings`` again at commit c182fb9 (schematic,
after the front-end rework of note 25 and the filter changes of note 24;
``doc/crossings.rst`` now holds this run). ``vco_band`` covers 1.95 to
2.05 GHz at every crossed corner, 40.9 MHz of margin at its worst (ff
1.08 V 85 C), with the mixers' new LO load. ``arm`` reads 113.0 mV at ss
1.08 V -40 C with bcs passives and 196.0 mV at tt with wcs passives, both
outside 160 mV within 12%. The amplitude rises with rsil's resistance
(wcs) and falls with it (bcs), most with slow devices; the cause at these
crossings has not been analysed further. ``crossing_arm_amplitude`` stays in
``signoff/pending`` with these figures; the band case is met.

22. READY margin at slow_cold
=============================

**Seen.** A review deck at slow_cold found the READY compare carrying 6.3
uA on both sides, and one of 12 mismatch samples never raised READY.

**Cause.** The nMOS side was a single 1 um finger against the 2 um fingers
of the nbias diodes, and its narrow-width loss ate the 20% margin.

**Fix.** One nbias unit against 0.7 of a pbias unit, both on their diodes'
fingers (30% margin). ``bias_start`` then raised READY at 4.4 to 14.3 ns at
the four corners (schematic).

23. Wire estimates and LVS
==========================

**Seen.** With the plain wire-estimate capacitors removed from
``vco_core.spice`` so that LVS could pass, ``vco_band`` on the schematic
read a cover margin of -16.8 MHz at fast_cold, where run B had 123 MHz.
With them back, LVS failed: "the schematic holds ideal elements".

**Cause.** Without the estimates the schematic ring runs about 10% fast, and
band 0 no longer reaches 1.95 GHz at fast_cold. The drawn ring nets carry
35 to 38 fF each, more than the 5 fF estimate.

**Fix.** ``spice/vco_core.spice`` keeps the estimates for the whole-core
schematic runs, and ``make layout`` writes ``build/lvs/vco_core.spice``
without them for LVS and extraction. Run C then read band_cover 87 to 148 MHz
on the schematic and passed LVS.

24. Loop margin in run C
========================

**Seen.** ``loop_gain`` read 43.8 degrees at typ in run C, against 45.4 in
the copy of note 18.

**Cause.** Note 18's runs had the VCO without its wire estimates (note 23).
With them, K_v at typ is 583 MHz/V, the crossover 12.7 MHz, and the arm pole,
the filter amplifier and the multiplier lag more there.

**Fix.** With the front end of note 25 the arm amplitude rose to 170 mV at
typ, and ``loop_gain`` read 41.7 degrees at a 13.5 MHz crossover. An AC run
of the multiplier into a held node and of the filter from a current source
(scratch decks built from the ``loop_gain`` run folder, typ) split the lag
beyond the ideal PI network at 13.5 MHz into 12 degrees in the filter
amplifier, whose unity gain was near 90 MHz, and 6.7 degrees in the
multiplier's output mirrors. Three changes were made:

1. Miller capacitor 1.16 pF to 0.58 pF, and the zero resistor from 700 ohm
   to 1.75 kohm, so the zero adds lead. The amplifier's own margin
   (``pi_filter``) reads 62.6 to 83.3 degrees at the four corners, and its
   excess lag at the crossover fell to 7 degrees.
2. Fold mirrors of the multiplier from 2u/2u to 4u/1u, the same area for
   matching and twice the pole frequency: 1.5 degrees.
3. R2 from 2.2 kohm to 1.82 kohm. At 2.2 kohm ``loop_gain`` read 47.95
   degrees at typ but 42.6 at slow_cold, where K_v is 944 MHz/V against
   583 at typ and the crossover 14 MHz. At 1.86 kohm it read 49.95 (typ)
   and 45.2 (slow_cold). 1.82 kohm centres the crossover at typ near
   11.7 MHz.

25. Arm amplitude over the corners
==================================

**Seen.** ``arm`` read 82 mV at slow_cold and 182 mV at fast_cold, against
160 mV within 12%.

**Cause.** Three losses added up at the slow corners: the test modulator's
switch resistance against about 90 fF of rx input capacitance, the bias
current times rsil at 0.67 of typ at slow_cold with the rx tail in triode at
1.08 V, and mixer RF devices 25% below the vb_rf replica's current density,
which lost 22% of gm R at slow_cold.

**Fix.** A smaller rx pair with split tails, 170 ohm degeneration against
580 ohm loads and 0.91 pF across the degeneration, a replica-set tail, a
reference from a 10 um device, current into the inputs that lifts them by
0.14 V through the modulator, and 4u/0.27u mixer RF devices. ``arm`` then
read 148.1 (slow_hot) to 170.0 mV (typ) at the four corners (schematic,
``signoff sim signoff/sikloop.toml arm``), rx_gain 1.58 to 1.68, rx_input
2.33 mW at typ. A typ burst read 8.23 mW.

26. Comparator kickback
=======================

**Seen.** The bare StrongARM moved the I arm by 14 to 25 mV at BITCLK
edges, almost all common mode.

**Fix.** 20 kohm and 0.5 pF ahead of each latch input. ``comparator`` then
read kickback_mv 1.2 to 2.6 mV at the four corners with no sign errors. The
network lowers the I arm's pole to 26.6 MHz at typ, while the Q arm stays
at 30.2 MHz, and ``arm_pole_mhz`` is now the Q arm's.

27. bist under d_cosim
======================

**Seen.** The first two ``test_mode`` runs at typ (``signoff sim
signoff/sikloop.toml test_mode --corner typ``) showed FLIP at 0 V over the
whole test and DONE never rising, although ``logic_bench`` passed in Icarus.

**Cause.** Two, found one after the other. ``rtl/bist.sv`` had no
``timescale``; the Icarus bench sets one in its own file, but d_cosim loads
bist alone, and the d_cosim recipe for this machine says that without one
the logic's time does not advance. With
the timescale added, a copy of bist with ``$display`` lines, run in a small
deck of its own, showed the registers at X after every BITCLK edge: d_cosim
passes only changes of its inputs, so RST_N went from X straight to 1 at the
start, which is no falling edge, and the asynchronous reset never ran.

**Fix.** ``timescale 1ns / 1ps`` at the top of ``rtl/bist.sv``, and in the
``test_mode`` deck RST_N starts high and falls at 0.5 ns, as a tester holds
it low before a test, then rises with TEST and EN. The logic itself is
unchanged; ``logic_bench`` holds its reset test.

**Seen again in CI.** In a ``.ci/run`` on a clean clone in ``/tmp/ciF``
(commit eab3ea7), ``test_mode`` failed at every corner with the bench's own
error: d_cosim reported "Unable to open" for ``/tmp/cif/.../bist.vvp``.
ngspice lower-cases the netlist, the string in ``sim_args`` too, so an
absolute path with a capital letter names a file that does not exist. The
deck now names ``./bist.vvp``, relative to the run folder in which ngspice
runs; a small deck in a folder with a capital letter ran bist that way.

28. Model lock time against the core
====================================

**Seen.** The first ``burst`` run at typ with the model (``signoff sim
signoff/sikloop.toml burst --corner typ --at offset_mhz=4,-4``, commit
c182fb9, schematic) read lock_error_pct 21.4 % at +4 MHz (model 149.6 ns,
core 190.3 ns) and 43.7 % at -4 MHz (77.2 against 137.3 ns), against 25 %.

**Attempt 1** (that run). The model started from the LO's phase against the
carrier at RELEASE, turned back to time 0 at the open-loop slip. Its arm
phase at RELEASE was then -72.8 degrees at -4 MHz where the core's arms read
83.5 (modulo 180): the front end and the mixers delay the carrier against
the LO by some tens of degrees at 2 GHz, which the LO-to-carrier phase does
not hold.

**Attempt 2.** ``burst`` runs the model twice and shifts its start phase by
the difference between the core's arm phase (``meas::arm_phase``, atan2(Q,
I) modulo 180) and the model's at RELEASE. Replayed on the decks of the run
above: 30.4 % at +4 MHz (132.4 against 190.3 ns) and 19.0 % at -4 MHz
(111.3 against 137.3 ns). With the same start, K_d scaled by 0.85 gave
22.6 % and 14.5 %, and by 0.7 gave 2.3 % and 3.1 %.

**Cause, as far as it was followed.** With the arm phase matched, the model
locks faster than the core at both offsets, and a K_d of 0.7 times the
multiplier bench's figure reproduces the core's lock times. The core's arms
settle at about 155 mV against the arm deck's 170 mV, which accounts for
about 0.91 of it; the rest was not traced. The multiplier bench drives the
cell's inputs from ideal sources, so the in-core K_d is the next thing to
measure.

**State.** ``model_agreement`` stands in ``signoff/pending`` with the
figures of attempt 2, which the bench now runs. In run F (``.ci/run`` of
commit eab3ea7, schematic) it read, +4 / -4 MHz, 30.4 / 19.0 % at typ,
11.7 / 21.9 % at slow_cold, 27.8 / 6.7 % at fast_cold and 34.7 % at slow_hot
-4 MHz (model 180.8 against core 276.7 ns); at slow_hot +4 MHz the model did
not lock within the window, and the core did at 294.4 ns. The model is the
faster at -4 MHz at every corner and at +4 MHz at typ, and the slower at
+4 MHz at slow_cold, slow_hot and fast_cold, so no single K_d factor
explains every run.

29. Burst time-out in CI
========================

**Seen.** In a ``.ci/run`` on a clean clone of commit 93a21dc, the typ and
slow_cold burst runs were stopped by the bench's 30-minute time-out 38 ns
before the end of their 760 ns transient (722 ns reached), with the
extracted VCO core's four vco_band runs and twelve burst runs sharing eight
cores. The run was stopped there.

**Cause.** Each burst run is now three band-search runs, the long transient
and the loop model's block runs. Under that load the searches took 11
minutes and the transient 19.

**Fix.** The burst and flip_burst time-outs are 50 minutes in
``signoff/sikloop.toml``. No figure or limit changed.

30. Test mode at slow_hot
=========================

**Seen.** In run G (``.ci/run`` on a clean clone of commit 70a3bc7,
``test_mode``, loop model with bist under d_cosim and the transistor
comparator) PASS was 1 with 127 compared bits at typ, slow_cold and
fast_cold, but 0 at slow_hot. Reading DATA against FLIP at every BITCLK
edge of that run, 32 of the 127 compared bits were wrong, every one of them
at a bit where FLIP had changed (32 of the 64 such bits); the loop itself
was locked, with the I arm at 124 to 148 mV from about 200 ns on.

**Cause.** bist launches FLIP on BITCLK's falling edge, so the arm has
20 ns until the comparator samples on the next rising edge, against 28 ns
from a bit boundary in a normal burst. At slow_hot the I arm's pole is
19.2 MHz (8.3 ns), and the comparator's input network of 20 kohm and
0.5 pF (10 ns at typ, more with rsil and cmim at wcs) follows it, so after
a change the latch input has not crossed zero when it is sampled.

**Fix.** None made yet, and the row stands in ``signoff/pending``. The
candidate is a shorter input network in the comparator, whose kickback
(1.15 to 2.59 mV) leaves room under 5 mV; FLIP stays on the falling edge,
as the logic's specification has it. The change needs the comparator,
burst and test-mode runs at every corner again. On a copy with the two
input resistors halved to 10 kohm (l=730u), not applied to the design,
``signoff sim signoff/sikloop.toml test_mode --corner slow_hot`` gave PASS
1 with 127 bits, and ``comparator`` at the four corners read kickback_mv
2.21 to 4.76 mV (4.76 at fast_cold), close to the 5 mV row, so a value
between the two is the next attempt.

The comparator was left as it is, and the launch edge was moved instead
(design note 43).

31. band_cover held to the schematic
====================================

**Seen.** In run F, ``signoff run signoff/vco_core.toml`` judged the row
``band_cover`` on the schematic, and it stood in ``signoff/pending``, although
the extracted core read 46.7 to 194.5 MHz of margin at the four corners. The
row's 19 transients of 20 ns took about 10 minutes a corner on the extracted
core under KLU.

**Cause.** The ``vco_band`` deck runs the bias cell, which is not drawn. It
was listed in the configuration with no layout, so signoff held every row of
that bench to the schematic. The deck ran both control limits of all eight
bands, although only the best band and its neighbour set the margin.

**Fix.** bias is no longer listed in ``signoff/vco_core.toml``. The deck
includes ``spice/bias.spice`` as part of its fixture, and where bias is a
listed cell (``signoff/sikloop.toml``) signoff drops that copy and simulates
its own. The deck finds the band by bisection on both control limits, which
runs 9 to 11 transients. ``signoff sim signoff/vco_core.toml vco_band
--corner typ`` (extracted) read the same cover_margin_mhz (46.679),
best_band (2), f_centre_mhz (2328.7) and kv_mhz_per_v (615.26) with the
former deck and with the search, in 603 and 280 CPU seconds. ``signoff run
signoff/vco_core.toml -j 2`` at commit bd67f50 ended in SIGNOFF PASS, with
46.68 MHz at typ, 194.53 at slow_cold, 114.92 at slow_hot and 96.24 at
fast_cold (extracted), and took 13 minutes.

32. Sparse solver on the extracted core
=======================================

**Seen.** A 100 ns whole-core run with the extracted VCO core took 838 s,
489 s of it in matrix factoring, against 157 s with the VCO's schematic.

**Cause.** ngspice factors with Sparse 1.3 by default, which scales badly
with the extraction's 1348 capacitors and 311 fingers.

**Fix.** ``.options klu`` in ``[spice] options`` of both configurations.
``signoff sim signoff/sikloop.toml vco_start --corner typ`` (commit 208e628,
schematic) printed final_mhz 1040.3, final_swing_v 1.4164, start_ns 3.5912
and sleep_ua 320.71 under Sparse and under KLU alike, so no figure changed.

33. Band centre pulled by the probe carrier
===========================================

**Seen.** With the band chosen from VCO-alone runs and one whole-core run
for the centre, a probe carrier 50 MHz above the band's VCO-alone centre
read centre_mhz 2059.21 and centre_drift_mhz 4.40 at typ, band 1 (``signoff
sim signoff/sikloop.toml burst --corner typ --at offset_mhz=4 --samples 0
--schematic``, commit 4750e32 less the gate below). The former search, with
its probe at 2004 MHz, read 3.45 MHz of drift at typ in run F.

**Cause.** After RELEASE the loop follows the probe carrier. 50 MHz away it
cannot lock, but it pulls the VCO's mean frequency towards the probe by
about 3 MHz, so the centre, the 4 MHz offset of the burst and the drift all
carried that error. The former search had the same error, downwards.

**Fix.** The probe sits at the burst's own carrier frequency (the VCO-alone
centre plus the offset), so the front end's phase is measured where the
burst runs, and it is gated off as RELEASE rises. The freed loop then has
nothing to follow, and the VCO runs free over the centre's window. The same
run at commit 4750e32 read centre_mhz 2056.20, centre_drift_mhz 1.35,
first_bit_ns 28.4 (68.4 with the pulled centre), bits_after 18 and
lock_error_pct 39.29 (30.16 before), schematic.
34. VCO start from READY
========================

**Seen.** ``vco_start`` now starts the bias from its own EN step, enables
the VCO with READY and times each start from READY's rise to the first
cycle after which the frequency stays within 1% of its final value with LO
Q lagging LO I by 70 to 110 degrees. ``signoff sim signoff/sikloop.toml
vco_start --corner C`` at commit 542f19f (schematic, -40 C) gave the worst
of three enables in each case as listed in the table below. slow_hot at
-40 C is the slow_cold corner and read the same figures. One corner took
228 to 341 CPU seconds, most at typ with six cases and four search runs.

==========================  ======  =========  =========
Case, start_ns              typ     slow_cold  fast_cold
==========================  ======  =========  =========
band 0, 0.30 V              12.31   15.91      8.95
band 0, VDD - 0.30 V        10.50   22.78      7.72
band 7, 0.30 V              8.01    9.92       6.45
band 7, VDD - 0.30 V        6.98    9.05       5.57
2 GHz band, 0.30 V          10.10   as band 7  as band 0
2 GHz band, VDD - 0.30 V    9.29    as band 7  as band 0
==========================  ======  =========  =========

The 2 GHz band was band 1 at typ, band 7 at slow_cold and band 0 at
fast_cold. The slow_cold cases were also traced cycle by cycle in copies
of the deck run in ngspice with signoff's header. Apart from the restart
of note 35, the ring ran in the intended rotation from its second cycle,
with LO Q 88 to 100 degrees behind LO I, and up to 24% fast at first.
Band 7 showed no slow mode, also in a copy of the case at vctrl 0.59 V,
which settled at 2082.5 MHz as in note 19 and started in 9.6 ns.

**Cause.** Two slow settlings add up. In this deck READY rises 3.1 ns
after EN, since nbias carries only the VCO's gates, and nbias is then
20 mV above its final 0.5015 V at slow_cold and takes about 10 ns to
settle. The band current follows it. With the bias enabled 28 ns ahead of
the VCO in a copy of the deck (band 0 at 0.30 V, slow_cold), the ring
still began 13% fast and took 10.8 ns to come within 1%, while pctl rose
by 10 mV from where the kick capacitor had left it. At band 0 with low
control the diode current that recharges pctl is the smallest.

**Fix.** None made yet, and the row stands in ``signoff/pending``. The
candidates are READY raised closer to the final current, a kick
capacitor sized for band 0 at -40 C, and a faster pctl node. In the core,
nbias carries every block's gates, so READY and the settling after it
differ from this deck, which carries the VCO and the mixers' LO inputs
only.

35. Restart after a short sleep
===============================

**Seen.** In the slow_cold run of note 34, band 0 at VDD - 0.30 V came
back from 5 ns of sleep with periods between 640 and 1210 MHz and LO Q 5
to 140 degrees behind LO I, and stayed so for the whole 23 ns of that
enable (start_b0_hi_en2_ns 22.78, the whole wait). A copy at a 4 ps
maximum step showed the same disorder for 8.8 ns, after which the ring
took the intended rotation (8.76 ns). The first and third enables of the
case started in 13.4 and 13.1 ns.

**Cause.** Only stage 1 is preset in sleep (DR23). After 5 ns the other
stages still hold charge from the moment EN fell, so the ring restarts
from a mix of two rotations, and how long it stays there depends on the
state at shutdown and on the step. The preset also fights the ring in
sleep (WC7): the operating point with EN low does not converge and
ngspice's transient fallback gives the start, and sleep_ua, now taken with
the bias off, reads 172.6 uA at typ, 94.6 uA at slow_cold and 292.4 uA at
fast_cold.

**Fix.** Every stage is now preset in sleep to one state of the intended
rotation (design note 38).

36. Rail sources in wide fingers
================================
**Seen.** With the rail sources XMR1 to XMR4 drawn as 8 fingers of 20 um
(160 um each, as before), a single 15 ns run of the ``vco_band`` circuit at
slow_cold, band 7, vctrl 0.59 V (hand-run ngspice deck, schematic without
wire estimates) settled at 1243 MHz. With their 32 fingers of 5 um and
nothing else changed it read 2252 MHz.

**Cause.** The kit's PMOS model loses drain current per um of width once a
finger is wider than about 12.5 um. At typ, with |Vgs| = |Vds| = 0.6 V, an
L = 0.13 um finger carries 0.99 of a 4 um finger's current per um at 12 um,
0.87 at 16 um, 0.50 at 20 um and 0.26 at 24 um. At the four corners
(|Vgs| = 0.62 V, |Vds| = 0.5 V) a 12.31 um finger stays within 1.1% of a
4 um one, and a 14 um finger falls by about 3%. NMOS fingers show no such
fall.

**Fix.** XMR1 to XMR4 are 13 fingers of 12.31 um and XMD is 2 fingers of
12 um, so the 1:26.7 ratio keeps fingers of about the same width. The other
bias devices take fingers of 10 um at most.

37. Cross-coupled drive with 8 um fingers
=========================================

**Seen.** ``signoff sim signoff/vco_core.toml vco_band --corner slow_cold``
on the extracted core of commit 30737f5 read 0 MHz for bands 0 to 3 at
vctrl 0.78 V. A single 20 ns run of band 0 at 0.78 V on that extraction
showed the ring wandering between 610 and 1120 MHz for 15 ns, with LO Q
lagging LO I by anything from 0 to 125 degrees.

**Cause.** A short NMOS carries more current per um in a wide finger than in
a narrow one: at typ, with Vgs = Vds = 0.6 V, 28.8 uA/um at 8 um against
24.5 uA/um at 4 um. With the ring inverters' NMOS in 8 um fingers, the 4 um
cross-coupled NMOS kept only about 0.21 of the inverter's drive instead of
0.25, which is close to the weak pairs of design note 5.

**Fix.** XN3 and XN4 are 5 um. The same 20 ns run on that extraction, with
the two devices widened in its netlist, then held 765 MHz with LO Q lagging by 89.5 degrees from 5 ns on, and
``vco_band`` read every band at both control limits at the four corners.

38. Sleep state of every stage
==============================

**Seen.** With a 1/0.13 um pull-up on every out_p and a 1/0.13 um pull-down
on every out_n, gated by EN, a hand-run deck of the ``vco_band`` circuit at
slow_cold with EN low (schematic without wire estimates) held lo_i_p at
0.04 V, and the core drew 534 uA against 227 uA at commit b672cd6. With
the pull-up on lo_i_p off, the extraction of commit 684fdb3 still drew
279 uA at slow_cold and 875 uA at fast_cold in sleep with nbias off,
against 94 and 292 uA for the schematic of commit b672cd6 without wire
estimates (one stage preset).

**Cause.** The stages' NMOS are live in sleep, and only the rail is off.
X1's pull-down on lo_i_p has ring4_p on its gate, so at the ring's closure
a preset that holds every out_p high fights X1. Each out_p held high also
forward-biases its stage's PMOS drains into the floating rail, and the
rail then feeds the out_n nodes held low through the PMOS whose gates are
low, so the sleep current is set by the pull-ups' strength.

**Fix.** XMSP1 stays on lo_i_p as a load with its gate on vdd, so lo_i_p is
held low by X1 itself, which is stage 1 part way into its next edge. The
pull-ups are 1/2 um. The schematic then drew 35 uA at slow_cold and 72 uA
at fast_cold in sleep with nbias off, with out_p held at 0.43 to 0.54 V.
Pull-ups of 0.5/2 um drew 19 and 40 uA, but in ``signoff run
signoff/vco_core.toml`` at commit 483794d every ``vco_band`` transient on
that extraction stopped at its first time point (timestep too small at
Vcore), so they were not kept. The same operating point started once the
four pull-ups were put into the extraction of commit 684fdb3, so this is
the solver's margin at the first step rather than the circuit, and it is
worth watching on later layout changes.

The slow mode of design note 19 did not show in 40 ns copies of the
``vco_band`` run at slow_cold, band 7 (EN rising at 0.2 ns from the
operating point). On the extraction of commit 0f60e11, vctrl 0.59 V read
2158 MHz over the first 2 ns and 2051 to 2061 MHz from 2 to 40 ns. On the
extraction of commit 684fdb3 it read 2054 to 2060 MHz from 4 ns on, and
0.30 V and 0.78 V were within 1% of their final values from 4 ns on. The
same run did not show it either on the extraction and on the schematic with
wire estimates of commit b672cd6, which held 2109 to 2125 MHz and 2011 to
2083 MHz, so the presets cannot be credited with removing it.

The extraction of commit 0f60e11 drew the same sleep current as its
schematic, 35 uA at slow_cold and 72 uA at fast_cold.

39. Bias loads in vco_start
===========================

**Seen.** ``vco_start`` hung only the VCO and the mixers' LO inputs on the
bias pins, so READY and the settling of nbias after it were faster than in
the core.

**Fix.** The deck now carries the gates that the other blocks hang on
nbias, pbias and vmid, each with its cell's geometry and its drain on the
supply: the rx_input reference (9.5 x 10 um, most of the 124 um2 on
nbias), the multiplier's tails, squaring sources and cascode reference,
the loop filter's tail and output source, the multiplier's output sources
on pbias and the filter's reference input on vmid. ``bias_start`` keeps
its larger lumped 1.9 pF on nbias and remains the more pessimistic bench
for the cell alone. In copies of the deck run in ngspice with signoff's
header, READY then rose 5.5 ns after EN at slow_cold, with nbias 10 mV
above its final 0.5014 V, and 2.3 ns after EN at fast_cold, with nbias
45 mV high. ``signoff sim signoff/sikloop.toml vco_start
--corner C --schematic`` at commit 4fa6272 gave the starts in the table
below.

==========================  ======  =========  =========
Case, start_ns              typ     slow_cold  fast_cold
==========================  ======  =========  =========
band 0, 0.30 V              11.50   20.35      8.74
band 0, VDD - 0.30 V        9.28    10.22      7.27
band 7, 0.30 V              7.25    8.24       5.96
band 7, VDD - 0.30 V        6.24    6.58       5.07
2 GHz band, 0.30 V          9.50    8.43       as band 0
2 GHz band, VDD - 0.30 V    8.37    7.37       as band 0
==========================  ======  =========  =========

The 2 GHz band was band 1 at typ, band 5 at slow_cold and band 0 at
fast_cold. The 20.35 ns at slow_cold is the restart after 5 ns of sleep
(note 35). The first and third enables of that case read 13.27 and
13.13 ns.

40. VCO start on a settled bias
===============================

**Seen.** Copies of the deck with the VCO enabled 28 ns after the bias
(band 0 at 0.30 V) still took 11.65 ns at slow_cold and 6.05 ns at
fast_cold. In that case at slow_cold the rail sources run below threshold
at 549 MHz, so 1% of frequency is about 0.25 mV on pctl, and the kick
capacitor left pctl 16 mV below its final value. At fast_cold it left
pctl 60 mV low and the ring began 66% fast.

**Fix.** Attempt 1 made two changes together:

1. READY follows the current comparison through an RC ramp of 25 kohm
   and 0.35 pF, reset by enb, which adds 7 to 13 ns at -40 C. nbias is
   then within 0.2 mV of its final value when the VCO starts.
2. The VCO's kick capacitor XCK goes from 21 x 21 um (0.66 pF) to
   20 x 20 um (0.60 pF). With a settled bias, 19 um left pctl 14 mV high
   at slow_cold (9.90 ns), and 20 um within 1 mV (5.31 ns at slow_cold
   and at fast_cold).

The drawn core (``layout/vco_core.tcl``, device XCK) must follow the new
capacitor size before its extraction is judged again. ``vco_start``'s band
search was lengthened from 24 to 36 ns with it, because the later READY
left the ring only 3 ns of running before the search's 6 ns window ended
and the search picked band 6 at slow_cold on an unsettled frequency.
``signoff sim signoff/sikloop.toml vco_start --corner C --schematic`` at
commit 3555636 (-40 C) gave the starts in the table below. slow_hot at
-40 C is the slow_cold corner.

==========================  ======  =========  =========
Case, start_ns              typ     slow_cold  fast_cold
==========================  ======  =========  =========
band 0, 0.30 V              7.94    7.20       5.82
band 0, VDD - 0.30 V        4.80    7.05       3.93
band 7, 0.30 V              3.29    4.44       2.43
band 7, VDD - 0.30 V        1.71    1.32       1.44
2 GHz band, 0.30 V          6.18    4.15       as band 0
2 GHz band, VDD - 0.30 V    3.34    1.39       as band 0
==========================  ======  =========  =========

The 2 GHz band was band 1 at typ, band 6 at slow_cold and band 0 at
fast_cold. Every enable of every case started within the row, including
the restart after 5 ns of sleep at slow_cold (note 35), since the VCO
now stays off while the bias restarts and the ramp runs. The presets on
every stage remain the fix for that restart.

``signoff sim signoff/sikloop.toml bias_start --schematic`` at commit
b673869 gave the figures in the table below. Both rows stay met, and the
fault ``bias_startup_gate`` still applies. RELEASE moves by 6.9 to 17.2 ns,
so slow_hot's first bit of 188.7 ns would come near 206 ns, inside the
250 ns. READY at slow_hot is 0.3 ns past the plan's 30 ns and RELEASE
11.7 ns past its 70 ns. The burst rows were not run again.

=========================  ======  =========  ========  =========
Figure                     typ     slow_cold  slow_hot  fast_cold
=========================  ======  =========  ========  =========
settle_ns                  8.77    15.06      15.69     5.05
ramp_current_pct           100.0   100.0      100.0     100.0
ready_ns                   18.79   27.76      30.27     11.18
release_ns                 53.18   65.66      81.69     32.54
release_ns before          41.96   51.65      64.48     25.60
=========================  ======  =========  ========  =========

41. vco_start stalled on the extraction
=======================================

**Seen.** In run H (``.ci/run`` on a clean clone of commit f13cb0d), every
``vco_start`` run was stopped by its 30-minute time-out. At typ the first
search run (band 4) took 34 s and the second (band 2) never ended. A copy
of that run with the extracted core stopped at 2.11 ns, just after EN's
rise, with "timestep too small" once rshunt or gmin was added, and crawled
without them.

**Cause.** The deck ran with a 5 ps maximum step, which the schematic
tolerated. With the extraction under KLU, band 2's start from sleep drove
the step to 6e-24 s at EN's edge. The same copy ran to 2.2 ns in 3.1 s with
a 4 ps step, and in 8.5 s under Sparse.

**Attempt.** The deck's maximum step went to 4 ps, the burst's own. That
mended the one copy, but ``signoff sim signoff/sikloop.toml vco_start
--corner C`` at commit 05c6588 (extracted) then stopped at EN's rise in
the first search run at typ and slow_cold ("timestep too small" at 2.15
and 2.11 ns, trouble with node vcore#branch), and crawled at fast_cold.
Copies of the typ run to 2.6 ns with EN's edge at 100 ps, or with 200 ohm
behind EN, stopped the same way. With ``.options sparse`` after the
header the copy ran, in 15.9 s against 3.1 s for the KLU copy that ran at
4 ps, so the Sparse solver would make the deck about three times as slow,
too slow for CI.

**Fix.** Copies with the VCO's supply on a 1 ohm resistor in place of the
0 V source ``Vcore`` ran under KLU, so the fault lay in that source's
branch, not in the circuit. The deck reads the VCO's current across a 1 ohm
sense resistor. ``signoff sim signoff/sikloop.toml vco_start --corner C``
(extracted VCO core) then read start_ns 7.81 at typ, 8.39 at slow_cold
(the slow_hot corner at -40 C is the same) and 5.73 at fast_cold, and
sleep_ua 54, 36 and 74.

42. Band centre run past RELEASE at slow_hot
============================================

**Seen.** In run H both slow_hot burst runs stopped with "the band search
ends before the VCO's centre is measured".

**Cause.** READY now waits for a settled bias (design note 40), which moved
RELEASE at slow_hot to about 82 ns after EN in ``bias_start``. The centre
needs 16 ns past RELEASE, beyond the 90 ns centre run.

**Fix.** The centre run lasts 110 ns.

43. FLIP on the rising edge
===========================

**Seen.** ``test_pass`` was 0 at slow_hot (design note 30), with 32 of the
64 FLIP changes among the compared bits read wrong.

**Cause.** FLIP left on BITCLK's falling edge, 20 ns before the next sample
with a 50% duty cycle, against 28 ns from a bit boundary in a burst. The
radio specifies no duty cycle, so any margin won in the comparator's input
network would still rest on one.

**Fix.** bist launches FLIP on the rising edge, from the register stage
that also loads the history, just after the comparator has sampled. Each
FLIP value then has a whole bit, less the launch delay, before it is
sampled. The launch register that held the first bit for the falling edge
is gone, and bit 0 of the sequence leaves on the first rising edge with
TEST high. The first compared bit is still bit 6 of the sequence, as
before. ``flow/constraint.sdc`` holds FLIP within 5 ns of the rising edge
(output delay 35 ns), and ``flip_burst`` changes FLIP 1 ns after each
BITCLK edge through its 300 ohm source with 100 ps edges.

The latency was set from ``test_mode``. In its typ run (``signoff sim
signoff/sikloop.toml test_mode --corner typ`` at commit 6618de9), DATA
latched at edge k equalled, under the run's one polarity, the FLIP level
launched at edge k - 1 in all 126 bits read from edge 12 on, against 63
and 64 differences one and two bits earlier. FLIP crossed VDD/2 1.0 ns
after BITCLK. bist reads DATA one edge after the latch, so L = 2. The
slow_hot run read the same, with the model's I arm at 144.3 mV or more at
every sample from edge 12 on.

``signoff sim signoff/sikloop.toml test_mode --corner C`` (loop model,
comparator schematic, bist in Icarus) gave the figures in the table below,
at commit 6618de9 for typ and at commit 5939910, which changes only the
flow's constraint, for the other corners.

==================  =====  =========  ========  =========
Figure              typ    slow_cold  slow_hot  fast_cold
==================  =====  =========  ========  =========
pass                1      1          1         1
checked_bits        127    127        127       127
FLIP edges          72     72         72        72
release_ns          47.01  54.02      70.74     29.31
==================  =====  =========  ========  =========

``flip_burst`` at typ and +4 MHz (commit e7e6d5f, extracted VCO core)
read first_bit_ns 28.4 and bits_after 18, as before the change, with
lock_ns 92.3 and 1412 CPU seconds for the long transient. At commit
5939910 ``logic_bench`` read 0 failures and 0 unknown outputs, and 14 failures with the planted
fault ``bist_polarity_before_wait`` applied to a copy. ``logic_flow`` at
commit 5939910 read no route violation, 4.2068 ns of setup slack (the FLIP
output at the slow corner) and 0.1438 ns of hold slack (fast corner),
against 4.209 and 0.188 ns before.

48. Finger widths in the VCO core
=================================

**Seen.** Every transistor run of ``signoff/sikloop.toml`` simulates the
extracted VCO core, whose 164 MOS fingers are about half of a burst run's
device evaluations. The rail sources XMR1 to XMR4 hold 52 of them, and the
ring inverters XP1, XP2 (4 x 8 um) and XN1, XN2 (2 x 8 um) of the four
stages another 48.

**Cause.** The rail sources cannot take wider fingers. The kit's parameter
file gives W = 0.15 to 10 um as the range of its lv MOS model, and beyond
about 14 um the PMOS finger loses current per um, and beyond 16 um even in
total. A single L = 0.13 um PMOS finger at the rail sources' bias
(|Vgs| = 0.62 V, |Vds| = 0.5 V, bulk on source, hand-run ngspice deck on
the kit's mos_tt, mos_ss and mos_ff) carried the currents per um in the
table below.

==============  =====  =========  ========  =========
Finger (uA/um)  typ    slow_cold  slow_hot  fast_cold
==============  =====  =========  ========  =========
4 um            14.81  4.979      9.907     21.23
12.31 um        14.66  4.981      9.793     21.01
13.33 um        14.54  4.919      9.705     20.85
16 um           12.97  4.082      8.566     18.70
20 um           7.71   1.587      4.815     11.43
40 um           0.82   0.017      0.418     1.34
==============  =====  =========  ========  =========

A 40 um finger carries between 0.3% and 6% of the current per um of the
12.31 um finger, so the rail sources keep 13 fingers of 12.31 um. Twelve
fingers of 13.33 um would save four fingers, but they lose 0.8 to 1.2%
against XMD's 12 um fingers and sit on the edge of the fall, so they were
not taken.

The ring NMOS keep their 8 um fingers. At 27 C with Vds = 0.6 V, a 16 um
NMOS finger carries 15 to 22% more per um than an 8 um one at Vgs = 0.6 V,
and 7 to 8% more at 1.0 V, which would cut the cross-coupled pair's share
of the drive (design note 37). Its gate poly, contacted at one end, would
also have four times the RC of an 8 um finger (about 8 ps), which the
extraction does not show because Magic extracts capacitance only.

**Fix.** XP1 and XP2 are 3 fingers of 10.67 um (32 um as before). In the
same deck, a 10.67 um PMOS finger carries within 0.4% of an 8 um one per um
at mos_tt, mos_ss and mos_ff, at |Vgs| = 0.6 and 1.0 V, and its gate RC is
about 3.6 ps. The inverter PMOS row grows by 2.67 um, so the rail, the rail
sources and the sleep pull-ups move up by as much, and both drain columns
of each PMOS now run down through the middle zone to the NMOS drains below
them. The extraction holds 156 MOS fingers. The planted fault
``pctl_strap`` was rewritten to the new line numbers with the same slip.

The runs on the extraction before (commit 09f8cbc, 164 fingers) and after
(commit 59f087e, 156 fingers) gave the figures in the table below.
Both bursts ran at the same time on the shared machine
(``signoff sim signoff/sikloop.toml burst --corner typ --at offset_mhz=4
--samples 0``, extracted VCO core), and ``band_cover`` comes from
``signoff run signoff/vco_core.toml -j 2`` (run H before, commit 59f087e
after).

==========================  ==========  ==========
Figure                      09f8cbc     59f087e
==========================  ==========  ==========
search_s                    260.2       228.9
cpu_s (760 ns transient)    1393.2      1394.3
model_blocks_s              195.6       183.2
transient iterations        578918      578950
transient timepoints        190828      190828
circuit equations           2366        2342
first_bit_ns                28.4        28.4
bits_after                  18          18
lock_ns                     104.1       100.4
centre_drift_mhz            0.236       0.526
model_lock_ns               132.4       130.3
lock_error_pct              27.18       29.74
cover_margin_mhz typ        77.7        76.7
cover_margin_mhz slow_cold  129.4       130.5, run void
cover_margin_mhz slow_hot   103.0       102.0
cover_margin_mhz fast_cold  117.0       116.3
==========================  ==========  ==========

The long transient took the same CPU time and the same iterations. Eight
fewer fingers are about 2% of the roughly 340 MOS evaluations of a burst,
which is within the spread of a shared machine, and the differences in
search_s and model_blocks_s are of the same kind.

At commit 59f087e ``signoff run signoff/vco_core.toml -j 2`` ended in
SIGNOFF FAIL. DRC, LVS and the planted fault passed, but at slow_cold the
last ``vco_band`` transient (band 7, vctrl 0.59 V, one of the K_v runs at
VMID) stopped at its first time point (timestep too small at 5 fs, trouble
with node xbias.enb), after three singular-matrix warnings on the bias's
xrdly2 in its operating point. The run therefore printed an error and was
void, although cover_margin_mhz read 130.5. The same case run alone in a
copy of that deck, with signoff's start-up file, solved its operating point
by gmin stepping and ran its first 0.3 ns. This is the solver's margin at the first step
after a reset, as in design note 38.

``signoff sim signoff/sikloop.toml vco_start --corner C`` on the
extraction of commit 59f087e read start_ns 7.81 at typ, 8.41 at slow_cold
and 5.73 at fast_cold (7.81, 8.39 and 5.73 before, design note 41), and
sleep_ua 54, 36 and 74. slow_hot at -40 C is the slow_cold corner and
was not run again.

The layout went back to 4 fingers of 8 um in the next commit, because the
void slow_cold run fails ``signoff/vco_core.toml`` and the eight fingers
bought no measurable time. The extraction still holds 164 MOS fingers.
A cheaper burst has to come from the other blocks' MOS instances (about
176 of the 340) or from the step, not from the VCO's finger widths.

58. Crossed-path run at the end of CI's queue
=============================================

**Seen.** In run H ``flip_burst`` started after the twelve other burst
runs and ran alone at the end of the benches, and the whole ``.ci/run``
took 95 minutes. The CI run of commit 09f8cbc took 97 minutes (5846 s).

**Cause.** signoff queues each run at the first row that needs it, the
locked rows first and the project's own rows after them, so the only run
that only a project row needs was queued last. A copy of the configuration
with commands that log their start (``signoff run`` on stand-in benches in
a scratch folder) showed that order. The arm deck also ran a third 70 ns
transient with FLIP high in every block run, whose figures no row or
model takes.

**Fix.** The crossed path is judged at typical and +4 MHz only, so the
``burst`` run there also runs it, on the same band search, and prints
flip_first_bit_ns and flip_bits_after for ``flip_acquire`` and
``flip_track``. That run is queued with the first bursts. The arm deck no
longer runs FLIP high, which left arm_mv, arm_pole_mhz, arm_pole_i_mhz and
load_drop_v unchanged to the printed digit at typ (``signoff sim
signoff/sikloop.toml arm --corner typ``, 63 s). ``signoff sim
signoff/sikloop.toml burst --corner typ --at offset_mhz=4 --samples 0`` at
commit 0f915b0 (extracted VCO core, with three other workers on the
machine) read first_bit_ns 28.4, bits_after 18, lock_ns 104.1 and
lock_error_pct 27.18, as before, and flip_first_bit_ns 28.4 and
flip_bits_after 18, with 1364 and 1358 CPU seconds for the two long runs
and 165 s for the model's block runs.

59. Drift after RELEASE traced to vctrl, change not taken
=========================================================

**Seen.** ``release_drift`` read 0.24 MHz at typ, 2.42 at slow_cold, 2.06
at slow_hot and 2.41 at fast_cold at +4 MHz in run H, and the model's lock
time missed the core's by 27 to 59 %, faster at -4 MHz and slower at
+4 MHz at three corners.

**Cause.** Copies of the burst's centre run (ngspice on the header and
netlist of ``signoff sim signoff/sikloop.toml burst`` at commit 09f8cbc,
extracted VCO core, typ and slow_hot) saved the bias pins, the VCO's
ptune, ntune and pctl, and the filter's nodes. From 24 ns before RELEASE
to 50 ns after it nbias and pbias moved by less than 0.02 mV and vmid by
0.2 mV, so the bias and the VCO had settled. vctrl had not. While held it
is taken from vmid, and once released from the amplifier, which sits at
vmid plus its offset (1.81 mV at typ, 1.55 mV at slow_hot), about 0.9 MHz
of VCO at typ. The bench added a step of its own: the probe carrier was
gated off at RELEASE with its beat still in the arm filters, and the freed
filter integrated it onto C (8 mV on vctrl within 4 ns at slow_hot).

**Attempt.** On a copy of the project, the hold switches took vctrl from
the integrator node (zero) in place of vmid, the probe was gated off as
RELEASE's second delay stage (drive2) starts, and the model gained the
amplifier's offset, the multiplier's offset as the core sees it, and a
settling step with a time constant fitted in a new 110 ns block run (140
to 176 CPU seconds). ``signoff sim signoff/sikloop.toml burst`` on that
copy (extracted VCO core) read centre_drift_mhz 0.06 / 0.04 at typ and
0.63 / 0.63 at slow_hot (+4 / -4 MHz), and lock_error_pct 27.45 / 22.20 at
typ and 22.69 / 1.09 at slow_hot, with first bits within 108.6 ns and at
least 16 bits after. The settling run read a step of -2.07 MHz with
3.10 ns at typ and -2.03 MHz with 5.85 ns at slow_hot, which is the hold
switches' kick at RELEASE, a dip and a small overshoot that one exponential
follows only roughly.

**State.** ``signoff sim signoff/sikloop.toml model_prbs --corner
slow_hot`` on the copy read 96 errors and three bursts not locked, where
the project's model reads none, so the change was not taken and
``release_drift`` and ``model_agreement`` stay pending with run H's
figures. slow_cold and fast_cold were not run on the copy. The remaining
0.63 MHz at slow_hot is the multiplier's DC output with the mixers' arms
(the LO's DC on the arms, DR25), which flows through R2 while the filter
is held.

In run I (``.ci/run`` on a clean clone of commit f94f202, 8 cores) the
typical +4 MHz burst ran 297 s of search, 1367 s and 1177 s for its two long
runs and 129 s of model blocks, and the whole CI took 77 minutes (4629 s):
65 minutes of benches and 7.5 of planted faults in ``signoff/sikloop.toml``,
against 95 minutes in run H. The crossed path read flip_first_bit_ns 28.4
and flip_bits_after 18 there.

60. Detector gain over the corners
==================================

**Seen.** In run I (``.ci/run`` on a clean clone of commit f94f202,
extracted VCO core) ``loop_gain`` read fc_mhz 11.65 at typ, 11.13 at
slow_cold, 7.02 at slow_hot and 13.14 at fast_cold, against 11.5 to 14 MHz.
K_d times R2 read 21.7, 15.3, 14.9 and 24.7 uA/rad x kohm, where the
multiplier was meant to scale as 1/rsil so that R2 cancels it.

**Cause.** Hand decks on the header and netlist of ``signoff sim
signoff/sikloop.toml multiplier`` (schematic cells of commit d211354, the
same as f94f202) held the bias from an EN step and took one operating
point and a sweep of Q at A = 160 mV and a common mode of VDD - 0.2 V at
each corner. The table below gives the factors of K_d. K_d R is the
multiplier deck's kd_rnorm_ua_per_rad over typical.

=========  ======  ========  =====  =====  =============  ========
Corner     X (mV)  X / ItR   g_X    g_Y    dI/dQ (uA/V)   K_d R
=========  ======  ========  =====  =====  =============  ========
typ        204.1   0.992     0.430  0.442   71.3          1.00
slow_cold  127.8   0.985     0.525  0.360   59.8          0.75
slow_hot   182.8   0.971     0.436  0.417   42.5          0.80
fast_cold  218.5   0.999     0.428  0.464  119.4          1.15
=========  ======  ========  =====  =====  =============  ========

The limiter is fully steered at every corner at 160 mV, and X follows the
constant-gm bias as 1/(mu R). The follower gains do not move with the
corner. What fails to track is the squaring devices' K against the bias
core's: the product gain per volt of X falls to 0.75 and 0.80 of the core's
mobility at the slow process and rises to 1.15 at fast_cold. The squaring
devices sit in moderate inversion at a Vgs set by their followers, not at
the core's operating point, so they follow neither the square law nor the
core. At slow_hot the rest of the shortfall lies outside the multiplier:
the arm amplitude is 0.87 of typical (148.1 mV), K_v 0.87 (505 against
580 MHz/V) and the arm pole 20.7 MHz. At slow_cold K_v is 1.5 times
typical (873 MHz/V), which the multiplier's low gain there offsets.

Run I's loop gain, scaled as a whole, shows what a gain change alone can
do. At slow_hot a factor of 1.8 reaches 11.5 MHz, where the margin is
39.9 degrees. At slow_cold the margin falls through 45 degrees at a factor
of 1.1 (12.1 MHz). No multiplier gain, uniform or set per corner, meets
loop_crossover at slow_hot without losing loop_stability there, because
the arm pole takes 29 degrees at 11.5 MHz. Both rows together need more
phase at slow_hot and slow_cold as well as gain.

61. Squaring device size against the corners
============================================

**Attempt.** Three sizes of the eight squaring devices were run through
a copy of ``loop_gain`` that reruns only its detector AC deck on run I's
header and netlist (extracted VCO core as the filter's load), with the
multiplier of each size, and takes the arm amplitude, the arm pole and K_v
from run I at each corner. With run I's multiplier the copy gives back run
I's figures to the last digit. The figures below take K_v as flat.

==============================  ==============================  ==============================
Squaring devices                fc_mhz (typ, sc, sh, fc)        pm_deg (typ, sc, sh, fc)
==============================  ==============================  ==============================
1.25u/1u (run I)                11.64, 11.13, 7.02, 13.14       50.15, 46.80, 52.16, 54.98
0.625u/0.5u, the core's length  11.55, 8.86, 7.10, 12.51        51.08, 51.93, 52.53, 56.11
0.625u/1u                       7.89, 5.92, 4.74, 8.67          56.44, 55.11, 56.89, 56.99
2.5u/1u                         11.57, 11.76, 7.81, 10.36       42.80, 34.40, 45.99, 48.87
==============================  ==============================  ==============================

**State.** None was taken. At the core's length the squaring devices'
threshold moves away from their 1 um followers' (0.37 against 0.33 V at
slow_cold), so slow_cold lost a fifth of its gain. Width scales every
corner alike, and the wide devices cost up to 12 degrees of margin, which
was not traced further. slow_hot stays near 0.6 to 0.68 of typical in
every case, for the reasons of note 60. The multiplier keeps 1.25u/1u,
and loop_crossover stays pending.

62. VCO tuning lag
==================

**Seen.** ``loop_gain`` took K_v as flat, while the tuning path runs
through pctl, which carries the kick capacitor and the rail sources'
gates.

**Fix.** A block run, ``blocks::vco_tuning``, puts three tones of 10 mV
on vctrl of the VCO core at the band under test, with the bias started by
EN and both mixers on the LO as in ``blocks::vco_frequency``. The LO's
frequency is read period by period from 20 to 100 ns, and
``meas::tone_response`` fits it and the control with the tones, their
second-order products, an offset, a drift and two settling exponentials
(5 and 10 ns). ``meas::pole_fit`` puts one pole through the tones' phases.
The tones are 37.5, 62.5 and 87.5 MHz, odd multiples of 12.5 MHz, so that
the window holds whole periods and no product of two tones falls on a
third. A tone at 12.5 MHz, run in hand decks on run I's netlist, read from
-7 to +6 degrees with the choice of settling terms, because the VCO still
settles within its one period, so it was dropped. The 8 ps step gave the
same response as 4 ps (within 0.1 degree and 1 %) at two thirds of the CPU
time.
``loop_gain`` takes the pole into ``meas::costas_loop_gain``, and
``blocks::loop_figures`` passes it to the loop model as ``kv_pole``, a
one-pole state between the control and the VCO's frequency.

The table below gives the run's figures in ``signoff sim
signoff/sikloop.toml loop_gain`` at each corner (extracted VCO core, the
band of ``vco_band``, commit ed747cd at typ and slow_cold and 830166d at
slow_hot and fast_cold). Gains are against ``vco_band``'s K_v.

===============================  =============  =============  =============  =============
Figure                           typ            slow_cold      slow_hot       fast_cold
===============================  =============  =============  =============  =============
K_v at VMID (MHz/V)              580.1          873.1          505.4          545.8
37.5 MHz, gain and phase (deg)   1.130, -1.14   1.071, -0.59   1.179, -1.89   1.057, -3.26
62.5 MHz                         1.273, -8.77   1.170, -8.31   1.351, -13.77  1.130, -8.36
87.5 MHz                         1.377, -19.64  1.294, -18.31  1.448, -28.26  1.194, -15.65
kv_pole_mhz                      311.7          337.1          204.0          362.0
kv_misfit_deg                    5.72           5.76           8.52           2.66
tuning_cpu_s                     62.9           62.0           56.8           61.7
===============================  =============  =============  =============  =============

The gain rises with frequency, by 6 to 18 % at 37.5 MHz, and the phase
falls faster than one pole's, so the response is not a single pole. The
pole fitted through the phases is taken because it overstates the lag
at the crossover (2.1 degrees at 11.6 MHz at typ, where the tones'
phases extrapolate to under 1 degree), which errs towards less margin.
The rise in gain is not modelled. It is under 2 % at 12 MHz if it grows
as f squared from the tones.

The run took 57 to 63 CPU seconds in these runs and up to 95 s in later
ones with more of the machine in use. It is paid at each call of
``blocks::loop_figures`` (21 in CI), about 22 to 33 CPU minutes in all.

63. Loop margin with the tuning lag
===================================

**Seen.** With the fitted poles, ``loop_gain`` at the circuit of run I
reads pm_deg 48.02 at typ, 44.92 at slow_cold, 50.20 at slow_hot and
52.90 at fast_cold (the detector-only copy of note 61 with the poles of
note 62). slow_cold falls below 45 degrees.

**Fix.** The PI zero moves down: C from 50 to 70 pF (215.3 um square),
which puts the zero at 1.25 MHz with R2 at typ. The copy read 46.54
degrees at slow_cold with 60 pF and 47.71 with 70 pF. The kick capacitor
stays on pctl, because it is in the drawn VCO core and sets its start
(note 40). ``signoff sim signoff/sikloop.toml loop_gain`` then read, at
commit ed747cd (typ, slow_cold) and 830166d (slow_hot, fast_cold),
extracted VCO core:

=========  ======  ======
Corner     fc_mhz  pm_deg
=========  ======  ======
typ        11.565  50.67
slow_cold  11.042  47.73
slow_hot    6.963  53.16
fast_cold  12.975  56.60
=========  ======  ======

loop_crossover is still missed at slow_cold and slow_hot. Scaled as a
whole, this loop gain reaches 11.5 MHz at slow_cold with a factor of about
1.05 (46.5 degrees), but at slow_hot it needs 1.8, where the margin is 38.5
degrees.

64. Crossover with R2 at 1.95 kohm
==================================

**Attempt.** R2 went from 1.82 to 1.95 kohm (l = 278 um), which raises the
loop gain by 7 % and, with C at 70 pF (note 63), puts the zero at 1.17 MHz.
The detector-only copy of note 61 read 11.52 MHz at slow_cold with
1.91 kohm and 14.13 MHz at fast_cold with 2.0 kohm, so 1.95 kohm sits in
the middle of the little room there is. ``signoff sim signoff/sikloop.toml
loop_gain`` and ``pi_filter`` at commit 80d6c26 (extracted VCO core, with
the tuning pole of note 62) then read:

=========  ======  ======  ===============
Corner     fc_mhz  pm_deg  pi_filter pm_deg
=========  ======  ======  ===============
typ        12.256  49.68   75.81
slow_cold  11.712  46.61   80.32
slow_hot    7.387  52.40   84.57
fast_cold  13.777  56.31   63.31
=========  ======  ======  ===============

``signoff sim signoff/sikloop.toml burst --corner slow_hot --at
offset_mhz=-4`` at the same commit read first_bit_ns 108.6, bits_after 16
and lock_ns 299.1 (run I: 108.6 and 16), centre_drift_mhz 1.705,
phase_error_deg 7.70 and power_mw 6.83, in 1049.8 CPU seconds for the long
run and 212.3 s of search. Its model (kv_pole_mhz 184.6, tuning_cpu_s
74.6, model_blocks_s 210.8) locked at 194.0 ns, so lock_error_pct read
35.13 against run I's 31.6 at this corner and offset.

``signoff sim signoff/sikloop.toml model_prbs`` at commit 53f04e4 read no
errors at typ at 25 and 50 Mb/s, and none at slow_hot at 25 Mb/s. At
slow_hot and 50 Mb/s, which no row judges, it read 32 errors with one
burst (+4 MHz, 150 degrees) not locked by the end of its run. The same
run on commit d211354 (run I's circuit and model) and on 865c4e5 with
kv_pole held at 1e12 Hz read the same 32 errors on the same burst, so it
comes neither from the PI network nor from the pole.

**State.** The change was kept. typ, slow_cold and fast_cold now lie
within 11.5 to 14 MHz, and the margin at slow_cold is 46.61 degrees, 1.1
less than with 1.82 kohm and taken with the pole that overstates the lag.
slow_hot reads 7.4 MHz for the reasons of note 60, so loop_crossover stays
pending. Scaled as a whole, this loop reaches 11.5 MHz at slow_hot with a
factor of 1.7, where its margin is 38.7 degrees. The corner needs gain that
rises with temperature together with phase near the arm pole, which
neither the multiplier's sizes nor the PI network can give.

65. Drift after RELEASE at every corner
=======================================

**Seen.** ``release_drift`` read 0.24 MHz at typ, 2.42 at slow_cold, 2.06
at slow_hot and 2.41 at fast_cold at +4 MHz in run I (``.ci/run`` on a
clean clone of f94f202, extracted VCO core), against 1.5 MHz.

**Cause.** Design note 59. While held, vctrl was taken from vmid, and once
released from the amplifier, which sits at vmid plus its own offset. The
band search's probe was gated off at RELEASE with its beat still in the arm
filters, and the freed filter integrated it onto C.

**Fix.** The two circuit and bench changes of design note 59 were taken
over. The hold switches take vctrl from the shorted integrator (node
``zero``), so the amplifier's offset is on vctrl before and after RELEASE,
and the band search's probe stops as RELEASE's second delay stage starts
(``xbias.drive2``), 12 to 29 ns before RELEASE, with the front end's phase
read over the 8 ns before that. ``signoff sim signoff/sikloop.toml burst
--corner C --at offset_mhz=4 --samples 0`` (commit 779e31c, extracted VCO
core) gave the +4 MHz figures in the table below at slow_cold and
fast_cold, and the -4 MHz runs of design note 68 (commit 6dab736) those at
-4 MHz there. The typ and slow_hot figures come from design note 59's copy
(commits 651c3bb and ee5054e), whose cells and band search are those of
779e31c. The slow_hot run of design note 69 (commit b14489f, carrier 5.86
MHz below the centre) read 0.64 MHz on this branch.

=========  ===============  ===============  =====  ==========
Corner     +4 MHz           -4 MHz           Band   RELEASE
=========  ===============  ===============  =====  ==========
typ        0.06 (0.24)      0.04 (0.90)      1      48.8 ns
slow_cold  0.92 (2.42)      0.90 (0.82)      7      56.7 ns
slow_hot   0.63 (2.06)      0.63 (1.75)      5      73.5 ns
fast_cold  0.77 (2.41)      0.44 (0.33)      0      30.4 ns
=========  ===============  ===============  =====  ==========

The figures are centre_drift_mhz, with run I's in brackets.

**State.** ``release_drift`` is met at the four corners. What remains is
the multiplier's DC output, which flows through R2 only once the filter is
freed (+0.61 mV on vctrl at slow_cold, -1.48 mV at fast_cold in the search
runs above), and the kick of the hold switches, a dip of 2 to 4.6 MHz for
about 2 ns just after RELEASE. Taking vctrl from the amplifier's output
while held would carry the multiplier's DC too, but also the carrier's
beat, which would close the loop before RELEASE, so it was not tried.

66. Model's Q arm in the opposite sense to the core's
=====================================================

**Seen.** In run I the model's lock time missed the core's by up to 59 %,
faster at -4 MHz and slower at +4 MHz at three corners, and no single K_d
factor explained every run (design note 28).

**Cause.** The arm phases (atan(Q/I) of the saved arms) of the burst runs
of design note 59's copy (typ and slow_hot, +4 and -4 MHz, extracted VCO
core) were read from the core's and the model's waveforms around RELEASE.
Before RELEASE, with the loop open, the core's arm phase turned at about
-4.3 MHz in the +4 MHz runs and the model's at +3.9 MHz: the core's arm
phase is the LO's phase less the carrier's, and the model's was the
carrier's less the LO's. ``burst`` starts the model at the core's arm phase
at RELEASE, and so put it on the other side of the unstable point. In the
typ +4 MHz run both were freed at -86 degrees, the core then slipped past
-90 degrees as the offset pushed it, and the model ran back towards 0.

**Fix.** The model's phase is the LO's less the carrier's: the VCO turns it
at f_vco - f_carrier, and the error current is offset_current - K tanh(I /
V_lim) Q, which raises vctrl. The loop's equations are unchanged under
this change of sign, so ``model_prbs`` sweeps the same start phases.
``test_mode`` starts at -80 degrees in place of +80, which is the same
start in the new sense. ``burst`` starts its first model pass at the
core's LO phase plus the open-loop slip to RELEASE, in the new sense.

67. Static phase error at the mixer's gates
===========================================

**Seen.** ``burst`` read phase_error_deg 7.2 to 9.9 degrees at every corner
in run I with no mismatch, and 0.9 to 20.1 degrees in the four mismatch
samples at typ (DR25).

**Cause.** phase_error_deg is the LO's phase against the carrier at the I
mixer's gates. The loop nulls the Q arm, so its own static error is the
arm phase, atan(Q/I), which was read from the saved arms of run I's burst
runs over the last four bits. The table below gives both.

==========================  ===============  ===============
Run (run I)                 arm phase (deg)  phase_error_deg
==========================  ===============  ===============
typ +4 / -4 MHz             -0.3 / -0.3      8.93 / 8.80
slow_cold +4 / -4 MHz       +2.7 / +2.7      7.32 / 7.22
slow_hot +4 / -4 MHz        +3.6 / +4.1      9.39 / 8.85
fast_cold +4 / -4 MHz       -2.5 / -2.5      9.85 / 9.86
typ +4 MHz, samples 1 to 4  -11.8, -4.1,     20.05, 13.93,
                            +7.6, +4.9       0.92, 3.83
==========================  ===============  ===============

At typ the five runs follow phase_error_deg = |8.5 - arm phase| within
1.5 degrees, so about 8.5 degrees (12.6 ps at 1.88 GHz) lie between the
gates and the mixing itself: the RF pair's current reaches the switches'
sources later than the RF reaches its gates. The same reading gives 10.0,
13.0 and 7.4 degrees at slow_cold, slow_hot and fast_cold. Both mixers
carry it alike, so the loop takes it out of the arms and the I arm loses
nothing by it. The arm phase itself is the multiplier's offset in the core
over K_d. The settling run of design note 68 (no carrier, commit b14489f,
typ) read no differential DC on either arm (below 1e-8 mV), so the Q arm
carries no DC without mismatch. The offset is the multiplier's own at the
arms' operating point in the core: -0.08 uA at typ, close to the
multiplier's own run with ideal arms (-0.045 uA), but +0.33 uA at
slow_hot against -0.44 uA there (design note 68).

**State.** No circuit change in the loop filter or the band search removes
either part. The gate-to-mixing delay belongs to the gilbert cell and the
multiplier's offset to the multiplier, and both cells are being changed
elsewhere. The mismatch part (up to 11.8 degrees of arm phase) is the
multiplier's offset under mismatch.

68. Model with the VCO's settling and the core's offsets
========================================================

**Seen.** After design notes 65 and 66, the model still had no VCO
settling after RELEASE (DR21), no amplifier offset, and the multiplier's
offset from its own run with ideal arms (-0.045 uA at typ, -0.444 uA at
slow_hot).

**Fix.** ``blocks::vco_settle`` runs the bias from an EN step, the VCO
enabled by READY, both mixers on its LO feeding the multiplier, the loop
filter with its hold path and rx_input, with no carrier. A ``stop when``
breakpoint at RELEASE sets the end of the run 17 ns later, so no corner
pays for the slowest corner's RELEASE. The run gives:

- the VCO's step at RELEASE and its time constant, from 2 ns frequency
  windows one ns apart from RELEASE, fitted with final + step
  exp(-(t - RELEASE)/tau) (``meas::settling``, design note 59's copy);
- the amplifier's offset as vctrl against VMID over the 8 ns before
  RELEASE, since the held vctrl is the shorted integrator at the summing
  node;
- the multiplier's offset in the core, as the rise of vctrl over 4 to
  16 ns after RELEASE divided by R2 plus 10 ns over C (the charge that the
  offset puts on C by the window's middle).

The model's VCO runs at f0 + f_s + K_v (vctrl - VMID) once released, with
f_s a state held at the step until RELEASE and decaying with tau after it,
and its amplifier adds the offset. ``benches/spice.tcl`` lets through the
one doAnalyses line that ngspice prints at a ``stop when`` pause, which
repeats the solver's last message ("Too many iterations without
convergence" at typ, a step it had recovered).


An operating point of the filter alone gave the amplifier's offset as 1.81
mV at typ and 1.60 mV at slow_hot, against 2.62 and 2.65 mV held in the
settling run. With those, the multiplier's offset came out at 0.36 and
0.78 uA, and the model at slow_hot held a static arm phase of 9 degrees
where the core's arms read +3.6 to +4.1 degrees in run I. With the held
level it comes out at -0.08 uA at typ, +0.34 at slow_cold, +0.33 at
slow_hot and -0.82 at fast_cold, whose static arm phase (offset over K_d)
is -0.4, +2.0, +3.0 and -2.3 degrees, against -0.3, +2.7, +3.6 to +4.1
and -2.5 degrees in the core (design note 67).

The settling run took 79.1 and 78.7 CPU seconds at typ (``signoff sim
signoff/sikloop.toml model_prbs --corner typ``, commit bd088af, and 92.8
and 91.4 s at 4ebb6b7), 133.5 s
at slow_cold and 71.0 s at fast_cold (the -4 MHz bursts below), and 188.7 s
at slow_hot (``model_prbs``, commit 4ebb6b7), with three other workers on
the machine. Design note 59's copy ran it to 110 ns at every corner, 175.7
s at typ. It adds one run to each of the 17 benches in CI that call
``blocks::loop_figures`` (8 bursts, 5 ``model_prbs``, 4 ``test_mode``),
which puts 1.5 to 3 minutes on each burst's model stage.

**Result.** The table below gives the core's lock time, the model's and
their difference (lock_error_pct). The cores were run by ``signoff sim
signoff/sikloop.toml burst --corner C --at offset_mhz=O --samples 0``
(extracted VCO core): slow_cold and fast_cold at commit 779e31c (+4 MHz)
and 6dab736 (-4 MHz), typ and slow_hot on design note 59's copy, whose
core is the same. The model passes of ``burst`` at commit 4ebb6b7 were
then run by hand on each run's saved waveforms and band-search table, with
the block figures of 4ebb6b7 at the corner (taken from the -4 MHz runs'
own block runs at slow_cold and fast_cold, and from ``model_prbs`` at typ
and slow_hot).

=========  ======================  ======================  ==============
Corner     +4 MHz core / model     -4 MHz core / model     run I (+4 / -4)
=========  ======================  ======================  ==============
typ        184.6 / 144.3, 21.8 %   112.5 / 102.1, 9.3 %    27.2 / 30.5 %
slow_cold  125.2 / 125.5, 0.2 %    84.5 / 84.1, 0.4 %      59.2 / 37.6 %
slow_hot   266.7 / 234.5, 12.1 %   291.5 / 285.0, 2.2 %    56.1 / 31.6 %
fast_cold  122.2 / 112.8, 7.8 %    61.5 / 61.3, 0.4 %      40.7 / 9.1 %
=========  ======================  ======================  ==============

Lock times are in ns. The -4 MHz runs at slow_cold and fast_cold ran the
model in the bench itself, with the offsets of commit 6dab736 (amplifier
offset from the filter's operating point), and read 0.19 % and 0.47 %.
The model is still the faster at typ +4 MHz, where the core's arms settle
at about 153 mV against the arm deck's 170 mV (design note 28), which the
model's K_d does not see.

**State.** ``model_agreement`` reads 0.2 to 21.8 % at the eight runs, from
the replays above. ``signoff sim signoff/sikloop.toml burst --corner typ
--at offset_mhz=-4 --samples 0`` at commit 4ebb6b7 (extracted VCO core)
ran the same model in the bench and read lock_ns 112.5, model_lock_ns
102.1 and lock_error_pct 9.26 (four model runs to match the arm phase),
with centre_drift_mhz 0.035, first_bit_ns 28.4, bits_after 18, 1233 CPU
seconds for the long run, 110.4 s for the settling run and 249 s for the
model's block runs. The other seven runs have not run this model in the
bench itself, so the row stays in ``signoff/pending`` until CI judges it.
``signoff sim signoff/sikloop.toml test_mode --corner slow_hot`` at commit
74b4f1d read pass 1 with 127 bits checked. test_mode was not run at the
other corners.

69. model_prbs at slow_hot with the core's offsets
==================================================

**Seen.** With the model of design note 59's copy, ``model_prbs`` at
slow_hot read 96 errors, three bursts at -4 MHz not locked before their
last four bits, where the project's model read none.

**Cause.** ``model_prbs`` places its carrier against f0, the VCO at vctrl
= VMID. With the offsets of that copy (1.60 mV and 0.78 uA), the freed
model VCO ran 1.86 MHz above f0 at slow_hot, so its -4 MHz bursts were
5.86 MHz below it. That case was run on transistors: ``signoff sim
signoff/sikloop.toml burst --corner slow_hot --at offset_mhz=-5.86
--samples 0`` (commit b14489f, extracted VCO core) puts the carrier 5.86
MHz below the core's freed centre (2003.025 MHz), with the burst's own
start (arm phase 72.5 degrees at RELEASE). The core slipped twice and
locked at 466.8 ns, with its first correct bit at 228.8 ns and 13 bits
after it. The model of that copy, started from the same RELEASE and arm
phase, slipped through the whole 760 ns window. The failure was therefore
the model's, and it came from the multiplier offset of 0.78 uA, about
twice what the core shows in lock (design note 68).

**Fix.** The offsets of design note 68. The same replay then locks at
607.8 ns. ``signoff sim signoff/sikloop.toml model_prbs --corner slow_hot
-j 1`` at commit 4ebb6b7 read 0 errors, no burst unlocked and the latest
lock at 672.3 ns (473.8 ns with the project's model in run I). At typ
the same bench at 4ebb6b7 read 0 errors at 25 and 50 Mb/s, with the latest
lock at 117.4 and 152.7 ns.
At 50 Mb/s, which CI judges at typ only, the slow_hot run read 480 errors.

**State.** The core has little room at slow_hot. 5.86 MHz is near its
pull-in range there, where K_d is half its typical value, and its first
bit came at 228.8 ns against 250 ns. A carrier 4 MHz from f0 is 5.9 MHz
from the freed VCO once the amplifier's and the multiplier's offsets (3.5
mV on vctrl, 1.86 MHz) are added, which alone exceeds the start-error
budget of 1.5 MHz.

70. Arm deck with the core's own LO and loads
=============================================

**Seen.** The arm deck drove the mixers from an ideal rail-to-rail LO
pulse at 2 GHz, loaded the arms with 30 fF for the multiplier and a hand
copy of the comparator's input network, and enabled the bias from time 0,
so that the bias came from a DC operating point (note 17). The core's arms
settle at about 155 mV at typ where the deck read 170 mV.

**Fix.** ``benches/arm.sp`` now holds the front end, both gilbert mixers,
the vco_core of a band given as ``.param band`` (or, below 0, the band
nearest 2 GHz found in the run by bisection), the multiplier into the
summing node of the real loop_filter held (its release pin low, so sum
sits at its core level and vctrl at vmid), and the comparator clocked by a
25 MHz BITCLK, with the core's wire estimates. The bias starts from an EN
step at 1 ns and the VCO from READY. The VCO's frequency is read in the
run over the 8 ns before 73 ns, where the carrier comes on at that
frequency plus 15 MHz. It slips for 8 ns and half a slip period, slips back
as far at -15 MHz, and beats at +30 MHz for 12 ns, with its phase kept
continuous at each change (stop points, ``alter`` and ``resume``). The post
script ``benches/arm_post.tcl`` fits each arm with one pole driven by the
known beat over the whole carrier, switch-on included, which gives the
amplitude the arm settles at and its corner. ``arm_mv`` is the RMS of the
two arms' settled amplitudes. ``blocks::arm`` runs the same deck at the
band of ``blocks::vco`` and returns the same figures. The ``arm`` bench
lists every cell it now holds. The figures of the first version, which
put the carrier on at 41 ns without a search and took the amplitudes from
mean squares over half a beat period, moved between runs of one corner by
7% in amplitude and by up to 40% in the poles at slow_hot, because the
slow_hot front end had not settled at 41 ns and the mean squares took the
switch-on transient as signal.

The figures of the new deck are given in the table below, against the
stand-in deck of run I (``.ci/run`` on a clean clone of f94f202). The
slow_hot column is ``signoff sim signoff/sikloop.toml arm --corner
slow_hot`` at commit 6d511ac (band search in the run, band 5, LO 2001.2
MHz), and the typ column is a copy of the deck run by hand at band 1 on
the header and netlist of ``signoff sim signoff/sikloop.toml model_prbs
--corner typ`` (LO 1879.1 MHz, working tree of 6d511ac, the same arm
deck). Both are schematic cells with the extracted VCO core.

=====================  =========  =========  ============  ============
Figure                 run I typ  new typ    run I s_hot   new s_hot
=====================  =========  =========  ============  ============
arm_mv                 169.99     153.83     148.11        138.38
arm_pole_mhz (Q)       30.17      30.73      20.70         19.93
arm_pole_i_mhz         26.60      28.29      19.17         20.13
load_drop_v            0.2647     0.2565     0.2421        0.2367
rx_gain                1.670      1.675      1.58          1.562
CPU s of the deck      63         231.7      not printed   217.3
=====================  =========  =========  ============  ============

The in-core amplitude at typ is 0.905 of the stand-in deck's and matches
the 155 mV that the core's arms settle at. The deck costs 217 to 232 CPU
seconds at typ and slow_hot against 63 s for the stand-in deck and a few
for the multiplier's DC sweeps. Fitted without the 12 ns beat, the two
runs gave the same amplitudes and poles within 0.8%, which would save
about 17 s.

71. Enable steps in the decks
=============================

**Seen.** Besides the arm deck, ``blocks::vco_frequency``, ``vco_band``,
``comparator``, ``pi_filter`` and ``blocks::detector`` enabled the bias
from time 0, so their bias came from a DC operating point, which note 17
found to have more than one solution at slow_cold.

**Fix.** The comparator deck starts its bias with an EN step at 1 ns,
59 ns before its first kickback window. ``signoff sim
signoff/sikloop.toml comparator --corner typ`` at commit fc8448f then read
kickback_mv 1.70, decision_ns 0.474 and no sign errors, against 1.72,
0.474 and none in run I. ``bias_start``, ``vco_start``, the multiplier
deck, ``blocks::multiplier`` and ``blocks::filter`` already stepped EN.

**Attempt on the AC decks.** ``pi_filter`` and ``blocks::detector`` run in
AC, so they were given nbias, pbias and vmid from a 400 ns start-up
transient with an EN step, held on the pins by sources, as
``blocks::filter`` and the multiplier deck already do. ``signoff sim
signoff/sikloop.toml pi_filter --corner typ`` (commit fc8448f, whose
held levels the deck lost at its ``reset``, with that fixed in the working
tree) read pm_deg 77.77 and unity_mhz 225.6 against 76.64 and 216.0 in
run I, with the same DC gain (46.98 dB): the sources take away the bias
pins' own AC impedance, which the amplifier's tail and vmid see. The
margin read 1.1 degrees better for a reason that is not in the circuit,
so both AC decks keep their DC operating point, and a start that keeps
the bias cell in the AC path (a transient start-up whose node voltages
seed the operating point) is open.

**Attempt.** The two VCO decks were given the VCO's own EN step (0.2 ns)
for the bias, with their windows unchanged. Copies of the
``blocks::vco_frequency`` deck run to 30 ns at vctrl = VDD/2 (header and
netlist of ``signoff sim signoff/sikloop.toml model_prbs``, commit
daad462, schematic cells with the extracted VCO core; slow_hot on a copy
of the typ header with the slow_hot libraries, 85 C and 1.08 V) read the
frequencies in the table below. Started with the VCO, the bias had not
settled by 20 ns and the ring ran 6 to 25 MHz fast over the deck's 12 to
20 ns window, where from the DC operating point it was within 2 MHz of
its final frequency. The whole-core band search (``burst``) read 1879 to
1880 MHz at typ and 2003 MHz at slow_hot in run I.

=========================  ================  ================
Frequency (MHz)            typ, band 1       slow_hot, band 5
=========================  ================  ================
DC operating point, 12 ns  1883.68           2004.15
DC operating point, 20 ns  1884.98           2005.87
EN step, 12 ns             1901.21           2028.34
EN step, 20 ns             1890.98           2014.25
=========================  ================  ================

**State.** Both VCO decks keep the bias enabled from the start. An EN
step there needs its window moved past the bias's settling, about 10 ns
later, which costs 40 to 60% more per VCO run (five or six of them in each
``model_prbs`` and ``test_mode`` block run), and was not made. They
therefore still rest on a DC operating point, which was right at typ and
slow_hot and was not checked at slow_cold. The ``burst`` run of note 73
was started at commit 32f3b1b, before this was put back, so its band
search and K_v come from the EN-step version (K_v 1% from run I's at
slow_hot in ``model_prbs``). ``loop_gain`` now runs the arm deck at the
band that ``vco_band`` chose, with its K_d still from the DC sweep, and
was not run.

72. Arm amplitude at slow_hot with the core's loads
===================================================

**Seen.** ``signoff sim signoff/sikloop.toml arm --corner slow_hot`` at
commit 6d511ac (note 70, schematic cells with the extracted VCO core) read
arm_mv 138.38 against the project row's 140.8 to 179.2 mV, where the
stand-in deck read 148.11 in run I. At typ the deck reads 153.83 against
169.99.

**Cause, as far as it was followed.** The front end's gain is unchanged
(rx_gain 1.675 against 1.670 at typ, 1.562 against 1.577 at slow_hot), so
the loss is in the mixers and their loads. The conversion gain (arm
amplitude over the rx output) fell from 1.018 to 0.918 at typ and from
0.939 to 0.886 at slow_hot. The mixers now switch on the ring's own LO at
the band's frequency (1879 MHz at typ, 2001 MHz at slow_hot) in place of a
rail-to-rail pulse with 50 ps edges, and the arms carry the multiplier's
real inputs and the comparator cell. Which of these takes the amplitude
was not separated.

**State.** ``arm_amplitude`` is listed in ``signoff/pending`` with these
figures. slow_cold and fast_cold were not run on the new deck. The loop
model takes the lower amplitude, which is what the core's arms carry
(about 155 mV at typ, DR20).

73. K_d and offset from a slipping carrier
==========================================

**Seen.** ``blocks::multiplier`` took K_d, the limit ratio and the offset
from DC sweeps of the multiplier driven from ideal arm sources into an
ideal output level, and the model with them locked faster than the core
(note 28).

**Fix.** The arm deck of note 70 saves the multiplier's current into the
held filter's summing node, and ``blocks::arm`` fits it against the arm
voltages with ``meas::multiplier_fit``: the loop model's detector
i = s tanh(I / v_lim) Q + offset, with a lag term s tau dg/dt, over the
samples within 30 degrees of a lock point (data +1 or -1, whichever the
slip passes), at the limit ratio of the cell's DC sweep taken at the
deck's own amplitude and common mode. K_d is s A tanh(A / v_lim) at the
arm amplitude A. Three steps led there, each on runs of the arm deck at
slow_hot (schematic cells with the extracted VCO core, offline fits with
the procs of the commit named):

1. A slip one way at 10 MHz, fitted over the whole slip (commit
   5e79a73, ``signoff sim signoff/sikloop.toml model_prbs --corner
   slow_hot``): offset -0.69 uA and a lag of 2.7 ns. The same deck with
   the slip reversed read -0.07 uA. The multiplier's output lags its
   inputs by 1 to 3 ns (a pole near 60 MHz), and one way of slip cannot
   tell that lag from an offset, so the slip now goes out and back at
   15 MHz.
2. Out and back, fitted over the whole slip (commit 6d511ac): the rms
   error rose from 0.06 to 0.34 uA. Near I = 0 the limited I port lags
   more than Q, which one lag cannot follow. Within 30 degrees of lock,
   where I sits at its limit, both legs gave K_d 5.47 and 5.46 uA/rad and
   together offset -0.38 uA, the mean of the two one-way readings.
3. The limit ratio from the fit over each leg moved from 0.30 to 0.39
   between two runs of one corner, with the slip passing different arcs,
   so it is taken from the cell's DC sweep, which the slip cannot give
   steadily. K_d then agreed within 0.6% between the two runs and the
   offset within 0.1 uA.

The figures that the model takes are given in the table below:
``signoff sim signoff/sikloop.toml model_prbs --corner typ --at
rate_mbps=25`` at commit 8d429e3 and ``--corner slow_hot --at
rate_mbps=25`` at commit 32f3b1b (schematic cells with the extracted VCO
core), against run I's DC sweeps on the stand-in deck's amplitude.

==================  =========  =========  ============  ============
Figure              run I typ  new typ    run I s_hot   new s_hot
==================  =========  =========  ============  ============
arm_mv              169.99     153.83     148.11        138.27
kd_ua_per_rad       12.114     10.814     6.183         5.375
limit_ratio         0.4428     0.4249     0.3850        0.3721
offset_ua           -0.045     0.041      -0.444        -0.377
detector_lag_ns     (none)     1.00       (none)        1.26
==================  =========  =========  ============  ============

The model's K_d is 0.89 and 0.87 of run I's, and with the lower amplitude
the error gain per radian is as the core's arms give it. The multiplier's
lag of about 1 ns, 4 degrees at a 12 MHz crossover, is not in the model.

74. Model runs on the in-core figures
=====================================

**Seen.** The runs below took the loop model's figures from the in-core
arm deck (notes 70 and 73). All are ``signoff sim signoff/sikloop.toml``
with schematic cells and the extracted VCO core.

==========================================  =======  ======  ==========  ===========
Run                                         commit   errors  unlocked    lock_max_ns
==========================================  =======  ======  ==========  ===========
model_prbs typ, 25 Mb/s                     8d429e3  0       0 of 324    119.7
model_prbs typ, 50 Mb/s                     ee8f74a  0       0 of 324    155.6
model_prbs slow_hot, 25 Mb/s                32f3b1b  0       0 of 324    511.3
model_prbs slow_hot, 50 Mb/s                ee8f74a  192     6 of 324    547.3
model_prbs slow_hot, 50 Mb/s, stand-in      d211354  32      1 of 324    448.1
model_prbs typ, 25 Mb/s, mirror_half fault  c9463c7  10368   324 of 324  none
==========================================  =======  ======  ==========  ===========

Run I read 0 errors and lock_max_ns 112.2 at typ and 473.8 at slow_hot
(25 Mb/s), and 0 errors and 141.7 ns at typ at 50 Mb/s. CI judges 50 Mb/s
at typ only (``model_50mbps``), but ``signoff sim`` runs it at every
corner. At slow_hot and 50 Mb/s the project before this change (commit
d211354, the stand-in figures) already missed by one +4 MHz burst that
did not lock within its 640 ns, and with the in-core figures six +4 MHz
bursts lock after 570 ns or not at all.
Under the planted fault ``multiplier_mirror_half`` (a copy of the
project with ``tests/faults/multiplier_mirror_half.patch`` applied) the
slip read offset_ua -10.50 and K_d 8.28 uA/rad, and no burst locked, so
the fault is still caught through model_decode. Two earlier versions of
the deck failed model_prbs at slow_hot: 448 errors (14 bursts unlocked)
with the mean-square amplitudes of note 70, whose Q arm pole read 16.6 MHz,
and 96 errors (three +4 MHz bursts unlocked) with the one-way slip of note
73, whose offset read -0.69 uA.

``signoff sim signoff/sikloop.toml burst --corner typ --at
offset_mhz=-4`` at commit 32f3b1b read lock_ns 178.5, model_lock_ns 84.2
and lock_error_pct 52.83, against 181.4, 126.0 and 30.52 in run I. The
model with the lower in-core K_d and amplitude locks faster than before,
not slower. That run's band search still had the VCO-alone runs of note
71's attempt, whose probe carrier sat 17 MHz above the in-core centre
(vco_alone_mhz 1900.2 against centre_mhz 1881.5), and it read
first_bit_ns 28.5, bits_after 18 and centre_drift_mhz 2.30, where run I
read 68.4, 17 and 0.90. Its model used K_v 509.06 MHz/V against 504.76
with the bias enabled from the start (commit 8d429e3).

**Cause, as far as it was followed.** The DC-sweep K_d was not what made
the model fast: with K_d 0.89 of before the model gains time. Lock time
depends strongly on the start phase near a cycle slip (note 28), and the
model still leaves out the multiplier's lag (1.0 ns at typ), the VCO's
tuning lag (DR22) and its settling after RELEASE (DR21).

**State.** ``model_agreement`` stays in ``signoff/pending``. The burst at
typ -4 MHz was not run again after the VCO decks were put back.

**Cost.** The in-core arm deck replaces the stand-in deck (about 63 CPU
seconds at typ) and the multiplier's DC sweeps, which remain for the limit
ratio. It read 231.7 CPU seconds at typ with one other simulation on the
machine, and 262.6 to 351.0 s inside ``model_prbs`` and ``burst`` with
five to six loaded cores (280.8 s in the burst above), against the about
213 s that the 150 s allowance gives. Dropping the 12 ns beat (note 70)
would save about 17 s. ``blocks::loop_figures`` runs it once per call, so
each of the about 21 calls in CI grows by about 170 s at typ.

75. In-core arm deck held on its branch
=======================================

**State.** The in-core arm deck of notes 70, 72, 73 and 74 (branch
``incore``, commit eff6496) was not taken into the project, for three
reasons. With it the ``arm_amplitude`` row reads 138.38 mV at slow_hot
against its 140.8 mV minimum, so the front end's gain must be raised first,
and any change of that gain moves the crossover that note 64 set. Its burst
and model runs were made before the model's Q arm was turned to the core's
sense (note 66), so their lock times say nothing about the corrected
model. It also costs about 170 CPU seconds more per block run than the
stand-in deck. The project keeps the stand-in arm deck and the multiplier's
DC sweep for K_d and the limit ratio, and takes both offsets from the
settling run of note 68, which holds the core's mixers, multiplier and
filter. Of that branch only the comparator deck's EN step (note 71) was
taken. DR20 stays open.

80. Model agreement met, and a stale pending row
================================================

**Seen.** Run J (``.ci/run`` on a clean clone of commit 88a0168, 8 cores)
was the first CI run with the tuning lag, R2 at 1.95 kohm and C at 70 pF
(notes 62 to 64), the loop filter's hold from its shorted integrator and
the model of notes 66 and 68. Every row of ``signoff/sikloop.toml`` was met
except ``loop_crossover`` (7.388 MHz at slow_hot), and ``model_agreement``
read 0.28 to 9.05 % over its eight runs. Its spec stage still failed,
because ``signoff/pending`` listed ``model_agreement``, and signoff fails a
pending row under which nothing fails. The benches took 4326 s, against
3879 s in run I. Run J was stopped in its planted faults, after
``bias_startup_gate`` and ``bist_polarity_before_wait`` had been caught.

**Fix.** The row was removed from ``signoff/pending`` (commit 910a113),
and the header of the ``multiplier_mirror_half`` patch names the settling
run, which now reads the fault's standing current as offset_ua.

The crossed path read flip_first_bit_ns 108.4 and flip_bits_after 16 in run
J, against 28.4 and 18 in run I. The first correct bits of the nominal
bursts moved between the two offsets in the same way (typ: 68.4 ns at
+4 MHz and 28.4 ns at -4 MHz in run J, 28.4 and 68.4 in run I), with the
new loop filter.

81. Slip boundary at slow_hot
=============================

**Seen.** The burst rows start each burst at one phase per offset, the LO
against the carrier at the I mixer's gates at +80 degrees at RELEASE for
+4 MHz and -80 degrees for -4 MHz. At slow_hot, where K_d is 6.18 uA/rad
against 12.1 at typ and the crossover is 7.39 MHz (note 64), starts on one
side of a boundary slip a cycle before lock, and starts within about a
degree of it stay near the unstable point first, which can take their
first correct bit past 250 ns. ``model_prbs`` steps its start by 10
degrees and judges bits after lock only, so neither bench shows it.

**Bench.** ``benches/slip_sweep.tcl`` (``make slip``, configuration
``signoff/slip.toml``, rows slip_first_bit, slip_bits_after and
slip_bracketed) takes the burst bench's band search and procs. The loop
model with its block runs at the corner is swept over every start at 0.5
degrees of arm phase at RELEASE and then at 0.05 degrees around its latest
first bit, and its boundary is put at the largest step in first bit. Short
core runs to RELEASE map the arm phase onto the bench's own phase, and the
core is then run at the model's boundary.

**Runs.** The first run (a first, uncommitted version of the bench,
``signoff sim signoff/slip.toml slip_sweep --corner slow_hot``) assumed
that the arm phase rises with the bench's phase. It falls, by 0.92 to
0.96 degrees a degree, so its grid landed near -88 degrees of arm phase,
far from the boundary, and the run was stopped after its first four
points (all 108.0 ns). With the slope read from two runs 20 degrees apart
and one correcting run at the boundary (commit 45c47b1, extracted VCO
core, six 0.5 degree steps) the model put the boundary at an arm phase of
61.23 degrees at -4 MHz and -50.98 at +4 MHz, with 228 ns as its latest
first bit. The six core runs at -4 MHz (arm phase 59.97 to 62.46 degrees)
all locked without a slip (first bit 28.7 ns, 18 bits after), and the six
at +4 MHz (-49.94 to -52.58 degrees) all slipped (188.7 to 188.8 ns, 14
bits after). Neither grid crossed the core's boundary, so slip_bracketed
reads 0 at both offsets and the sweep is undecided. The core's boundary
lies more than 1.3 degrees from the model's. ``doc/slip_sweep.rst`` held
the run's figures until the runs of note 85 replaced them. Each grid took about 18500 CPU seconds with the machine
loaded to 12 to 16 processes on 8 cores.

**Fix of the bench.** The core grid now starts 2.5 degrees apart over six
runs about the model's boundary, and four more runs fill the coarse step
where the polarity changes in 0.5 degree steps (commit 64dd8d8).
This grid has been checked on stand-in results only. No core run of it has
been made, so slip_first_bit stays in ``signoff/pending``.

**Model study.** Model-only sweeps of every start at 0.1 degrees on the
slow_hot block figures of ``signoff sim signoff/sikloop.toml model_prbs``
(cards changed by hand, 1801 starts an offset) gave the latest first bits
in the table below. The model was not compared with the core on these
starts, so only the order of the levers is taken from it.

==================================================  ==============  ==============
Card                                                -4 MHz (ns)     +4 MHz (ns)
==================================================  ==============  ==============
as built                                            228             228
C at 38 pF                                          188             not run
K_d 9.0 uA/rad                                      228             not run
limit ratio 0.47                                    188             not run
limit ratio 0.50                                    148             148
arm pole 34 MHz, C 35 pF, R2 2.44 kohm (note 82)    188             188
note 82 with limit ratio 0.49 (note 84)             148             148
==================================================  ==============  ==============

82. Attempt 1: arm pole raised for a faster integrator
======================================================

**Attempt.** The arm load capacitors went to 18.5 um (XCl_p, XCl_n) and
19.9 um (XCl_d) squares, which raise the Q arm pole from 30.2 to 49.0 MHz
at typ and from 20.7 to 33.7 MHz at slow_hot. The phase won was spent on
a PI capacitor of 32 pF against 70 pF, with R2 at l = 263 um (1.81 kohm)
so that fast_cold stays under 14 MHz. The integrator rate K_d K_v / C at
slow_hot is 2.18 times the old one. ``signoff sim signoff/sikloop.toml``
with the extracted VCO core (branch armpole, commit 4cddefd) read the
figures in the table below.

=========  ======  ======  ============  ============  ======  ===========
Corner     fc_mhz  pm_deg  pi_filter pm  arm_pole_mhz  arm_mv  kickback_mv
=========  ======  ======  ============  ============  ======  ===========
typ        12.415  50.37   75.88         49.00         170.02  1.87
slow_cold  11.861  46.66   80.38         49.48         161.88  1.34
slow_hot    7.468  51.56   84.62         33.73         148.36  1.24
fast_cold  13.929  52.14   63.42         78.25         168.33  2.82
=========  ======  ======  ============  ============  ======  ===========

``model_prbs`` at slow_hot read no errors at 25 and 50 Mb/s (864 errors
at 50 Mb/s before), and its latest lock fell from 816.3 to 274.4 ns. The
model sweep of note 81 moved the latest first bit from 228 to 188 ns at
both offsets.

``signoff sim signoff/sikloop.toml burst --corner slow_hot --at
offset_mhz=-4 --samples 0`` on the branch (its bench's own start phase,
extracted VCO core, stopped in the model's block runs) read first_bit_ns
108.6, bits_after 16, lock_ns 265.7 and centre_drift_mhz 0.656, against
108.6, 16, 298.9 and 0.67 in run L.

**State.** Held on its branch. No slip sweep, other burst, test_mode or
mismatch run has been made on it.

83. Attempt 2: harder I limiter
===============================

**Attempt.** Near the unstable point the I arm is small, the limiter is
no longer steered and the error falls. A second limiting pair (8u/0.5u,
ng=2, on two nbias units into 10.3 kohm) was put between the input pair,
now on two units into 9.6 kohm, and the unchanged stage that sets X. The
arm still sees the same input gates. ``signoff sim signoff/sikloop.toml
multiplier`` (A = 160 mV) read a limit ratio of 0.498, 0.501, 0.494 and
0.499 at typ, slow_cold, slow_hot and fast_cold, against 0.434, 0.462,
0.401 and 0.464, with K_d up by 0.4 to 3.4 % and the offset within
0.01 uA. ``loop_gain`` read 12.37, 11.88, 7.68 and 13.82 MHz with 49.4,
46.2, 51.5 and 56.3 degrees of margin. ``model_prbs`` read no errors at 25
and 50 Mb/s at every corner, and its latest lock at slow_hot fell from
816.3 to 277.5 ns. The model sweep of note 81 read 148 ns as its latest
first bit at both offsets (branch limiter, commit f45cb15).

The limiter's delay at 10 MHz grew by 0.3 to 0.4 ns, to 2.3 ns at
slow_hot, which the loop model leaves out, and the cell draws 64 uA more
at typ.

The same slow_hot burst as in note 82 on this branch read first_bit_ns
28.6, bits_after 18, lock_ns 140.8 and centre_drift_mhz 0.658, against
108.6, 16, 298.9 and 0.67 in run L, so at that start the harder limiter
gives the first correct bit two bits earlier and locks in half the time.

**State.** Held on its branch. No slip sweep, other burst or mismatch run
has been made on it.

84. Attempt 3: both together
============================

**Attempt.** Attempts 1 and 2 touch different cells and can be merged.
The model sweep of note 81 with attempt 1's card and attempt 2's limit
ratio and K_d read 148 ns at both offsets, with fewer starts at that time
than attempt 2 alone (4 and 3 of 1801 against 10 and 15). On attempt 1's
loop figures, attempt 2's rise in K_d (up to 1.4 % at fast_cold) would
put fast_cold at about 13.98 MHz, at the edge of loop_crossover.

**State.** Not built. The limiter branch comes first, from note 83's
burst. The work still to do is the slip sweep of note 81 on it at
slow_hot, then the burst rows at every corner, then the same for the
merge. slip_first_bit stays in
``signoff/pending``.

85. Slip sweep on the three-stage limiter
=========================================

**Runs.** The limiter of note 83 was taken into the design (commit
54b87f4, the multiplier of commit f45cb15 on the benches of note 81) and
``make slip`` was run at slow_hot with the extracted VCO core. At -4 MHz
the model put the boundary at an arm phase of 78.32 degrees at RELEASE,
with 148 ns as its latest first bit over every start at 0.05 degrees near
it. The table below gives the core's grid at -4 MHz, six runs 2.5 degrees
apart and four 0.5 degrees apart in the step where the polarity changed.

===========  ===============  ============  ==========  ==========
Run          Arm phase (deg)  First bit ns  Bits after  Lock ns
===========  ===============  ============  ==========  ==========
step_0       83.95            108.6         16          281.3
fine_step_0  83.52            108.6         16          281.7
fine_step_1  83.09            108.6         16          282.3
fine_step_2  82.66            108.6         16          283.1
fine_step_3  82.22            148.8         15          284.9
step_1       81.77            28.7          18          199.8
step_2       79.49            28.7          18          146.2
step_3       77.13            28.6          18          140.6
step_4       74.71            28.6          18          138.0
step_5       72.24            28.6          18          136.6
===========  ===============  ============  ==========  ==========

The grid crosses the boundary (slip_bracketed 1), and its latest first
bit, 148.8 ns with 15 bits after, lies at the start nearest the boundary,
as the model's 148 ns does. The grid took 19711 CPU seconds and 3835 s of
wall time, with the other offset's runs beside it for most of that.

At +4 MHz the six coarse runs (arm phase -65.50 to -78.01 degrees) read
28.7 to 28.8 ns without a slip down to -73.07 degrees and 108.6 ns with a
slip from -75.55 degrees. One of the four runs between them stopped at
49.95 ns with "timestep too small" (trouble with vsupply#branch) at the
4 ps step, which fails the bench, so that half was stopped. The same deck
to 60 ns ran through at 3 ps and at 5 ps, so the stall comes with one
step sequence. The benches now run a stalled run once more with its
tran steps at three quarters and keep its first log (commit c591fcc).
The +4 MHz half was run again on that commit
(``signoff sim signoff/slip.toml slip_sweep --corner slow_hot --at
offset_mhz=4``), and its ten core runs crossed the boundary too. The
six coarse runs read as before. Three of the four 0.5 degree runs read
28.8 ns without a slip at -73.57 degrees and 108.6 ns with one at -74.07
and -74.56 degrees, all with 16 or more bits after. The stalled run ran
through at 3 ps, but it started at an arm phase of -67.53 degrees, not
near -75.0 as aimed, because the finer step moves the VCO's phase at
RELEASE by about 9 degrees. Its line is read at its own phase (28.6 ns,
no slip), and the 0.5 degree spacing at the boundary comes from the
other runs. The +4 MHz grid's latest first bit is 108.6 ns with 16 bits
after, and the model's is 148 ns. ``doc/slip_sweep_slow_hot.rst`` holds
both offsets, the +4 MHz run copied into the first run's folder before the
table was made.

**CI.** Run M (``.ci/run`` on a clean clone of commit c591fcc, extracted
VCO core, 103 minutes with the +4 MHz sweep beside it for the first hour)
read 25 of 26 spec items and caught the three planted faults, as run L
did, with loop_crossover the one miss at 7.68 MHz (7.39 in run L). The
latest first bit of ``acquire`` fell from 108.7 to 68.4 ns (typ, +4 MHz),
and at slow_cold, slow_hot and fast_cold every burst gave its first
correct bit at 28.3 to 28.7 ns with 18 bits after. ``model_agreement``
reads 17.68 % at slow_cold +4 MHz as its largest, against 7.15 % in run L
and 25 % allowed. The four mismatch samples read other figures than in
run L (their band centres moved by up to 111 MHz, so their draws differ),
with 108.4 ns as the latest first bit. ``power`` reads 8.34 mW at typ.

**State.** The limiter stays in the design. slip_first_bit,
slip_bits_after and slip_bracketed hold at slow_hot at both offsets. The
sweep has not been run at typ, slow_cold or fast_cold, where the loop gain
is higher, so slip_first_bit stays in ``signoff/pending`` for them.

86. Slip sweep at typ, slow_cold and fast_cold
==============================================

**Runs and two bench faults.** ``signoff sim signoff/slip.toml slip_sweep
--corner C -j 2`` was run on commit a84d407 (extracted VCO core) at
slow_cold and typ.

- At slow_cold -4 MHz the ten core runs crossed the boundary (table
  below).
- At slow_cold +4 MHz the model gave its first bit at 68 ns from every
  start, so the largest step in first bit, which set the model's boundary,
  was zero and fell on the first start (-90.48 degrees). The six core runs
  about it (arm phase -85.93 through the wrap to 85.53 degrees) all locked
  on one polarity, read 68.9 ns with 17 bits after, and slip_bracketed read
  0. Read start by start, the same model runs change their lock polarity at
  -84.75 degrees.
- At typ both offsets stopped before any core run: after four model runs
  the model's arm phase at RELEASE was still 0.05 degrees from the core's,
  the bench's tolerance.

**Fix of the bench** (commit aca4376). The model's boundary is now where
its lock polarity changes between neighbouring starts
(``meas::polarity_change``, tests/meas.test). The 360 starts span 180
degrees of carrier phase and the two boundaries lie 180 degrees apart, so
one lies inside the sweep unless it lies at the wrap, where the bench puts
it when no start changes. The fine model sweep of 0.05 degree steps is run
about that point, and the largest step in first bit is still printed. The
model's arm phase is matched to the core's in up to eight runs in the
sweep, while the burst bench keeps four. The slow_hot sweeps of note 85
ran with the former rule and crossed the boundary at both offsets, so
their figures stand.

**Runs after the fix.** typ and fast_cold at both offsets and slow_cold at
+4 MHz were run again on commit aca4376, side by side, 30 ngspice runs on
8 cores.
The table below gives each grid's latest first bit and fewest bits after,
with the core's boundary as the two neighbouring 0.5 degree starts of
arm phase at RELEASE that locked on different polarities, and the model's
boundary. The slow_cold -4 MHz grid is the run on commit a84d407, whose
model boundary came from the former rule.

=========  =======  ============  ==========  ====================  ==============
Corner     Offset   First bit ns  Bits after  Core boundary (deg)   Model (deg)
=========  =======  ============  ==========  ====================  ==============
typ        -4 MHz   108.5         16          84.98 / 84.52         88.47
typ        +4 MHz   68.4          17          -84.46 / -84.89       -84.68
slow_cold  -4 MHz   109.3         16          88.64 / 88.26         -90.47
slow_cold  +4 MHz   108.9         16          -82.72 / -83.13       -84.63
fast_cold  -4 MHz   68.2          17          88.52 / 88.11         86.18
fast_cold  +4 MHz   68.3          17          -86.88 / -87.36       -85.72
=========  =======  ============  ==========  ====================  ==============

Every grid crossed the boundary (slip_bracketed 1), and no start gave its
first correct bit later than 109.3 ns or fewer than 16 bits after. The
model's boundary lay within 3.8 degrees of the core's at every corner.
``doc/slip_sweep.rst`` holds these six grids and
``doc/slip_sweep_slow_hot.rst`` the two of note 85; ``make slip`` with
its default corners writes all four into the first. grid_cpu_s sums the
analysis times that ngspice prints, which are elapsed times: with 30 runs
on 8 cores a grid read about 49500 s, while ``ps`` gave each run about 27
CPU minutes.

**State.** slip_first_bit, slip_bits_after and slip_bracketed hold at
every corner at both offsets, and slip_first_bit has left
``signoff/pending``. The widened grid has not been run on the circuit
before the third limiter stage, so the project's bench has not itself
shown the fault that the sweep guards against.

87. Slip sweep on the two-stage limiter
=======================================

**Run.** ``signoff sim signoff/slip.toml slip_sweep --corner slow_hot --at
offset_mhz=-4`` was started at 11:50 UTC on a clone of commit 345ec4d with
``spice/multiplier.spice`` from commit e6480e3, the two-stage I limiter
before note 83 (extracted VCO core). Its six coarse core runs, 2.5 degrees
apart, read as in the table below, and crossed the boundary between arm
phases of 64.91 and 62.46 degrees.

===========  ===============  ============  ==========  ==========
Run          Arm phase (deg)  First bit ns  Bits after  Lock ns
===========  ===============  ============  ==========  ==========
step_0       67.33            148.8         15          305.7
step_1       64.91            188.7         14          391.0
step_2       62.46            28.7          18          230.4
step_3       59.97            28.7          18          209.5
step_4       57.45            28.6          18          203.8
step_5       54.91            28.6          18          200.9
===========  ===============  ============  ==========  ==========

The slipping start nearest the boundary gave its first correct bit at
188.7 ns, against 108.6 ns for the nearest slipping coarse start on the
three-stage limiter (note 85). The four 0.5 degree runs inside that step were still running
when this note was written, so the sweep has no verdict on this circuit
and no file holds its table.

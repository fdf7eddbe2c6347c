=================
sikloop datasheet
=================

1. Design
=========

sikloop is a 2 GHz Costas-loop BPSK carrier-recovery demodulator for the
radio of a wireless microcontroller, on IHP SG13G2 with 1.2 V core MOS. EN
rises with the burst, and DATA carries correct bits within 250 ns of the
burst's start, so the receiver can sleep between bursts.

The carrier enters from a 50 ohm source through a test modulator, four
transmission gates that reverse the input when FLIP is high. A
resistor-loaded differential pair drives two tail-less Gilbert mixers, whose
switching gates are AC-coupled from the VCO and biased apart so the stack
fits at 1.08 V. Their RC loads are the arm filters, with a pole near 30 MHz.
A quarter-square multiplier after Song and Kim ("An MOS four-quadrant analog
multiplier using simple two-input squaring circuits with source followers",
IEEE Journal of Solid-State Circuits, 1990) forms the error from the I and Q
arms, with a limiter ahead of its I port. The error current flows directly
into a proportional-integral filter, a two-stage amplifier with R2 and C in
its feedback, which gives the VCO's single-ended control. The VCO is a
four-stage differential current-starved ring with eight bands, and its I and
Q outputs come from stages one and three. A latched comparator slices the I
arm on the rising edge of BITCLK.

The bias is a constant-gm reference. It gives READY when its current passes
80% of nominal, which starts the VCO, and RELEASE a second delay later,
which frees the loop filter. Until RELEASE the filter holds vctrl at VMID
with its capacitor empty, so the VCO starts at the centre of its band.

.. code-block:: text

   RFIN --> test_modulator --> rx_input --+--> gilbert (I) --> arm I --+--> comparator --> DATA
              ^ FLIP                      |                           |        ^ BITCLK
                                          +--> gilbert (Q) --> arm Q   |
                                                     |                 |
             arm I (limiting port) x arm Q ----> multiplier <----------+
                                                     | current
                                                 loop_filter --> vctrl --> vco_core --> LO I, LO Q
    bias --> every block, READY, RELEASE                                    BAND[2:0], EN
    bist --> FLIP, PASS, DONE                      (BITCLK, RST_N, TEST, DATA)

The digital block bist checks the whole receive path in test mode. It sends
a PRBS-7 sequence on FLIP, so the modulator flips the tester's carrier, and
compares DATA with its own sequence.

2. Ports
========

The ports of the analog core ``sikloop_core`` and of the logic ``bist`` are
listed in the table below.

=============  =========  ======  ===============================================
Port           Block      Type    Description
=============  =========  ======  ===============================================
VDD, VSS       core       supply  1.08 to 1.32 V
RFIN           core       input   BPSK at 2 GHz from 50 ohm, 100 mV peak, AC-coupled on chip
EN             core       input   high to receive, low to sleep
BAND[2:0]      core       input   VCO band, static during a burst
BITCLK         both       input   bit clock, rising at 70% of each bit
DATA           core       output  sliced I arm, updated on each rising edge of BITCLK
FLIP           core       input   from bist, high inverts the carrier in the test modulator
TEST           bist       input   high for test mode
RST_N          bist       input   low clears the checker and loads the PRBS-7 seed
PASS           bist       output  high with DONE when no compared bit was wrong
DONE           bist       output  high after 127 compared bits
=============  =========  ======  ===============================================

3. Operating conditions
=======================

The design is specified over the conditions in the table below. The four
corners that the sign-off runs are typ (tt, 1.20 V, 27 C), slow_cold (ss,
1.08 V, -40 C, worst-case passives), slow_hot (ss, 1.08 V, 85 C, worst-case
passives) and fast_cold (ff, 1.32 V, -40 C, best-case passives).

=====================  ==================  ===============================
Quantity               Range               Note
=====================  ==================  ===============================
Supply                 1.08 to 1.32 V      core MOS only
Temperature            -40 to 85 C
Carrier                100 mV peak         from 50 ohm
Carrier offset         within 4 MHz        from the centre of the chosen band
Data rate              25 Mb/s             BITCLK at 25 MHz
=====================  ==================  ===============================

The band centres lie several hundred MHz apart (section 4.2) and move with
the corner, so the radio must choose BAND, and its own frequency plan, so
that the carrier falls within a few MHz of a band centre. The loop does not pull in from further
away. Offsets are untrimmed, and the data is recovered up to one polarity per
burst.

4. Electrical characteristics
=============================

Every figure in this section was made by ``signoff run
signoff/sikloop.toml`` in a ``.ci/run`` on a clean clone of commit c591fcc
(run M), with the extracted VCO core in every transistor run and the other
cells on their schematics with estimated wire loads, unless a row says
otherwise. The corners are those of section 3. Figures that a table gives
for run J (commit 88a0168) come from the circuit before the third I
limiter stage, and run M read the same for them.

4.1 Acquisition and tracking
----------------------------

Each burst is 100 mV of 25 Mb/s PRBS-7 BPSK, 4 MHz above or below the centre
of the band that the bench's own search chose. The carrier's phase puts the
LO against the carrier at the I mixer's gates at +80 degrees at RELEASE for
+4 MHz and at -80 degrees for -4 MHz, and the figures below are for that one
start phase per offset. Starts on the other side of the slip boundary slip a
cycle and give a later first bit. The slip sweep (``signoff sim
signoff/slip.toml slip_sweep``, extracted VCO core) steps the start across
that boundary in 0.5 degree steps at each corner and offset. Its latest
first bit and fewest bits after are given in the table below, as -4 MHz /
+4 MHz, from the runs at commits 54b87f4 and c591fcc (slow_hot), a84d407
(slow_cold, -4 MHz) and aca4376 (the rest), all on the same circuit
(``doc/slip_sweep.rst``, ``doc/slip_sweep_slow_hot.rst``, design notes 85
and 86). Every grid crossed the boundary.

=================  ===============  ===============  ===============  ===============  ==============
Figure             typ              slow_cold        slow_hot         fast_cold        Limit
=================  ===============  ===============  ===============  ===============  ==============
worst first bit    108.5 / 68.4     109.3 / 108.9    148.8 / 108.6    68.2 / 68.3      at most 250 ns
fewest bits after  16 / 17          16 / 16          15 / 16          17 / 17          at least 8
=================  ===============  ===============  ===============  ===============  ==============

The first bits are in ns.

first_bit_ns counts from the burst's start to the first correct bit that
only correct bits follow, and bits_after
counts those bits in the 760 ns window. The figures of ``burst`` are given
in the table below, as +4 MHz / -4 MHz.

=================  =============  =============  =============  =============  ===================
Figure             typ            slow_cold      slow_hot       fast_cold      Limit
=================  =============  =============  =============  =============  ===================
first_bit_ns       68.4 / 28.4    28.7 / 28.6    28.7 / 28.6    28.3 / 28.3    at most 250 ns
bits_after         17 / 18        18 / 18        18 / 18        18 / 18        at least 8
lock_ns            187.9 / 83.4   103.9 / 81.0   154.0 / 140.8  64.5 / 57.4    none
power_mw           8.34 / 8.32    8.08 / 8.06    6.90 / 6.88    12.75 / 12.73  at most 10 mW (typ)
phase_error_deg    9.09 / 8.86    7.37 / 7.26    10.07 / 9.14   9.80 / 9.85    none
band chosen        1              7              5              0              none
band centre (MHz)  1880.5         2025.9         2003.0         2280.8         none
release_ns         48.8           56.8           73.6           30.5           none
centre_drift_mhz   0.04 / 0.06    0.80 / 1.09    0.68 / 0.66    0.77 / 0.46    at most 1.5 MHz
=================  =============  =============  =============  =============  ===================

lock_ns is the time after which atan(Q/I) stays within 20 degrees, from
samples whose magnitude is above half the settled one. The bits come out
with one polarity per burst, which the radio resolves. No row limits the
power at fast_cold, where the core draws 12.8 mW at 1.32 V. centre_drift_mhz
is the VCO's distance from its free-running centre over the 8 ns before
RELEASE, the figure of the project row ``release_drift``. The loop filter
holds vctrl at its shorted integrator, and the band search's probe stops
as RELEASE's second delay stage starts (design note 65). The phase error is
read at the mixer's gates, and about 8.5 degrees of it at typ is a delay
inside the Gilbert cell, in both mixers alike (design note 67).

The figure below shows the +4 MHz burst at typ: the I and Q arms, vctrl
against VMID, BITCLK and DATA (``doc/burst_acquisition.png``, drawn by
``doc/plots.py`` from ``make plots`` on the schematic of run F's commit,
first correct bit at 108.4 ns; the plot was not drawn again from run H).

.. image:: burst_acquisition.png
   :width: 100%

With an unmodulated carrier and the PRBS-7 pattern on FLIP, the typical
+4 MHz ``burst`` run also runs the crossed path on the same band search. It
drives FLIP through 300 ohm with 100 ps edges, each bit changing 1 ns after
the BITCLK edge that samples the bit before it, as bist launches it, and
gave the figures in the table below.

==================  =====  ==============
Figure              typ    Limit
==================  =====  ==============
flip_first_bit_ns   28.4   at most 250 ns
flip_bits_after     18     at least 8
==================  =====  ==============

4.2 Blocks
----------

The block benches gave the figures in the table below. band_cover's margin
is how far the chosen band reaches past 1.95 and 2.05 GHz at both control
limits; vco_start is judged at -40 C, so its slow_cold and slow_hot runs are
the same corner. vco_start times each start from READY with the bias started
by EN, and sleep_ua is the VCO core's current with the bias off (design note
34). vco_start reads the VCO's current across a sense resistor (design note
41).

==================================  ======  =========  ========  =========  ==============
Figure                              typ     slow_cold  slow_hot  fast_cold  Limit
==================================  ======  =========  ========  =========  ==============
vco_band cover_margin_mhz           77.7    129.4      103.0     117.0      at least 0 MHz
vco_band K_v at VMID (MHz/V)        580     873        505       546        none
loop_gain kv_pole_mhz (tuning lag)  311.7   337.1      204.0     362.0      none
vco_start start_ns (-40 C)          7.81    8.39       8.39      5.73       at most 10 ns
vco_start sleep_ua (-40 C)          54      36         36        74         none
bias_start settle_ns                8.77    15.06      15.69     5.05       at most 30 ns
bias_start ramp_current_pct         100.0   100.0      100.0     100.0      at least 90 %
bias_start release_ns               53.18   65.66      81.69     32.54      none
pi_filter pm_deg                    75.1    79.7       83.9      62.7       at least 60 deg
loop_gain pm_deg                    49.44   46.21      51.45     56.25      at least 45 deg
loop_gain fc_mhz                    12.37   11.88      7.68      13.82      11.5 to 14 MHz
loop_gain kd_ua_per_rad             12.24   9.64       6.46      20.26      none
arm arm_mv                          170.0   161.9      148.1     168.3      140.8 to 179.2 mV
arm rx_gain at 2 GHz                1.67    1.68       1.58      1.61       none
arm arm_pole_mhz (Q arm)            30.2    30.3       20.7      48.5       none
comparator decision_ns              0.47    0.96       0.81      0.31       none
comparator kickback_mv              1.70    1.22       1.12      2.59       at most 5 mV
==================================  ======  =========  ========  =========  ==============

The band curves of the VCO at the four corners and the loop gain T of the
linearised loop are shown below (``doc/band_curves.png`` and
``doc/loop_gain.png``, drawn by ``doc/plots.py`` from the ``make plots``
runs of ``vco_band`` with three interior control voltages and of
``loop_gain``, whose figures are those of run F).

.. image:: band_curves.png
   :width: 100%

.. image:: loop_gain.png
   :width: 100%

4.3 Mismatch
------------

Four fixed-seed mismatch samples of the burst at typ, +4 MHz, gave the
figures in the table below (rows ``acquire_mismatch`` and the stretch row
``static_phase``).

======  ============  ==========  ===============  =======  ================  ===============
Sample  first_bit_ns  bits_after  phase_error_deg  lock_ns  centre_drift_mhz  release_step_mv
======  ============  ==========  ===============  =======  ================  ===============
1       68.4          17          15.79            258.1    1.59              -1.27
2       108.4         16          0.19             115.2    1.75              10.50
3       108.4         16          14.33            259.3    1.09              3.84
4       28.4          18          10.79            94.2     0.50              4.63
======  ============  ==========  ===============  =======  ================  ===============

All four samples deliver correct bits within 250 ns. The static phase error
exceeds 10 degrees in three of them, so the stretch row ``static_phase`` is
missed. ``make mismatch`` runs 30 samples outside CI; it
has not been run on this design (section 8).

5. Test mode
============

In test mode the tester sends an unmodulated carrier, and bist modulates it
on chip through FLIP. bist's sequence is that of ``rtl/bist.sv``:

1. RST_N low loads the PRBS-7 generator (x^7 + x^6 + 1) with the seed
   1011001 and clears the bit counter, the error counter and DONE.
2. With RST_N and TEST high, bist launches its sequence on FLIP at each
   rising edge of BITCLK, just after the comparator has sampled, so each
   bit has almost a whole bit time to reach the latch at the next rising
   edge, whatever BITCLK's duty cycle.
3. bist waits 8 bits, while the loop acquires, then takes the polarity of
   DATA on the first compared bit and compares DATA with its own sequence
   delayed by L = 2 bits (the bit launched at one edge is latched at the
   next and read by bist at the one after).
4. After 127 compared bits DONE rises, and PASS with it when no bit was
   wrong. The result holds until RST_N falls.

The figures of the test mode are given in the table below.

``test_mode`` runs the loop model in place of the analog path up to the
arms, the transistor comparator, the bias cell for RELEASE and bist in
Icarus under d_cosim, with EN, TEST and RST_N rising together at 2 ns, a
carrier 4 MHz from the band centre and the arm phase at 80 degrees. Its
figures in run J (comparator schematic, loop model from block runs on the
extracted VCO core) are given in the table below.

==================  =====  =========  ========  =========  =========
Figure              typ    slow_cold  slow_hot  fast_cold  Limit
==================  =====  =========  ========  =========  =========
pass                1      1          1         1          1
checked_bits        127    127        127       127        127
FLIP edges          72     72         72        72         none
release_ns          47.01  54.02      70.74     29.31      none
==================  =====  =========  ========  =========  =========

With FLIP on the falling edge, PASS was 0 at slow_hot in run G and run H,
because the arm had only 20 ns to settle after a change of FLIP (design
notes 30 and 43).

FLIP makes 64 transitions in each 127-bit period of the sequence, which
``logic_bench`` checks. The flow constrains FLIP to leave within 5 ns of
the rising edge (``flow/constraint.sdc``), so the arm has at least 35 ns to
settle before the comparator samples it. ``logic_flow`` at commit 5939910
put FLIP 0.79 ns after the edge at the slow corner (setup slack 4.2068 ns).

6. Loop model
=============

``model/sikloop_loop.va`` is a baseband model of the loop for OpenVAF,
continuous-time only. It takes the data as a +1/-1 envelope with 2 ns
transitions, so no 2 GHz waveform is simulated, and holds the LO I's phase
against the carrier, theta, on an internal node, in the sense of the
core's arms (atan(Q/I) = theta). Its equations are:

.. code-block:: text

   arm_i + (1 / 2 pi f_i) d arm_i/dt = A d(t) cos(theta)
   arm_q + (1 / 2 pi f_q) d arm_q/dt = A d(t) sin(theta)
   i_err = i_offset - K tanh(arm_i / v_lim) arm_q
   R2 C d v_c/dt = R2 i_err                    (C held empty until RELEASE)
   v_ctrl - VMID = amplifier(R2 i_err + v_c + v_os)   (gain and one pole)
   tau_s d f_s/dt = -f_s                       (f_s = step at RELEASE)
   v_t + (1 / 2 pi f_p) d v_t/dt = v_ctrl - VMID      (tuning lag)
   d theta/dt = 2 pi (f0 + f_s + K_v v_t - f_carrier)

K and v_lim follow from K_d at A and from the limiting ratio (K_d at A/2
over K_d at A). Every parameter comes from block runs at the same corner,
run by each bench that uses the model and never cached: K_d and its
limiting from the ``multiplier`` cell, f0 and K_v from ``vco_core`` in the
chosen band, the tuning lag's pole f_p from three small tones on vctrl
(37.5, 62.5 and 87.5 MHz) with the LO's frequency demodulated, A and the
two arm poles from the front end and the mixers, and R2, C, the
amplifier's gain and unity frequency from ``loop_filter``.
A settling run holds the bias, the VCO, both mixers, the multiplier, the
loop filter and rx_input with no carrier from an EN step to 17 ns after
RELEASE. It gives the VCO's step f_s at RELEASE and its time constant
tau_s, from 2 ns windows one ns apart, the amplifier's offset v_os as
vctrl against VMID while held, and i_offset, the multiplier's offset as
the core sees it, from the rise of vctrl once released, over R2 and the
charge on C. ``benches/blocks.tcl`` holds these runs.

``model_prbs`` runs 32-bit PRBS bursts at 25 Mb/s over carrier offsets of
-4 to +4 MHz in 1 MHz steps and start phases in 10 degree steps, 324 bursts
a corner, each from the next 32 bits of the PRBS-7 pattern, and counts the
wrong bits after lock in every burst. Its figures are given in the table
below.

=======================  =====  =========  ========  =========  ===========
Figure                   typ    slow_cold  slow_hot  fast_cold  typ 50 Mb/s
=======================  =====  =========  ========  =========  ===========
bursts                   324    324        324       324        324
bursts not locked        0      0          0         0          0
bits judged after lock   10193  10235      9715      10325      9763
errors                   0      0          0         0          0
latest lock (ns)         141.5  140.9      277.5     67.6       160.5
K_d (uA/rad)             12.24  9.64       6.46      20.26      12.24
K_v (MHz/V)              505    879        531       550        505
=======================  =====  =========  ========  =========  ===========

The rows ``model_decode`` (every corner) and the stretch row
``model_50mbps`` (typ) are met. At slow_hot, where K_d is lowest, the latest
burst locks after 277.5 ns of its 1280 ns. With the two-stage limiter it
locked after 816 ns there, and ``signoff sim`` at 50 Mb/s (not a CI row)
read errors in bursts that did not lock (design notes 69, 74 and 83).

The ``burst`` bench runs the model on its own burst from the core's
RELEASE time and arm phase, with the VCO held at the band search's start
error until RELEASE, and takes both lock times from the same procedure. The
model's start phase is corrected until its arm phase at RELEASE is within
0.2 degrees of the core's. The model's lock time against the core's is
given in the table below, as +4 MHz / -4 MHz.

====================  =============  =============  =============  ============
Figure                typ            slow_cold      slow_hot       fast_cold
====================  =============  =============  =============  ============
core lock_ns          187.9 / 83.4   103.9 / 81.0   154.0 / 140.8  64.5 / 57.4
model_lock_ns         180.8 / 83.2   85.5 / 81.9    163.2 / 157.9  64.6 / 59.0
lock_error_pct        3.80 / 0.17    17.68 / 1.11   5.95 / 12.17   0.22 / 2.70
====================  =============  =============  =============  ============

The row ``model_agreement`` (at most 25 %) is met at all eight runs. In run
I it read 9.1 to 59.2 %, before the model's Q arm was turned to the core's
sense and the VCO's settling and the offsets as the core sees them were put
in (design notes 66 and 68). The model's K_d and arm amplitude still come
from the stand-in arm deck and the multiplier's DC sweep (DR20, design note
75).

7. Layout of the VCO core
=========================

The VCO core is drawn in Magic by ``layout/vco_core.tcl`` from the kit's
device generators: the four ring stages alike in devices, wiring and load,
and the band and tuning current sources matched where their ratios set
K_v/f0. Every port is labelled on metal in the top cell. The layout is
shown below (``doc/vco_core_layout.png``, drawn by ``layout/plot.py`` from
``make layout``).

.. image:: vco_core_layout.png
   :width: 60%

The ring inverters are drawn in 8 um fingers, short enough that the gate
poly's RC (about 2 ps) stays small against the stage delay. Devices that
carry only bias or slow control take longer fingers: 12.31 um for the rail
sources and XMD, and up to 10 um elsewhere. The kit's PMOS model loses
current per um in fingers wider than about 12.5 um (design note 36), so no
finger is wider. In sleep every stage is held in one state of the ring's
rotation (design note 38).

``signoff run signoff/vco_core.toml -j 2`` at commit 0f60e11 gave the
results in the table below.

=====================  ======================================================
Check                  Result
=====================  ======================================================
DRC                    no violation (density and antenna rules not run)
LVS                    78 devices and 13 ports match
Extraction             2003 fF of wiring capacitance, no resistance,
                       164 MOS fingers (311 in run F)
Area                   16692 um2
Planted fault          ``pctl_strap`` caught by LVS
=====================  ======================================================

The row ``band_cover`` of ``signoff/vco_core.toml`` is judged on the
extracted core. The undrawn bias cell is part of the ``vco_band`` deck's
fixture, included from its schematic. The deck finds the band with the
most cover margin by bisection on the two control limits and then measures
that band at VMID, in 9 to 11 transients. ``signoff run
signoff/vco_core.toml -j 2`` at commit bd67f50 met the row at every corner,
and at commit 0f60e11, after the layout went to fewer and wider fingers,
it read the figures in the table below.

=====================  =====  =========  ========  =========
Figure                 typ    slow_cold  slow_hot  fast_cold
=====================  =====  =========  ========  =========
cover_margin_mhz       77.6   129.5      103.0     116.9
K_v at VMID (MHz/V)    581    873        506       546
band chosen            2      7          6         0
=====================  =====  =========  ========  =========

Each vco_band run on the extraction took the CPU time in the table below,
run again by hand from the decks of the same signoff run, two at a time.
The same deck at typ on the extraction of run F's layout (311 MOS
fingers), run beside the typ deck, took 594 CPU seconds.

=====================  =====  =========  ========  =========
Figure                 typ    slow_cold  slow_hot  fast_cold
=====================  =====  =========  ========  =========
CPU time (s)           397    398        375       445
=====================  =====  =========  ========  =========

Every transistor run of ``signoff/sikloop.toml`` simulates the VCO core's
extraction, which holds 164 MOS fingers (311 before the fingers were
widened). In run J the VCO core's DRC found no violation, LVS matched, and
``band_cover`` read 77.7 to 129.4 MHz of margin in both configurations.

8. Rows still open
==================

The rows below are not met, or not yet judged on the drawn design. Each
stands in ``signoff/pending`` with its reason, which CI prints; none of
their limits was eased.

=============================  ==============================================  ==================================
Row                            Best figure (run)                               Reason
=============================  ==============================================  ==================================
loop_crossover (project)       7.68 MHz at slow_hot, 11.88 to 13.82 MHz        K_d is 6.5 uA/rad at slow_hot
                               elsewhere (run M)                               against 12.2 at typ; 11.5 MHz
                                                                               there would leave 38.7 degrees
                                                                               of margin (design note 64)
crossing_arm_amplitude         113.0 mV at ss 1.08 V -40 C bcs, 196.0 mV at    crossed corners outside the locked
                               tt wcs (``make crossings``, commit c182fb9)     ones (design note 21)
=============================  ==============================================  ==================================

The stretch row ``static_phase`` is missed (0.19 to 15.79 degrees over the
four mismatch samples, run M, extracted VCO core) and gates nothing. ``make mismatch``, the
30-sample record of the burst under mismatch, has not been run on this
design. The K_v that the loop-gain and model benches take differs with the
band each chooses: ``vco_band`` and ``loop_gain`` take the band that covers
1.95 to 2.05 GHz over the control range (band 2 at typ, 583 MHz/V), while
``burst`` and the model take the band whose free-running centre lies
nearest 2.00 GHz (band 1 at typ, 510 MHz/V).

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

The band centres lie about 100 MHz apart and move with the corner, so the
radio must choose BAND, and its own frequency plan, so that the carrier falls
within a few MHz of a band centre. The loop does not pull in from further
away. Offsets are untrimmed, and the data is recovered up to one polarity per
burst.

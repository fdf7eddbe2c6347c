=====================
sikloop design review
=====================

1. Scope
========

The plan was reviewed before any circuit existed, by reading it against the
specification and working concrete cases through it. A second reading added
DR10 to DR18, and a reading of the landed core added DR19 on the test
mode, DR20 to DR22 and DR25 on the loop model, its block runs and the
static phase, DR26 on the burst's start phase, and DR23 and DR24 on the drawn VCO core. Five cases (R1 to R5) restate DR10 to DR14 from the plan's
earlier text, and a review of the netlists at the worst corners added WC1 to
WC13 (section 4). No limit was eased for any finding. Each row below gives
the failing case in short, its severity, the fix, where the design or bench
holds it, and the test or run that covers it. A run named
"pending" is not built yet and stands in ``signoff/pending``.

2. Findings
===========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix and where it is
     - Covered by
   * - DR1
     - Loop-gain spread of 4.5:1 over corners moves the crossover out of
       11.5 to 14 MHz and the phase margin below 45 degrees.
     - serious
     - Every loop gain is a ratio: constant-gm ``bias``, the I port of
       ``multiplier`` limits so K_d follows A, ``loop_filter`` takes the
       multiplier's current with no input resistor, and ``vco_core`` copies
       every band current from one tuned current, so K_v/f0 is fixed.
     - ``burst`` at every corner. ``loop_gain`` prints fc_mhz and pm_deg from
       block runs at each corner, judged by ``loop_stability`` and the
       project row ``loop_crossover``. Still open: the crossover spreads from
       7.2 MHz (slow_hot) to 13.1 MHz (fast_cold) (``signoff sim
       loop_gain``, schematic), because the multiplier's gain falls at
       slow_hot and K_v rises at slow_cold (WC2, WC4).
   * - DR2
     - The filter's offset and charge left on C at release move the VCO's
       start frequency by several MHz on top of the 4 MHz offset.
     - serious
     - In ``loop_filter`` C is shorted and vctrl is taken from vmid until
       RELEASE, and the current input never integrates the amplifier's
       offset. The amplifier is now two stages with a 10 um2 input pair
       (1.2 mV, 1 sigma), because the input capacitance on sum sets its
       second pole (design note 18).
     - ``burst`` prints release_error_mv and centre_drift_mhz.
       ``acquire_mismatch`` (four samples), ``pi_filter``. In run F (the
       ``.ci/run`` of commit eab3ea7, schematic) the four samples gave their
       first correct bit at 28.4 to 108.4 ns, with release steps of 6.5 to
       16.8 mV.
   * - DR3
     - lock_ns quantised to 40 ns by bit sampling, and the model started
       elsewhere than the transistors.
     - serious
     - ``meas::lock_time`` samples atan(Q/I) every 1 ns and interpolates the
       20 degree crossing.
     - tcltest ``lock-1`` and ``lock-2`` (crossing between samples, two
       known times). ``burst`` runs the loop model from the core's RELEASE
       time and arm phase and prints model_lock_ns and lock_error_pct from
       the same procedure, judged by ``model_agreement``, which stands in
       ``signoff/pending`` (design note 28).
   * - DR4
     - bist aligns polarity before lock.
     - serious
     - Plan: 8-bit wait, then polarity on the first compared bit, latency L.
     - ``logic_bench`` (random and inverted data during the wait, wrong
       first compared bit) and the planted fault
       ``bist_polarity_before_wait``. ``test_mode`` (loop model, transistor
       comparator and bist under d_cosim) judged by ``test_pass`` and
       ``test_bits``.
   * - DR5
     - A zero-seeded PRBS-7 passes while checking nothing.
     - moderate
     - Plan: non-zero seed on reset, counter cleared alone.
     - ``logic_bench`` (stuck-at-0 and stuck-at-1 DATA hold PASS low).
   * - DR6
     - phase_error_deg read the quantity that the loop nulls.
     - moderate
     - ``burst`` reads LO I against the carrier at the I mixer's gates, from
       zero crossings modulo 180 degrees, over the last four bits.
     - ``static_phase`` (stretch, four samples). tcltest ``phase-1`` to
       ``phase-4``, and ``static-1`` to ``static-5``: the LO 3 degrees ahead
       of the carrier reads 3, and an offset on the Q arm leaves the reading
       unchanged.
   * - DR7
     - The slowest start phase never reached a transistor run.
     - moderate
     - ``benches/burst.tcl`` sets the carrier phase from its own band-search
       run so that the arm phase at RELEASE is +80 degrees at +4 MHz and -80
       degrees at -4 MHz, and prints release_phase_deg.
     - ``burst`` at both offsets and every corner.
   * - DR8
     - 660 ns left no margin for eight more bits.
     - moderate
     - The burst window is 760 ns (19 BITCLK edges).
     - ``track`` at every corner.
   * - DR9
     - CI time counted the long transient but not the whole bench.
     - moderate
     - Three-run bisection band search at the long run's 4 ps step, four
       mismatch samples in CI, the model not run in samples.
     - cpu_s of the burst bench and the whole CI run, both in the README.
   * - DR10
     - READY released the loop while the VCO was still far off frequency.
       (R1)
     - serious
     - ``bias`` raises RELEASE two delay stages after READY, and the burst
       bench sets its start phase at RELEASE. The bias outputs are wide
       enough to settle nbias within a few ns, and no bank is cut before
       RELEASE (design note 20, three attempts).
     - ``bias_start`` (release_ns, replica_settle_ns), ``burst``
       (centre_drift_mhz, release_error_mv), project row
       ``release_drift``, which stays pending: 3.3 to 3.6 MHz at typ since
       the front-end rework (``signoff sim burst``, schematic).
   * - DR11
     - FLIP high switched the carrier onto an AC-grounded gate. (R2)
     - serious
     - ``test_modulator`` puts the coupling capacitor and the AC ground ahead
       of the reversing switch and biases both outputs from vb_in.
     - The crossed-path run of ``burst`` at typical and +4 MHz on
       transistors (project rows ``flip_acquire`` and ``flip_track``).
   * - DR12
     - first_bit_ns could report a time before the first correct bit was
       delivered. (R3)
     - moderate
     - ``meas::judge_bits`` takes the earliest bit that is itself correct and
       followed only by correct bits, and the bench adds the comparator's
       slowest clock-to-DATA delay to that bit's BITCLK edge.
     - tcltest ``bits-1`` to ``bits-5``, ``bits-8`` and ``bits-9``.
   * - DR13
     - lock_ns could record a bit transition instead of lock. (R4)
     - moderate
     - ``meas::lock_time`` counts only samples whose magnitude exceeds half
       its settled value.
     - tcltest ``lock-3``. ``model_agreement`` takes both lock times from
       ``meas::lock_time``.
   * - DR14
     - The 80 degree start was slow for one sign of offset only. (R5)
     - moderate
     - Arm phase is carrier minus LO I, and the start takes the offset's
       sign.
     - ``burst`` at +4 and -4 MHz.
   * - DR15
     - The multiplier built was not a Song and Kim circuit.
     - serious
     - Quarter-square core of two squaring circuits with source followers,
       with a limiting pair ahead of X.
     - ``multiplier`` bench (kd_ua_per_rad, offset_ua, limit_ratio),
       ``burst``.
   * - DR16
     - The front end's gain at 2 GHz is well below 1.5, so A falls 20 to
       35 percent.
     - serious
     - Pair and loads sized at 2 GHz with both mixers and the wiring as
       load.
     - ``arm`` (arm_mv, rx_gain) at every corner.
   * - DR17
     - The comparator's kickback lands on the multiplier's I input.
     - moderate
     - Kickback at most 5 mV at the arm.
     - ``comparator`` (kickback_mv, project row ``comparator_kickback``):
       1.2 to 2.6 mV at the four corners with 20 kohm and 0.5 pF ahead of
       each latch input (``signoff sim``, schematic).
   * - DR18
     - The VCO's top band may not reach 2.05 GHz at the slow corners.
     - serious
     - ``vco_core`` drives each pull-up from the stage before, which runs the
       ring about 1.5 times faster at 1.08 V, and the eight bands span 1.2 to
       3.6 GHz at typical.
     - ``vco_band`` at every corner. At slow_cold the ring can run for about
       10 ns in a slower mode after enable (design note 19).
   * - DR19
     - bist launched FLIP on BITCLK's falling edge, so the latch sampled
       20 ns after a change with a 50% duty cycle, against 28 ns in a burst.
       At slow_hot 32 of the 64 FLIP changes among the compared bits read
       wrong and PASS was 0 (design note 30).
     - serious
     - FLIP is launched on the rising edge, just after the comparator's
       sample, with L = 2 set from the ``test_mode`` waveform. The
       comparator's input network is unchanged. ``flow/constraint.sdc``
       holds FLIP within 5 ns of the edge, and the crossed-path burst changes FLIP
       1 ns after each BITCLK edge (design note 43).
     - ``test_mode`` at every corner, judged by ``test_pass`` and
       ``test_bits``: PASS 1 with 127 compared bits (``signoff sim`` at
       commits 6618de9 and 5939910, comparator schematic). ``logic_bench``
       (0 failures, 14 with ``bist_polarity_before_wait``), ``logic_flow``
       (setup slack 4.2068 ns on FLIP) and the crossed-path burst at typ
       (first_bit_ns 28.4, bits_after 18, commit e7e6d5f, extracted VCO
       core). Run I (``.ci/run`` on a clean clone of f94f202) read the same
       at every corner.
   * - DR20
     - The arm deck drove the mixers from an ideal LO pulse into capacitor
       loads, and the multiplier's K_d came from ideal arm sources, so the
       model took arms of 170 mV where the core's settle near 155 mV.
     - serious
     - Open. An arm deck with the VCO core as LO, the multiplier into the
       held filter and the clocked comparator, with K_d and the offset
       fitted over a slipping carrier, was built on a branch (design notes
       70 to 74). It reads 138.38 mV at slow_hot against the
       ``arm_amplitude`` row's 140.8 mV and costs about 170 CPU seconds
       more per block run, so it was not taken (design note 75). The
       offsets now come from the settling run, which holds the core's
       mixers, multiplier and filter (DR21), and the comparator deck starts
       its bias with an EN step.
     - ``arm`` and ``model_prbs`` on the branch (design notes 72 and 74).
   * - DR21
     - The model's VCO sat at f0 after RELEASE while the core's settled and
       carried the filter's offsets, and the model's Q arm had the opposite
       sense to the core's, so the model locked faster at -4 MHz and slower
       at +4 MHz at three corners.
     - serious
     - ``loop_filter`` holds vctrl at its shorted integrator, and the band
       search's probe stops as RELEASE's second delay starts. The model's
       phase is the LO's less the carrier's, and it takes the VCO's step
       and time constant after RELEASE and both offsets as the core sees
       them from a settling run at the corner (``blocks::vco_settle``,
       design notes 65, 66 and 68).
     - ``release_drift``: 0.03 to 0.95 MHz at +4 MHz at the four corners,
       and ``model_agreement``: 0.28 to 9.05 % at the eight runs, both in
       run J (``.ci/run`` on a clean clone of 88a0168, extracted VCO
       core), with ``model_prbs`` at 0 errors at every corner.
   * - DR22
     - ``loop_gain`` took K_v as flat, while the tuning path through pctl
       and its kick capacitor lags.
     - serious
     - ``blocks::vco_tuning`` puts three 10 mV tones (37.5, 62.5 and 87.5
       MHz) on vctrl, demodulates the LO and fits a pole of 204 to 362 MHz
       over the corners. ``loop_gain`` and the model take it. With the lag
       in, C went from 50 to 70 pF and R2 from 1.82 to 1.95 kohm (design
       notes 62 to 64).
     - ``loop_stability`` at every corner, 46.63 degrees at slow_cold the
       lowest (run J, extracted VCO core).
   * - DR23
     - ``vco_start`` ran band 0 at vctrl 0.30 V from a DC operating point, so
       the slow start of band 7 at slow_cold and a restart after a short
       sleep were never judged.
     - serious
     - ``vco_start`` starts the bias from EN, enables the VCO with READY and
       runs band 0, band 7 and the corner's 2 GHz band at both control
       limits, with EN low for 5 ns and for 50 ns. Every ring stage is
       preset in sleep to one state of the rotation, and READY is held a
       few ns after the current comparison (design notes 34 to 36).
     - ``vco_start`` at every corner on the extracted VCO core (run H).
   * - DR24
     - The extracted VCO core made a burst run five times slower than the
       schematic, so the bursts were left on the schematic.
     - serious
     - KLU, 164 fingers in the layout against 311, the bias banks as one
       kit device each (61 MOS against 86), the band chosen from VCO-alone
       runs with one whole-core centre run, and ``vco_band`` searching for
       its best band (design notes 31 to 33). The crossed path runs in the
       typical +4 MHz burst, which CI queues with the first bursts, and the
       arm deck no longer runs FLIP high (design note 58).
     - The burst's CPU seconds and the whole CI time in the README: 77
       minutes in run I (``.ci/run`` on a clean clone of f94f202), every
       burst on the extracted VCO core.
   * - DR25
     - ``burst`` reads a static phase error of about 9 degrees with no
       mismatch.
     - moderate
     - Not a loop error: the arms settle within 4 degrees of phase, and the
       rest lies between the mixer's gates and the mixing, 8.5 degrees at
       typ, in both mixers alike. No DC stands on the arms without
       mismatch (design note 67).
     - ``static_phase`` (stretch), read against the arm phase of the saved
       arms of run I.
   * - DR26
     - At slow_hot, bursts starting near the slip boundary give their first
       bit after 250 ns.
     - serious
     - A third I limiter stage; the sweep crosses the boundary at every
       corner and offset within the rows (design notes 83, 85, 86).
     - ``make slip``, met at the four corners.

3. Cases R1 to R5
=================

Five cases came from a reading of the plan and the specification alone. Each
was held against the design by the shortest run that shows it. They are
listed in the table below with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - Case
     - Failing case in short
     - Outcome
     - Where
   * - R1
     - READY releases the loop while the VCO is hundreds of MHz off.
     - still open, listed
     - DR10. RELEASE comes two delay stages after READY, but the burst
       bench at typical (``signoff sim burst --corner typ``, commit c182fb9,
       schematic) reads the VCO 3.3 to 3.4 MHz from its centre over the 8 ns
       before RELEASE, against 1.5 MHz. The project row ``release_drift``
       holds it and stands in ``signoff/pending``.
   * - R2
     - FLIP high loses the carrier on a grounded gate.
     - already handled
     - DR11, with the crossed-path run of ``burst`` as the transistor run.
   * - R3
     - first_bit_ns reports a time before the first correct bit.
     - already handled
     - DR12.
   * - R4
     - lock_ns records a data transition.
     - already handled
     - DR13.
   * - R5
     - The 80 degree start is slow for one sign of offset only.
     - already handled
     - DR14.

4. Worst-corner review
======================

A reviewer who had only the specification, the plan and the netlists of
``spice/`` (a copy taken at 22:35 UTC, and the live files for the READY
runs) worked the worst corners through the circuit with its own decks,
under ``build/review/`` and not kept in the project. Its findings are
listed in the table below with the fix made or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Finding, corner and evidence
     - Severity
     - Fix, or reason for none
     - Covered by
   * - WC1
     - READY compared a 1 um nMOS finger against 2 um diodes, and at
       slow_cold the two copies carried the same 6.3 uA. 0.6 uA into the
       compare node held READY low for 200 ns, and one of 12 mismatch samples
       never raised it.
     - serious
     - The compare uses one nbias unit against 0.7 of a pbias unit, both on
       the fingers of their diodes, so READY rises at 70% with a 30% margin.
     - ``bias_start`` at four corners (READY 4.4 to 14.3 ns). The
       reviewer's 12-sample run was not repeated.
   * - WC2
     - The loop crossover at the slow corners is about half the window: 6.4
       MHz at slow_cold and 7.3 MHz at slow_hot from the cell figures.
     - serious
     - In part. With the front end reworked (WC3), R2 at 1.95 kohm and C
       at 70 pF, ``loop_gain`` reads 11.7 MHz at slow_cold but 7.4 MHz at
       slow_hot, where K_d is 6.2 uA/rad against 12.1 at typ (design notes
       60 to 64).
     - ``loop_gain`` (fc_mhz) and the project row ``loop_crossover``, both in
       ``signoff/pending``.
   * - WC3
     - The arm amplitude is 79, 106 and 140 mV at slow_cold, slow_hot and typ
       against 160 mV within 12%: the modulator's gates pass the carrier on
       the pMOS alone, the rx_input tail is at the edge of triode at
       slow_cold, and the RF pair runs at 1.6 to 1.8 times the replica
       current instead of 2.5.
     - serious
     - Smaller rx pair with split tails and degeneration, current into the
       inputs, larger mixer RF devices (design note 25).
     - ``arm`` (arm_mv, rx_gain) and the project row ``arm_amplitude``:
       148.1 to 170.0 mV at the four corners (``signoff sim``, schematic).
   * - WC4
     - The VCO's V-to-I tails sit in triode at vctrl = VMID at slow_cold, so
       K_v/f0 is 0.56 per volt there against 0.26 at typ.
     - moderate
     - None yet. The VCO core is being drawn with the present sizes.
     - ``loop_gain`` prints kv_mhz_per_v (583 MHz/V at typ, 944 at
       slow_cold; ``signoff sim loop_gain``, schematic).
   * - WC5
     - The loop's phase margin at typ is about 43 degrees by hand, because the
       filter amplifier lags 12 degrees and the multiplier 11.7 degrees at
       12.75 MHz, which the plan does not budget.
     - moderate
     - ``loop_gain`` now runs the multiplier and the filter together in AC,
       so both lags are in pm_deg. The multiplier's output mirror went from
       32 to 8 um2, which took about 5 degrees back.
     - ``loop_gain`` at every corner, judged by ``loop_stability``.
   * - WC6
     - The integrator short and the hold switch are 12.7 and 37 kohm at
       0.52 V at slow_cold. During hold, about 3 uA for 30 ns puts 1.6 mV on
       C (hand calculation), 1.8 MHz at 1.1 GHz/V.
     - moderate
     - None. The charge is the current's integral while R C is far above the
       hold time, and only a switch well under 1 kohm would change that.
     - ``release_drift`` reads the VCO after RELEASE with the carrier
       present, so the step is in its figure.
   * - WC7
     - In sleep, the VCO's set-state pull-up fights stage 1's nMOS and the
       core draws 0.29 mA at fast_cold (93 uA at slow_hot).
     - moderate
     - Open. The state can be set by pull-downs alone, which changes the
       drawn core, and that change has not been made.
     - ``vco_start`` prints sleep_ua, the VCO core's supply current in a
       50 ns sleep with the bias off: 172.6 uA at typ, 94.6 uA at
       slow_cold and 292.4 uA at fast_cold, all at -40 C (``signoff sim``
       at commit 542f19f, schematic, design note 35). No row judges it.
   * - WC8
     - The band centres sit 19 to 470 MHz from 2.000 GHz, far outside the
       loop's pull-in.
     - serious
     - None in the IP. The specification places the carrier 4 MHz from the
       band centre, so the radio must choose BAND and its own frequency
       plan accordingly. The README states this as a condition of use.
     - ``burst`` searches the band whose centre is nearest 2.00 GHz.
   * - WC9
     - RELEASE is an rsil-cmim delay that shrinks to 24.6 ns at fast_cold.
     - moderate
     - None yet. The drift at fast_cold is held by ``release_drift``.
     - ``bias_start`` (release_ns), ``release_drift``.
   * - WC10
     - On a 10 us supply ramp with EN tied high, READY and RELEASE rise at
       0.88 V, with the core at 72% of its current.
     - minor
     - None. EN is expected to rise once the supply is within its range.
     - ``bias_power_up`` judges the current after the ramp only.
   * - WC11
     - The vb_lo replica runs its source in triode, so vb_lo sits at VDD -
       0.02 V and the LO switch gates swing above VDD.
     - minor
     - Open, with the front-end rework.
     - Oxide stress at fast_cold was not checked.
   * - WC12
     - The loop-filter tail has 0.12 V against a saturation voltage of 0.14
       V at slow_cold.
     - minor
     - None. ``pi_filter`` and ``loop_gain`` at slow_cold meet their rows
       with it.
     - ``pi_filter`` at every corner.
   * - WC13
     - The multiplier's systematic output offset is 0.48 uA at fast_cold.
     - minor
     - None. Through R2 it is 1.1 mV at vctrl, about 0.6 MHz.
     - ``multiplier`` (offset_ua).

The reviewer also listed points it suspected and could not show: the filter
amplifier's margin at slow_cold on its snapshot, oxide stress on the LO
gates at fast_cold, the comparator's latch without a reset (DATA undefined
until the first BITCLK edge), bursts with data at slow_hot, and the VCO rail
sources in triode at band 7, slow_hot. The third is covered by ``burst``,
which judges bits only after the first BITCLK edge.

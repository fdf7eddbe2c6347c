# sikloop

sikloop is a 2 GHz Costas-loop BPSK carrier-recovery demodulator for the radio of a wireless microcontroller, on IHP SG13G2 with 1.2 V core MOS. EN rises with the burst, and DATA carries correct bits within 250 ns of the burst's start, so the receiver can sleep between bursts. Every block is a hand-written SPICE subcircuit on the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `rsil` and `cap_cmim`.

```
RFIN --> test_modulator --> rx_input --+--> gilbert (I) --> arm I --+--> comparator --> DATA
           ^ FLIP                      |                           |        ^ BITCLK
                                       +--> gilbert (Q) --> arm Q   |
                                                  |                 |
          arm I (limiting port) x arm Q ----> multiplier <----------+
                                                  | current
                                              loop_filter --> vctrl --> vco_core --> LO I, LO Q
 bias --> every block, READY (VCO start), RELEASE (loop filter free)          BAND[2:0], enable
```

The bias is constant-gm, the multiplier's I port limits, the loop filter takes the multiplier's output current with no input resistor, and the VCO's tuning current is a fixed share of its band current, so that the loop gain is a ratio of like quantities. The arm amplitude and the multiplier's gain still spread over the corners, and the crossover with them (results below). The loop filter's two-stage amplifier drives R2 and C from a low impedance, and holds vctrl at its own shorted integrator, with the capacitor empty, until RELEASE, which follows READY once the VCO has settled. The VCO core is drawn in Magic and signed off on its own (`signoff/vco_core.toml`), and every transistor run of `signoff/sikloop.toml` simulates its extraction. The digital block `bist` (`rtl/bist.sv`) runs the test mode: it sends a PRBS-7 sequence on FLIP, so that the test modulator flips the tester's carrier, and compares DATA with it; it goes through the kit's stock OpenROAD flow. A Verilog-A model of the loop (`model/sikloop_loop.va`), with its parameters taken from block runs at each corner, runs the long PRBS and test-mode benches. The datasheet is `doc/datasheet.rst`.

## Ports

The ports of `sikloop_core` are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | BPSK at 2 GHz from 50 ohm, 100 mV peak, AC-coupled on chip |
| EN | input | high to receive, low to sleep |
| BAND[2:0] | input | VCO band, static during a burst |
| BITCLK | input | bit clock, rising at 70% of each bit |
| DATA | output | sliced I arm, updated on each BITCLK rising edge |
| FLIP | input | high inverts the carrier in the test modulator |

The ports of `bist` are BITCLK, RST_N, TEST and DATA in, FLIP, PASS and DONE out (`doc/datasheet.rst`, section 2).

## Results

The figures below were made by `signoff run signoff/vco_core.toml` and `signoff run signoff/sikloop.toml` in a `.ci/run` on a clean clone of commit c591fcc (run M, 8 cores, 103 minutes in all, beside the slip sweep's +4 MHz runs for its first hour). Every transistor run in it simulates the extracted VCO core, under KLU, with the other cells from their schematics and the top's estimated wire loads. `signoff/vco_core.toml` ended in SIGNOFF PASS and `signoff/sikloop.toml` in SIGNOFF OPEN: 25 of its 26 spec items passed in 4996 s, loop_crossover is the one miss and is pending, and its three planted faults were caught in 813 s. The multiplier's I limiter has three stages since run L (design notes 83 and 85), and the other cells are those of run J (commit 88a0168). Burst rows give the worse of the +4 MHz and -4 MHz runs. The slip rows come from `signoff/slip.toml`, which CI does not run. `doc/datasheet.rst` gives more of each bench's output.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|---|
| acquire_typical | burst.first_bit_ns | at most 250 ns | 68.4 | | | | met, extracted VCO core, at one start phase per offset (+80 and -80 degrees) |
| acquire | burst.first_bit_ns | at most 250 ns | 68.4 | 28.7 | 28.7 | 28.3 | met, extracted VCO core, at one start phase per offset (+80 and -80 degrees) |
| track | burst.bits_after | at least 8 | 17 | 18 | 18 | 18 | met, extracted VCO core, at one start phase per offset (+80 and -80 degrees) |
| power | burst.power_mw | at most 10 mW | 8.34 | | | | met, extracted VCO core |
| acquire_mismatch | burst.first_bit_ns, 4 samples at +4 MHz | at most 250 ns | 68.4, 108.4, 108.4, 28.4 | | | | met, extracted VCO core |
| static_phase (stretch) | burst.phase_error_deg, 4 samples | at most 10 deg | 15.79, 0.19, 14.33, 10.79 | | | | missed (stretch, gates nothing), extracted VCO core |
| band_cover | vco_band.cover_margin_mhz | at least 0 MHz | 77.7 | 129.4 | 103.0 | 117.0 | met on the extracted core, in both configurations |
| vco_start | vco_start.start_ns at -40 C | at most 10 ns | 7.81 | 8.39 | 8.39 | 5.73 | met, extracted VCO core |
| filter_stability | pi_filter.pm_deg | at least 60 deg | 75.1 | 79.7 | 83.9 | 62.7 | met, extracted VCO core as the filter's load |
| loop_stability | loop_gain.pm_deg | at least 45 deg | 49.44 | 46.21 | 51.45 | 56.25 | met, extracted VCO core, with the VCO's tuning lag |
| bias_start | bias_start.settle_ns | at most 30 ns | 8.77 | 15.06 | 15.69 | 5.05 | met (schematic cells, no VCO core in the deck) |
| bias_power_up | bias_start.ramp_current_pct | at least 90 % | 100.0 | 100.0 | 100.0 | 100.0 | met (schematic cells, no VCO core in the deck) |
| model_agreement | burst.lock_error_pct, +4 / -4 MHz | at most 25 % | 3.80 / 0.17 | 17.68 / 1.11 | 5.95 / 12.17 | 0.22 / 2.70 | met (model against the extracted VCO core's burst; design notes 66 and 68) |
| model_decode | model_prbs.errors | 0 | 0 | 0 | 0 | 0 | met (model, block runs on the extracted VCO core) |
| model_50mbps (stretch) | model_prbs.errors at 50 Mb/s | 0 | 0 | | | | met (model) |
| test_pass | test_mode.pass | 1 | 1 | 1 | 1 | 1 | met, model with logic and the transistor comparator, with FLIP on BITCLK's rising edge (design note 43) |
| test_bits | test_mode.checked_bits | 127 | 127 | 127 | 127 | 127 | met (model with logic) |
| logic_bench, logic_reset | logic_bench.failures, unknown_outputs | 0 | 0, 0 | | | | met (Icarus) |
| logic_routed, logic_setup, logic_hold | logic_flow route_violations, setup and hold slack | 0, at least 0 ns | 0, 4.2068 ns, 0.1438 ns (DATA's minimum input delay 0 ns) | | | | met (stock OpenROAD flow, slow and fast corners with 5 % derate) |
| arm_amplitude (project) | arm.arm_mv | 140.8 to 179.2 mV | 170.0 | 161.9 | 148.1 | 168.3 | met (schematic cells, ideal LO, no VCO core in the deck; 138.4 mV at slow_hot with the core's own LO and loads, design note 72) |
| comparator_kickback (project) | comparator.kickback_mv | at most 5 mV | 1.70 | 1.22 | 1.12 | 2.59 | met (schematic cells, no VCO core in the deck) |
| loop_crossover (project) | loop_gain.fc_mhz | 11.5 to 14 MHz | 12.37 | 11.88 | 7.68 | 13.82 | pending: missed at slow_hot (design notes 60 to 64) |
| release_drift (project) | burst.centre_drift_mhz at +4 MHz | at most 1.5 MHz | 0.04 | 0.80 | 0.68 | 0.77 | met, extracted VCO core (design note 65) |
| flip_acquire, flip_track (project) | burst flip_first_bit_ns, flip_bits_after at +4 MHz | at most 250 ns, at least 8 | 28.4, 18 | | | | met, extracted VCO core, with FLIP changing 1 ns after BITCLK's rising edge as bist launches it |
| slip_first_bit, slip_bits_after, slip_bracketed (project, `make slip`) | slip_sweep worst_first_bit_ns, worst_bits_after, bracketed, at -4 / +4 MHz | at most 250 ns, at least 8, 1 | 108.5 / 68.4, 16 / 17, 1 / 1 | 109.3 / 108.9, 16 / 16, 1 / 1 | 148.8 / 108.6, 15 / 16, 1 / 1 | 68.2 / 68.3, 17 / 17, 1 / 1 | met, extracted VCO core (`signoff sim signoff/slip.toml slip_sweep` at commits 54b87f4 and c591fcc for slow_hot, a84d407 for slow_cold -4 MHz, aca4376 for the rest; design notes 85 and 86) |

Since run I, the loop filter's C and R2 went to 70 pF and 1.95 kohm to keep the margin with the VCO's tuning lag, which `loop_gain` and the loop model take as a pole fitted to tones on vctrl (`blocks::vco_tuning`, 204 to 362 MHz in `loop_gain`, design notes 62 to 64). The loop filter holds vctrl at its shorted integrator until RELEASE, and the band search's probe carrier stops as RELEASE's second delay stage starts (design note 65). The model's Q arm now has the core's sense, and the model takes the VCO's settling after RELEASE and both offsets from a settling block run at the corner (`blocks::vco_settle`, design notes 66 and 68).

In run M, `pctl_strap` was caught by LVS of the drawn VCO core, whose DRC found no violation, and `bias_startup_gate`, `multiplier_mirror_half` and `bist_polarity_before_wait` were caught by the rows they aim at.

### CPU time

In run M, `signoff run signoff/sikloop.toml` spent 4996 s (83 minutes) on its benches, with the slip sweep's +4 MHz runs beside it for the first hour, against 4498 s in run L, 4326 s in run J and 3879 s in run I: the tuning and settling runs, added to the model's block runs since run I, are paid in every burst, `loop_gain`, `model_prbs` and `test_mode` run.

The CPU seconds of each burst run in run J, with the machine's 8 cores shared, are given in the table below. The typical +4 MHz run also runs the crossed path (pattern on FLIP) on the same band search, in 1279 s more. Mismatch samples run no model.

| Run | Band search and centre run | 760 ns transient | Model's block runs | of which tuning and settling |
|---|---|---|---|---|
| nominal, 8 runs | 282 to 378 s | 1331 to 1413 s | 258 to 357 s | 67 to 101 s and 63 to 156 s |
| mismatch, 4 samples | 250 to 259 s | 1120 to 1268 s | none | none |

The long transient is 760 ns at the 4 ps maximum step (190828 timepoints, so the step, not the error control, sets it) on about 340 MOS evaluations, and is three quarters of every burst run. Three changes took CI from 97 minutes to the 77 of run I. signoff queues a run at the first row that needs it, locked rows first, so the crossed path's run of its own started after every other burst and ran alone at the end; it now shares the typical +4 MHz burst run, which starts with the first bursts (design note 58). The arm deck, run in every model's block runs, no longer simulates FLIP high, which no figure took. The burst's band choice comes from VCO-alone runs and one 110 ns centre run. The layout cannot give fewer fingers: the rail sources hold 52 of the extraction's 164, and the kit's PMOS model loses current per um in fingers beyond about 14 um (design note 48), while 8 fewer ring fingers bought no measurable time.

CI aims at 30 minutes. What stands between run J and that aim is the critical path of the queue: the four `vco_start` runs (12 to 20 minutes each under load, band search and six wake cases on the extraction) take the first slots with `vco_band`, so four bursts wait for them; the 12 burst runs (about 20 to 30 minutes each under load) need two waves on 8 cores, the typical +4 MHz run with its crossed path about 55 minutes; and the planted faults add about 8 minutes after the benches. Reaching 30 minutes would take a burst run of under about 10 minutes, which needs fewer MOS evaluations in the long transient (the other blocks' 176 schematic instances) or a shorter simulated window than the 760 ns that DR8 set.

## Use

Two commands do all the set-up and work. Both need the chip machine's tools: ngspice 45, OpenVAF, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, Tcl with tcltest, and `signoff` with the IHP SG13G2 kit under `$PDK_ROOT`.

    make demo     # compiles the loop model, then one burst at typical through the whole core,
                  # with the recovered bits and figures
    make check    # the measurement and logic tests, the VCO core's layout, the loop model,
                  # signoff run on signoff/vco_core.toml and signoff/sikloop.toml, then the pending list

`signoff` is the project's sign-off command and is required. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what it needs, runs `make check` and prints the pending list.

More targets run outside CI. `make model` compiles `model/sikloop_loop.va` into `build/osdi/`, `make logic` runs bist's Icarus bench, and `make flow` runs the stock OpenROAD flow on bist with its slack figures; `make check` builds the model first, and signoff's logic_bench and logic_flow benches run the other two. `make layout` draws the VCO core under `build/layout/`. `make mismatch` runs 30 mismatch samples of the burst at typical and writes `doc/mismatch.rst`, and `make crossings` runs the block benches at four crossed corners (`signoff/crossings.toml`) and writes `doc/crossings.rst`. Both tables keep the runs that failed. `make slip` steps the burst's start phase across the slip boundary at the four corners (`SLIP_CORNERS` picks fewer, with commas between them) through `signoff/slip.toml`, whose rows judge the latest first bit and the fewest bits after over the sweep, and writes `doc/slip_sweep.rst`, failures included; one corner took about an hour and a half on eight cores (design note 85), so the four take about six hours, and it is not run in CI. `make plots` runs vco_band, loop_gain and a typical burst into `build/plots/` and draws the datasheet's PNGs with `doc/plots.py`; it makes a Python virtual environment in `build/venv` and installs matplotlib into it from the Python package index, so it needs `python3-venv` and a network connection.

The burst rows place the carrier 4 MHz from the centre of a band. The band centres lie several hundred MHz apart (`doc/datasheet.rst`, section 4.2) and move with the corner, so the radio must choose BAND, and its own frequency plan, so that the carrier falls within a few MHz of a band centre. The loop does not pull in from further away.

The layout of the project is as follows:

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell per file, and `sikloop_core.spice`, which only wires them |
| `benches/` | ngspice decks and the Tcl command benches (burst, loop gain, model, test mode, logic) |
| `model/` | the Verilog-A model of the loop |
| `rtl/` | the BIST logic in SystemVerilog |
| `flow/` | the script and constraints that run the stock OpenROAD flow on bist |
| `layout/` | the Magic script of the VCO core and its plot script |
| `meas/` | Tcl measurements used by the benches |
| `tests/` | tcltest tests of the measurements and the logic, the Icarus bench in `tests/logic/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | datasheet, design review, design notes, the crossing and slip-sweep tables and their generator (which also writes the mismatch table once `make mismatch` has run), the plot script and its PNGs |

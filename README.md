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

The bias is constant-gm, the multiplier's I port limits, the loop filter takes the multiplier's output current with no input resistor, and the VCO's tuning current is a fixed share of its band current, so that the loop gain is a ratio of like quantities. The arm amplitude and the multiplier's gain still spread over the corners, and the crossover with them (results below). The loop filter's two-stage amplifier drives R2 and C from a low impedance, and holds vctrl at vmid with the capacitor empty until RELEASE, which follows READY once the VCO has settled. The VCO core is drawn in Magic and signed off on its own (`signoff/vco_core.toml`); the whole-core runs still use its schematic.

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

## Results

Every figure below was made by `signoff run signoff/sikloop.toml`, run by `.ci/run` on a clean clone of commit c8b2fce (run B), on the schematic with estimated wire loads. No block is drawn or extracted yet, and the loop model and the BIST logic are not built, so the rows that need them stand in `signoff/pending`. Corners are those of the locked limits: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C). Burst rows give the worse of the +4 MHz and -4 MHz runs.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|---|
| acquire_typical | burst.first_bit_ns | at most 250 ns | 68.3 | | | | met |
| acquire | burst.first_bit_ns | at most 250 ns | 68.3 | 68.6 | 228.8 | 28.2 | met on the schematic, extraction pending |
| track | burst.bits_after | at least 8 | 17 | 17 | 13 | 18 | met on the schematic |
| power | burst.power_mw | at most 10 mW | 6.81 | | | | met |
| acquire_mismatch | burst.first_bit_ns, 4 samples at +4 MHz | at most 250 ns | 28.4, 28.4, 68.3, 588.4 | | | | pending: sample 4 misses |
| static_phase (stretch) | burst.phase_error_deg, 4 samples | at most 10 deg | 8.25, 15.24, 15.03, 82.67 | | | | missed (stretch, gates nothing) |
| band_cover | vco_band.cover_margin_mhz | at least 0 MHz | 84.4 | 145.4 | 105.9 | 123.1 | met on the schematic |
| vco_start | vco_start.start_ns at -40 C | at most 10 ns | 3.59 | 1.52 | 1.52 | 2.91 | met on the schematic |
| filter_stability | pi_filter.pm_deg | at least 60 deg | 76.6 | 82.3 | 81.0 | 71.2 | met |
| bias_start | bias_start.settle_ns | at most 30 ns | 10.95 | 29.09 | 21.27 | 16.12 | met |
| bias_power_up | bias_start.ramp_current_pct | at least 90 % | 100.0 | 100.0 | 100.0 | 100.0 | met |
| release_drift (project) | burst.centre_drift_mhz at +4 MHz | at most 1.5 MHz | 2.36 | 2.84 | 1.67 | 7.90 | pending |
| flip_acquire (project) | flip_burst.first_bit_ns | at most 250 ns | 68.4 | | | | met |
| flip_track (project) | flip_burst.bits_after | at least 8 | 17 | | | | met |
| loop_stability | loop_gain.pm_deg | at least 45 deg | | | | | pending, bench not built |
| model_agreement, model_decode, model_50mbps | loop model | | | | | | pending, model not built |
| test_pass, test_bits, logic_bench, logic_reset, logic_routed, logic_setup, logic_hold | bist | | | | | | pending, logic not built |

Other figures of the same run are given in the table below, for the +4 MHz burst unless noted.

| Figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| lock_ns (+4 / -4 MHz) | 150.7 / 84.7 | 208.5 / 195.4 | 445.1 / 243.3 | 43.5 / 80.1 |
| phase_error_deg | 9.66 | 11.83 | 12.32 | 9.22 |
| power_mw | 6.81 | 5.95 | 5.76 | 10.27 |
| release_ns | 39.3 | 53.6 | 60.1 | 24.5 |
| band centre (MHz, chosen band) | 1904.6 | 2046.3 | 2022.7 | 2289.4 |
| VCO K_v at VMID (vco_band, MHz/V) | 580 | -919 | 520 | 541 |

Sample 4 of the mismatch run stepped vctrl by -17 mV when RELEASE rose (release_step_mv), about 10 MHz of start error on top of the 4 MHz offset, and did not lock within the window. The offsets of the multiplier and the loop filter under mismatch are the suspects, and the row stays pending until they are brought within the plan's 1.5 MHz start-error budget.

The K_v that vco_band reads at slow_cold is negative in the band it picks, which shows a tuning curve that folds over near VMID there. It is not judged by any row and is left for the loop_gain bench. The burst at fast_cold draws 10.27 mW at 1.32 V, which no row limits.

### CPU time of the burst bench

With eight burst runs at once (the first wave of run B), the long 760 ns transient took 694 to 745 CPU seconds (cpu_s), 11.6 to 12.4 minutes, and the three band-search runs add about 2.5 minutes each, so the whole bench is about 19 minutes against a budget of 12. Two changes would cut it: a band search on the bias, the VCO and the mixers' LO inputs alone, with the front end's phase from one AC run, which leaves out about two thirds of the devices in the three short runs; and a leaner bias cell, whose 107 devices are 40 % of the core and are evaluated at every 4 ps step although they are static after start-up. The whole CI run took 38 minutes (2271 s) on 8 cores, above the 30 minutes that CI aims at, because the 13 burst runs fill two waves of about 19 minutes. The same two changes would bring it near 30 minutes.


### Run C

`.ci/run` on a clean clone of 1be4d24 (run C) took 56 minutes and ended in SIGNOFF OPEN for `signoff/vco_core.toml` and SIGNOFF FAIL for `signoff/sikloop.toml`. Two items failed outside the pending list: `loop_stability` read 43.8 deg at typ (50.3 to 50.7 at the other corners), and the pending row of `acquire_mismatch` had nothing left under it (samples 1 to 4: 68.4, 108.4, 108.4, 68.3 ns). Both are mended in the pending list of the next commit, which has not had its own CI run. Run C's other figures (schematic): band_cover 87.3 to 148.4 MHz, vco_start 1.5 to 3.6 ns, burst first_bit_ns 68.3 / 148.5 ns at typ (+4 / -4 MHz), 68.6 at slow_cold, 108.6 / 68.6 at slow_hot and 28.2 / 68.3 at fast_cold with 15 to 18 bits after, 7.35 mW at typ, centre_drift_mhz 0.09 to 0.96 except 3.1 at fast_cold, loop_gain fc_mhz 6.4 to 16.2. The drawn VCO core passed DRC, LVS and extraction; its band_cover on the extraction is held to the schematic because the bench runs the undrawn bias cell.

## Use

Two commands do all the set-up and work. Both need the chip machine's tools: ngspice 45, OpenVAF, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, Tcl with tcltest, and `signoff` with the IHP SG13G2 kit under `$PDK_ROOT`.

    make demo     # compiles the loop model, then one burst at typical through the whole core,
                  # with the recovered bits and figures
    make check    # the measurement and logic tests, the VCO core's layout, the loop model,
                  # signoff run on signoff/vco_core.toml and signoff/sikloop.toml, then the pending list

`signoff` is the project's sign-off command and is required. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what it needs, runs `make check` and prints the pending list.

More targets run outside CI. `make model` compiles `model/sikloop_loop.va` into `build/osdi/`, `make logic` runs bist's Icarus bench, and `make flow` runs the stock OpenROAD flow on bist with its slack figures; `signoff run` runs all three itself. `make layout` draws the VCO core under `build/layout/`. `make mismatch` runs 30 mismatch samples of the burst at typical and writes `doc/mismatch.rst`, and `make crossings` runs the block benches at four crossed corners (`signoff/crossings.toml`) and writes `doc/crossings.rst`. Both tables keep the runs that failed. `make plots` runs vco_band, loop_gain and a typical burst into `build/plots/` and draws the datasheet's PNGs with `doc/plots.py`; it makes a Python virtual environment in `build/venv` and installs matplotlib into it from the Python package index, so it needs `python3-venv` and a network connection.

The burst rows place the carrier 4 MHz from the centre of a band. The band centres lie about 100 MHz apart and move with the corner, so the radio must choose BAND, and its own frequency plan, so that the carrier falls within a few MHz of a band centre. The loop does not pull in from further away.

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
| `doc/` | datasheet, design review, design notes, the mismatch and crossing tables and their generator, the plot script and its PNGs |

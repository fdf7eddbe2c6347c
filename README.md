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

The bias is constant-gm, the multiplier's I port limits, the loop filter takes the multiplier's output current with no input resistor, and the VCO's tuning current is a fixed share of its band current, so that the loop gain is a ratio of like quantities. The arm amplitude and the multiplier's gain still spread over the corners, and the crossover with them (results below). The loop filter's two-stage amplifier drives R2 and C from a low impedance, and holds vctrl at vmid with the capacitor empty until RELEASE, which follows READY once the VCO has settled. The VCO core is drawn in Magic and signed off on its own (`signoff/vco_core.toml`), and every transistor run of `signoff/sikloop.toml` simulates its extraction. The digital block `bist` (`rtl/bist.sv`) runs the test mode: it sends a PRBS-7 sequence on FLIP, so that the test modulator flips the tester's carrier, and compares DATA with it; it goes through the kit's stock OpenROAD flow. A Verilog-A model of the loop (`model/sikloop_loop.va`), with its parameters taken from block runs at each corner, runs the long PRBS and test-mode benches. The datasheet is `doc/datasheet.rst`.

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

The figures below were made by `signoff run signoff/sikloop.toml` and `signoff run signoff/vco_core.toml` in a `.ci/run` on a clean clone of commit eab3ea7 (run F, 86 minutes on 8 cores), on the schematic of every cell with estimated wire loads unless a row says extracted. Run F ended in SIGNOFF OPEN for `signoff/vco_core.toml` and in SIGNOFF FAIL for `signoff/sikloop.toml`, only because its `test_mode` deck named bist by an absolute path, which ngspice lower-cased (design note 27); the commit after it mends the deck. A second `.ci/run` on a clean clone of commit 70a3bc7 (run G, same circuits) gave the same figures, ran `test_mode` at every corner, and ended in SIGNOFF OPEN for `signoff/vco_core.toml` and SIGNOFF FAIL for `signoff/sikloop.toml` on one item, test_pass at slow_hot (design note 30), which now stands in `signoff/pending`; no whole CI run of the later commits, which change only that list and the documents, was made. `doc/datasheet.rst` gives the same figures with the rest of each bench's output. Burst rows give the worse of the +4 MHz and -4 MHz runs.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_cold | State |
|---|---|---|---|---|---|---|---|
| acquire_typical | burst.first_bit_ns | at most 250 ns | 108.4 | | | | met |
| acquire | burst.first_bit_ns | at most 250 ns | 108.4 | 28.9 | 188.7 | 68.3 | met on the schematic; the extracted VCO core is not in these runs |
| track | burst.bits_after | at least 8 | 16 | 18 | 14 | 17 | met on the schematic |
| power | burst.power_mw | at most 10 mW | 8.24 | | | | met |
| acquire_mismatch | burst.first_bit_ns, 4 samples at +4 MHz | at most 250 ns | 28.4, 68.4, 28.4, 108.4 | | | | met |
| static_phase (stretch) | burst.phase_error_deg, 4 samples | at most 10 deg | 13.37, 21.22, 15.19, 4.38 | | | | missed (stretch, gates nothing) |
| band_cover | vco_band.cover_margin_mhz | at least 0 MHz | 87.3 | 148.4 | 105.3 | 129.1 | met on the schematic |
| band_cover, extracted core (signoff/vco_core.toml) | vco_band.cover_margin_mhz | at least 0 MHz | 46.7 | 194.5 | 114.9 | 96.2 | met on the extracted core, with the bias from its schematic as the deck's fixture (`signoff run signoff/vco_core.toml -j 2` at commit bd67f50) |
| vco_start | vco_start.start_ns at -40 C | at most 10 ns | 7.94 | 7.20 | 7.20 | 5.82 | met on the schematic (`signoff sim` at commit 3555636): READY waits for a settled bias and the VCO kick capacitor is 0.60 pF (design note 40) |
| filter_stability | pi_filter.pm_deg | at least 60 deg | 77.2 | 81.1 | 85.7 | 64.8 | met |
| loop_stability | loop_gain.pm_deg | at least 45 deg | 50.08 | 45.43 | 51.85 | 55.03 | met |
| bias_start | bias_start.settle_ns | at most 30 ns | 8.77 | 15.06 | 15.69 | 5.05 | met (`signoff sim` at commit b673869) |
| bias_power_up | bias_start.ramp_current_pct | at least 90 % | 100.0 | 100.0 | 100.0 | 100.0 | met |
| model_agreement | burst.lock_error_pct | at most 25 % | 30.4 | 21.9 | no model lock at +4 MHz; 34.7 | 27.8 | pending (design note 28) |
| model_decode | model_prbs.errors | 0 | 0 | 0 | 0 | 0 | met (model) |
| model_50mbps (stretch) | model_prbs.errors at 50 Mb/s | 0 | 0 | | | | met (model) |
| test_pass | test_mode.pass | 1 | 1 | 1 | 0 | 1 | pending: at slow_hot FLIP's changes reach the latch too late (design note 30); run G (model with logic and the transistor comparator) |
| test_bits | test_mode.checked_bits | 127 | 127 | 127 | 127 | 127 | met, run G |
| logic_bench, logic_reset | logic_bench.failures, unknown_outputs | 0 | 0, 0 | | | | met (Icarus) |
| logic_routed, logic_setup, logic_hold | logic_flow route_violations, setup and hold slack | 0, at least 0 ns | 0, 4.209 ns, 0.188 ns | | | | met (stock OpenROAD flow, slow and fast corners with 5 % derate) |
| arm_amplitude (project) | arm.arm_mv | 140.8 to 179.2 mV | 170.0 | 161.9 | 148.1 | 168.3 | met |
| comparator_kickback (project) | comparator.kickback_mv | at most 5 mV | 1.72 | 1.24 | 1.15 | 2.59 | met |
| loop_crossover (project) | loop_gain.fc_mhz | 11.5 to 14 MHz | 11.69 | 11.90 | 7.17 | 13.07 | pending: missed at slow_hot |
| release_drift (project) | burst.centre_drift_mhz | at most 1.5 MHz | 3.45 | 3.52 | 2.65 | 2.02 | pending: three attempts in design note 20 |
| flip_acquire, flip_track (project) | flip_burst first_bit_ns, bits_after | at most 250 ns, at least 8 | 108.4, 16 | | | | met |

The four planted faults were caught in run F: `bias_startup_gate` by bias_start, `multiplier_mirror_half` by model_decode, `bist_polarity_before_wait` by logic_bench, and `pctl_strap` by LVS of the drawn VCO core. DRC of the drawn core found no violation and LVS matched 76 devices and 13 ports.

### CPU time

Standalone at typ (`signoff sim signoff/sikloop.toml burst --corner typ`, commit c182fb9, schematic), the long 760 ns transient of one burst run took 684 to 688 CPU seconds; in run F, with twelve burst runs and the extracted VCO core's four vco_band runs sharing the machine's 8 cores, it took 1210 to 1463 CPU seconds (cpu_s) and a whole burst run, with its band search and the model's block runs, about 40 minutes, against a 50-minute time-out. The whole CI run took 86 minutes (5167 s) in run F and 74 minutes (4434 s) in run G, against the 30 minutes that CI aims at. The vco_band deck now finds its band by bisection and runs 9 to 11 transients instead of 19: at typ on the extracted core it took 280 CPU seconds against 603 for all 19, with the same figures, and `signoff run signoff/vco_core.toml -j 2` took 13 minutes in all (commit bd67f50). Two changes would cut the rest most: a band search on the bias, the VCO and the mixers' LO inputs alone, which leaves out about two thirds of the devices in the three search runs of every burst run; and one shared set of block runs for the model, instead of one in every burst run.

## Use

Two commands do all the set-up and work. Both need the chip machine's tools: ngspice 45, OpenVAF, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, Tcl with tcltest, and `signoff` with the IHP SG13G2 kit under `$PDK_ROOT`.

    make demo     # compiles the loop model, then one burst at typical through the whole core,
                  # with the recovered bits and figures
    make check    # the measurement and logic tests, the VCO core's layout, the loop model,
                  # signoff run on signoff/vco_core.toml and signoff/sikloop.toml, then the pending list

`signoff` is the project's sign-off command and is required. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what it needs, runs `make check` and prints the pending list.

More targets run outside CI. `make model` compiles `model/sikloop_loop.va` into `build/osdi/`, `make logic` runs bist's Icarus bench, and `make flow` runs the stock OpenROAD flow on bist with its slack figures; `make check` builds the model first, and signoff's logic_bench and logic_flow benches run the other two. `make layout` draws the VCO core under `build/layout/`. `make mismatch` runs 30 mismatch samples of the burst at typical and writes `doc/mismatch.rst`, and `make crossings` runs the block benches at four crossed corners (`signoff/crossings.toml`) and writes `doc/crossings.rst`. Both tables keep the runs that failed. `make plots` runs vco_band, loop_gain and a typical burst into `build/plots/` and draws the datasheet's PNGs with `doc/plots.py`; it makes a Python virtual environment in `build/venv` and installs matplotlib into it from the Python package index, so it needs `python3-venv` and a network connection.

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
| `doc/` | datasheet, design review, design notes, the crossing table and its generator (which also writes the mismatch table once `make mismatch` has run), the plot script and its PNGs |

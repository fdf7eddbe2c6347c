# ============================================================================
# Makefile        sikloop demo, tests and sign-off
# ============================================================================

CONFIG  := signoff/sikloop.toml
OFFSET  ?= 4
JOBS    ?= $(shell nproc)

.PHONY: demo check test signoff pending prbs mismatch crossings slip layout model logic flow plots

# signoff sim exits non-zero when a row is missed, which is not a failed
# run, so the figures are printed whenever the run printed them.
DEMO_FIGURES := band centre_mhz centre_drift_mhz release_ns polarity first_bit_ns bits_after \
                power_mw phase_error_deg lock_ns model_lock_ns lock_error_pct search_s cpu_s model_blocks_s \
                flip_first_bit_ns flip_bits_after flip_cpu_s

demo: layout model
	@echo "demo: one burst at typical, $(OFFSET) MHz from band centre, through the whole core"
	@echo "demo: with the extracted VCO core; about 37 minutes on one core at +4 MHz, where the"
	@echo "demo: crossed path (pattern on FLIP) runs too, and about 21 minutes at OFFSET=-4"
	mkdir -p build
	-signoff sim $(CONFIG) burst --corner typ --at offset_mhz=$(OFFSET) --samples 0 --out build/demo \
	    > build/demo.log 2>&1
	@cat build/demo.log
	@log=$$(ls build/demo/spec/burst/*/command.log 2>/dev/null | head -n 1); \
	if [ -z "$$log" ] || ! grep -q '^bits received ' "$$log" || ! grep -q '^first_bit_ns = ' "$$log"; then \
	    echo "demo: the burst run printed no recovered bits; see build/demo.log"; exit 1; \
	fi; \
	echo; grep -h '^bits ' "$$log"; \
	for name in $(DEMO_FIGURES); do grep -h "^$$name = " "$$log" || true; done

check: test signoff pending

test:
	mkdir -p build
	tclsh tests/all.tcl

# The drawn VCO core first, then the whole core, each on every core of the
# machine. A verdict other than PASS or OPEN fails.
signoff: layout model
	mkdir -p build
	signoff run signoff/vco_core.toml -j $(JOBS) 2>&1 | tee build/signoff_vco_core.log
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff_sikloop.log
	@for log in build/signoff_vco_core.log build/signoff_sikloop.log; do \
	    verdict=$$(grep -E '^SIGNOFF ' $$log | tail -n 1); \
	    echo "$$log: $$verdict"; \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1 ;; esac; \
	done

pending:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

prbs:
	tclsh tests/cases/make_prbs7.tcl

# The command benches compile their own copy into each run folder; this
# one is for the decks, which load it through signoff's start-up file.
model:
	mkdir -p build/osdi
	openvaf model/sikloop_loop.va -o build/osdi/sikloop_loop.osdi

# bist alone, as the logic_bench and logic_flow benches run it
logic:
	tclsh benches/logic_bench.tcl

flow:
	flow/run_flow.sh
	tclsh flow/figures.tcl

layout:
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl
	mkdir -p build/lvs
	sed '/^C/d' spice/vco_core.spice > build/lvs/vco_core.spice

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------
# A run that fails still goes into the table, so signoff sim may not stop
# the target.
mismatch: layout model
	-signoff sim $(CONFIG) burst --corner typ --at offset_mhz=$(OFFSET) --samples 30 --out build/mismatch
	tclsh doc/tabulate.tcl build/mismatch "Burst under mismatch at typical, extracted VCO core" \
	    burst:first_bit_ns,bits_after,phase_error_deg,release_step_mv,centre_drift_mhz,lock_ns > doc/mismatch.rst

crossings:
	-signoff sim signoff/crossings.toml bias_start vco_start vco_band pi_filter arm multiplier comparator --out build/crossings
	tclsh doc/tabulate.tcl build/crossings "Block benches at crossed corners, schematic" \
	    bias_start:settle_ns,ramp_current_pct vco_start:start_ns vco_band:cover_margin_mhz,kv_mhz_per_v \
	    pi_filter:pm_deg arm:arm_mv,rx_gain,arm_pole_mhz multiplier:kd_ua_per_rad,offset_ua,limit_ratio \
	    comparator:decision_ns > doc/crossings.rst

# The burst's start phase across the slip boundary, at both offsets: the
# loop model finds the boundary where its lock polarity changes, six core
# runs 2.5 degrees apart bracket it, and four more fill the bracket in
# 0.5 degree steps. A corner's two runs take about an hour and a half on
# eight cores, so the four corners take about six hours; SLIP_CORNERS
# picks fewer, with commas between them.
SLIP_CORNERS ?= typ,slow_cold,slow_hot,fast_cold

slip: layout model
	-signoff sim signoff/slip.toml slip_sweep --corner $(SLIP_CORNERS) -j 2 --out build/slip
	tclsh doc/tabulate.tcl build/slip "Burst start phase across the slip boundary, extracted VCO core" \
	    slip_sweep:worst_first_bit_ns,worst_bits_after,bracketed,core_runs,boundary_target_deg,model_boundary_arm_deg,model_worst_first_bit_ns,grid_cpu_s \
	    > doc/slip_sweep.rst
	@for log in build/slip/spec/slip_sweep/*/command.log; do \
	    printf '\n%s\n\n::\n\n' "$$(basename $$(dirname $$log))"; \
	    grep -E '^(fine_)?step_[0-9]' $$log | sed 's/^/    /' || echo "    no core run ended"; \
	done >> doc/slip_sweep.rst

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# As above, a run with a missed row is still plotted. doc/plots.py stops on a
# run that left its data missing or garbled.
PLOT_PYTHON := build/venv/bin/python

plots: layout model $(PLOT_PYTHON)
	-signoff sim $(CONFIG) vco_band --at sweep_points=3 -j 2 --out build/plots/vco_band
	-signoff sim $(CONFIG) loop_gain -j 2 --out build/plots/loop_gain
	-signoff sim $(CONFIG) burst --corner typ --at offset_mhz=4 --samples 0 --out build/plots/burst
	$(PLOT_PYTHON) doc/plots.py

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib==3.11.2

# ============================================================================
# Makefile        sikloop demo, tests and sign-off
# ============================================================================

CONFIG  := signoff/sikloop.toml
OFFSET  ?= 4

.PHONY: demo check test signoff pending prbs mismatch crossings

demo:
	signoff sim $(CONFIG) burst --corner typ --at offset_mhz=$(OFFSET) --samples 0 --out build/demo
	@grep -h "^bits \|^polarity" build/demo/spec/burst/*/command.log

check: test signoff pending

test:
	mkdir -p build
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

prbs:
	tclsh tests/cases/make_prbs7.tcl

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------
# A run that fails still goes into the table, so signoff sim may not stop
# the target.
mismatch:
	-signoff sim $(CONFIG) burst --corner typ --at offset_mhz=$(OFFSET) --samples 30 --out build/mismatch
	tclsh doc/tabulate.tcl build/mismatch "Burst under mismatch at typical" \
	    burst:first_bit_ns,bits_after,phase_error_deg,release_step_mv,centre_drift_mhz,lock_ns > doc/mismatch.rst

crossings:
	-signoff sim signoff/crossings.toml bias_start vco_start vco_band pi_filter arm multiplier comparator --out build/crossings
	tclsh doc/tabulate.tcl build/crossings "Block benches at crossed corners" \
	    bias_start:settle_ns,ramp_current_pct vco_start:start_ns vco_band:cover_margin_mhz,kv_mhz_per_v \
	    pi_filter:pm_deg arm:arm_mv,rx_gain,arm_pole_mhz multiplier:kd_ua_per_rad,offset_ua,limit_ratio \
	    comparator:kickback_mv > doc/crossings.rst

# Capacitance-to-period converter on SKY130

CONFIG := signoff/capfreq.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias_mirror integrator_amp comparator steering threshold_ladder cap_mux

CROSSINGS := crossings/capfreq_crossings.toml
CROSSING_CORNERS := ss_hv_cold ss_lv_hot ss_hv_hot ff_lv_hot ff_lv_cold ff_hv_cold tt_lv_cold tt_hv_hot \
  ss_passives_low ff_passives_high
CROSSING_BENCHES := conversion linearity stability startup

.PHONY: converter test pytest layout plots signoff size block-runs comparator-ramp mirror-check amp-loop threshold-check \
  crossings $(CROSSING_BENCHES:%=crossings-%) mismatch-split trapezoidal resolution loop-step differential-pins gradient clean

# the converter at typical, printing the 5 pF period
converter: layout
	$(SIM) conversion --corner tt --samples 0

test: pytest layout signoff

# drawn blocks: GDS under build/layout from the Magic scripts
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/wiring.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no GDS from $<" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# the datasheet's plots, remade from bench runs and the drawn layouts (needs matplotlib)
plots: layout
	$(PYTHON) doc/plots/plots.py

# every configuration, whole; prints what is still open
signoff: layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# potential-distribution sizing at 1.62 V, ss, -40 C; writes doc/sizing.md
size:
	$(PYTHON) -m capfreq.sizing

# block runs outside CI, results recorded in doc/block-runs.md
block-runs: comparator-ramp mirror-check amp-loop threshold-check

comparator-ramp: layout
	$(SIM) comparator_ramp --corner tt --samples 0 --at temp=-40,27,85
	$(SIM) comparator_ramp --corner ss_cold --samples 0
	$(SIM) comparator_ramp --corner ff_hot --samples 0

mirror-check: layout
	for corner in tt ss_cold ff_hot; do $(SIM) mirror_check --corner $$corner --samples 0 || exit 1; done

amp-loop: layout
	for corner in tt ss_cold ff_hot; do $(SIM) amp_loop --corner $$corner --samples 0 --at cfb=2e-12,1e-11 || exit 1; done

threshold-check: layout
	$(SIM) threshold_check --corner ss_cold --samples 0

# Corner crossings, outside CI: every crossing of the crossings configuration for the four shortest
# benches (make -j4 crossings runs the benches side by side). A missed row is printed and recorded,
# and the target fails at the end.
crossings: $(CROSSING_BENCHES:%=crossings-%)

$(CROSSING_BENCHES:%=crossings-%): crossings-%: layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $* --corner $$corner --samples 0 >build/crossings/$*_$$corner.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$*_$$corner.log; \
	done; exit $$status

# period sigma with mismatch in one block at a time, 30 seeds each
mismatch-split: layout
	$(SIM) mismatch_split --corner tt --samples 30 --at split=1,2,3,4,5,6

# trapezoidal integration beside Gear, at the default and a quarter of the time step
trapezoidal: layout
	for corner in tt ss_cold; do for bench in conversion startup; do \
	  $(SIM) $$bench --corner $$corner --samples 0 --at step=1,4 --at trap=0,1 || exit 1; done; done

# the period figures against a half-step rerun
resolution: layout
	for corner in tt ss_cold ff_hot; do for bench in conversion linearity; do \
	  $(SIM) $$bench --corner $$corner --samples 0 --at step=1,2 || exit 1; done; done

# the closed loop's settling after each reversal of the current into INN
loop-step: layout
	for corner in tt ss_cold ff_hot; do $(SIM) loop_step --corner $$corner --samples 0 --at csensor=2e-12,1e-11 || exit 1; done

# the differential reading with 2 pF from each sensor pin to VSS, a sensitivity
differential-pins: layout
	$(SIM) differential --corner tt --samples 0 --at cpin=2e-12

# the matched blocks under a linear threshold gradient, 52b050d's arrangement against the present one
gradient: layout
	$(PYTHON) -m capfreq.gradient

clean:
	rm -rf build

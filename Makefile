# Capacitance-to-period converter on SKY130

CONFIG := signoff/capfreq.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias_mirror integrator_amp comparator

.PHONY: converter test pytest layout signoff size block-runs comparator-ramp mirror-check amp-loop threshold-check clean

# the converter at typical, printing the 5 pF period
converter:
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

# every configuration, whole; prints what is still open
signoff:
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

comparator-ramp:
	$(SIM) comparator_ramp --corner tt --samples 0 --at temp=-40,27,85
	$(SIM) comparator_ramp --corner ss_cold --samples 0
	$(SIM) comparator_ramp --corner ff_hot --samples 0

mirror-check:
	for corner in tt ss_cold ff_hot; do $(SIM) mirror_check --corner $$corner --samples 0 || exit 1; done

amp-loop:
	for corner in tt ss_cold ff_hot; do $(SIM) amp_loop --corner $$corner --samples 0 --at cfb=2e-12,1e-11 || exit 1; done

threshold-check:
	$(SIM) threshold_check --corner ss_cold --samples 0

clean:
	rm -rf build

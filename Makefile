PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
UNITS := u6 u8

.PHONY: all layouts netlist test rings model-bench coupling signoff sample-switch ron clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	for unit in $(UNITS); do $(PY) -m cdac.build $$unit || exit 1; done

# rewrites the committed schematics from the sizing plan
netlist: $(VENV)/installed
	$(PY) -m cdac.schematics

# our own connectivity check stands in for lvs on cells with no device
test: all
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory model-bench
	for unit in $(UNITS); do \
	  for gds in build/$$unit/gds/via_*.gds build/$$unit/gds/strap_*.gds build/$$unit/gds/ring_*.gds; do \
	    $(PY) -m tiles.checks connected $$gds $$(basename $$gds .gds) || exit 1; \
	  done; \
	done
	$(MAKE) --no-print-directory rings

# every guard ring closed in tap, li1 and met1; reads the layouts as built
rings:
	status=0; \
	for unit in $(UNITS); do \
	  for gds in build/$$unit/gds/ring_*.gds; do \
	    $(PY) -m tiles.checks ring $$gds $$(basename $$gds .gds) || status=1; \
	  done; \
	done; \
	exit $$status

# the charge model against ngspice on the plan's array, ideal capacitors
model-bench: $(VENV)/installed
	env -u SIGNOFF_NETLIST $(PY) benches/model.py --dir build/bench/model

# the block array's extracted coupling and bit weight errors, both sizes
coupling: all
	for unit in $(UNITS); do \
	  signoff extract signoff/cdac.toml cc_array_$$unit -D unit=$$unit || exit 1; \
	  $(PY) -m cdac.coupling build/extracted/cc_array_$$unit.spice --cell cc_array_$$unit || exit 1; \
	done

# transmission-gate on-resistance of both tgate cells, extracted, at tt, ss and ff
ron: all
	$(PY) benches/ron.py tgate_n1_p1_l0p15_f1 tgate_n4_p8_l0p15_f4 --run "make ron"

signoff: all
	signoff run signoff/cdac.toml
	signoff run signoff/cdac.toml -D unit=u8

clean:
	rm -rf build

# VIN switch sampling near 1 V at ss -40 C (row S2 of doc/design_review.rst)
STUDY := build/study/sample_switch
sample-switch:
	mkdir -p $(STUDY)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(STUDY)/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > $(STUDY)/header.spice
	cp benches/sample_switch.sp $(STUDY)/
	cd $(STUDY) && OMP_NUM_THREADS=1 ngspice -b sample_switch.sp > run.log 2>&1
	grep '^vin = ' $(STUDY)/run.log

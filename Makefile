PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
UNITS := u6 u8

.PHONY: all layouts netlist decks test rings model-bench coupling signoff sample-switch ron clean \
        settle sampling handoff bits vxx block-figures vxx-time vxx-study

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

# rewrites the committed V_xx decks
decks: $(VENV)/installed
	$(PY) -m cdac.vxx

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
	$(MAKE) --no-print-directory block-figures

# every guard ring closed in tap, li1 and met1; reads the layouts as built
rings:
	status=0; \
	for unit in $(UNITS); do \
	  for gds in build/$$unit/gds/ring_*.gds; do \
	    $(PY) -m tiles.checks ring $$gds $$(basename $$gds .gds) || status=1; \
	  done; \
	done; \
	exit $$status

# the charge model against ngspice on the block schematic's array, ideal capacitors
model-bench: $(VENV)/installed
	env -u SIGNOFF_NETLIST $(PY) benches/model.py --dir build/bench/model --netlist netlist/cdac8_u6.spice --cell cdac8

# The block's benches on its schematic at both sizes, each log kept in build/bench:
# settle and sampling at ss -40 C, the hand-off to the MSB trial (review case S1) at
# ff 85 C and ss -40 C, each bit's switch settling, and the V_xx codes at three
# corners. No mismatch sample is run. signoff sim fails on a missed row.
CORNERS_settle := ss_m40
CORNERS_sampling := ss_m40
CORNERS_handoff := ff_85,ss_m40
CORNERS_bits := ss_m40
CORNERS_vxx := tt_27,ss_m40,ff_85
settle sampling handoff bits vxx: $(VENV)/installed
	mkdir -p build/bench
	status=0; \
	for unit in $(UNITS); do \
	  signoff sim signoff/cdac.toml $@ --schematic --corner $(CORNERS_$@) --samples 0 -D unit=$$unit \
	    --out build/bench/$@_$$unit > build/bench/$@_$$unit.log 2>&1 || status=1; \
	  cat build/bench/$@_$$unit.log; \
	done; \
	exit $$status

# The settle, sampling and V_xx figures of both sizes, for make test. Every run
# folder's post script must print each figure, and a missed row does not fail
# here, because signoff run judges the rows.
FIGURES := settle:msb_settle_ns sampling:sampling_error_lsb vxx:inl_lsb vxx:inl_error_lsb
FIGURE_BENCHES := settle sampling vxx
block-figures: $(VENV)/installed
	rm -rf $(foreach bench,$(FIGURE_BENCHES),$(foreach unit,$(UNITS),build/bench/$(bench)_$(unit) build/bench/$(bench)_$(unit).log))
	-$(MAKE) --no-print-directory -k $(FIGURE_BENCHES)
	for pair in $(FIGURES); do \
	  bench=$${pair%%:*}; figure=$${pair#*:}; \
	  for unit in $(UNITS); do \
	    runs=$$(ls -d build/bench/$${bench}_$$unit/spec/$$bench/*/ 2>/dev/null); \
	    test -n "$$runs" || { echo "$$bench left no run for $$unit"; exit 1; }; \
	    for run in $$runs; do \
	      grep -Eq "^$$figure = [-+.0-9eE]+$$" $$run/post.log 2>/dev/null \
	        || { echo "$$bench printed no $$figure in $$run"; exit 1; }; \
	    done; \
	  done; \
	done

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

# Run time of one extracted vxx run at tt 27 C on one thread, for each size. Each
# line of build/bench/vxx_time.txt holds the date, the size and ngspice's elapsed time.
vxx-time: all
	mkdir -p build/bench
	for unit in $(UNITS); do \
	  signoff sim signoff/cdac.toml vxx --corner tt_27 --samples 0 -D unit=$$unit \
	    --out build/bench/vxx_time_$$unit > build/bench/vxx_time_$$unit.log 2>&1; \
	  run=build/bench/vxx_time_$$unit/spec/vxx/tt_27; \
	  test -f $$run/run.sp || { echo "no vxx run for $$unit"; exit 1; }; \
	  printf 'set num_threads=1\n' > $$run/.spiceinit; \
	  seconds=$$(cd $$run && OMP_NUM_THREADS=1 /usr/bin/time -f %e ngspice -b run.sp 2>&1 >/dev/null | tail -1); \
	  echo "$$(date -u +%F) $$unit $$seconds s" | tee -a build/bench/vxx_time.txt; \
	done

# reltol ten times tighter, and a late read for the settling residue (doc/vxx.rst)
vxx-study: all
	$(PY) benches/vxx_study.py

# VIN switch sampling near 1 V at ss -40 C (row S2 of doc/design_review.rst)
STUDY := build/study/sample_switch
sample-switch:
	mkdir -p $(STUDY)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(STUDY)/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > $(STUDY)/header.spice
	cp benches/sample_switch.sp $(STUDY)/
	cd $(STUDY) && OMP_NUM_THREADS=1 ngspice -b sample_switch.sp > run.log 2>&1
	grep '^vin = ' $(STUDY)/run.log

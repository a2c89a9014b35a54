PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
UNITS := u6 u8

.PHONY: all layouts netlist decks test rings model-bench coupling signoff sample-switch ron clean \
        settle sampling handoff bits vxx convert boot block-figures vxx-time vxx-study sweep mid-metal \
        lef lef-update lef-check

all: layouts lef

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	for unit in $(UNITS); do $(PY) -m cdac.build $$unit || exit 1; done

# the abstract of every listed cell into build/UNIT/lef, and its committed copy into lef/UNIT
lef: $(VENV)/installed
	for unit in $(UNITS); do $(PY) -m cdac.build $$unit --views lef || exit 1; done

lef-update: lef
	for unit in $(UNITS); do \
	  mkdir -p lef/$$unit && rm -f lef/$$unit/*.lef && cp build/$$unit/lef/*.lef lef/$$unit/ || exit 1; \
	done

# the committed abstracts read into OpenROAD over the kit's technology LEF, one size at a time
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
lef-check: $(VENV)/installed
	for unit in $(UNITS); do $(PY) -m tiles.lef_check --tech $(TECH_LEF) lef/$$unit/*.lef || exit 1; done

# rewrites the committed schematics from the sizing plan
netlist: $(VENV)/installed
	$(PY) -m cdac.schematics

# rewrites the committed V_xx and conversion decks
decks: $(VENV)/installed
	$(PY) -m cdac.vxx
	$(PY) -m cdac.convert
	$(PY) -m cdac.boot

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
	$(MAKE) --no-print-directory lef-check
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
# ff 85 C and ss -40 C, each bit's switch settling, and the V_xx codes and a whole
# conversion at both ends of the range at three corners; and the bootstrap driver at
# both low-supply corners and at ff -40 C, where the stress_high row also runs it at
# 1.95 V. No mismatch sample is run. signoff sim fails on a missed row.
CORNERS_settle := ss_m40
CORNERS_sampling := ss_m40
CORNERS_handoff := ff_85,ss_m40
CORNERS_bits := ss_m40
CORNERS_vxx := tt_27,ss_m40,ff_85
CORNERS_convert := tt_27,ss_m40,ff_85
AT_convert := --at vin=0.0675,1.1975
CORNERS_boot := ss_m40_lv,ff_85_lv,ff_m40
settle sampling handoff bits vxx convert boot: $(VENV)/installed
	mkdir -p build/bench
	status=0; \
	for unit in $(UNITS); do \
	  signoff sim signoff/cdac.toml $@ --schematic --corner $(CORNERS_$@) $(AT_$@) --samples 0 -D unit=$$unit \
	    --out build/bench/$@_$$unit > build/bench/$@_$$unit.log 2>&1 || status=1; \
	  cat build/bench/$@_$$unit.log; \
	done; \
	exit $$status

# The settle, sampling, V_xx, conversion and boot figures of both sizes, for make test.
# Every run folder's post script must print each figure, and a missed row does not
# fail here, because signoff run judges the rows.
FIGURES := settle:msb_settle_ns sampling:sampling_error_lsb vxx:inl_lsb vxx:inl_error_lsb convert:code_error \
           boot:boot_error_lsb boot:stress_v boot:hold_error_lsb
FIGURE_BENCHES := settle sampling vxx convert boot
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

# The full 256-code sweep beside the short vxx set, on the extracted block at every
# corner of both sizes, each run and log in build/sweep and each sim's wall time in
# build/sweep/time.txt. It reads the layouts as built. A missed row does not fail
# here, because signoff run judges the rows, but a missing run or figure does.
SWEEP_CORNERS := tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85
SWEEP_BENCHES := vxx_full vxx
SWEEP_FIGURES := inl_lsb inl_code dnl_lsb dnl_code
sweep: $(VENV)/installed
	rm -rf build/sweep
	mkdir -p build/sweep
	for unit in $(UNITS); do \
	  for bench in $(SWEEP_BENCHES); do \
	    start=$$(date +%s); \
	    signoff sim signoff/cdac.toml $$bench --corner $(SWEEP_CORNERS) --samples 0 -D unit=$$unit \
	      --out build/sweep/$${bench}_$$unit > build/sweep/$${bench}_$$unit.log 2>&1 \
	      || echo "signoff sim $$bench failed for $$unit, see build/sweep/$${bench}_$$unit.log"; \
	    echo "$$(date -u +%F) $$bench $$unit $$(( $$(date +%s) - start )) s" | tee -a build/sweep/time.txt; \
	  done; \
	done
	printf '%-12s' ''; printf ' %-37s' $(SWEEP_BENCHES); echo
	printf '%-4s %-7s' size corner; \
	for bench in $(SWEEP_BENCHES); do printf ' %8s' $(SWEEP_FIGURES); printf '  '; done; echo
	for unit in $(UNITS); do \
	  for corner in $$(echo $(SWEEP_CORNERS) | tr , ' '); do \
	    row=$$(printf '%-4s %-7s' $$unit $$corner); \
	    for bench in $(SWEEP_BENCHES); do \
	      run=build/sweep/$${bench}_$$unit/spec/$$bench/$$corner; \
	      test -d $$run || { echo "$$bench left no run for $$unit at $$corner"; exit 1; }; \
	      for figure in $(SWEEP_FIGURES); do \
	        value=$$(awk -v name=$$figure '$$1 == name && $$2 == "=" { n++; v = $$3 } END { if (n == 1) print v }' \
	          $$run/post.log 2>/dev/null); \
	        test -n "$$value" || { echo "$$bench printed no single $$figure in $$run"; exit 1; }; \
	        row="$$row $$(printf '%8s' $$value)"; \
	      done; \
	      row="$$row  "; \
	    done; \
	    echo "$$row"; \
	  done; \
	done

# The MID-metal fault on a patched copy of the project in build/mid_metal: alpha and
# the signed worst INL with its code on the extracted block, at every corner of both
# sizes, listed in build/mid_metal/table.txt. The patched block must pass drc, and lvs,
# without which signoff sim extracts nothing. signoff sim exits 1 for the rows that the
# fault misses, so only drc or a missing run or figure fails here.
MID_METAL := build/mid_metal
MID_METAL_CORNERS := tt_27 tt_m40 tt_85 ss_m40 ss_27 ss_85 ff_m40 ff_27 ff_85
mid-metal: $(VENV)/installed
	rm -rf $(MID_METAL)
	mkdir -p $(MID_METAL)/project/build
	cp -r tiles cdac signoff netlist benches $(MID_METAL)/project/
	ln -s $(CURDIR)/$(VENV) $(MID_METAL)/project/build/venv
	patch -d $(MID_METAL)/project -p1 --batch --forward --quiet -i $(CURDIR)/tests/faults/mid_metal.patch
	for unit in $(UNITS); do \
	  (cd $(MID_METAL)/project && build/venv/bin/python -m cdac.build $$unit) || exit 1; \
	  (cd $(MID_METAL)/project && signoff run signoff/cdac.toml --only drc -D unit=$$unit \
	    --out $(CURDIR)/$(MID_METAL)/drc_$$unit) > $(MID_METAL)/drc_$$unit.log 2>&1 \
	    || { echo "drc fails on the patched $$unit block, see $(MID_METAL)/drc_$$unit.log"; exit 1; }; \
	  (cd $(MID_METAL)/project && signoff sim signoff/cdac.toml parasitics vxx --samples 0 -D unit=$$unit \
	    --out $(CURDIR)/$(MID_METAL)/$$unit) > $(MID_METAL)/$$unit.log 2>&1 || true; \
	done
	echo "$$(date -u +%F) make mid-metal" > $(MID_METAL)/table.txt
	for unit in $(UNITS); do \
	  for corner in $(MID_METAL_CORNERS); do \
	    runs=$(MID_METAL)/$$unit/spec; \
	    alpha=$$(awk '$$1 == "alpha_lsb_node" { print $$3 }' $$runs/parasitics/$$corner/command.log 2>/dev/null); \
	    inl=$$(awk '$$1 == "worst" && $$2 == "INL" { print $$3, "LSB at code", $$7 }' $$runs/vxx/$$corner/post.log 2>/dev/null); \
	    test -n "$$alpha" && test -n "$$inl" || { echo "no alpha or INL for $$unit at $$corner"; exit 1; }; \
	    echo "$$unit $$corner alpha $$alpha INL $$inl" >> $(MID_METAL)/table.txt; \
	  done; \
	done
	cat $(MID_METAL)/table.txt

# VIN switch sampling near 1 V at ss -40 C (row S2 of doc/design_review.rst)
STUDY := build/study/sample_switch
sample-switch:
	mkdir -p $(STUDY)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(STUDY)/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > $(STUDY)/header.spice
	cp benches/sample_switch.sp $(STUDY)/
	cd $(STUDY) && OMP_NUM_THREADS=1 ngspice -b sample_switch.sp > run.log 2>&1
	grep '^vin = ' $(STUDY)/run.log

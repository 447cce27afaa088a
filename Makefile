# ----------------------------------------------------------------------------------------------------
# Makefile: build and tests of fatpulse
# ----------------------------------------------------------------------------------------------------
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all xschem rtl layout layout-png flow skew sweep flipmargin crossings tpw offset model-access model-cal vmin plots test test-generated test-rtl test-layout-rules test-post signoff
.SECONDARY:
all: xschem rtl layout

# fp_cal for d_cosim (one input and one output vector), and the whole-macro benches' stimulus: each
# MODE of benches/drv/fp_drv.sv run in Icarus and recorded as a d_source vector file.
rtl: build/rtl/fp_cal.vvp $(foreach m,0 1 2 3,build/rtl/drv$(m).st)

build/rtl/fp_cal.vvp: rtl/fp_cal_cosim.sv rtl/fp_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s fp_cal_cosim -o $@ $^

build/rtl/drvrec%.vvp: benches/drv/fp_drv_rec.sv benches/drv/fp_drv.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -P fp_drv_rec.MODE=$* -o $@ $^

build/rtl/drv%.st: build/rtl/drvrec%.vvp
	vvp -n $< +out=$@ >/dev/null

build/rtl/tb_fp_cal.vvp: rtl/fp_cal.sv tests/rtl/tb_fp_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_fp_cal -o $@ $^

# Tests: the calibration logic's bench, the measurement code's tests, then signoff on every
# configuration in signoff/ (the locked limits file and the parts it includes are not configurations).
test: all test-generated test-rtl test-layout-rules test-post signoff

test-rtl: build/rtl/tb_fp_cal.vvp
	vvp -n $<

# Generated netlists equal their generators' output
test-generated:
	tclsh spice/fp_array.tcl | diff -q - spice/fp_array.spice
	tclsh xschem/fp_rowload.tcl | diff -q - xschem/fp_rowload.sch

test-post:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

# Replica sweep, outside CI: all eight codes and the held-RWL flip at each corner of the lock, ss also
# at 85 C (RUN_TEMP names a temperature other than the corner's). The runs go one after another on one
# core, each timed into its wall_s; a run that fails leaves none, so runs/sweep.csv is not written.
SWEEP_RUNS := tt ss ff fs sf ss_85
SWEEP_SOURCES := benches/sweep.py benches/march.py benches/repsweep.sp benches/repflip.sp \
	benches/post/fp_post.py spice/fp_replica.spice spice/fp_rowdec.spice spice/fp_pulsegen.spice \
	signoff/parts/sweep.toml $(NETLISTS)
.NOTPARALLEL: runs/sweep.csv
sweep: runs/sweep.csv

runs/sweep.csv: benches/post/sweep_csv.py $(foreach run,$(SWEEP_RUNS),build/sweep/$(run)/wall_s)
	@mkdir -p runs
	python3 benches/post/sweep_csv.py $@ $(addprefix build/sweep/,$(SWEEP_RUNS))

build/sweep/%/wall_s: $(SWEEP_SOURCES) | all
	@rm -rf build/sweep/$* && mkdir -p build/sweep
	@corner=$(firstword $(subst _, ,$*)); at="$(if $(findstring _,$*),--at temp=$(lastword $(subst _, ,$*)))"; \
	echo "== sweep $*: signoff sim signoff/fatpulse.toml sweep --corner $$corner $$at"; \
	start=$$(date +%s); \
	signoff sim signoff/fatpulse.toml sweep --corner $$corner $$at --out build/sweep/$* && \
	echo $$(( $$(date +%s) - start )) > $@

# Read-flip margin of the aged replica cell with its RWL held, outside CI: benches/flipmargin.sp at fs and
# sf along the aged pull-up's shift at 1.08 and 1.32 V (up to the supply, where the pull-up's |Vgs| is
# zero with Q at 0) and along the supply at the product's 50 mV (down to 0.10 V, below where the cell
# holds or the RWL driver rises), with the bitline floating and held at VDD; seeds 1-10 at the product's
# point and beside each first flip; trap on Sparse on both sides of each first flip at fs. A point is one
# signoff sim call in build/flipmargin/NAME, NAME = CORNER_vVDD_sSHIFT_{float|held}[_trap][_nSEEDS],
# timed into its wall_s; each run's own time is in the csv. Below 0.55 V a run lasts 5 us, since the RWL
# driver takes up to microseconds to rise there. 352 runs in 280 calls: 33 minutes of calls, two side by
# side (make -j 2); one at a time with plain make.
FM_SHIFTS_108 := $(shell seq -f %.2f 0.05 0.05 1.05) 1.08
FM_SHIFTS_132 := $(shell seq -f %.2f 0.05 0.05 1.30) 1.32
FM_VDDS := 1.32 1.26 1.20 1.14 1.08 1.00 0.90 0.80 0.70 0.60 0.50 0.45 0.40 0.35 0.30 0.25 0.20 0.15 0.10
FM_NOMINAL := $(foreach c,fs sf,$(foreach b,float held,$(foreach s,$(FM_SHIFTS_108),$(c)_v1.08_s$(s)_$(b)) \
	$(foreach s,$(FM_SHIFTS_132),$(c)_v1.32_s$(s)_$(b)) $(foreach v,$(FM_VDDS),$(c)_v$(v)_s0.05_$(b))))
FM_SEEDED := $(foreach c,fs sf,$(foreach b,float held,$(c)_v1.08_s0.05_$(b)_n10)) \
	fs_v1.08_s0.55_held_n10 fs_v1.32_s0.70_held_n10 fs_v0.30_s0.05_held_n10 fs_v0.25_s0.05_float_n10
FM_TRAP := fs_v1.08_s0.55_held_trap fs_v1.08_s0.60_held_trap fs_v1.32_s0.70_held_trap fs_v1.32_s0.75_held_trap \
	fs_v0.30_s0.05_held_trap fs_v0.25_s0.05_held_trap fs_v0.25_s0.05_float_trap fs_v0.20_s0.05_float_trap
FM_POINTS := $(sort $(FM_NOMINAL) $(FM_SEEDED) $(FM_TRAP))
FM_SOURCES := benches/flipmargin.sp spice/fp_replica.spice spice/fp_rowdec.spice signoff/parts/flipmargin.toml \
	$(NETLISTS)
FM_WALLS := $(foreach p,$(FM_POINTS),build/flipmargin/$(p)/wall_s)

# runs/flipmargin.csv is written by every make flipmargin, after its points: under .SECONDARY a missing
# wall_s would not make a csv target out of date, so points added to the grid would not reach it.
flipmargin: benches/post/flipmargin_csv.py benches/post/fp_post.py $(FM_WALLS)
	@mkdir -p runs
	@echo "== flipmargin_csv: runs/flipmargin.csv from $(words $(FM_POINTS)) points under build/flipmargin"
	@python3 benches/post/flipmargin_csv.py runs/flipmargin.csv $(addprefix build/flipmargin/,$(FM_POINTS))

build/flipmargin/%/wall_s: $(FM_SOURCES) | all
	@rm -rf build/flipmargin/$* && mkdir -p build/flipmargin/$*
	@set -- $(subst _, ,$*); corner=$$1; vdd=$${2#v}; shift=$${3#s}; held=0; trap=0; samples=0; \
	[ "$$4" = held ] && held=1; for word in "$${@:5}"; do case $$word in trap) trap=1;; n*) samples=$${word#n};; esac; done; \
	tstop=$$(awk -v v=$$vdd 'BEGIN { print (v >= 0.55 ? "105n" : "5u") }'); \
	echo "== flipmargin $*"; start=$$EPOCHREALTIME; \
	signoff sim signoff/fatpulse.toml flipmargin --corner $$corner --at vdd=$$vdd --at shift=$$shift --at held=$$held \
	  --at trap=$$trap --at tstop=$$tstop --samples $$samples -j 1 --out build/flipmargin/$*/sim \
	  >build/flipmargin/$*/sim.log 2>&1 || { cat build/flipmargin/$*/sim.log; exit 1; }; \
	awk -v a=$$start -v b=$$EPOCHREALTIME 'BEGIN { printf "%.1f\n", b - a }' > $@

# Read pulse width against code at the five corners of the lock, outside CI: one pulsegen run a corner,
# one after another on one core, written to runs/tpw.csv.
TPW_CORNERS := tt ss ff fs sf
TPW_SOURCES := benches/pulsegen.sp spice/fp_rowdec.spice spice/fp_pulsegen.spice signoff/parts/periphery.toml \
	$(NETLISTS)
.NOTPARALLEL: runs/tpw.csv
tpw: runs/tpw.csv

runs/tpw.csv: benches/post/tpw_csv.py $(foreach corner,$(TPW_CORNERS),build/tpw/$(corner)/done)
	@mkdir -p runs
	python3 benches/post/tpw_csv.py $@ $(addprefix build/tpw/,$(TPW_CORNERS))

build/tpw/%/done: $(TPW_SOURCES) | all
	@rm -rf build/tpw/$* && mkdir -p build/tpw
	signoff sim signoff/fatpulse.toml pulsegen --corner $* --samples 0 --out build/tpw/$* >build/tpw/$*.log 2>&1 \
	  || { cat build/tpw/$*.log; exit 1; }
	touch $@

# Offset of the array sense amplifier at one corner, outside CI: the offset bench with the seeds that
# signoff gives its 50 samples (1-50), one sample at a time, written to runs/offset.csv.
OFFSET_CORNER := tt
offset: runs/offset.csv

runs/offset.csv: benches/post/offset_csv.py build/offset/done
	@mkdir -p runs
	python3 benches/post/offset_csv.py $@ build/offset $(OFFSET_CORNER) 50

build/offset/done: benches/offset.sp signoff/parts/slice.toml build/layout/fp_colslice.gds \
	build/xschem/fp_colslice.spice | all
	@rm -rf build/offset && mkdir -p build
	signoff sim signoff/fatpulse.toml offset --corner $(OFFSET_CORNER) --samples 50 -j 1 --out build/offset \
	  >build/offset.log 2>&1 || { cat build/offset.log; exit 1; }
	touch $@

# Access time of the model over temperature at ss, 1.08 V, outside CI: the march's block runs at each
# temperature give fp_model its parameters (the replica sweep, the read path, repoffset and repflip:
# about 6 minutes of one core a temperature).
MODEL_TEMPS := -40,0,27,85
model-access: runs/model_access.csv

runs/model_access.csv: benches/post/model_access_csv.py build/model_access/done
	@mkdir -p runs
	python3 benches/post/model_access_csv.py $@ build/model_access

build/model_access/done: benches/march.py benches/readpath.sp benches/repsweep.sp benches/repoffset.sp benches/repflip.sp \
	benches/post/fp_agree.py benches/drv/fp_model_march.sv rtl/fp_model.sv rtl/fp_cal.sv | all
	@rm -rf build/model_access && mkdir -p build
	signoff sim signoff/fatpulse.toml model --corner ss --samples 0 --at temp=$(MODEL_TEMPS) -j 1 \
	  --out build/model_access >build/model_access.log 2>&1 || { cat build/model_access.log; exit 1; }
	touch $@

# The model's calibration against its own sweep and against the transistors' replica sweep over many
# seeds at tt, ss and ff, outside CI: the model bench gives the parameters and the transistors' shortest
# pass at each corner, then fp_model_cal.sv draws a replica offset a seed with the array sense
# amplifier's worst sigma of the clean-clone CI run of commit b37f810 (10.04 mV at ff).
MODEL_CAL_CORNERS := tt ss ff
MODEL_CAL_SEEDS := 500
MODEL_CAL_SIGMA := 10.04
model-cal: runs/model_cal.csv

runs/model_cal.csv: benches/post/model_cal_csv.py $(foreach c,$(MODEL_CAL_CORNERS),build/model_cal/$(c).log)
	@mkdir -p runs
	python3 benches/post/model_cal_csv.py $@ $(MODEL_CAL_SIGMA) $(foreach c,$(MODEL_CAL_CORNERS),$(c)=build/model_cal/$(c).log=build/model_cal/$(c)/spec/model/$(c)/command.log)

build/model_cal/fp_model_cal.vvp: rtl/fp_cal.sv rtl/fp_model.sv benches/drv/fp_model_cal.sv
	@mkdir -p build/model_cal
	iverilog -g2012 -Wall -s fp_model_cal -o $@ $^

build/model_cal/%.log: build/model_cal/fp_model_cal.vvp benches/march.py benches/readpath.sp benches/repsweep.sp benches/repoffset.sp \
	benches/repflip.sp benches/post/fp_agree.py | all
	@rm -rf build/model_cal/$* && mkdir -p build/model_cal
	signoff sim signoff/fatpulse.toml model --corner $* --samples 0 --out build/model_cal/$* \
	  >build/model_cal/$*.sim.log 2>&1 || { cat build/model_cal/$*.sim.log; exit 1; }
	vvp -n $< +params=build/model_cal/$*/spec/model/$*/fp_model.params +seeds=$(MODEL_CAL_SEEDS) \
	  +sigma_mv=$(MODEL_CAL_SIGMA) >$@.tmp && mv $@.tmp $@

# The calibrated code against supply down to the macro's Vmin, outside CI: at tt, fs and sf (each at its
# own temperature), the model bench (replica sweep, read path, fp_model with fp_cal) and the split bench
# at the calibrated code, one point a supply under build/vmin/CORNER_VDD with each run's wall time. The
# supplies run from 1.32 V down to the first point that does not pass, then in 50 mV steps below the
# last that did (benches/vmin.sh). About 13 minutes of one core a point; `make -j3 vmin` runs the
# three corners side by side.
VMIN_CORNERS := tt fs sf
VMIN_SUPPLIES := 1.32 1.2 1.08 1.0 0.9 0.8
VMIN_STEP := 0.05
VMIN_FLOOR := 0.5
VMIN_SOURCES := benches/vmin.sh benches/march.py benches/readpath.sp benches/repsweep.sp benches/repoffset.sp \
	benches/repflip.sp benches/split.sp benches/post/fp_agree.py benches/post/fp_post.py \
	benches/drv/fp_drv.sv benches/drv/fp_model_march.sv rtl/fp_model.sv rtl/fp_cal.sv signoff/parts/macro.toml \
	signoff/parts/split.toml $(wildcard spice/*.spice) $(NETLISTS) build/layout/fp_colslice.gds
vmin: runs/vmin.csv

runs/vmin.csv: benches/post/vmin_csv.py $(foreach c,$(VMIN_CORNERS),build/vmin/$(c).done)
	@mkdir -p runs
	python3 benches/post/vmin_csv.py $@ build/vmin $(VMIN_CORNERS)

build/vmin/%.done: $(VMIN_SOURCES) | all
	@mkdir -p build/vmin && rm -rf build/vmin/$*_* build/vmin/$*.log
	benches/vmin.sh $* build/vmin "$(VMIN_SUPPLIES)" $(VMIN_STEP) $(VMIN_FLOOR) >build/vmin/$*.log 2>&1 \
	  || { cat build/vmin/$*.log; exit 1; }
	touch $@

# Datasheet plots from the recorded runs/*.csv, with matplotlib (not installed by .ci/run). The csv
# files are written again only by their own targets (make tpw, make sweep, make offset, make
# model-access), which simulate.
plots:
	python3 benches/post/datasheet_plots.py runs doc

xschem: $(NETLISTS)

# Column slice and replica slice, drawn by one Magic script. A Tcl error outside its drawing loop
# still exits 0, so the GDS files are removed first and tested after.
layout: build/layout/fp_colslice.gds

build/layout/fp_colslice.gds: layout/fp_colslice.tcl
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fp_colslice.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	test -s build/layout/fp_colslice.gds && test -s build/layout/fp_repslice.gds

test-layout-rules: layout
	python3 layout/check_rules.py build/layout/fp_colslice.gds
	python3 layout/check_rules.py build/layout/fp_repslice.gds

layout-png: layout
	python3 layout/fp_colslice_png.py build/layout doc/fp_colslice_layout.png

flow:
	tclsh flow/flow.tcl

# The whole-macro march at fs and sf, outside CI (about 50 minutes of two cores); its printed figures
# and rows, misses included, are recorded in runs/skew.txt.
skew: all
	@mkdir -p build runs
	signoff sim signoff/fatpulse.toml march --corner fs,sf --samples 0 -j 2 --out build/skew >build/skew.log 2>&1 \
	  || echo "signoff sim exited with $$?" >>build/skew.log
	{ echo "# generated by make skew: signoff sim signoff/fatpulse.toml march --corner fs,sf --samples 0"; \
	  grep -E '^(march |row |signoff sim exited)' build/skew.log; } > runs/skew.txt
	cat runs/skew.txt
	@grep -q '^march fs' runs/skew.txt && grep -q '^march sf' runs/skew.txt || { echo "skew: a corner printed no figures"; exit 1; }

# Each block's shortest bench at the corner crossings, outside CI (about an hour of one core). The
# figures, signoff's verdict on each row a run judged and each run's time are recorded in runs/.
crossings: all
	rm -rf build/crossings && mkdir -p runs
	benches/crossings.sh build/crossings; status=$$?; \
	for f in figures.csv rows.txt times.csv; do \
	  { echo "# generated by make crossings (benches/crossings.sh): $$f of build/crossings"; \
	    cat build/crossings/$$f; } > runs/crossings_$$f; done; exit $$status

# xschem comments out the top cell's .subckt line; it is restored so that the SPICE levels above can
# instantiate the leaf. Each cell netlists into a folder of its own, so parallel runs never collide.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/.$* "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem/.$* $< >build/xschem/.$*/log 2>&1
	@test -s build/xschem/.$*/$*.spice || { cat build/xschem/.$*/log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/.$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

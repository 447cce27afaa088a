# ----------------------------------------------------------------------------------------------------
# Makefile: build and tests of fatpulse
# ----------------------------------------------------------------------------------------------------
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all xschem rtl layout layout-png flow test test-generated test-rtl test-layout-rules test-post signoff
.SECONDARY:
all: xschem rtl layout

# fp_cal for d_cosim (one input and one output vector), and the whole-macro benches' stimulus: each
# MODE of benches/drv/fp_drv.sv run in Icarus and recorded as a d_source vector file.
rtl: build/rtl/fp_cal.vvp $(foreach m,0 1 2,build/rtl/drv$(m).st)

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

# xschem comments out the top cell's .subckt line; it is restored so that the SPICE levels above can
# instantiate the leaf. Each cell netlists into a folder of its own, so parallel runs never collide.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/.$* "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem/.$* $< >build/xschem/.$*/log 2>&1
	@test -s build/xschem/.$*/$*.spice || { cat build/xschem/.$*/log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/.$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

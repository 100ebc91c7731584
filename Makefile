# Ilirez build, simulation and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ilirez_pair ilirez_tail ilirez_settle ilirez_varactor ilirez_bank ilirez_mimload ilirez_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LINE := build/line/ilirez_line.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists line lvs_netlist layout extract layout_picture sim test check clean plots crossings once model

all: netlists line lvs_netlist

netlists: $(NETLISTS)

line: $(LINE)

# xschem exits 0 even when it writes nothing, so the subcircuit is checked here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# The drawn core's LVS netlist: the leaves as xschem writes them for LVS (a
# varactor's units as m), the core without its estimated wire loads, which
# the extraction replaces.
LVS_LEAVES := $(CELLS:%=build/lvs/%.spice)

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_netlist 1' \
	    -o build/lvs -N $*.spice $< > build/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/lvs/$*.log)"; rm -f $@; exit 1; }

build/lvs/ilirez_core.spice: spice/ilirez_core.spice $(LVS_LEAVES)
	cat $(LVS_LEAVES) > $@
	sed -e '/^cwire_/d' spice/ilirez_core.spice >> $@
	@! grep -n '^cwire_' $@

lvs_netlist: build/lvs/ilirez_core.spice

$(LINE): line/taper.tcl line/taper_lib.tcl
	@mkdir -p build/line
	tclsh line/taper.tcl -out $@

# The core script sources a drawing script for each leaf. Magic exits 0
# after a script error, so the log is checked too.
LAYOUT_LEAVES := $(CELLS:%=layout/%.tcl)

layout: layout/ilirez_core.tcl $(LAYOUT_LEAVES)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ilirez_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@! grep -n -E '^Error|invalid command|can.t read' build/layout/magic.log || { echo "Magic stopped in layout/ilirez_core.tcl or a leaf script it sources (see build/layout/magic.log)"; exit 1; }

# The project's own extraction of the drawn core, with parallel fingers
# merged and resistor-body capacitance moved to the resistor ends
CORE_PORTS := vdd vss ibias en b3 b2 b1 b0 vtune tank_p tank_n out_p out_n

extract: layout
	@mkdir -p build/extracted_own
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extracted_own/magic.log 2>&1 < /dev/null
	@! grep -n -E '^Error|invalid command|can.t read| errors' build/extracted_own/magic.log || { echo "Magic failed in layout/extract.tcl (see build/extracted_own/magic.log)"; exit 1; }
	tclsh layout/merge.tcl build/extracted_own/ilirez_core_flat.spice build/extracted_own/ilirez_core.spice \
	    ilirez_core "$(CORE_PORTS)" build/layout/ilirez_core_flat.ext

sim: all
	signoff sim signoff/ilirez.toml main --corner tt

test:
	tclsh tests/all.tcl

# The configurations run side by side, each into its own log, which is
# printed once all have ended. doc/cpu_watch.tcl notes the CPU time of every
# ngspice run meanwhile; the shell's times gives each configuration's CPU
# time in all, and doc/ci_budget.tcl holds it against CI's 2-core budget.
check:
	@mkdir -p build/check; start=$$(date +%s); \
	$(MAKE) all extract test || exit 1; \
	echo $$(( $$(date +%s) - start )) > build/check/build.seconds; \
	rm -f build/check/stop build/check/cpu.txt; \
	tclsh doc/cpu_watch.tcl build/check/cpu.txt build/check/stop & watch=$$!; \
	jobs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== starting signoff run $$config"; \
	    ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; \
	      times > build/check/$$name.times ) & jobs="$$jobs $$!"; \
	done; \
	wait $$jobs; touch build/check/stop; wait $$watch; \
	echo $$(( $$(date +%s) - start )) > build/check/wall.seconds; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== bench run times"; \
	for config in $(CONFIGS); do \
	    echo "-- $$config"; tclsh doc/bench_times.tcl build/signoff/$$(basename $$config .toml) build/check/cpu.txt || status=1; \
	done; \
	echo "== time budget"; \
	tclsh doc/ci_budget.tcl build/check $(foreach c,$(CONFIGS),$(basename $(notdir $(c)))) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Datasheet picture of the drawn core (needs KLayout's Python module)
layout_picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ilirez_core.gds doc/layout.png

# The behavioural model compiled for ngspice, and its example deck run on the
# card that the model bench fitted at the typical corner (signoff run, or
# signoff sim signoff/ilirez.toml model --corner tt, writes it)
MODEL_CARD ?= build/signoff/ilirez/spec/model/tt/ilirez_vco_fit.model

build/model/ilirez_vco.osdi: model/ilirez_vco.va
	@mkdir -p build/model
	rm -f $@
	openvaf -o $@ $< > build/model/openvaf.log 2>&1; cat build/model/openvaf.log
	@test -s $@ || { echo "OpenVAF wrote no $@ (see build/model/openvaf.log)"; exit 1; }

model: build/model/ilirez_vco.osdi
	@test -s $(MODEL_CARD) || { echo "no fitted card $(MODEL_CARD): run the model bench first"; exit 1; }
	cp $(MODEL_CARD) build/model/ilirez_vco_fit.model
	cd build/model && ngspice -b ../../model/example.sp > example.log 2>&1; status=$$?; cat example.log; exit $$status

# Datasheet plots (needs gnuplot): the model bench's run at tt, the noise
# bench's run at tt, the start-up record of the main bench at tt and the
# post log of the settling bench at tt. The defaults are the folders that
# signoff run and make once leave.
PLOT_MODEL ?= build/signoff/ilirez/spec/model/tt
PLOT_NOISE ?= build/signoff/ilirez/spec/noise/tt
PLOT_MAIN ?= build/signoff/ilirez/spec/main/tt/main.dat
PLOT_SETTLING ?= $(firstword $(wildcard build/signoff/ilirez-once*/spec/settling/tt/post.log))
plots:
	tclsh doc/plots.tcl $(PLOT_MODEL) $(PLOT_NOISE) $(PLOT_MAIN) $(PLOT_SETTLING)

# Crossing corners, run once outside CI
crossings: all
	signoff sim benches/crossings.toml tuning negres \
	    --corner ff_hot_low,ss_cold_passives_low,ff_hot_passives_high --samples 0

# Once-only checks outside CI. The tail-current check runs a copy of the core
# in which a 0 V source takes the place of rwire_tail, with a copy of the
# fixture around it. Both copies are made here from the current files, so
# they follow the core as it changes. The copies are schematics: they include
# the leaf netlists, because the sign-off's library holds the drawn core
# alone.
SENSE := build/once/ilirez_core_sense.spice build/once/fixture_sense.spice

# A schematic copy of the core, ilirez_core_NAME, with the leaf netlists
# included and CORE_EDIT_NAME applied, checked for the line CORE_CHECK_NAME.
CORE_EDIT_sense := -e 's/^rwire_tail tail_pair tail .*/vsense_tail tail_pair tail 0\nhsense_tail tail_current vss vsense_tail 1/'
CORE_CHECK_sense := ^vsense_tail
CORE_EDIT_strap := -e 's/^rwire_tail tail_pair tail \(.*\)/rwire_tail tail_pair tail_l \1\nlstrap tail_l tail {lstrap}/'
CORE_CHECK_strap := ^lstrap
CORE_EDIT_vm :=
CORE_CHECK_vm := ^xvar

build/once/ilirez_core_%.spice: spice/ilirez_core.spice $(NETLISTS)
	@mkdir -p build/once
	{ for cell in $(CELLS); do echo ".include ../xschem/$$cell.spice"; done; \
	sed -e 's/^\.subckt ilirez_core /.subckt ilirez_core_$* /' \
	    -e 's/^\.ends ilirez_core$$/.ends ilirez_core_$*/' $(CORE_EDIT_$*) $<; } > $@
	@grep -q '^\.subckt ilirez_core_$* ' $@ && grep -q '$(CORE_CHECK_$*) ' $@ || \
	    { echo "$< has no ilirez_core subcircuit with the line that the $* copy edits"; rm -f $@; exit 1; }

# A fixture copy around each core copy ilirez_core_NAME. The gate-resistance
# copy is flat, as extracted, so its copy names the inner nets as the
# extraction does (xdut.xvar_w3 for xdut.xvar.w3). The strap copy sets the
# inductance's default.
build/once/fixture_%.spice: benches/fixture.spice
	@mkdir -p build/once
	sed -e 's#^\.include \.\./spice/ilirez_core\.spice#.include ilirez_core_$*.spice$(if $(filter strap,$*),\n.param lstrap=1e-15)#' \
	    -e 's#^\.include \.\./#.include ../../#' \
	    -e 's/^\(xdut .*\) ilirez_core$$/\1 ilirez_core_$*/' \
	    $(if $(filter gate,$*),-e 's/xdut\.\(x[a-z0-9]*\)\./xdut.\1_/g') $< > $@
	@grep -q '^\.include ilirez_core_$*\.spice' $@ && grep -q '^xdut .* ilirez_core_$*$$' $@ || \
	    { echo "$< has no core include or xdut line to redirect"; rm -f $@; exit 1; }

# The tail strap check runs a copy of the core with an inductor lstrap in
# series with rwire_tail, and a copy of the fixture around it.
STRAP := build/once/ilirez_core_strap.spice build/once/fixture_strap.spice

# The pair's gate resistance check runs a copy of the extracted core with the
# gate resistance of the drawn pair fingers, each contacted at both ends, at
# the high resistor corner with 10% added for 85 C (doc/layout.rst), in series
# with the gate of each of the four merged pair devices, and copies of the
# fixture and the negres deck around it. The copied core is flat, so the
# deck's copy names its inner nets as the extraction does (xdut.xvar_w3).
GATE := build/once/ilirez_core_gate.spice build/once/fixture_gate.spice build/once/negres_gate.sp

build/once/ilirez_core_gate.spice: build/extracted_own/ilirez_core.spice
	@mkdir -p build/once
	awk '/^\.subckt ilirez_core / { $$2 = "ilirez_core_gate" } \
	     /^\.ends/ { $$0 = ".ends ilirez_core_gate" } \
	     /^X.* (tp_pair|tn_pair) .*sky130_fd_pr__[np]fet_01v8_lvt l=0.35 / && ($$3 == "tp_pair" || $$3 == "tn_pair") { \
	         gate = "g_" tolower($$1); print "r" gate, $$3, gate, ($$0 ~ /pfet/ ? "4.6" : "3.4"); $$3 = gate } { print }' $< > $@
	@test $$(grep -c '^rg_x' $@) -eq 4 && grep -q '^\.subckt ilirez_core_gate ' $@ || \
	    { echo "$< has no ilirez_core with four lvt pair devices gated by tp_pair or tn_pair"; rm -f $@; exit 1; }

build/once/negres_gate.sp: benches/negres.sp
	@mkdir -p build/once
	sed -e 's#^\.include fixture\.spice#.include $$ROOT/build/once/fixture_gate.spice#' \
	    -e 's#^\.include \.\./#.include $$ROOT/#' \
	    -e 's/xdut\.\(x[a-z0-9]*\)\./xdut.\1_/g' $< > $@
	@grep -q '^\.include \$$ROOT/build/once/fixture_gate\.spice' $@ || \
	    { echo "$< has no fixture include to redirect"; rm -f $@; exit 1; }

# The tuning bench on the schematic: a copy of the core named apart, so that
# the sign-off does not put the extraction in its place, with the leaf netlists
# of xschem (each varactor section one instance with VM) and the extracted
# wire loads of spice/ilirez_core.spice, and copies of the fixture and the
# deck around it.
VMCOPY := build/once/ilirez_core_vm.spice build/once/fixture_vm.spice build/once/tuning_vm.sp

build/once/tuning_vm.sp: benches/tuning.sp
	@mkdir -p build/once
	sed -e 's#^\.include fixture\.spice#.include $$ROOT/build/once/fixture_vm.spice#' $< > $@
	@grep -q '^\.include \$$ROOT/build/once/fixture_vm\.spice' $@ || \
	    { echo "$< has no fixture include to redirect"; rm -f $@; exit 1; }

# The last but one line runs the tuning bench on that schematic copy at the
# sign-off's seeds: the fine-tune gain's spread without the extraction's m
# form, in which a section's stripes share one mismatch draw. It is for
# information beside the mismatch rows. The power-up check runs last.
once: all extract $(SENSE) $(STRAP) $(GATE) $(VMCOPY)
	signoff sim benches/once.toml tail_sense pushing_fm settling strap_2f0 --corner tt --samples 0
	signoff sim benches/once.toml negres_probe --corner tt --samples 0 --schematic
	signoff sim benches/gate_resistance.toml negres_gate --corner ss_cold --samples 0
	signoff sim benches/once.toml tuning_vm --corner tt --samples 5
	signoff sim benches/once.toml powerup_op --corner tt,ss_cold,ff_hot --samples 0

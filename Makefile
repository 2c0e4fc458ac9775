PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELLS := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON ?= python3

LEAVES := akagate_bias akagate_fgbuf akagate_diffamp akagate_rnet
NETLISTS := $(LEAVES:%=build/spice/%.sp) build/spice/akagate_ctrl.sp
# small-signal benches that start their operating point from the real wake
FIXTURE_BENCHES := gain cmrr noise loop
BENCHFILES := $(FIXTURE_BENCHES:%=build/bench/%_nodes.inc) $(FIXTURE_BENCHES:%=build/bench/%_restart.inc) build/bench/supply_vds.inc
BENCHES := wake gain gain_cm cmrr drift loop noise supply startup powerup
CORNER ?= tt

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists benchfiles layout layout-png layout-rules model diffamp-two-stage curves ctrl-flow power-up-slow-ramp test signoff $(BENCHES) clean

all: netlists benchfiles layout model

netlists: $(NETLISTS)

benchfiles: $(BENCHFILES)

# xschem needs its user folder even with an empty HOME
build/spice/%.sp: xschem/%.sch
	mkdir -p $(HOME)/.xschem build/xschem build/spice
	xschem --rcfile $(XSCHEMRC) -q -x -n -s --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	test -s build/xschem/$*.spice
	cp build/xschem/$*.spice $@

build/ctrl/akagate_ctrl.json: rtl/akagate_ctrl.sv scripts/synth_ctrl.ys
	mkdir -p build/ctrl
	cp $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/ctrl/typ.lib
	yosys -q -l build/ctrl/yosys.log -s scripts/synth_ctrl.ys

build/spice/akagate_ctrl.sp: build/ctrl/akagate_ctrl.json scripts/ctrl_spice.py
	mkdir -p build/spice
	$(PYTHON) scripts/ctrl_spice.py $< $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# a bench that includes its own generated top level passes it on as a netlist
build/bench/%_nodes.inc build/bench/%_restart.inc: benches/%.sp spice/akagate.sp $(NETLISTS) scripts/fixture_nodes.py
	mkdir -p build/bench
	$(PYTHON) scripts/fixture_nodes.py $< spice/akagate.sp $(NETLISTS) $(filter build/bench/%_top.inc,$^) build/bench/$*_nodes.inc build/bench/$*_restart.inc

build/bench/curves/%_nodes.inc build/bench/curves/%_restart.inc: benches/curves/%.sp spice/akagate.sp $(NETLISTS) scripts/fixture_nodes.py
	mkdir -p build/bench/curves
	$(PYTHON) scripts/fixture_nodes.py $< spice/akagate.sp $(NETLISTS) build/bench/curves/$*_nodes.inc build/bench/curves/$*_restart.inc

build/bench/loop_nodes.inc build/bench/loop_restart.inc: build/bench/loop_top.inc

build/bench/loop_top.inc: spice/akagate.sp $(NETLISTS) scripts/loop_netlist.py scripts/fixture_nodes.py
	mkdir -p build/bench
	$(PYTHON) scripts/loop_netlist.py spice/akagate.sp $(NETLISTS) $@

build/bench/supply_vds.inc: benches/supply.sp spice/akagate.sp $(NETLISTS) scripts/mos_vds.py scripts/fixture_nodes.py
	mkdir -p build/bench
	$(PYTHON) scripts/mos_vds.py $< spice/akagate.sp $(NETLISTS) $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# Verilog-A model of the amplifier
model: build/model/akagate.osdi

build/model/akagate.osdi: model/akagate.va
	mkdir -p build/model
	openvaf $< -o $@

# Magic leaves EXTBlock out of its GDS, so the rppd marker is added afterwards
layout: build/gds/akagate_fgbuf.gds

build/gds/akagate_fgbuf.gds: layout/akagate_fgbuf.tcl scripts/extblock.py
	rm -rf build/layout
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/akagate_fgbuf.tcl < /dev/null > magic.log 2>&1
	grep -q "^m3 clashes: 0$$" build/layout/magic.log
	$(PYTHON_EXE) scripts/extblock.py build/layout/akagate_fgbuf.gds $@

layout-png: build/gds/akagate_fgbuf.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/akagate_fgbuf_layout.png

# the control logic through the stock ORFS flow and its timing runs, under a minute
ctrl-flow: build/ctrl_flow/figures.txt

build/ctrl_flow/figures.txt: build/spice/akagate_ctrl.sp scripts/ctrl_flow.py scripts/ctrl_netlist.py $(wildcard scripts/ctrl_flow/*)
	$(PYTHON) scripts/ctrl_flow.py

test: all ctrl-flow
	$(PYTHON) -m pytest -q tests

$(BENCHES): all
	signoff sim signoff/akagate.toml $@ --corner $(CORNER) --samples 0

# power-up with EN high and RST low on a 10 ms supply ramp at the fast corner, outside CI
power-up-slow-ramp: all
	signoff sim signoff/akagate.toml powerup --corner fast --at t_ramp=10m --at vcm=0.25,0.66 --samples 0

# every configuration in signoff/, as CI runs them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# LU.b and wide-line spacing margins of the drawn buffer; the kit's DRC stays the judge
layout-rules: build/gds/akagate_fgbuf.gds
	$(PYTHON) scripts/layout_rules.py --top akagate_fgbuf $<

# difference stage alone against two-stage variants, by hand at three corners and outside CI
# per corner: MOS, resistor and capacitor libraries, temperature, VDD, and the akagate_bias VBP
# current that diffamp_vbp_current.sp prints there
DIFFAMP_CORNERS := tt slow fast
diffamp_tt := mos_tt res_typ cap_typ 27 1.2 2.641u
diffamp_slow := mos_ss res_wcs cap_wcs -40 1.08 1.237u
diffamp_fast := mos_ff res_bcs cap_bcs 85 1.32 4.111u

build/diffamp/%/diffamp_corner.inc:
	mkdir -p $(@D)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	set -- $(diffamp_$*); printf '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n.param vsup = %s\n.param ibias = %s\n' "$$@" > $@

diffamp-two-stage: $(DIFFAMP_CORNERS:%=build/diffamp/%/diffamp_corner.inc) build/spice/akagate_diffamp.sp build/spice/akagate_rnet.sp build/spice/akagate_bias.sp
	@for corner in $(DIFFAMP_CORNERS); do \
	  for deck in diffamp_vbp_current diffamp_two_stage; do \
	    (cd build/diffamp/$$corner && ngspice -b $(CURDIR)/benches/$$deck.sp > $$deck.log 2>&1) \
	      || { echo "diffamp-two-stage: $$deck failed at $$corner, see build/diffamp/$$corner/$$deck.log"; exit 1; }; \
	    sed -n "s/^\([a-z0-9_.]* = .*\)/$$corner \1/p" build/diffamp/$$corner/$$deck.log; \
	  done; \
	done

# datasheet curves, outside CI: plots in doc/, tables and summary.md in build/curves/
# linearity is the Verilog-A model, from the bench of make linearity at tt
CURVES := wake gain cmrr noise gain_cm linearity
CURVE_DECKS := gain_sweep cmrr_sweep noise_sweep
CURVE_BENCHFILES := $(CURVE_DECKS:%=build/bench/curves/%_nodes.inc) $(CURVE_DECKS:%=build/bench/curves/%_restart.inc)

curves: all $(CURVE_BENCHFILES)
	rm -rf build/curves
	@for run in $(CURVES); do \
	  $(PYTHON) scripts/curves.py simulate $$run || exit 1; \
	  $(PYTHON) scripts/bench_cpu.py build/curves/$$run || exit 1; \
	done
	$(PYTHON) scripts/curves.py plot

# long records of the Verilog-A model, outside CI: per target its bench of RECORDS_CONFIG and
# its corners; figures and tables in build/records/TARGET.md, runs under build/records/TARGET/
RECORDS := linearity duty-cycle
RECORDS_CONFIG := benches/records/records.toml
record_linearity := linearity tt slow fast
record_duty-cycle := duty_cycle tt
.PHONY: $(RECORDS)

$(RECORDS): all
	rm -rf build/records/$@ build/records/$@.md
	mkdir -p build/records
	@set -- $(record_$@); bench=$$1; shift; corners=$$(echo $$* | tr ' ' ,); \
	command="signoff sim $(RECORDS_CONFIG) $$bench --corner $$corners --samples 0 --out build/records/$@ -j 2"; \
	echo "$$command"; \
	$$command > build/records/$@.log 2>&1 || { cat build/records/$@.log; echo "$@: $$command failed"; exit 1; }; \
	cat build/records/$@.log; \
	{ printf '# Record %s of the Verilog-A model\n\nMade by `%s`.\n\n' $@ "$$command"; \
	  for corner in $$*; do \
	    table=build/records/$@/spec/$$bench/$$corner/$$bench.md; \
	    test -s $$table || { echo "$@: no $$table" >&2; exit 1; }; \
	    cat $$table; echo; \
	  done; } > build/records/$@.md.part && mv build/records/$@.md.part build/records/$@.md
	@echo "$@: build/records/$@.md"

clean:
	rm -rf build

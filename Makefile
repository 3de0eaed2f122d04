# clomod build: leaf netlists, encoder, synthesized encoder netlist

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := unit_array predriver predriver_mid predriver_taps servo_ota servo_pass clock_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists encoder clean test demo taps crossings ibias rail plots

all: netlists encoder build/layout/unit_array_merged.spice build/flow/encoder_6_final.odb build/flow/encoder_routed.sp

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# ENCODER
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

encoder: build/encoder/encoder_gates.sp build/encoder/link_source.vvp

build/encoder/link_source.vvp: tb/link_source.sv rtl/encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/encoder/encoder.json: rtl/encoder.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -p "read_slang $<; synth -top encoder -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; stat -liberty $(LIBERTY); write_json $@"

build/encoder/encoder_gates.sp: build/encoder/encoder.json clomod/gates.py
	$(PYTHON) -m clomod.gates $< $(STDCELL)/spice/sg13g2_stdcell.spice -o $@

# MAIN JOB
# The model's eyes at tt from that corner's block runs, beside a short transistor run of the
# 2-bit link (40 symbols, no mode hazard). The full link runs are in CI (signoff run).
DEMO_LINK := build/demo/link/spec/link_2b_short/tt_27C_1v20
DEMO_MODEL := build/demo/model/spec/model/tt_27C_1v20

# signoff sim returns non-zero when a row is missed, so each bench is judged by its last figure.
demo: setup all
	@mkdir -p build/demo
	signoff sim signoff/clomod.toml model --corner tt_27C_1v20 --samples 0 --out build/demo/model \
	  > build/demo/model.txt 2>&1 & \
	signoff sim benches/demo.toml link_2b_short --corner tt_27C_1v20 --samples 0 --out build/demo/link \
	  > build/demo/link.txt 2>&1; wait; cat build/demo/model.txt build/demo/link.txt
	@grep -q "^cpu_s = " $(DEMO_MODEL)/command.log || { echo "demo: the model bench did not finish"; exit 1; }
	@grep -q "^cpu_total_s = " $(DEMO_LINK)/command.log || { echo "demo: the link run did not finish"; exit 1; }
	$(PYTHON) -m clomod.plot $(DEMO_LINK) build/demo/eye_2b_tt.png --title "link_2b, 40 symbols, tt_27C_1v20, extracted array"
	@echo "eye diagram: build/demo/eye_2b_tt.png"

# TAP WEIGHTS (about a minute of ngspice)
taps: setup
	$(PYTHON) -m clomod.taps

# LONGER RUNS, OUTSIDE CI
# Results, failures too, are recorded in doc/crossings.md.
CROSSINGS := ss_0C_1v32,ff_85C_1v08,ss_27C_1v20_rcfast,ff_27C_1v20_rcslow

crossings: all
	signoff sim benches/crossings.toml levels servo_loop servo_start lane --corner $(CROSSINGS) \
	  --samples 0 -j 4 --out build/crossings 2>&1 | tee build/crossings.txt

rail: all
	signoff sim benches/rail.toml rail_2b rail_3b --samples 0 -j 4 --out build/rail 2>&1 | tee build/rail.txt

ibias: all
	signoff sim signoff/clomod.toml levels --corner tt_27C_1v20 --samples 0 --at ibias_scale=0.95,1.05 \
	  --out build/ibias 2>&1 | tee build/ibias.txt

# DATASHEET PLOTS
# The block benches run here at the four corners; the eyes come from the link runs of the last
# `signoff run signoff/clomod.toml` (LINKS).
LINKS ?= build/signoff/clomod/spec
BLOCK_CORNERS := tt_27C_1v20,ss_85C_1v08,ss_0C_1v08,ff_0C_1v32

plots: all
	signoff sim signoff/clomod.toml levels servo_loop servo_start --corner $(BLOCK_CORNERS) \
	  --samples 0 -j 4 --out build/plots > build/plots.txt 2>&1 || { tail build/plots.txt; exit 1; }
	$(PYTHON) -m clomod.plots build/plots/spec doc/plots --links $(LINKS)

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/unit_array_merged.spice doc/plots/unit_array_layout.png

# Magic waits at its prompt after a Tcl error, so stdin is closed and the GDS checked.
build/layout/unit_array.gds: layout/unit_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }
	@grep "^unit_array:" $(@D)/magic.log

# Magic's flat extraction comes with the GDS.
build/layout/unit_array_merged.spice: build/layout/unit_array.gds build/xschem/unit_array.spice layout/merge.py
	$(PYTHON) layout/merge.py $(@D)/unit_array_magic.spice build/xschem/unit_array.spice -o $@

doc/plots/unit_array_layout.png: build/layout/unit_array.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@ --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# MODEL
# The model bench at the four corners, about 4 minutes of CPU each; two at a time.
.PHONY: model

model: all
	signoff sim signoff/clomod.toml model --samples 0 -j 2 --out build/model 2>&1 | tee build/model.txt

# ENCODER FLOW
# The stock ORFS flow at $(FLOW_HOME), about two minutes on one thread.
FLOW_SOURCES := rtl/encoder.sv flow/run.sh flow/config.mk flow/encoder.sdc flow/derate.tcl flow/tracks.tcl flow/fastroute.tcl \
  flow/clock_root.tcl

.PHONY: flow

flow: build/flow/encoder_6_final.odb build/flow/encoder_routed.sp

build/flow/encoder_6_final.odb: $(FLOW_SOURCES)
	@mkdir -p $(@D)
	flow/run.sh > $(@D)/flow.log 2>&1 || { tail -30 $(@D)/flow.log; exit 1; }

# The routed encoder for power runs: every cell but fillers, with each net's extracted wire capacitance.
build/flow/encoder_routed.sp: build/flow/encoder_6_final.odb build/encoder/encoder.json flow/netlist.tcl clomod/gates.py
	FLOW_BUILD=$(@D) openroad -no_init -no_splash -threads 1 -exit flow/netlist.tcl > $(@D)/netlist.log 2>&1
	$(PYTHON) -m clomod.gates build/encoder/encoder.json $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --routed $(@D)/encoder_routed.cells --spef $(@D)/encoder_6_final.spef -o $@

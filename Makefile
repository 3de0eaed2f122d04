# clomod build: leaf netlists, encoder, synthesized encoder netlist

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := unit_array predriver predriver_mid predriver_tap servo_ota servo_pass clock_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists encoder clean test demo taps

all: netlists encoder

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

# MAIN JOB: 2-bit link at typical, with its far-end eye
LINK_RUN := build/signoff/clomod.sim.link_2b/spec/link_2b/tt_27C_1v20

demo: setup all
	signoff sim signoff/clomod.toml link_2b --corner tt_27C_1v20
	@mkdir -p build/demo
	$(PYTHON) -m clomod.plot $(LINK_RUN) build/demo/eye_2b_tt.png --title "link_2b, tt_27C_1v20, schematic"
	@echo "eye diagram: build/demo/eye_2b_tt.png"

# TAP WEIGHTS (about a minute of ngspice)
taps: setup
	$(PYTHON) -m clomod.taps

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

CELLS    := ota mdac comparator bias phasegen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/fraying_map.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK ?= ihp-sg13g2
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout loop test signoff sim bits plots review crossings clean

all: netlists rtl layout

# NETLISTS
# xschem wants a user folder even with an empty HOME; each cell is netlisted on its own
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# STAGE LAYOUT
# The LVS schematic is the stage without its estimated wire loads, with the three leaf cells in the same file
layout: build/gds/stage.gds build/netlist/stage_lvs.spice

# The kit's PCell library writes and deletes one fixed file in the temporary folder when it is imported, so
# two builds that start together (sign-off builds its faults side by side) each get a folder of their own.
LAYOUT_SOURCES := scripts/layout/stage.py spice/stage.spice build/netlist/ota.spice build/netlist/mdac.spice build/netlist/comparator.spice
define draw
	@mkdir -p build/tmp
	scratch=$$(mktemp -d -p build/tmp layout.XXXXXX) && TMPDIR=$$PWD/$$scratch $(PYTHON_EXE) scripts/layout/stage.py $(1); \
	status=$$?; rm -rf $$scratch; exit $$status
endef

build/gds/stage.gds: $(LAYOUT_SOURCES)
	$(call draw,$@)

# three builds at once, for the test of the temporary folders
build/test/stage_%.gds: $(LAYOUT_SOURCES)
	$(call draw,$@)

build/netlist/stage_lvs.spice: spice/stage.spice build/netlist/ota.spice build/netlist/mdac.spice build/netlist/comparator.spice
	cat build/netlist/ota.spice build/netlist/mdac.spice build/netlist/comparator.spice > $@
	grep -v -i '^cw' spice/stage.spice >> $@

doc/stage_layout.png: scripts/layout/stage.py build/gds/stage.gds
	$(call draw,build/gds/stage.gds --png $@)

# SEQUENCER
rtl: build/rtl/sequencer.vvp build/rtl/threshold_search.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the stage bench's threshold search runs beside the circuit under d_cosim
build/rtl/threshold_search.vvp: benches/threshold_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# MAIN JOB
loop: all
	signoff sim $(CONFIG) loop --corner typical --samples 0
	cat build/signoff/fraying_map.sim.loop/spec/loop/typical/post.log

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),typical)

# RAW BITS
# 2^20 bits of the model fitted at one corner, packed MSB first for outside statistical suites
bits: all
	signoff sim $(CONFIG) model --corner $(or $(CORNER),typical) --samples 0
	@mkdir -p build/bits
	cp build/signoff/fraying_map.sim.model/spec/model/$(or $(CORNER),typical)/bits.bin build/bits/$(or $(CORNER),typical).bin

# DATASHEET PLOTS
# from one run each of the model and wake-up benches at typical; gnuplot draws them
plots: all
	signoff sim $(CONFIG) model --corner typical --samples 0
	tclsh scripts/plots.tcl transfer build/signoff/fraying_map.sim.model/spec/model/typical/transfer.data doc/transfer.png
	signoff sim $(CONFIG) wakeup --corner typical --samples 0
	tclsh scripts/plots.tcl wakeup build/signoff/fraying_map.sim.wakeup/spec/wakeup/typical/wakeup.data doc/wakeup.png

# REVIEW RUNS
# cases too long for CI: the escape share over 24 samples at slow, the escape at typical and slow,
# the long power-down at fast
REVIEW := build/review.toml

review: all
	sed '/^# FAULTS/,$$d' $(CONFIG) > $(REVIEW)
	cat benches/review/benches.toml >> $(REVIEW)
	signoff sim $(REVIEW) stage --corner slow --samples 24
	signoff sim $(REVIEW) escape --corner typical,slow --samples 0
	signoff sim $(REVIEW) longpd --corner fast --samples 0

# CROSSINGS
# fast and hot at 1.08 V, slow and hot, fast and cold, and passives against transistors, on each
# block's shortest bench
CROSSINGS := build/crossings.toml

crossings: all
	{ echo 'include = "benches/crossings/corners.toml"'; sed -n '/^\[library\]/,/^# FAULTS/p' $(CONFIG) | sed '/^# FAULTS/d'; cat benches/crossings/benches.toml; } > $(CROSSINGS)
	signoff sim $(CROSSINGS) phasegen stability stage settle powerdown --samples 0

# TESTS
test: all
	tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

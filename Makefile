CELLS    := ota mdac comparator bias phasegen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/fraying_map.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK ?= ihp-sg13g2

.PHONY: all netlists rtl loop test signoff sim clean

all: netlists rtl

# NETLISTS
# xschem wants a user folder even with an empty HOME; each cell is netlisted on its own
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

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

# TESTS
test: all
	tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

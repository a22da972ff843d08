CONFIG := signoff/lahstack.toml
CORNERS := tt ss_cold ff_hot
VVP := build/rtl/lah_ctrl_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tcl typ corners test mc cal layout pex datasheet clean

all: rtl

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/lah_ctrl.sv rtl/lah_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s lah_ctrl_cosim -o $@ rtl/lah_ctrl_cosim.sv rtl/lah_ctrl.sv

# MEASUREMENT CODE
tcl:
	tclsh tests/all.tcl

benches/dac.vec: benches/dac_vec.tcl
	tclsh benches/dac_vec.tcl

# SIMULATION
typ: rtl
	signoff sim $(CONFIG) txrun --corner tt

corners: rtl
	for corner in $(CORNERS); do signoff sim $(CONFIG) txrun --corner $$corner --out build/signoff/txrun_$$corner || exit 1; done

test: rtl tcl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# NOT BUILT YET
mc cal layout pex datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

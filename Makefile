CONFIG := signoff/lahstack.toml
CORNERS := tt ss_cold ff_hot
VVP := build/rtl/lah_ctrl_cosim.vvp build/rtl/lah_ctrl_qam_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model tcl typ corners crossed crossed-logs accuracy test mc cal layout extract pex pex-rc qam-table datasheet clean

all: rtl model

# LOGIC FOR D_COSIM
rtl: $(VVP)

build/rtl/lah_ctrl_qam_cosim.vvp: rtl/lah_ctrl_qam_cosim.sv rtl/lah_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s lah_ctrl_qam_cosim -o $@ $^

build/rtl/lah_ctrl_cosim.vvp: rtl/lah_ctrl_cosim.sv rtl/lah_ctrl_qam_cosim.sv rtl/lah_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s lah_ctrl_cosim -o $@ $^

# ENVELOPE MODEL
OSDI := build/model/lah_env.osdi

model: $(OSDI)

$(OSDI): model/lah_env.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# MEASUREMENT CODE
tcl:
	tclsh tests/all.tcl

benches/dac.vec: benches/dac_vec.tcl
	tclsh benches/dac_vec.tcl

# SIMULATION
typ: rtl model extract
	signoff sim $(CONFIG) txrun --corner tt

corners: rtl model extract
	for corner in $(CORNERS); do signoff sim $(CONFIG) txrun --corner $$corner --out build/signoff/txrun_$$corner || exit 1; done

# 16-QAM AT THE EXTREME CORNERS
# for the record in doc/qam.md; the qam_transistor row runs qamrun at tt alone
QAM_CORNERS := ss_cold ff_hot

.PHONY: qamrun-corners
qamrun-corners: rtl model extract
	for corner in $(QAM_CORNERS); do signoff sim $(CONFIG) qamrun --corner $$corner --out build/qamrun_$$corner || exit 1; done

# CROSSED CORNERS
# each block's shortest bench once at the crossings that the locked corners leave out, with tt
# beside them for reference
CROSSED_CORNERS := tt ss_hot ff_cold sf fs ff_rc_high
CROSSED_BENCHES := ladder lodrv trim pa stress_zero envdet decide
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log))

crossed: model extract
	$(MAKE) crossed-logs

crossed-logs: $(CROSSED_LOGS)
	tclsh benches/crossed.tcl $(CROSSED_LOGS) > doc/corners.md

build/crossed/%.log:
	mkdir -p $(dir $@)
	status=0; signoff sim benches/crossed.toml $(notdir $*) --samples 0 --corner $(patsubst %/,%,$(dir $*)) \
	  --out build/crossed/$*.run > $@.part 2>&1 || status=$$?; echo "exit status $$status" >> $@.part
	mv $@.part $@

# ACCURACY
# pa, dac and txrun once at tt with trtol 7 and a 10 ps maximum step, beside the configuration's settings
ACCURACY := build/accuracy

accuracy: rtl model extract
	tclsh benches/accuracy.tcl
	signoff sim $(ACCURACY)/accuracy.toml pa_tight --corner tt --at vdd=2.4,3.0 --out $(ACCURACY)/pa_tight > $(ACCURACY)/pa_tight.log 2>&1
	signoff sim $(CONFIG) pa --corner tt --out $(ACCURACY)/pa > $(ACCURACY)/pa.log 2>&1
	signoff sim $(ACCURACY)/accuracy.toml dac_tight --corner tt --out $(ACCURACY)/dac_tight > $(ACCURACY)/dac_tight.log 2>&1
	signoff sim $(CONFIG) dac --corner tt --out $(ACCURACY)/dac > $(ACCURACY)/dac.log 2>&1
	signoff sim $(ACCURACY)/accuracy.toml txrun_tight --corner tt --out $(ACCURACY)/txrun_tight > $(ACCURACY)/txrun_tight.log 2>&1
	signoff sim $(CONFIG) txrun --corner tt --out $(ACCURACY)/txrun > $(ACCURACY)/txrun.log 2>&1

test: rtl model tcl extract
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/gds build/layout
	rm -f build/gds/lah_core.gds
	cd build/layout && $(MAGIC) ../../layout/lah_core.tcl < /dev/null > magic.log 2>&1
	grep "^lah_core:" build/layout/magic.log
	test -s build/gds/lah_core.gds

# Magic's netlist of the drawn core with its wiring's resistance, for rc_return and pex-rc; then
# the capacitance-only one, finger by finger, and the same with its parallel fingers merged,
# which signoff/lahstack.toml simulates
# Both extractions write build/extracted/lah_core.spice, so the resistive one runs beside the
# other in a copy of what it reads, under build/rcx.
RCX := build/rcx

extract: layout
	rm -rf $(RCX) build/extracted/rc
	mkdir -p $(RCX)/build/gds $(RCX)/benches build/extracted/rc
	cp -r signoff spice $(RCX)/
	cp benches/rc.toml $(RCX)/benches/
	cp build/gds/lah_core.gds $(RCX)/build/gds/
	(cd $(RCX) && signoff extract benches/rc.toml lah_core > extract.log 2>&1) & rc=$$!; \
	status=0; \
	signoff extract signoff/lah_core.toml lah_core && \
	tclsh layout/merge_fingers.tcl build/extracted/lah_core.spice build/extracted/lah_core_sim.spice lah_core || status=1; \
	wait $$rc || { cat $(RCX)/extract.log; status=1; }; \
	exit $$status
	mv $(RCX)/build/extracted/lah_core.spice build/extracted/rc/lah_core.spice

pex: model extract
	signoff sim signoff/lah_core.toml pa --corner tt --out build/layout/pa_core
	signoff sim $(CONFIG) pa --corner tt --out build/layout/pa_lahstack

# pa cut to 40 ns at ss_cold on the core with its wiring's resistance, beside the
# capacitance-only core; the resistive transient takes about 20 minutes on one core
pex-rc: rtl model extract
	signoff sim benches/pexrc.toml pa_rc --corner ss_cold --out build/pexrc

# 16-QAM TABLE
# searched on the model at tt, on the extracted core already in build/, and kept in benches/, where
# every corner's qam_table run and the transistor benches read it
qam-table: rtl model extract
	signoff sim $(CONFIG) qam_table --corner tt --out build/qam_table
	cp build/qam_table/spec/qam_table/tt/qam_table.txt benches/qam_table_tt.txt

# MISMATCH
SEEDS := 30

mc: model extract
	rm -rf build/mc/run
	status=0; \
	signoff sim benches/mc.toml mc_dac mc_detector --corner ss_cold --samples $(SEEDS) -j 3 --out build/mc/run || status=1; \
	tclsh tcl/mc_report.tcl build/mc/run $(SEEDS) doc/mc.md || status=1; \
	exit $$status

# CALIBRATION OVER MISMATCH
# the cal row's bench over the 30 samples, all its figures and failures in doc/cal.md
cal: rtl model extract
	rm -rf build/cal
	status=0; \
	signoff sim $(CONFIG) cal --corner ss_cold --samples $(SEEDS) -j 8 --out build/cal || status=1; \
	tclsh tcl/cal_report.tcl build/cal $(SEEDS) doc/cal.md || status=1; \
	exit $$status

# DATASHEET
# from the last sign-off run in build/signoff, that of make test
datasheet:
	tclsh tcl/datasheet.tcl build/signoff doc

clean:
	rm -rf build

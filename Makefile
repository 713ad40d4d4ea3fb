# Dual-band LNA: benches through signoff, measurement tests, review runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lna.toml

.PHONY: test check layout sim review model-runs iip3 sweep plots large datasheet clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/lna_core.gds build/layout/bank_in.gds build/layout/bank_load.gds

test: check layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check:
	tclsh tests/run.tcl

# Magic runs each script in a folder of its own and writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/lna_core.gds: layout/lna_core.tcl
	rm -rf build/layout/lna_core && mkdir -p build/layout/lna_core
	cd build/layout/lna_core && $(MAGIC) ../../../layout/lna_core.tcl </dev/null
	cp build/layout/lna_core/lna_core.gds $@

build/layout/bank_%.gds: layout/bank.tcl
	rm -rf build/layout/bank_$* && mkdir -p build/layout/bank_$*
	cd build/layout/bank_$* && BANK=bank_$* $(MAGIC) ../../../layout/bank.tcl </dev/null
	cp build/layout/bank_$*/bank_$*.gds $@

# whole LNA at tt in both bands
sim: layout
	$(SIM) sp noise power --corner tt --samples 0 --out build/sim

# runs behind the design review table
# The resistances are the hand estimates from the drawn geometry (doc/design_review.rst, R8
# and R14), added in copies of the cells because no simulation holds them. The gate figure
# is the one at ss_hot, where a poly contact is 229 ohm.
RGATE := 2.14
RSTRAP_IN := 0.90
RSTRAP_LOAD := 0.72

review: layout
	$(SIM) core_op --corner tt --at vdd=1.71,1.8,1.89 --out build/review/core_op
	$(SIM) bank_op bias_op --out build/review/blocks
	cd benches && ngspice -b coil.sp | grep coil_q
	$(SIM) bank --corner ss_cold,ff_cold --out build/review/bank
	$(SIM) bankls --corner ff_cold,tt --out build/review/bankls
	$(SIM) sp noise --corner ss_hot --out build/review/ss_hot
	$(SIM) stab_whole --out build/review/stab_whole
	$(SIM) noise_detail --corner ss_hot --schematic --out build/review/noise_detail
	$(SIM) noise sp --corner ss_hot --schematic --out build/review/resistance/base
	tclsh benches/add_resistance.tcl build/review/resistance $(RGATE) $(RSTRAP_IN) $(RSTRAP_LOAD)
	signoff sim build/review/resistance/lna.toml noise sp --corner ss_hot --schematic --out build/review/resistance/run

# Verilog-A model at each corner, fitted by the model bench
# A corner whose bench fails leaves no card, and the records below list it as failed.
MODEL_RUNS := build/model
CORNERS := tt,ss_hot,ss_cold,ff_cold

model-runs: layout
	-$(SIM) model --corner $(CORNERS) --samples 0 -j 2 --out $(MODEL_RUNS)

# two tones 1 MHz apart and a single tone on the model, and two tones 25 MHz apart through the
# transistors at each level, recorded in doc/iip3.rst
# A corner or level whose run fails is listed in the record as failed.
TWO_TONE_RUNS := build/two_tone
TWO_TONE_LEVELS := -40,-35,-30

iip3: model-runs
	-$(SIM) two_tone --corner $(CORNERS) --samples 0 --at level=$(TWO_TONE_LEVELS) -j 2 \
	    --out $(TWO_TONE_RUNS)
	tclsh benches/model_records.tcl iip3 $(MODEL_RUNS)/spec/model build/iip3 doc/iip3.rst \
	    $(TWO_TONE_RUNS)/spec/two_tone

# S21, S11 and NF of the model from 0.1 to 10 GHz, recorded in doc/sweep.rst
sweep: model-runs
	tclsh benches/model_records.tcl sweep $(MODEL_RUNS)/spec/model build/sweep doc/sweep.rst

# datasheet plots from the curves bench, the drawn layouts and the model's two-tone tables
PLOTS ?= sparam,noise,two_tone,layout
CURVES := $(addprefix build/plots/spec/curves/,tt ss_hot ss_cold ff_cold)

plots: layout iip3
	$(SIM) curves --corner $(CORNERS) --samples 0 -j 2 --out build/plots
	tclsh doc/plots.tcl -plots $(PLOTS) -scratch build/plots/scratch $(CURVES)

# large-signal runs on the whole LNA, recorded in doc/large_signal.rst
# Compression at tt, and the stress bench at every corner with both tones in both modes from
# -40 to +10 dBm, at the 1.89 V that the stress row sets. Compression writes its exit status
# beside its log, and the record lists a run that printed no figure as failed.
STRESS_POWERS := -40,-30,-20,-15,-10,-5,0,5,10
LIMIT := 1.95
JUNCTION_LIMIT := 0.3

large: layout
	rm -rf build/large && mkdir -p build/large
	( $(SIM) compression --corner tt --samples 0 --out build/large/compression \
	    > build/large/compression.log 2>&1; echo $$? > build/large/compression.status ) & \
	( $(SIM) stress --corner $(CORNERS) --samples 0 --at power=$(STRESS_POWERS) --at cross=1 \
	    -j 6 --out build/large/stress > build/large/stress.log 2>&1 ) & \
	wait
	tclsh benches/large_record.tcl build/large doc/large_signal.rst $(LIMIT) $(JUNCTION_LIMIT)

# runs behind the datasheet's figures that no row holds, at every corner
datasheet: layout
	$(SIM) power timing --corner $(CORNERS) --samples 0 -j 2 --out build/datasheet

clean:
	rm -rf build

# Dual-band LNA: benches through signoff, measurement tests, review runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lna.toml

.PHONY: test check layout sim review clean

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

clean:
	rm -rf build

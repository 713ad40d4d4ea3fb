# Dual-band LNA: benches through signoff, measurement tests, review runs

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lna.toml

.PHONY: test check sim review clean

test: check
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check:
	tclsh tests/run.tcl

# whole LNA at tt in both bands
sim:
	$(SIM) sp noise power --corner tt --samples 0 --schematic --out build/sim

# runs behind the design review table
review:
	$(SIM) core_op --corner tt --at vdd=1.71,1.8,1.89 --schematic --out build/review/core_op
	$(SIM) bank_op bias_op --schematic --out build/review/blocks
	cd benches && ngspice -b coil.sp | grep coil_q
	$(SIM) bank --corner ss_cold,ff_cold --schematic --out build/review/bank
	$(SIM) bankls --corner ff_cold,tt --schematic --out build/review/bankls
	$(SIM) sp noise --corner ss_hot --schematic --out build/review/ss_hot
	$(SIM) noise_detail --corner ss_hot --schematic --out build/review/noise_detail

clean:
	rm -rf build

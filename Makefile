# galpilot build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

OPENVAF ?= openvaf

.PHONY: all test gds extracted osdi logic flow signoff crossings sweep testnoise calmismatch benchmark plots datasheet clean

all: test gds extracted osdi

# pytest cases of the estimator and the post scripts
test: osdi
	$(PYTHON) -m pytest -q tests

# drawn core
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/core.py

# extracted core that the rows of galpilot simulate: signoff's extraction of the core, with
# selft=0 put back on every npn13G2 as the schematic has it. The extraction leaves the kit's
# default of self-heating on, with which a VBIC temperature came out NaN in whole-circuit
# runs. It is not part of gds, which the core's layout fault rebuilds and whose LVS must fail.
extracted: build/extracted/core_selft0.spice

build/extracted/core_selft0.spice: build/gds/core.gds cells/core.sp cells/cccdta1.sp cells/cccdta2.sp
	signoff extract signoff/core.toml core
	sed -e 's/ npn13g2 nx=1$$/ npn13g2 nx=1 selft=0/' build/extracted/core.spice > $@
	test $$(grep -c ' npn13g2 nx=1 selft=0$$' $@) -eq $$(grep -ci ' npn13g2 ' $@)

# picture of the drawn core for the datasheet
doc/core_layout.png: build/gds/core.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py

# compiled CCCDTA model
osdi: build/osdi/cccdta.osdi

build/osdi/cccdta.osdi: models/cccdta.va
	mkdir -p build/osdi
	$(OPENVAF) models/cccdta.va -o $@

# calibration sequencer's testbench and reset test in Icarus, the logic bench of make signoff
logic:
	$(PYTHON) -m galpilot.logic --out build/logic

# calibration sequencer through the kit's stock OpenROAD flow, the flow bench of make signoff
flow:
	$(PYTHON) -m galpilot.flow

# datasheet plots from tt runs of the ac and testmode benches and the model's THD record
# They are kept out of CI, and fail while doc/records/thd_amplitude.csv is missing.
plots: gds extracted osdi
	$(PYTHON) -m galpilot.plots

# datasheet table of rows from the values and tables of sign-off runs
DATASHEET_RUNS ?= --run galpilot build/signoff/galpilot/spec "signoff run, $(shell git rev-parse --short HEAD)" \
	--run core build/signoff/core/spec "signoff run of core, $(shell git rev-parse --short HEAD)"
datasheet:
	$(PYTHON) -m galpilot.datasheet $(DATASHEET_RUNS) --document doc/datasheet.md

# every sign-off configuration, whole, side by side
# The core's configuration is small, so it runs beside the rows of galpilot, which keep most
# of the cores busy. Each configuration's output is printed whole once it ends, with its time.
signoff: gds extracted osdi
	@mkdir -p build/signoff-logs; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config started"; \
		( start=$$(date +%s); signoff run $$config > build/signoff-logs/$$name.log 2>&1; rc=$$?; \
		  echo "signoff run $$config took $$(( $$(date +%s) - start )) s, exit $$rc" >> build/signoff-logs/$$name.log; \
		  exit $$rc ) & \
		pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

# every block's shortest bench at the crossings, written to doc/crossings.md
# It is kept out of CI and make signoff. It fails when a crossing breaks, and writes the document all the same.
crossings: gds extracted osdi
	$(PYTHON) -m galpilot.crossings --config crossings/crossings.toml --document doc/crossings.md

# long records on the CCCDTA model, written to doc/records
# It is kept out of CI and make signoff. It fails when a point fails, and writes the records all the same.
sweep: gds extracted osdi
	$(PYTHON) -m galpilot.sweep --out build/sweep --records doc/records

# test-mode f0 and Q errors against the records averaged, the load and the sample step, from
# the testmode bench at every corner and with 10 pF on TOUT at tt
# It is kept out of CI and make signoff. It fails when a point fails, and writes the record all the same.
testnoise: gds extracted osdi
	$(PYTHON) -m galpilot.testnoise --out build/testnoise --records doc/records

# trim search over the 30 mismatch samples at tt, written to doc/records/cal_mismatch.md
# It is kept out of CI and make signoff: the samples took 31 minutes on 8 cores on a33178a,
# about 250 CPU minutes, ten times the 25 that the CI budget gives them. It fails when a
# sample misses its row or gives no figure, and writes the record all the same.
calmismatch: gds extracted osdi
	$(PYTHON) -m galpilot.calmismatch --out build/calmismatch --records doc/records

# time of one test-mode estimate on seeded synthetic records, printed and not judged
benchmark:
	$(PYTHON) -m galpilot.benchmark

clean:
	rm -rf build

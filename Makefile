# ibra: build, characterise, sign off

SHELL    := bash
IBRA     := target/release/ibra
CORNER   ?= TT
corner   := $(shell echo $(CORNER) | tr A-Z a-z)
CELLS    ?= cells/ci.txt
FLAVOURS ?= R,L,SL
JOBS     ?= $(shell nproc)
LIBDIR   := build/lib/$(corner)
MERGED   := $(LIBDIR)/ibra_asap7_$(corner).lib

.PHONY: all build lib release test unit lint lint-report checks arcs-report leakage histogram histogram-report bench step-study signoff pending netlists clean

all: lib

build:
	cargo build --release --locked

# characterise the cell list and merge the per-cell files into one library
lib: build
	rm -rf $(LIBDIR)/cells
	$(IBRA) char --cells $(CELLS) --flavours $(FLAVOURS) --corner $(CORNER) --jobs $(JOBS) --pending signoff/pending
	$(IBRA) merge $$(for cell in $$(grep -v '^#' $(CELLS)); do for flavour in $$(echo $(FLAVOURS) | tr , ' '); do \
	    file=$(LIBDIR)/cells/$${cell}_ASAP7_75t_$${flavour}.lib; [ -f $$file ] && echo $$file; done; done) \
	    --name ibra_asap7_$(corner) -o $(MERGED)

# the whole delivery list in every flavour, signed off with nothing open
release:
	$(MAKE) --no-print-directory lib CELLS=cells/ci.txt FLAVOURS=R,L,SL
	signoff run signoff/asap7.toml --release

# one file per kit cell, for lint by file name
netlists:
	@mkdir -p build/netlists/asap7
	@for flavour in R L SL; do \
	    awk -v out=build/netlists/asap7 -f scripts/cut_cells.awk $$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_$$flavour.sp || exit 1; \
	done

# every ASAP7 cell from its own file, as the specification's example lints it
lint: build netlists
	@count=0; failed=0; \
	for file in build/netlists/asap7/*.sp; do \
	    count=$$((count + 1)); \
	    $(IBRA) lint $$file > build/lint.out 2>&1 || { cat build/lint.out; failed=$$((failed + 1)); }; \
	done; \
	echo "lint: $$count cells, $$failed with findings or bad input"; \
	[ $$failed -eq 0 ]

lint-report: build
	bash scripts/lint_report.sh

# function and arcs of the delivery list in every flavour, against the shipped Liberty and ngspice
checks: build
	$(IBRA) check function --cells cells/ci.txt --flavours R,L,SL --corner $(CORNER)
	$(IBRA) check arcs --cells cells/ci.txt --flavours R,L,SL --corner $(CORNER) --jobs $(JOBS) \
	    --report build/arcs_asap7_$(corner).md --run "make checks"

arcs-report: build
	$(IBRA) check arcs --cells cells/ci.txt --flavours R,L,SL --corner $(CORNER) --jobs $(JOBS) \
	    --report reports/arcs_asap7_$(corner).md \
	    --run "make arcs-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F), $(JOBS) workers on $$(nproc) cores"

# every leakage state of the written library against its own ngspice -b operating point
leakage: build
	$(IBRA) check leakage $(MERGED) --work build/check/leakage

# delay and slew errors per flavour from the last signoff run
histogram: build
	$(IBRA) report histogram --signoff build/signoff/asap7 --corner $(CORNER) \
	    --out build/reports/asap7_$(corner)_error.md --plots build/reports --run "make histogram"

histogram-report: build
	$(IBRA) report histogram --signoff build/signoff/asap7 --corner $(CORNER) \
	    --out reports/asap7_$(corner)_error.md --plots build/reports \
	    --run "make histogram-report at commit $$(git rev-parse --short HEAD) on $$(date -u +%F), from the signoff run of that commit's make test"

# cost of the default step against the reference step, and the study that chose it
bench: build
	bash scripts/bench.sh

step-study: build
	@[ -d build/bench/reference/lib ] || { echo "step-study: run make bench first for the reference libraries"; exit 1; }
	bash scripts/step_study.sh build/bench/reference/lib

# keep the test output for the closing count
unit: build
	mkdir -p build
	set -o pipefail; cargo test --release --locked --lib --bins --tests -- --test-threads=$(JOBS) 2>&1 | tee build/unit.log

signoff: $(MERGED)
	signoff run signoff/asap7.toml

pending: build
	$(IBRA) pending signoff/pending

test:
	@bash .ci/stage "unit tests" $(MAKE) --no-print-directory unit
	@bash .ci/stage "lint" $(MAKE) --no-print-directory lint
	@bash .ci/stage "check function and arcs" $(MAKE) --no-print-directory checks
	@bash .ci/stage "characterisation" $(MAKE) --no-print-directory lib
	@bash .ci/stage "check leakage" $(MAKE) --no-print-directory leakage
	@bash .ci/stage "signoff run" $(MAKE) --no-print-directory signoff
	@bash .ci/stage "error histograms" $(MAKE) --no-print-directory histogram
	@bash .ci/stage "pending list" $(MAKE) --no-print-directory pending

clean:
	rm -rf build

# ibra: build, characterise, sign off

SHELL    := bash
IBRA     := target/release/ibra
CORNER   ?= TT
corner   := $(shell echo $(CORNER) | tr A-Z a-z)
CELLS    ?= cells/slice.txt
FLAVOURS ?= R
JOBS     ?= $(shell nproc)
LIBDIR   := build/lib/$(corner)
MERGED   := $(LIBDIR)/ibra_asap7_$(corner).lib

.PHONY: all build lib release test unit signoff pending clean

all: lib

build:
	cargo build --release --locked

# characterise the cell list and merge the per-cell files into one library
lib: build
	rm -rf $(LIBDIR)/cells
	$(IBRA) char --cells $(CELLS) --flavours $(FLAVOURS) --corner $(CORNER) --jobs $(JOBS)
	$(IBRA) merge $$(for cell in $$(grep -v '^#' $(CELLS)); do for flavour in $$(echo $(FLAVOURS) | tr , ' '); do echo $(LIBDIR)/cells/$${cell}_ASAP7_75t_$${flavour}.lib; done; done) \
	    --name ibra_asap7_$(corner) -o $(MERGED)

# the whole delivery list in every flavour, signed off with nothing open
release:
	$(MAKE) --no-print-directory lib CELLS=cells/ci.txt FLAVOURS=R,L,SL
	signoff run signoff/asap7.toml --release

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
	@bash .ci/stage "characterisation" $(MAKE) --no-print-directory lib
	@bash .ci/stage "signoff run" $(MAKE) --no-print-directory signoff
	@bash .ci/stage "pending list" $(MAKE) --no-print-directory pending

clean:
	rm -rf build

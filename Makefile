# lulfilt build and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim build signoff unit test results clean

all: test

# walk bench at the typical corner
sim:
	signoff sim signoff/lulfilt.toml walk --corner tt

# check every configuration reads
build:
	@for config in $(CONFIGS); do echo "validate $$config"; signoff validate $$config || exit 1; done

# whole sign-off of every configuration, then the open items
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# measurement scripts
unit:
	tclsh tests/run.tcl

test: signoff unit

# README table from the last whole run
results:
	tclsh scripts/results_table.tcl signoff/lulfilt.limits.toml build/signoff/lulfilt/spec/values.csv README.md

clean:
	rm -rf build

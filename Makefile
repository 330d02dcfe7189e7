# SORLI build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all link test check signoff

# run the link bench at the typical corner
all: link

link:
	signoff sim signoff/sorli.toml link --corner typ

# run the project's own measurement tests
check:
	tclsh tests/run.tcl

# run every sign-off configuration whole
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: check signoff

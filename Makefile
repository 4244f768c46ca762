CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= regulate
C ?= tt

.PHONY: all demo check test sim clean

all: check

demo:
	@for bench in startup loadstep; do \
	  signoff sim signoff/wacrail.toml $$bench --corner tt || exit 1; \
	done

check:
	tclsh tests/all.tcl

test: check
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/wacrail.toml $(B) --corner $(C)

clean:
	rm -rf build

# =============================================================================
# Makefile                  Maglo benches, tests and sign-off
# =============================================================================
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := untrimmed trim loop equaliser step psrr short limit startup iq noise window system
DRAWN    := ea pass divider
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tt cases test unit signoff layout extract junctions clean

all: test

# every bench at the typical corner
tt:
	signoff sim signoff/maglo.toml $(BENCHES) --corner tt

# design cases of the first cut, every corner
cases:
	signoff sim signoff/maglo.toml cases

# unit tests, then the whole sign-off of every configuration
test: unit extract signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# drawn core, then the extracted netlists that the other configurations read
layout:
	$(KLAYOUT) -r layout/core.py

extract: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# junction areas and perimeters of every MOS in ip/
junctions:
	$(PYTHON) tools/junctions.py ip/*.sp

clean:
	rm -rf build

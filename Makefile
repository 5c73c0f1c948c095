# wanderproof-lane-dll

PYTHON ?= python3
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop line hop tables test check signoff bringup clean

all: loop

# closed loop at one corner, both ends of the clock range side by side
loop:
	mkdir -p build
	$(PYTHON) benches/loop.py --corner $(CORNER) --fclk 1.5e9 > build/loop_$(CORNER)_1.5GHz.txt 2>&1 & first=$$!; \
	second=0; $(PYTHON) benches/loop.py --corner $(CORNER) --fclk 2.0e9 > build/loop_$(CORNER)_2.0GHz.txt 2>&1 || second=$$?; \
	status=0; wait $$first || status=$$?; cat build/loop_$(CORNER)_1.5GHz.txt build/loop_$(CORNER)_2.0GHz.txt; \
	test $$status -eq 0 -a $$second -eq 0
	$(PYTHON) tools/results.py build/loop_$(CORNER)_1.5GHz.txt build/loop_$(CORNER)_2.0GHz.txt

line:
	$(PYTHON) benches/line.py --corner $(CORNER)

hop:
	$(PYTHON) benches/hop.py --corner $(CORNER)

# loop closed on the behavioural blocks
bringup:
	$(PYTHON) benches/loop.py --corner tt --fclk 2.0e9 --blocks spice/behavioural

tables:
	$(PYTHON) tools/make_tables.py

test:
	$(PYTHON) -m pytest

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) tools/cpu_times.py build/signoff; \
	exit $$status

check: tables test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# wanderproof-lane-dll

PYTHON ?= python3
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
SAMPLES ?= 30
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/gds/delay_line.gds
EXTRACTED := build/extracted/delay_line.spice
LOOP_RUNS := build/loop_$(CORNER)_1.5GHz.txt build/loop_$(CORNER)_2.0GHz.txt

LOOP_RUN := build/benches/loop_tt_2.00GHz

.PHONY: all loop duty line line_alone line_spacing line_spacing_extras hop start model pi pi_step logic flow lint tables layout extract layout-image test check check-steps signoff bringup crossings clean jitter \
        tuning power lock-plot pi-plot datasheet-results

all: loop

# closed loop at one corner, both ends of the clock range side by side, on the extracted line
loop: $(EXTRACTED)
	@mkdir -p build
	@echo "make: closing the loop on transistors at corner $(CORNER), 1.5 and 2.0 GHz side by side;"
	@echo "make: each run measures its band and settles for about 100 ns, and the 2.0 GHz run then runs the whole IP for power;"
	@echo "make: the two runs take about 9 minutes side by side on a clean clone, most of it the settling runs"
	@status=0; \
	$(PYTHON) benches/loop.py --corner $(CORNER) --fclk 1.5e9 2>&1 | tee build/loop_$(CORNER)_1.5GHz.txt \
	  | sed -u 's/^/[1.5 GHz] /' & first=$$!; \
	$(PYTHON) benches/loop.py --corner $(CORNER) --fclk 2.0e9 2>&1 | tee build/loop_$(CORNER)_2.0GHz.txt \
	  | sed -u 's/^/[2.0 GHz] /' || status=1; \
	wait $$first || status=1; \
	echo; $(PYTHON) tools/results.py $(LOOP_RUNS) || status=1; \
	exit $$status

# closed loop at 2.0 GHz with the forwarded clock at 45 to 55 % duty, two runs side by side, outside CI
duty: $(EXTRACTED)
	@echo "make: five loop runs at corner $(CORNER) and 2.0 GHz, two side by side, about 17 minutes and 30 core-minutes at tt"
	$(PYTHON) tools/duty_sweep.py --corner $(CORNER) --fclk 2.0e9

line: $(EXTRACTED)
	$(PYTHON) benches/line.py --corner $(CORNER)

line_alone: $(EXTRACTED)
	$(PYTHON) benches/line_alone.py --corner $(CORNER)

# phase spacing under mismatch: the row's samples at tt as signoff runs them, two at a time
line_spacing: $(EXTRACTED)
	signoff sim signoff/dll.toml line_spacing --corner tt --samples $(SAMPLES) -j 2 --out build/line_spacing

# seeds 1 and 2 again with the four lane interpolators and the detector and pump's own offset, outside CI
line_spacing_extras: $(EXTRACTED)
	signoff sim signoff/dll.toml line_spacing_extras --corner tt --samples 2 -j 2 --out build/line_spacing_extras

hop: $(EXTRACTED)
	$(PYTHON) benches/hop.py --corner $(CORNER)

start: $(EXTRACTED)
	$(PYTHON) benches/start.py --corner $(CORNER) --fclk 2.0e9

model: $(EXTRACTED)
	$(PYTHON) benches/model.py --corner $(CORNER)

# drawn delay line: GDS from the layout script, its extraction, and the picture in the README
layout: $(GDS)

$(GDS): layout/delay_line.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -rd out=$@ -r layout/delay_line.py

extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) spice/delay_line.sp
	signoff extract signoff/delay_line.toml delay_line

layout-image: $(GDS)
	$(KLAYOUT) -rd gds=$(GDS) -rd png=doc/images/delay_line_layout.png -r tools/plot_layout.py

pi:
	$(PYTHON) benches/pi.py --corner $(CORNER)

pi_step:
	$(PYTHON) benches/pi_step.py --corner $(CORNER)

# random jitter estimate from kicks and .noise at one corner, results in build/benches/jitter_$(CORNER)
jitter: $(EXTRACTED)
	$(PYTHON) benches/jitter.py --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py

# datasheet plots and tables from bench runs, outside CI
tuning: $(EXTRACTED)
	@echo "make: tuning curves at tt, slow and fast, one corner after the other, about 20 core-minutes; logs in build/"
	@mkdir -p build
	for corner in tt slow fast; do \
	  echo "make: tuning at $$corner started"; \
	  $(PYTHON) benches/tuning.py --corner $$corner > build/tuning_$$corner.txt 2>&1 \
	    || { echo "make: tuning at $$corner failed, see build/tuning_$$corner.txt"; exit 1; }; \
	  echo "make: tuning at $$corner done"; \
	done
	$(PYTHON) tools/plot_tuning.py

$(LOOP_RUN)/loop_lock.txt: | $(EXTRACTED)
	$(PYTHON) benches/loop.py --corner tt --fclk 2.0e9

power: $(LOOP_RUN)/loop_lock.txt
	$(PYTHON) benches/power.py --loop $(LOOP_RUN)
	$(PYTHON) tools/plot_power.py

lock-plot: $(LOOP_RUN)/loop_lock.txt
	$(PYTHON) tools/plot_lock.py --folder $(LOOP_RUN) $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

pi-plot:
	$(PYTHON) tools/plot_pi_linearity.py --corner $(CORNER) --folder build/benches/pi_$(CORNER) \
	  $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

# results table from a sign-off run's spec folder, named by RUN_NAME; PARTIAL=1 writes it with rows missing
datasheet-results:
	$(PYTHON) tools/datasheet_results.py $(or $(SPEC),build/signoff/dll/spec) $(if $(RUN_NAME),--run-name "$(RUN_NAME)") \
	  $(if $(PARTIAL),--partial) $(if $(OUT),--out "$(OUT)")

# controller from rtl/ to a routed block in build/flow, timed at slow and fast, its netlist through the logic cases
flow:
	$(PYTHON) benches/flow.py

# controller RTL: Verilator lint and a Yosys read, any warning fails
lint:
	verilator --lint-only -Wall --top-module dll_ctrl rtl/*.sv
	yosys -q -e ".*" -p "read_slang rtl/*.sv; hierarchy -top dll_ctrl; proc; check -assert"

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

# block benches at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) tools/crossings.py

check:
	@$(PYTHON) tools/usage.py $(MAKE) --no-print-directory check-steps

check-steps: tables lint layout test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

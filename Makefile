PYTHON ?= python3
VENV   := build/venv
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gds simulated cal test pytest signoff switch blocks crossings plots clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

# LAYOUT
# Each drawn cell is built from its script and never committed.
PYTHON_EXE ?= python3
CELLS := vga_core vga_fb sa_comp vcm_ref
gds: $(CELLS:%=build/gds/%.gds)

.PRECIOUS: build/gds/%.gds
build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON_EXE) layout/$*.py

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $*

# SIMULATED NETLISTS
# vga.toml simulates each cell as Magic extracts it (capacitance only, the cells as
# crossings.toml lists them), with its identical parallel fingers merged into one card. That
# runs about five times faster and gives the same figures.
simulated: gds
	@mkdir -p build/simulated
	@signoff extract signoff/crossings.toml $(CELLS) > /dev/null
	@for cell in $(CELLS); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/simulated/$$cell.spice \
	    || exit 1; \
	done

# CALIBRATION AT TT
cal: cosim simulated
	signoff sim signoff/vga.toml cal --corner tt --samples 0 --out build/cal_tt

# TESTS
$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# vga.toml runs beside the cell configurations, which run one after another and fill the cores
# that vga.toml leaves idle between its benches; each log is printed whole once all have ended.
# The sfdr post runs python3 from the environment, which holds numpy.
MAIN_CONFIG := signoff/vga.toml
run_config = PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(1) > build/logs/$$(basename $(1) .toml).log 2>&1; \
  echo $$? > build/logs/$$(basename $(1) .toml).status
signoff: cosim simulated $(VENV)/bin/pytest
	@rm -rf build/logs && mkdir -p build/logs
	@( $(call run_config,$(MAIN_CONFIG)) ) & \
	( for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do $(call run_config,$$config); done ) & \
	wait
	@failed=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; done; exit $$failed

test: pytest signoff
	@cat signoff/pending

# OUTSIDE CI
# Both targets copy the kit's spinit into the run folder first: without it plain ngspice
# reads W with nf and the micron scale differently, and gives no error.
switch:
	mkdir -p build/switch
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/switch/.spiceinit
	cd build/switch && ngspice -b ../../benches/switch.sp | tee switch.log | grep ' = '

blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/blocks/.spiceinit
	cd build/blocks && ngspice -b ../../benches/sa_comp.sp | grep ' = '
	cd build/blocks && ngspice -b ../../benches/vcm_ref.sp | grep ' = '

# Each bench of the crossings at each of its corners, and headroom and cal again at both edges
# of the input CM range: four runs at a time, each in its own folder under build/crossings. A
# failed run is printed and the others go on.
CROSSINGS := cal sfdr stb startup startup_recovery headroom trim track
CROSSING_CORNERS := sf_cold fs_cold ff_low_hot ff_cold
CROSSING_JOBS := $(foreach bench,$(CROSSINGS),$(foreach corner,$(CROSSING_CORNERS),$(bench):$(corner):0)) \
  $(foreach bench,headroom cal,$(foreach corner,$(CROSSING_CORNERS),$(bench):$(corner):-0.05 $(bench):$(corner):0.05))
crossings: cosim gds $(VENV)/bin/pytest
	@rm -rf build/crossings && mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_JOBS) | tr ':' ' ' | PATH=$(abspath $(VENV))/bin:$$PATH xargs -P 4 -L 1 sh -c \
	  'at=""; [ "$$2" = 0 ] || at="--at cm_shift=$$2"; run=build/crossings/$$0_$$1_$$2; \
	   signoff sim signoff/crossings.toml $$0 --corner $$1 --samples 0 $$at --out $$run > $$run.log 2>&1; \
	   grep "^$$0 " $$run.log || echo "$$0 $$1 cm_shift=$$2: no figures"'

# Datasheet curves in doc/, from the runs of the last sign-off.
plots: $(VENV)/bin/pytest
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/pip install --quiet matplotlib
	$(VENV)/bin/python doc/plots.py

clean:
	rm -rf build

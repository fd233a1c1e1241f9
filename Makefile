PYTHON ?= python3
VENV   := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim cal test pytest signoff switch blocks clean

all: cosim

cosim:
	$(MAKE) -C rtl cosim

# CALIBRATION AT TT
cal: cosim
	signoff sim signoff/vga.toml cal --corner tt --samples 0 --out build/cal_tt

# TESTS
$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# The sfdr post runs python3 from the environment, which holds numpy.
signoff: cosim $(VENV)/bin/pytest
	@for config in $(CONFIGS); do echo "== $$config"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || exit 1; done

test: pytest signoff
	@cat signoff/pending

# OUTSIDE CI
switch:
	mkdir -p build/switch
	cd build/switch && ngspice -b ../../benches/switch.sp | tee switch.log | grep ' = '

blocks:
	mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../benches/sa_comp.sp | grep ' = '
	cd build/blocks && ngspice -b ../../benches/vcm_ref.sp | grep ' = '

clean:
	rm -rf build

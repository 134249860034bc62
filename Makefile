PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
# every step prints its wall time and the core-seconds of all its processes
TIME = /usr/bin/time -f "step $@: %e s wall, %U s user + %S s system"

.PHONY: all gds lef views test pytest golden signoff clean

all: gds lef

$(PYTHON):
	$(TIME) sh -c '$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && $(VENV)/bin/pip install --quiet pytest'

gds: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.build gds --out build/gds

lef: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.build lef --out build/lef

# refresh the committed LEF from the generators
views: lef
	cp build/lef/*.lef lef/

test: pytest golden signoff

pytest: $(PYTHON)
	$(TIME) $(PYTHON) -m pytest -q tests

# error figures of every Table 1 adder, as doc/error_metrics.rst holds them
golden: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.golden

signoff: gds lef
	$(TIME) signoff run signoff/daslice.toml

clean:
	rm -rf build

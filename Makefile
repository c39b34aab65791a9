# kontrip: size, draw and sign off kontrip_sensor

PYTHON := .venv/bin/python
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
REQUEST := designs/sensor_3v0.toml
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all venv pins cells-sky130 cells-sg13g2 layout-sky130 layout-sg13g2 signoff-sky130 signoff-sg13g2 test pytest \
        cells-unchanged pending clean

all: signoff-sky130 signoff-sg13g2

# ENVIRONMENT
venv: .venv/done

# Every package comes from the pins, and pip check fails where one of them needs a package that is not pinned
.venv/done: requirements.txt pyproject.toml
	rm -rf .venv
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-deps -r requirements.txt
	$(PYTHON) -m pip check
	$(PYTHON) -m pip install --quiet --no-deps --no-build-isolation -e .
	touch $@

# Newest releases of the packages and their dependencies, written over the pins
pins:
	rm -rf build/pins
	python3 -m venv build/pins
	build/pins/bin/python -m pip install --quiet --upgrade pip setuptools ".[test]"
	{ echo "# written by make pins from the packages of pyproject.toml, for Python 3.11"; \
	  build/pins/bin/python -m pip freeze --all --exclude kontrip; } > requirements.txt

# SIZING
cells-sky130: venv
	$(PYTHON) -m kontrip size $(REQUEST) --kit sky130 --workers $(SIGNOFF_JOBS)

cells-sg13g2: venv
	$(PYTHON) -m kontrip size $(REQUEST) --kit sg13g2 --workers $(SIGNOFF_JOBS)

# LAYOUT
layout-sky130: cells-sky130
	mkdir -p build/sky130
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sky130/kontrip_sensor.tcl < /dev/null > build/sky130/magic.log 2>&1 \
	    || { tail -20 build/sky130/magic.log; exit 1; }
	test -s build/sky130/kontrip_sensor.gds

layout-sg13g2: cells-sg13g2
	mkdir -p build/sg13g2
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd json_path=cells/sg13g2/kontrip_sensor.json \
	    -rd gds_path=build/sg13g2/kontrip_sensor.gds -r layout/sg13g2/kontrip_sensor.py > build/sg13g2/klayout.log 2>&1 \
	    || { tail -20 build/sg13g2/klayout.log; exit 1; }
	test -s build/sg13g2/kontrip_sensor.gds

# SIGNOFF
signoff-sky130: layout-sky130
	signoff run signoff/kontrip_sky130.toml -j $(SIGNOFF_JOBS)

signoff-sg13g2: layout-sg13g2
	signoff run signoff/kontrip_sg13g2.toml -j $(SIGNOFF_JOBS)

# TESTS
pytest: venv
	$(PYTHON) -m pytest -q tests

cells-unchanged: cells-sky130 cells-sg13g2
	$(PYTHON) -m kontrip unchanged cells

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The sizing runs first, so that pytest reads the tables and ngspice results it cached
test: cells-unchanged pytest signoff-sky130 signoff-sg13g2 pending

clean:
	rm -rf build

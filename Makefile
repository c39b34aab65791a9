# kontrip: size, draw and sign off kontrip_sensor

PYTHON := .venv/bin/python
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REQUEST := designs/sensor_3v0.toml
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all venv cells-sky130 layout-sky130 signoff-sky130 test pytest cells-unchanged pending clean

all: signoff-sky130

# ENVIRONMENT
venv: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# SIZING
cells-sky130: venv
	$(PYTHON) -m kontrip size $(REQUEST) --kit sky130 --workers $(SIGNOFF_JOBS)

# LAYOUT
layout-sky130: cells-sky130
	mkdir -p build/sky130
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sky130/kontrip_sensor.tcl < /dev/null > build/sky130/magic.log 2>&1 \
	    || { tail -20 build/sky130/magic.log; exit 1; }
	test -s build/sky130/kontrip_sensor.gds

# SIGNOFF
signoff-sky130: layout-sky130
	signoff run signoff/kontrip_sky130.toml -j $(SIGNOFF_JOBS)

# TESTS
pytest: venv
	$(PYTHON) -m pytest -q tests

cells-unchanged: cells-sky130
	git diff --exit-code --stat -- cells

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest cells-unchanged signoff-sky130 pending

clean:
	rm -rf build

PYTHON_BASE ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
RUN = PYTHONPATH=$(CURDIR) $(PYTHON)
SIGNOFF ?= signoff
export PDK = ihp-sg13g2

CELLS = skv_bias skv_i2v skv_thr skv_mod4 skv_fill_1 skv_fill_2
GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)

.PHONY: all venv cells lib views test
.DELETE_ON_ERROR:

all: cells lib

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q "klayout>=0.30" "pytest>=7" "pytest-xdist>=3"
	touch $@

build/devices/.done: magic/devices.tcl skarv/magic.py | venv
	$(RUN) -m skarv.magic devices
	touch $@

build/gds/%.gds: layout/%.py skarv/template.py skarv/draw.py build/devices/.done | venv
	$(RUN) layout/$*.py

build/gds/skv_mod4.gds: build/gds/skv_i2v.gds build/gds/skv_thr.gds

build/lef/%.lef: build/gds/%.gds cells/%.spice magic/lef.tcl skarv/magic.py | venv
	$(RUN) -m skarv.magic lef $*

cells: $(GDS) $(LEF)

build/extracted/.done: $(GDS) $(CELLS:%=cells/%.spice)
	$(SIGNOFF) extract signoff/skv.toml $(CELLS)
	touch $@

lib: build/extracted/.done

views: cells
	cp $(LEF) lef/

test: venv
	$(PYTHON) -m pytest -q -n 2 --dist loadfile
	$(MAKE) all
	$(SIGNOFF) run signoff/skv.toml

PYTHON311 ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/detector_bias.toml

.PHONY: all venv views netlists layouts check-layout signoff test clean

all: signoff

venv: $(VENV)/.installed

# hdl21 and ihp-hdl21 pin their own pydantic, so they get a venv of their own
$(VENV)/.installed: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: venv
	$(PYTHON) -m farbias.build netlist

layouts: venv
	$(PYTHON) -m farbias.build gds

views: netlists layouts

# Dummies and guard rings of every cell in build/gds, read from the GDS alone
CHECK_LAYOUT = $(PYTHON) -m farbias.checks.layout build/gds/*.gds

check-layout: layouts
	$(CHECK_LAYOUT)

# Every configuration runs even after one fails, and the target fails if any did
RUN_SIGNOFF = status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

signoff: views
	@$(RUN_SIGNOFF)

# The layout check and sign-off run even when pytest fails, and the target still fails at the end
test: views
	@status=0; $(PYTHON) -m pytest tests || status=1; \
	$(CHECK_LAYOUT) || status=1; \
	( $(RUN_SIGNOFF) ) || status=1; \
	exit $$status

clean:
	rm -rf build

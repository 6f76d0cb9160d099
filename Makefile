PYTHON311 ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
KPEX_VENV ?= .venv-kpex
# The first python3.12 that runs, on PATH or among pyenv's versions
PYTHON312 ?= $(firstword $(foreach candidate,python3.12 $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12),$(shell $(candidate) -c 'import venv; print("$(candidate)")' 2>/dev/null)))
KPEX_VERSION := 0.6.12
KPEX_JOBS ?= 3
# Cells to build and extract, every primitive (and for netlists every block) when empty
CELLS ?=
CONFIGS := signoff/primitives.toml signoff/reference_core.toml signoff/bias_source.toml signoff/detector_bias.toml
# Runs one stage and prints its wall time for CI's log, keeping the stage's exit status
STAGE = stage() { local name=$$1 start=$$(date +%s) code; shift; "$$@"; code=$$?; echo "== $$name: $$(( $$(date +%s) - start )) s"; return $$code; }; stage

.PHONY: all venv venv-kpex views netlists layouts extract compare-extraction check-layout signoff test clean

all: signoff

venv: $(VENV)/.installed

# hdl21 and ihp-hdl21 pin their own pydantic, so they get a venv of their own
$(VENV)/.installed: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# klayout-pex needs Python 3.12 and its own klayout, so it gets a third venv
venv-kpex: $(KPEX_VENV)/.installed

$(KPEX_VENV)/.installed:
	@test -n "$(PYTHON312)" || { echo "no python3.12 found on PATH or under PYENV_ROOT; set PYTHON312" >&2; exit 1; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

netlists: venv
	@$(STAGE) netlists $(PYTHON) -m farbias.build netlist $(CELLS)

layouts: venv
	@$(STAGE) layouts $(PYTHON) -m farbias.build gds $(CELLS)

views: netlists layouts

# klayout-pex (2.5D) on every cell of the primitives, the netlists that sign-off simulates
extract: views venv-kpex
	@$(STAGE) extraction $(PYTHON) -m farbias.kpex signoff/primitives.toml $(CELLS) --jobs $(KPEX_JOBS) --kpex $(KPEX_VENV)/bin/kpex

# Magic's extraction from signoff beside klayout-pex's, cell by cell
COMPARE = signoff extract signoff/primitives.toml -D extraction= --out build/magic/log --to build/magic && \
	$(PYTHON) -m farbias.extraction compare signoff/primitives.toml --magic build/magic --kpex build/kpex

compare-extraction: extract
	$(COMPARE)

# Dummies and guard rings of every cell in build/gds, read from the GDS alone
CHECK_LAYOUT = $(PYTHON) -m farbias.checks.layout build/gds/*.gds

check-layout: layouts
	$(CHECK_LAYOUT)

# Every configuration runs even after one fails, and the target fails if any did
RUN_SIGNOFF = status=0; for config in $(CONFIGS); do $(STAGE) "signoff run $$config" signoff run $$config || status=1; done; exit $$status

signoff: extract
	@$(RUN_SIGNOFF)

# The layout check, the comparison and sign-off run even when pytest fails, and the target still fails at the end
test: extract
	@status=0; $(STAGE) pytest $(PYTHON) -m pytest tests || status=1; \
	$(STAGE) "layout check" $(CHECK_LAYOUT) || status=1; \
	$(STAGE) comparison sh -c '$(COMPARE)' || status=1; \
	( $(RUN_SIGNOFF) ) || status=1; \
	exit $$status

clean:
	rm -rf build

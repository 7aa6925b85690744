ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH
KLAYOUT ?= klayout
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/deviceless.toml signoff/cda.toml

.PHONY: all primitives rules signoff pending test clean

all: primitives rules signoff

primitives:
	$(KLAYOUT) -zz -r scripts/build_primitives.py -rd out=build

rules: primitives
	@status=0; $(KLAYOUT) -zz -r rules/wide_space.py -rd gds="$$(echo build/gds/*.gds)" || status=1; \
	for gds in build/gds/*.gds; do \
	  cell=$$(basename $$gds .gds); \
	  net=$$(cat build/ties/$$cell.net) || { status=1; continue; }; \
	  $(KLAYOUT) -zz -r rules/substrate_tie.py -rd gds=$$gds -rd net=$$net || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true

signoff: primitives pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

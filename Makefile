PYTHON ?= python3
VENV ?= .venv
WORKERS ?= $(shell nproc)
CORNER ?= tt
NUDGE = $(VENV)/bin/nudge

.PHONY: setup characterise test check-extract signoff pending clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

characterise: setup
	$(NUDGE) characterise --corner $(CORNER) --workers $(WORKERS)

test: setup
	$(VENV)/bin/pytest -q

check-extract: setup
	$(NUDGE) extract --check

signoff:
	signoff run signoff/effort.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

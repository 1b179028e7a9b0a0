PYTHON ?= python3
VENV ?= .venv
WORKERS ?= $(shell nproc)
CORNER ?= tt
NUDGE = $(VENV)/bin/nudge

.PHONY: setup characterise sample test check-extract signoff pending clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

characterise: setup
	$(NUDGE) characterise --corner $(CORNER) --workers $(WORKERS)

# the committed Liberty sample that signoff's rebuilt check compares
sample: characterise
	cp build/lib/$(CORNER)/effort_$(CORNER).lib libs/effort_$(CORNER)_sample.lib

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

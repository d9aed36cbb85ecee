PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
# cells of make study; the default is the sample that make run characterises
CELLS ?=

.PHONY: run test study setup clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

# only the rows of signoff's reference comparison are wanted in run, and tiskew median fails when they are
# missing or of another library, so a miss of the pooled median does not stop the run before it
run: setup
	$(BIN)/python -m tiskew characterise
	$(BIN)/python -m tiskew surface
	$(BIN)/python -m tiskew montecarlo
	-signoff run signoff/tiskew.toml --only reference
	$(BIN)/python -m tiskew median
	$(BIN)/python -m tiskew read
	$(BIN)/python -m tiskew map
	$(BIN)/python -m tiskew paths

test: setup
	$(BIN)/python -m pytest -q

# the study reads the written library and signoff's reference rows of the run before it
study: run
	$(BIN)/python -m tiskew study $(CELLS)
	$(BIN)/python -m tiskew table-ii tests/fixtures/variance_paper/coefficients.json --report reports/table_ii.md
	$(BIN)/python -m tiskew searches

clean:
	rm -rf build

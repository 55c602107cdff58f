# Each target is one command; the README says which to run.
PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
JOROCHECK = $(PY) -m jorocheck.cli

.PHONY: test run lib findings report signoff refine

# The venv is made, or the project installed again, when it is missing or pyproject.toml has changed.
# The stamp holds a copy of pyproject.toml and is compared by content, because signoff's fault runs
# work in a copy of the project whose file times may differ.
$(VENV)/installed: pyproject.toml
	@if [ -x $(PY) ] && cmp -s pyproject.toml $@; then touch $@; else \
	  echo "$(PYTHON) -m venv $(VENV) && $(PY) -m pip install -q -e '.[test]'"; \
	  $(PYTHON) -m venv $(VENV) && $(PY) -m pip install -q -e '.[test]' && cp pyproject.toml $@; fi

# pytest, then the whole flow for the built corners, then the tests that read its results
test: $(VENV)/installed
	$(PY) -m pytest -q -m "not built" tests && $(JOROCHECK) run && $(PY) -m pytest -q -m built tests

run: $(VENV)/installed
	$(JOROCHECK) run

# the grid refinement, a design step: writes grids/CORNER.toml, which is then committed
refine: $(VENV)/installed
	$(JOROCHECK) refine

# our Liberty from the characterisation (re-runs only decks the cache does not hold)
lib: $(VENV)/installed
	$(JOROCHECK) characterise && $(JOROCHECK) lib

# the findings of the records and our Liberty (a planted fault's build remakes only this step)
findings: $(VENV)/installed
	$(JOROCHECK) findings

# findings.md with signoff's G1 figure beside ours (after `make signoff`)
report: $(VENV)/installed
	$(JOROCHECK) findings --signoff

signoff:
	signoff run signoff/jorocheck.toml

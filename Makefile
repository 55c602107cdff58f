# Each target is one command; the README says which to run.
PY ?= .venv/bin/python
JOROCHECK = $(PY) -m jorocheck.cli

.PHONY: test run lib report signoff

# pytest, then the whole flow for the built corners, then the tests that read its results
test:
	$(PY) -m pytest -q -m "not built" tests && $(JOROCHECK) run && $(PY) -m pytest -q -m built tests

run:
	$(JOROCHECK) run

# our Liberty from the characterisation (re-runs only decks the cache does not hold)
lib:
	$(JOROCHECK) characterise && $(JOROCHECK) lib

# findings.md with signoff's G1 figure beside ours (after `make signoff`)
report:
	$(JOROCHECK) findings --signoff

signoff:
	signoff run signoff/jorocheck.toml

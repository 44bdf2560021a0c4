PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: ci check signoff pending gmid demo cases clean

ci: check signoff pending

check:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) -m lif.gmid

cases:
	$(PYTHON) tests/cases/make_cases.py

demo:
	signoff sim signoff/lif.toml rate --corner tt
	$(PYTHON) -m lif.demo build/signoff/lif.sim.rate/spec/rate/tt/rate.txt doc/demo.png

clean:
	rm -rf build

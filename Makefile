PYTHON ?= python3.11
VENV := .venv
FUKARA := $(VENV)/bin/fukara
RECORD := designs/folder4/sized.json
RING_CELLS := copier4

.PHONY: all install tables sized views netlists rings signoff test predictions study-copier study-comparator study-booster clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

tables: install
	$(FUKARA) chars

sized: install
	$(FUKARA) size folder --folds 4 --fold-current 4u --vdd 1.2

views: install
	$(FUKARA) build folder $(RECORD) --cells build/folder4 --build build/folder4

netlists: install
	$(FUKARA) build folder $(RECORD) --cells cells --build build/folder4

rings: views
	$(FUKARA) rings $(RING_CELLS:%=build/folder4/%.gds)

signoff: views
	signoff run signoff/folder4.toml

test: install
	$(VENV)/bin/pytest -q

predictions: install
	$(VENV)/bin/pytest -q -rP tests/test_predictions.py::test_quoted_predictions tests/test_copier_bench.py::test_quoted_estimates tests/test_gate_cap.py

study-copier: install
	$(VENV)/bin/python studies/copier_study.py --jobs 2

study-comparator: install
	$(VENV)/bin/python studies/comparator_study.py --jobs 2

study-booster: install
	$(VENV)/bin/python studies/booster_study.py --jobs 2

clean:
	rm -rf build

.PHONY: spec-table
spec-table: install
	$(VENV)/bin/python -m fukara.spec signoff/folder4.limits.toml doc/folder4_spec.rst

PYTHON ?= python3.11
VENV := .venv
FUKARA := $(VENV)/bin/fukara
RECORD := designs/folder4/sized.json
RING_CELLS := copier4

.PHONY: all install views netlists rings signoff test first-order clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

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

first-order: install
	$(VENV)/bin/pytest -q -rP tests/test_first_order.py::test_quoted_figures tests/test_copier_bench.py::test_quoted_estimates

clean:
	rm -rf build

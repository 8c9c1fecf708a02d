PYTHON ?= python3.11
VENV := .venv
FUKARA := $(VENV)/bin/fukara
RECORD := designs/folder4/sized.json

.PHONY: all install views netlists signoff test clean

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

signoff: views
	signoff run signoff/folder4.toml

test: install
	$(VENV)/bin/pytest -q

clean:
	rm -rf build

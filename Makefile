# godtsc
PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all typical venv gmid plot pytest signoff pending test clean

all: typical

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# whole biquad at tt: selectivity at the default code, then fc, Q and centre gain after trim
typical: venv
	signoff sim signoff/godtsc.toml function --corner tt
	signoff sim signoff/godtsc.toml trim --corner tt

gmid: venv
	$(PYTHON) tools/gmid.py

# doc/response.png from the trim records of the last signoff run
plot: venv
	$(PYTHON) tools/plot_response.py

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run signoff/godtsc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# qushape: every target installs what it needs into .venv first.
PY   ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN  := $(VENV)/bin

.PHONY: all run test bench tools clean

all: run

$(BIN)/.stamp: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

venv: $(BIN)/.stamp

# EDA tools come with the machine; say which one is missing, in one line
tools:
	@scripts/check_tools.sh

run: venv tools
	$(BIN)/qushape spec
	$(BIN)/qushape char
	$(BIN)/qushape sim mc --runs 40 --seed 7
	$(BIN)/qushape agree --view va
	-$(BIN)/qushape sim check   # transistor short form: reports/schematic-short.md (known failures listed there)

test: venv tools
	$(BIN)/python -m pytest -q

bench: venv tools
	$(BIN)/python bench/bench_model_vs_va.py

clean:
	rm -rf build

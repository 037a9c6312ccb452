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

# the whole flow: spec, behavioural, schematic corners + MC, layout, DRC, LVS, PEX,
# extracted view, agreement, views/datasheet (scripts/flow.sh prints a summary; exit 1 if a step fails)
run: venv tools
	scripts/flow.sh

# the open-figures list first (spec/open.yaml: every figure not yet met), then the checks in two
# workers (the gate beside the other test files, each in its own build folder: scripts/test_workers.sh)
test: venv tools
	$(BIN)/python -m qushape.cli open
	PY=$(BIN)/python scripts/test_workers.sh

bench: venv tools
	$(BIN)/python bench/bench_model_vs_va.py

clean:
	rm -rf build

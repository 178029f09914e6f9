PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := tiles bias ellip3
NODES := eritile/filters/ellip3_nodes.toml

export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all views characterise devices test signoff $(addprefix signoff-,$(CONFIGS)) clean

all: views

$(BIN)/eritile: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

views: $(BIN)/eritile
	$(BIN)/eritile build --out build
	$(BIN)/eritile size $(NODES) --out build/predistortion.txt
	$(BIN)/eritile size $(NODES) --uncompensated --out build/predistortion_uncompensated.txt

characterise: views
	$(BIN)/eritile characterise $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS)))

devices: $(BIN)/eritile
	$(BIN)/python -m eritile.devices --out doc/devices.rst

test: views
	$(BIN)/python -m pytest -q
	$(BIN)/python -m mypy --strict eritile tests

signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	signoff run signoff/$*.toml

clean:
	rm -rf build

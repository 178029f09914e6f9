PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := tiles bias ellip3

export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all views test signoff $(addprefix signoff-,$(CONFIGS)) clean

all: views

$(BIN)/eritile: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

views: $(BIN)/eritile
	$(BIN)/eritile build --out build

test: views
	$(BIN)/python -m pytest -q
	$(BIN)/python -m mypy --strict eritile tests

signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	signoff run signoff/$*.toml

clean:
	rm -rf build

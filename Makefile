PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := tiles bias ellip3
NODES := eritile/filters/ellip3_nodes.toml

# the package runs from this folder's sources, not from wherever the venv's
# editable install points, so a patched copy of the project builds its own
ERITILE := $(BIN)/python -m eritile

export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all views characterise check-guard-rings check-wide-spacing devices ota-study ota-mismatch vss-offset bias-study ladder-study describe-time test signoff $(addprefix signoff-,$(CONFIGS)) clean

all: views

$(BIN)/eritile: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

views: $(BIN)/eritile
	$(ERITILE) build --out build
	$(ERITILE) size $(NODES) --out build/predistortion.txt
	$(ERITILE) size $(NODES) --uncompensated --out build/predistortion_uncompensated.txt

characterise: views
	$(ERITILE) characterise $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS)))

check-guard-rings: views
	$(ERITILE) check-guard-rings $$($(ERITILE) tiles --mos | sed 's|.*|build/gds/&.gds|')

check-wide-spacing: views
	$(ERITILE) check-wide-spacing $$($(ERITILE) tiles | sed 's|.*|build/gds/&.gds|')

devices: $(BIN)/eritile
	$(BIN)/python -m eritile.devices --out doc/devices.rst

ota-study: $(BIN)/eritile
	$(BIN)/python -m eritile.ota_study --out doc/ota_study.rst --typical benches/ota_typical.toml

ota-mismatch: views
	$(BIN)/python -m eritile.ota_mismatch --out doc/ota_mismatch.rst

vss-offset: $(BIN)/eritile
	$(BIN)/python -m eritile.vss_offset --out doc/ota_vss_offset.rst

bias-study: $(BIN)/eritile
	$(BIN)/python -m eritile.bias_study --out doc/bias_study.rst --typical benches/bias_typical.toml

ladder-study: $(BIN)/eritile
	$(BIN)/python -m eritile.ladder_study --out doc/ladder_response.rst

describe-time: $(BIN)/eritile
	$(BIN)/python -m eritile.describe_time

test: views
	$(BIN)/python -m pytest -q
	$(BIN)/python -m mypy --strict eritile tests

signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	signoff run signoff/$*.toml

clean:
	rm -rf build

# Snetile: build every block from source, test, sign off.
#   make         set up .venv, then build every signed-off block into build/
#   make blocks  (re)compile every signed-off block (always: a patched source must never leave an old GDS)
#   make test    blocks, pytest, then `signoff run signoff/sram5ta.toml` whole, then print signoff/pending
#   make fits    rerun the ngspice device fits and capacitance densities into snetile/data/ (about 20 min, not in CI)
#   make sizing  rerun the joint sizing study into docs/sizing.md and docs/attempts/ (about 30 min, not in CI)
#   make polarity  rerun the write-polarity study into docs/polarity.md (about a minute, not in CI)
#   make speed   time the compiler from 16x16 to 256x256 into docs/performance.md (seconds, not in CI)

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
BUILD  := build

# name:kind:rows:cols of every block that signoff/sram5ta.toml signs off
BLOCKS := sram5ta_1x1:5ta:1:1 sram5ta_2x2:5ta:2:2 sram5ta_16x1:5ta:16:1 sram5ta_16x16:5ta:16:16 sram5ta_25x2:5ta:25:2

.PHONY: all blocks test pytest signoff pending fits sizing polarity speed clean

all: blocks

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

blocks: $(PY)
	@set -e; for b in $(BLOCKS); do \
	  set -- $$(echo $$b | tr ':' ' '); \
	  $(PY) -m snetile compile --kind $$2 --rows $$3 --cols $$4 --out $(BUILD) --name $$1; \
	done

pytest: $(PY)
	$(PY) -m pytest -q

signoff: blocks
	signoff run signoff/sram5ta.toml

fits: $(PY)
	$(PY) scripts/fit_devices.py --jobs 3
	$(PY) scripts/fit_caps.py

sizing: $(PY)
	$(PY) scripts/sizing_study.py

polarity: $(PY)
	$(PY) scripts/polarity_study.py

speed: $(PY)
	$(PY) scripts/compile_speed.py

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

test: blocks
	$(PY) -m pytest -q
	signoff run signoff/sram5ta.toml
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)

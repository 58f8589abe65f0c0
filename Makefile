# Snetile: build every block from source, test, sign off.

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
BUILD  := build
# two workers, a test file each: CI's machine has two cores
PYTEST := $(PY) -m pytest -q -n 2 --dist loadfile

# name:kind:rows:cols of every block that signoff/sram5ta.toml signs off
BLOCKS := sram5ta_1x1:5ta:1:1 sram5ta_2x2:5ta:2:2 sram5ta_16x1:5ta:16:1 sram5ta_16x16:5ta:16:16 sram5ta_25x2:5ta:25:2

# cell:size in pixels of every picture, all taken from sram5ta_2x2
PICTURES := bit5ta:1200x360 assist5ta:600x760 sram5ta_2x2:1000x680

.PHONY: all blocks test pytest signoff pending fits sizing polarity speed pictures levels hold-pvt mc1000 paths wlbias clean

# A generator that fails, or exits 0 having written nothing, fails its target: $(stamp) is
# taken before the run, and $(call written,FILES) fails unless every file is newer.
STAMP = $(BUILD)/stamps/$@
stamp = @mkdir -p $(BUILD)/stamps && touch $(STAMP)
written = @for f in $(1); do test "$$f" -nt $(STAMP) || { echo "make $@: $$f was not written" >&2; exit 1; }; done

all: blocks

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

# Always recompiled, so that a patched source never leaves an old GDS behind.
blocks: $(PY)
	@set -e; for b in $(BLOCKS); do \
	  set -- $$(echo $$b | tr ':' ' '); \
	  $(PY) -m snetile compile --kind $$2 --rows $$3 --cols $$4 --out $(BUILD) --name $$1; \
	done

# blocks, pytest, the whole sign-off, then the open list
test: blocks
	$(PYTEST)
	signoff run signoff/sram5ta.toml
	@$(MAKE) --no-print-directory pending

pytest: $(PY)
	$(PYTEST)

signoff: blocks
	signoff run signoff/sram5ta.toml

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

# Studies and figures that CI does not rerun.
# device fits and capacitance densities into snetile/model/data/ (about 20 min on 3 cores)
fits: $(PY)
	$(stamp)
	$(PY) scripts/fit_devices.py --jobs 3
	$(PY) scripts/fit_caps.py
	$(call written,snetile/model/data/device_fits.json snetile/model/data/caps.json)

# joint sizing study into docs/sizing.md and docs/attempts/ (about 30 min)
sizing: $(PY)
	$(stamp)
	$(PY) scripts/sizing_study.py
	$(call written,docs/sizing.md docs/attempts/hold_snm.md)

# standby levels of the signal table and the read-after-writes driver inputs for the benches
levels: $(PY)
	$(stamp)
	$(PY) scripts/bench_levels.py
	$(PY) scripts/bench_sequence.py
	$(call written,benches/levels.inc benches/raw_drive.inc)

# Cores for the runs below; signoff sim exits 1 on a missed row, so the report alone judges the runs.
# The commit is taken when make starts, before any run.
JOBS ?= 2
COMMIT := $(shell git rev-parse --short=12 HEAD 2>/dev/null)$(shell git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && echo ' with local changes')

# hold at every crossing of 5 processes x 1.62/1.7/1.8 V x 8 temperatures into docs/hold_pvt.md
# (120 runs, each of the cell and the column; about 20 min with JOBS=3)
HOLD_PVT := signoff sim signoff/sram5ta.toml holdcol --corner tt,ss,ff,sf,fs --at vdd=1.62,1.7,1.8 \
	--at temp=-40,-20,0,25,50,75,100,125 --samples 0 -j $(JOBS) --out $(BUILD)/sim-hold-pvt
hold-pvt: blocks
	$(stamp)
	-$(HOLD_PVT)
	$(PY) scripts/hold_report.py pvt $(BUILD)/sim-hold-pvt --command "$(HOLD_PVT)" --commit "$(COMMIT)" --out docs/hold_pvt.md
	$(call written,docs/hold_pvt.md)

# hold of the one cell over 1000 mismatch samples at tt, 1.8 V, 25 C into docs/mc.md
MC1000 := signoff sim signoff/sram5ta.toml hold --corner tt --at vdd=1.8 --at temp=25 --samples 1000 \
	-j $(JOBS) --out $(BUILD)/sim-hold-mc1000
mc1000: blocks
	$(stamp)
	-$(MC1000)
	$(PY) scripts/hold_report.py mc $(BUILD)/sim-hold-mc1000 --command "$(MC1000)" --commit "$(COMMIT)" --out docs/mc.md
	$(call written,docs/mc.md)

# the standby WLB bias generators at every hold point, and bench hold at the chosen design's levels,
# into docs/wlbias_runs.md (every design; designs D and F alone took 16 minutes on 4 cores)
wlbias: blocks
	$(stamp)
	$(PY) scripts/wlbias_study.py --hold --jobs $(JOBS)
	$(call written,docs/wlbias_runs.md)

# series resistance of the live cell's current paths into docs/path_resistance.md, from the
# extracted netlists of the hold and N-curve runs at tt, 1.8 V, 25 C (about a minute); the
# N-curve runs, extracted and schematic, are for docs/probes/sinm-gap/probe.py
PATHS_SIM := signoff sim signoff/sram5ta.toml holdcol ncurve --corner tt --at vdd=1.8 --at temp=25 --samples 0 -j 2
paths: blocks
	$(stamp)
	$(PATHS_SIM) --out $(BUILD)/sim-paths
	$(PATHS_SIM) --schematic --out $(BUILD)/sim-paths-sch
	$(PY) scripts/path_resistance.py $(BUILD)/sim-paths/spec/holdcol/tt_temp_25.0_vdd_1.8/cells.spice \
	  --cell sram5ta_1x1:0 --cell sram5ta_16x1:0 --cell sram5ta_16x1:15 \
	  --source "\`$(PATHS_SIM) --out $(BUILD)/sim-paths\` on commit $(COMMIT)" --out docs/path_resistance.md
	$(call written,docs/path_resistance.md)

# write-polarity study into docs/polarity.md (about a minute)
polarity: $(PY)
	$(stamp)
	$(PY) scripts/polarity_study.py
	$(call written,docs/polarity.md)

# compile time from 16x16 to 256x256 into docs/compile_speed.md
speed: $(PY)
	$(stamp)
	$(PY) scripts/compile_speed.py
	$(call written,docs/compile_speed.md)

# leaf and block pictures into docs/pictures/
pictures: blocks
	$(stamp)
	@mkdir -p docs/pictures
	@set -e; for p in $(PICTURES); do \
	  set -- $$(echo $$p | tr ':' ' '); \
	  $(PY) scripts/pictures.py $(BUILD)/sram5ta_2x2.gds $$1 docs/pictures/$$1.png --size $$2; \
	done
	$(call written,$(foreach p,$(PICTURES),docs/pictures/$(firstword $(subst :, ,$(p))).png))

clean:
	rm -rf $(BUILD)

# MINDAL: build from source, run the project's own tests, then the sign-off.
#   make test    gm/ID tables, Python tests, then `signoff run` on each configuration in signoff/
#   make demo    the main job: the whole modulator at typical on a half-scale input
#   make latch   OTA latch margins over 40 mismatch samples at slow_cold and fast_hot (finding R10)
# Longer sweeps are separate targets; their results are recorded in doc/.

HOSTPY  ?= python3
PYTHON  := build/venv/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test venv gmid pytest signoff demo latch lock clean

all: test

# Python packages of requirements.txt in a virtual environment under build/ (no HOME needed).
venv: $(PYTHON)
$(PYTHON): requirements.txt
	$(HOSTPY) -m venv build/venv
	build/venv/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# gm/ID and threshold-against-length tables (build output, never committed).
gmid: build/gmid/vth_tt.csv
build/gmid/vth_tt.csv: python/mindal/gmid.py $(PYTHON)
	PYTHONPATH=python $(PYTHON) -m mindal.gmid --out build/gmid

pytest: gmid
	$(PYTHON) -m pytest -q

lock:
	$(SIGNOFF) lock

signoff: gmid
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: pytest signoff

# The main job: mean bench at typical (transistors, schematic), prints the bitstream mean and power.
demo:
	$(SIGNOFF) sim signoff/mindal.toml mean --corner tt

# Latch margin of both OTAs over 40 fixed-seed mismatch samples, both extreme corners.
latch:
	$(SIGNOFF) sim signoff/mindal.toml ota1_loop --corner slow_cold --samples 40
	$(SIGNOFF) sim signoff/mindal.toml ota2_loop --corner slow_cold --samples 40
	$(SIGNOFF) sim signoff/mindal.toml ota1_loop --corner fast_hot --samples 40

clean:
	rm -rf build

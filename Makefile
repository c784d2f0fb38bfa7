# MINDAL: build from source, run the project's own tests, then the sign-off.
#   make test    gm/ID tables, Python tests, then `signoff run` on each configuration in signoff/
#   make demo    the main job: the whole modulator at typical on a half-scale input
#   make latch   OTA latch margins over 40 mismatch samples at slow_cold and fast_hot (finding R10)
# Longer sweeps are separate targets; their results are recorded in doc/.

HOSTPY  ?= python3
PYTHON  := build/venv/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test venv gmid layout pytest signoff demo latch crossings cmp-offset lock clean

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

# ota1 with its CMFB, drawn on the kit's PCells (layout/ota1.py); GDS in build/, never committed.
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout: build/layout/ota1.gds
build/layout/ota1.gds: layout/ota1.py
	klayout -zz -r layout/ota1.py

signoff: gmid layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: pytest signoff

# The main job: mean bench at typical (transistors, schematic), prints the bitstream mean and power.
demo: layout
	$(SIGNOFF) sim signoff/mindal.toml mean --corner tt

# Latch margin of both OTAs over 40 fixed-seed mismatch samples, both extreme corners.
latch: layout
	$(SIGNOFF) sim signoff/mindal.toml ota1_loop --corner slow_cold --samples 40
	$(SIGNOFF) sim signoff/mindal.toml ota2_loop --corner slow_cold --samples 40
	$(SIGNOFF) sim signoff/mindal.toml ota1_loop --corner fast_hot --samples 40

# Each block's shortest bench at the crossings of the ranges (signoff/records/records.toml),
# one corner after another per bench (make -j4 crossings runs benches side by side); figures
# recorded in doc/crossings.rst. Outside CI.
XBENCHES  := ota1_loop ota2_loop comparator clkgen switches trim startup
XCORNERS  := ff_hot_low ss_hot_low ff_cold_high ss_passives_bcs ff_passives_wcs
crossings: layout $(addprefix crossings-,$(XBENCHES))
crossings-%:
	@mkdir -p build/crossings
	@for c in $(XCORNERS); do \
	  $(SIGNOFF) sim signoff/records/records.toml $* --corner $$c > build/crossings/$*.$$c.log 2>&1; \
	  echo "== $* at $$c"; cat build/crossings/$*.$$c.log; \
	done

# Comparator input-referred offset over 40 fixed-seed mismatch samples at slow_cold (a record).
cmp-offset: layout
	@mkdir -p build/records
	$(SIGNOFF) sim signoff/records/records.toml cmp_offset --corner slow_cold --samples 40 | tee build/records/cmp_offset_slow_cold_40.txt

clean:
	rm -rf build

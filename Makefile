ROOT := $(CURDIR)
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
BUILD := build
SPICEINIT := $(BUILD)/spiceinit/.spiceinit
PYTHON ?= python3

.PHONY: all netlists spiceinit blocks block-% crossings unit layout signoff test sim readback-cases clean
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

all: netlists spiceinit rtl

-include rtl/rtl.mk

# generated netlists must match their generator
netlists:
	$(PYTHON) tools/gen_netlists.py --check

unit: netlists
	$(PYTHON) -m pytest -q tests

# the drawn column from the kit's PCells; PYTHON_EXE is a Python with the klayout module
layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/otp_column.py

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: all layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit $$?; done

test: unit signoff

# the main bench at the typical corner; it simulates the drawn column, so it draws it first
sim: all layout
	signoff sim signoff/finbrak.toml main --corner typical

# the main bench's writes and read-backs with the program-then-read timing varied, outside CI: PGM held late
# (PRE_N 320 ns after it), SAEN high through the pulse and an 11 us pulse at slow, and the datasheet's timing at
# sf, -40 C, 1.08 V with VPP 3.6 V
READBACK := signoff sim signoff/finbrak.toml main --at readback_only=1
readback-cases: all layout
	$(READBACK) --corner slow --at pgm_after=0.5 --at recovery=0.82 --out $(BUILD)/readback/pgm_late
	$(READBACK) --corner slow --at saen_early=1 --out $(BUILD)/readback/saen_early
	$(READBACK) --corner slow --at strobe_us=11 --out $(BUILD)/readback/long_pulse
	$(READBACK) --corner sf --at vpp=3.6 --out $(BUILD)/readback/cold

# ngspice start-up file for the block testbenches
spiceinit: $(SPICEINIT)
$(SPICEINIT):
	mkdir -p $(dir $@)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for f in $(KIT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell/spice $(ROOT) )"; } > $@

# one block testbench at the typical corner: make block-NAME runs benches/blocks/NAME.sp
block-%: $(SPICEINIT)
	mkdir -p $(BUILD)/blocks/$*
	cd $(BUILD)/blocks/$* && SPICE_USERINIT_DIR=$(ROOT)/$(dir $(SPICEINIT)) ngspice -b $(ROOT)/benches/blocks/$*.sp 2>&1 | tee run.log

blocks: $(patsubst benches/blocks/%.sp,block-%,$(wildcard benches/blocks/*.sp))

# every block testbench at the crossings of the specification's ranges; outside CI
crossings: $(SPICEINIT) rtl
	$(PYTHON) tools/crossings.py

clean:
	rm -rf $(BUILD)

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

BUILD := build
JOBS ?= $(shell nproc)
GEN := $(BUILD)/generator/jetsam-gen
SIGNOFF_CONFIG := signoff/jetsam.toml
SIGNOFF_LOG := $(BUILD)/signoff.log
PYTHON ?= python3

# cells with Liberty, and the cells that have area only
LIB_CELLS := jetsam_pufdff_1 jetsam_dff_1 jetsam_scanmux_1 jetsam_prbsfb_1 jetsam_spinedrv_4
LIB_PHYSICAL := jetsam_tapcap
KIT_FLOPS := sg13g2_dfrbp_1 sg13g2_dfrbpq_1
# the kit cells that the combinational slices are compared with
KIT_COMB := sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_4
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
TYPICAL_LIB := lib/jetsam_typ_1p20V_25C.lib

.PHONY: all generator views lef-update extract lib lib-update compare block block-sim test clean

all: views lib

# a build folder copied from another checkout keeps that checkout's cache, which cmake refuses
generator:
	if [ -f $(BUILD)/generator/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/generator' $(BUILD)/generator/CMakeCache.txt; then \
	  rm -rf $(BUILD)/generator; \
	fi
	cmake -S generator -B $(BUILD)/generator
	cmake --build $(BUILD)/generator -j$(JOBS)

views: generator
	mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(GEN) --gds $(BUILD)/gds --lef $(BUILD)/lef

lef-update: views
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

extract: views
	signoff extract $(SIGNOFF_CONFIG) $(LIB_CELLS)

# Liberty at every corner of the specification, from the extracted netlists
lib: extract
	rm -rf $(BUILD)/char/run
	$(PYTHON) -m char --cells $(LIB_CELLS) --physical $(LIB_PHYSICAL) --out $(BUILD)/lib \
	  --work $(BUILD)/char/run --jobs $(JOBS) --summary $(BUILD)/char/summary.json

# committed Liberty, and the specify numbers of the models taken from the typical one
lib-update: lib
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	mkdir -p doc/runs
	cp $(BUILD)/char/summary.json doc/runs/char_jetsam.json
	for cell in $(LIB_CELLS); do $(PYTHON) -m char.specify $(TYPICAL_LIB) cells/$$cell/$$cell.v; done

# the kit's flip-flops and combinational cells through the same characteriser, for doc/comparison.rst
compare: extract
	signoff extract $(SIGNOFF_CONFIG) $(KIT_FLOPS) $(KIT_COMB)
	rm -rf $(BUILD)/char/kit
	$(PYTHON) -m char --cells $(KIT_FLOPS) $(KIT_COMB) --lef $(KIT_LEF) --work $(BUILD)/char/kit \
	  --jobs $(JOBS) --summary $(BUILD)/char/kit_summary.json
	cp $(BUILD)/char/kit_summary.json doc/runs/char_kit.json
	$(PYTHON) -m char.compare doc/runs/char_jetsam.json doc/runs/char_kit.json > doc/comparison_table.rst

# the OpenROAD block, into build/block, its taps, and the power stripes over the flip-flops
BLOCK_RESULTS := $(BUILD)/block/results/ihp-sg13g2/jetsam_block/base
BLOCK_FLOPS := jetsam_pufdff_1 jetsam_dff_1
block: views
	$(MAKE) -C block NUM_CORES=$(JOBS)
	$(PYTHON) block/check_taps.py $(BLOCK_RESULTS)/6_final.def
	$(PYTHON) block/grid_crossings.py $(BLOCK_RESULTS)/6_final.def \
	  --lef $(BLOCK_FLOPS:%=$(BUILD)/lef/%.lef) --master $(BLOCK_FLOPS)

# the block's testbench at RTL and on the netlist that the flow's synthesis wrote
block-sim: block
	$(MAKE) -f block/Makefile.sim rtl gate GATE_NETLIST=$(BLOCK_RESULTS)/1_2_yosys.v

# signoff exits 0 for OPEN and PARTIAL alike, so the verdict is read from its last line
test: all block-sim
	ctest --test-dir $(BUILD)/generator --output-on-failure
	python3 -m pytest -q tests
	@echo
	@echo "== open items (signoff/pending) =="
	@cat signoff/pending
	@echo
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee $(SIGNOFF_LOG)
	@verdict=$$(tail -n 1 $(SIGNOFF_LOG)); \
	case "$$verdict" in \
	  "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	  *) echo "make test: signoff's last line is no PASS or OPEN verdict: '$$verdict'" >&2; exit 1 ;; \
	esac

clean:
	rm -rf $(BUILD)

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/block
NUM_CORES ?= 4
FLOW_HOME ?= /opt/orfs/flow

include config.mk

RESULTS := $(BUILD)/results/$(PLATFORM)/$(DESIGN_NAME)/base
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk \
  WORK_HOME=$(BUILD) NUM_CORES=$(NUM_CORES)

.PHONY: all check-sources clean

# The flow writes KLayout's technology file, with its list of LEF files, only when it is missing,
# and KLayout places a cell that it lacks the LEF of without the shift of a flipped row, so the
# file goes whenever a cell of config.mk is not in it.
KLAYOUT_LYT := $(BUILD)/objects/$(PLATFORM)/$(DESIGN_NAME)/base/klayout.lyt

all: $(ADDITIONAL_LEFS) $(ADDITIONAL_GDS) check-sources
	for lef in $(notdir $(ADDITIONAL_LEFS)); do \
	  if [ -f $(KLAYOUT_LYT) ] && ! grep -q "/$$lef<" $(KLAYOUT_LYT); then rm -f $(KLAYOUT_LYT); fi; \
	done
	$(ORFS)
	cp $(RESULTS)/3_place.odb $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(BUILD)/

# The flow reruns from synthesis whenever these change, so they are made only when missing.
$(ADDITIONAL_LEFS) $(ADDITIONAL_GDS) &:
	$(MAKE) -C $(ROOT) views JOBS=$(NUM_CORES)

check-sources:
	@if [ -z "$(strip $(VERILOG_FILES))" ]; then \
	  echo "block/rtl holds no SystemVerilog" >&2; \
	  exit 1; \
	fi

clean:
	rm -rf $(BUILD)

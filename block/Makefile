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

all: $(ADDITIONAL_LEFS) $(ADDITIONAL_GDS) check-sources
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

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

BUILD := build
JOBS ?= $(shell nproc)
GEN := $(BUILD)/generator/jetsam-gen
SIGNOFF_CONFIG := signoff/jetsam.toml
SIGNOFF_LOG := $(BUILD)/signoff.log

.PHONY: all generator views lef-update test clean

all: views

generator:
	cmake -S generator -B $(BUILD)/generator
	cmake --build $(BUILD)/generator -j$(JOBS)

views: generator
	mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(GEN) --gds $(BUILD)/gds --lef $(BUILD)/lef

lef-update: views
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

# signoff exits 0 for OPEN and PARTIAL alike, so the verdict is read from its last line
test: all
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

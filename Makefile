SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
JOBS ?= $(shell nproc)
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv column test pytest signoff clean crossings layout

all: venv logic layout

include logic/Makefile.inc

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

column: all
	signoff sim signoff/column.toml column --corner tt --out build/column -j 1

pytest: venv
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

test: pytest signoff

clean: logic-clean
	rm -rf build

layout: build/gds/.done

build/gds/.done: layout/core.tcl
	rm -rf build/gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout.log 2>&1 \
		|| { cat build/layout.log; exit 1; }
	@for cell in ota integrator mirror bias; do \
	    test -s build/gds/$$cell.gds || { cat build/layout.log; echo "layout wrote no $$cell.gds"; exit 1; }; \
	done
	touch $@

crossings: all
	python3 -m sigil_ramp.crossings --out build/crossings -j 4

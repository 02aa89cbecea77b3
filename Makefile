SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
JOBS ?= $(shell nproc)
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv column test pytest signoff clean

all: venv logic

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

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

PYTHON := build/venv/bin/python
LEAVES := bias ldo dco_stage inj_switch dtc dline bbpd cntwin clkdrv
RTL := $(sort $(wildcard rtl/*.sv))

# xschem wants a writable ~/.xschem, and several netlisters may start at once
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists rtl test dco cntwin loop clean
.DELETE_ON_ERROR:

all: netlists rtl

setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build/home/.xschem:
	mkdir -p $@

netlists: $(LEAVES:%=build/xschem/%.spice)

.SECONDEXPANSION:
build/xschem/%.spice: xschem/%.sch $$(wildcard xschem/$$*_*.sch xschem/$$*_*.sym) | build/home/.xschem
	mkdir -p build/xschem
	$(XSCHEM) -o build/xschem $<
	grep -qi '^\.subckt $* ' $@
	grep -qi '^\.ends' $@

rtl: build/rtl/casinj_ctrl.vvp build/rtl/elaborated.json

build/rtl/casinj_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s casinj_ctrl $(RTL)

build/rtl/elaborated.json: $(RTL)
	mkdir -p build/rtl
	yosys -q -p 'read_slang $(RTL); hierarchy -top casinj_ctrl; proc; check -assert; write_json $@'

test: setup netlists rtl
	$(PYTHON) -m pytest -q tests

dco: setup netlists
	signoff sim signoff/casinj.toml dco --corner tt

cntwin: setup netlists
	$(PYTHON) benches/cntwin.py --all

loop: setup netlists rtl
	signoff sim signoff/casinj.toml loop --corner tt
	cp build/signoff/casinj.sim.loop/spec/loop/tt/lock_transient.png doc/lock_transient.png

clean:
	rm -rf build

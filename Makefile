export PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/khoram_pkg.sv rtl/khoram_ctl.sv

.PHONY: all cells rtl test test-rtl clean convert

all: cells rtl

# NETLISTS
cells: $(NETLISTS)

# xschem needs its user folder, even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@if grep -q 'IS MISSING' $@; then rm -f $@; echo "$<: unresolved symbol"; exit 1; fi

# CONTROL
rtl: build/rtl/khoram_ctl.vvp build/rtl/trim_calc.vvp

build/rtl/khoram_ctl.vvp: $(RTL) rtl/khoram_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) rtl/khoram_cosim.sv

build/rtl/trim_calc.vvp: rtl/khoram_pkg.sv rtl/trim_calc.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/trim_tb.vvp: rtl/khoram_pkg.sv tests/trim_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test-rtl: build/rtl/trim_tb.vvp
	vvp -n $<

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout
layout: build/layout/splitter.gds

# Magic waits at its prompt after a script error, so stdin is closed and the GDS checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$<: no GDS written"; exit 1; }

# MAIN JOB
# A whole-macro tour of the three ranges, up and back down, at the typical corner (about
# 4 minutes on one core, a line a minute while it simulates). The full staircase is the
# convert bench of signoff/khoram.toml.
TOUR := build/signoff/khoram.tour/spec/convert/tt_tour_1.0

convert: all
	@signoff sim signoff/khoram.toml convert --corner tt --at tour=1 --out build/signoff/khoram.tour \
	  > build/convert.log 2>&1 & job=$$!; \
	  start=$$(date +%s); \
	  while kill -0 $$job 2>/dev/null; do sleep 60; \
	    kill -0 $$job 2>/dev/null && echo "convert at tt: $$(( ($$(date +%s) - start) / 60 )) minutes, still simulating"; \
	  done; wait $$job; status=$$?; \
	  grep -h "^conversion\|^judged\|range_errors" $(TOUR)/post.log; \
	  tail -4 build/convert.log; exit $$status

# TESTS
test-meas:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: test-meas test-rtl signoff

clean:
	rm -rf build

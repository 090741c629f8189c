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

# MAIN JOB
# A whole-macro staircase through the three ranges at the typical corner
convert: all
	signoff sim signoff/khoram.toml convert --corner tt
	@grep -h "^conversion\|^judged\|range_errors" build/signoff/khoram.sim.convert/spec/convert/tt/run.log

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

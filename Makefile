XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test unit signoff loop-typ levels-typ step-study clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and parallel runs need an in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem/symbols xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath $(@D))' $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

test: netlist unit signoff

unit:
	tclsh tests/run.tcl

# every configuration, whole; the pending list is printed with the verdict
signoff: netlist
	@echo "pending rows (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the whole modulator at typical: the three 116-cycle runs of the loop bench, and three 160-cycle level runs
loop-typ: netlist
	MARVIX_LOOP=all signoff sim signoff/marvix.toml loop --corner tt

# the three 160-cycle level runs alone
levels-typ: netlist
	MARVIX_LOOP=levels signoff sim signoff/marvix.toml loop --corner tt

# short runs against a 0.1 ns step ceiling
step-study: netlist
	MARVIX_LOOP=step signoff sim signoff/marvix.toml loop --corner tt

clean:
	rm -rf build

CELLS := starve_bias delay_unit ring_mux tspc_div2 switch_driver tx_decap tank_cap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlists test signoff burst skew trim tank clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs that start together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

test:
	python3 -m pytest -q

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

burst skew trim tank: netlists
	signoff sim signoff/haitone.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec

CELLS := starve_bias delay_unit ring_mux tspc_div2 switch_driver tx_decap tank_cap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlists layout test signoff burst skew trim tank merge crossed clean

all: netlists layout

# drawn cells: each Magic Tcl script writes its cell and subcells as GDS into build/layout
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs that start together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

test:
	python3 -m pytest -q

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

burst skew trim tank merge: netlists
	signoff sim signoff/haitone.toml $@ --corner $(CORNER)

# crossed corners, outside the sign-off: each bench at each corner in its own folder
CROSSED := sf_nominal fs_nominal ss_high_cold ss_low_hot ff_low_hot ff_high_cold ss_low_passives ff_high_passives
CROSSED_BENCHES := burst trim merge tank
CROSSED_RUNS := $(foreach corner,$(CROSSED),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log))

crossed: $(CROSSED_RUNS)
	@grep -h "^[a-z]* [a-z_]*: \|ended with an error" $(CROSSED_RUNS) > build/crossed/summary.txt
	@cat build/crossed/summary.txt

build/crossed/%.log: | netlists
	@mkdir -p $(@D)
	signoff sim benches/crossed.toml $(notdir $*) --corner $(notdir $(@D)) --out $(basename $@) > $@ 2>&1 || echo "$* ended with an error; see $@" | tee -a $@

clean:
	rm -rf build spec

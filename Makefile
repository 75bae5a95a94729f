CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

.PHONY: sim crossings test signoff layout layout-gds layout-plot pex sweep-overlap selftest flow datasheet-plots

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT = build/layout

sim:
	tclsh tools/sim.tcl $(CORNER) $(VDD) $(TEMP)

# shortest bench of each block at the supply, temperature and R/C crossings, outside CI
crossings:
	tclsh tools/crossings.tcl

# own tests first, then every configuration in signoff/
test: layout-gds
	tclsh tests/run.tcl
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

signoff:
	signoff run signoff/alcove_lift.toml

# datasheet plots from the runs of a whole sign-off run
RUNS ?= build/signoff/alcove_lift/spec
datasheet-plots:
	tclsh tools/plots.tcl $(RUNS)

# PUMP ARRAY
layout-gds:
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	$(MAGIC) layout/pump.tcl > $(LAYOUT).log 2>&1 || { cat $(LAYOUT).log; exit 1; }
	test -s $(LAYOUT)/pump.gds

# KLayout runs the kit's deck on one thread. Its report must exist and hold no item.
layout: layout-gds
	$(MAGIC) layout/drc.tcl > $(LAYOUT)/magic_drc.log 2>&1 || { grep "magic drc" $(LAYOUT)/magic_drc.log; exit 1; }
	grep "magic drc" $(LAYOUT)/magic_drc.log
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/$(LAYOUT)/pump.gds -rd report=$(CURDIR)/$(LAYOUT)/klayout_drc.lyrdb \
		-rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > $(LAYOUT)/klayout_drc.log 2>&1
	test -s $(LAYOUT)/klayout_drc.lyrdb
	@items=$$(grep -c "<item>" $(LAYOUT)/klayout_drc.lyrdb || true); echo "klayout drc: $$items violations"; test "$$items" -eq 0
	$(MAGIC) layout/extract.tcl > $(LAYOUT)/extract.log 2>&1 || { cat $(LAYOUT)/extract.log; exit 1; }
	netgen -batch lvs "$(LAYOUT)/pump_lvs.spice pump_flat" "spice/pump.spice pump" \
		$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $(LAYOUT)/lvs.report > $(LAYOUT)/lvs.log 2>&1
	@grep -q "Final result: Circuits match uniquely" $(LAYOUT)/lvs.report \
		|| { tail -40 $(LAYOUT)/lvs.report; echo "lvs: no match"; exit 1; }
	@echo "lvs: circuits match uniquely"

layout-plot: layout-gds
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT)/pump.gds -rd png=doc/plots/pump_layout.png

# pump and regulation benches at one corner on the extracted pump, beside the schematic
pex: layout-gds
	tclsh tools/pex.tcl $(CORNER)

# transistor points, loss fit and the model's overlap sweep at tt, into doc/
sweep-overlap: layout-gds
	tclsh tools/sweep.tcl make

# SELF-TEST SEQUENCER
selftest:
	tclsh tools/selftest.tcl -strict build/selftest

flow:
	tclsh flow/selftest.tcl build/flow

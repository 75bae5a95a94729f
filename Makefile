CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

.PHONY: sim crossings test signoff layout pex sweep-overlap selftest

sim:
	tclsh tools/sim.tcl $(CORNER) $(VDD) $(TEMP)

# shortest bench of each block at the supply, temperature and R/C crossings, outside CI
crossings:
	tclsh tools/crossings.tcl

# own tests first, then every configuration in signoff/
test:
	tclsh tests/run.tcl
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

signoff:
	signoff run signoff/alcove_lift.toml

layout pex sweep-overlap selftest:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

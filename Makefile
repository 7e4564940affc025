# egstm: build the cells and their views, then check them

CELLS      := egstm_pgen_1 egstm_mbuf_1
MCML_CELLS := egstm_mbuf_1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PROCS   := $(wildcard magic/*.tcl) spec/template.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all views template-check test check clean

all: $(GDS)

.SECONDEXPANSION:

# Layout, GDS and LEF of one cell
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(PROCS)
	@mkdir -p build/log
	EGSTM_CELL=$* $(MAGIC) magic/egstm.tcl </dev/null >build/log/$*.magic.log 2>&1 \
	    || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# Copy the built LEF over the committed views
views: $(GDS)
	cp $(LEF) lef/

template-check: $(GDS)
	@status=0; for cell in $(CELLS); do \
	    flag=; case " $(MCML_CELLS) " in *" $$cell "*) flag=--mcml;; esac; \
	    tclsh checks/template.tcl $$cell build/gds/$$cell.gds build/lef/$$cell.lef $$flag || status=1; \
	done; exit $$status

test: $(GDS)
	tclsh tests/all.tcl

check: test template-check
	signoff run signoff/egstm.toml

clean:
	rm -rf build

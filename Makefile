# egstm: build the cells and their views, then check them

CELLS      := egstm_pgen_1 egstm_sa_1 egstm_mbuf_1 egstm_mxor2_1 egstm_mmaj3_1
MCML_CELLS := egstm_mbuf_1 egstm_mxor2_1 egstm_mmaj3_1
ARRAYS     := egstm_mabut

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PROCS   := $(wildcard magic/*.tcl) spec/template.tcl checks/template.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)

BLOCK       := build/block/egstm_pulse_blk
BLOCK_CELLS := egstm_pgen_1 egstm_sa_1

.PHONY: all block views template-check test check clean

all: $(GDS) $(ARRAY_GDS) block

.SECONDEXPANSION:

# Layout, GDS and LEF of one cell
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(PROCS)
	@mkdir -p build/log
	EGSTM_CELL=$* $(MAGIC) magic/egstm.tcl </dev/null >build/log/$*.magic.log 2>&1 \
	    || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# Abutment array of the MCML cells, and its schematic from the same instance list
build/gds/egstm_mabut.gds build/spice/egstm_mabut.spice &: cells/egstm_mabut/egstm_mabut.tcl $(PROCS) \
    $(MCML_CELLS:%=build/gds/%.gds) $(MCML_CELLS:%=build/lef/%.lef)
	@mkdir -p build/log
	EGSTM_ARRAY=egstm_mabut EGSTM_MCML="$(MCML_CELLS)" $(MAGIC) magic/egstm.tcl </dev/null \
	    >build/log/egstm_mabut.magic.log 2>&1 || { tail -20 build/log/egstm_mabut.magic.log; exit 1; }
	@test -s build/gds/egstm_mabut.gds && test -s build/spice/egstm_mabut.spice

# Row-cell block, placed and routed, then merged with the cells' GDS
block: $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: block/flow.tcl block/pulse_or.v spec/template.tcl $(BLOCK_CELLS:%=build/lef/%.lef)
	@mkdir -p build/log
	openroad -exit -no_init block/flow.tcl </dev/null >build/log/egstm_pulse_blk.openroad.log 2>&1 \
	    || { tail -20 build/log/egstm_pulse_blk.openroad.log; exit 1; }

$(BLOCK).gds: block/merge.tcl $(BLOCK).def $(BLOCK_CELLS:%=build/gds/%.gds)
	@mkdir -p build/log
	$(MAGIC) block/merge.tcl </dev/null >build/log/egstm_pulse_blk.magic.log 2>&1 \
	    || { tail -20 build/log/egstm_pulse_blk.magic.log; exit 1; }
	@test -s $@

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

check: test template-check block $(ARRAY_GDS)
	signoff run signoff/egstm.toml

clean:
	rm -rf build

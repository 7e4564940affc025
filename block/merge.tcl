# Merge the routed egstm_pulse_blk with its cells' GDS, from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/merge.tcl

set design egstm_pulse_blk
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out build/block

# cells as drawn
# Readonly cells are written back byte for byte, so Magic's own cifout
# never redraws the kit's layers or ours.
gds readonly true
gds read $kit/gds/sg13g2_stdcell.gds
gds read build/gds/egstm_pgen_1.gds
gds read build/gds/egstm_sa_1.gds

# routed block
lef read $kit/lef/sg13g2_tech.lef
def read $out/$design.def
load $design

# GDS
select top cell
gds write $out/$design.gds
quit -noprompt

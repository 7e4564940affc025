# egstm

egstm is a library of self-timed MOS current-mode logic (ST-MCML) arithmetic
cells for the IHP SG13G2 process. The cells sit in 3.78 um rows beside the
kit's sg13g2_stdcell. An MCML gate steers a tail current through a
differential NMOS network into two rhigh loads, and in the self-timed form
its tail is driven by a full-rail pulse that an input transition starts, so a
gate draws current only while it evaluates. The circuits follow "Self-Timed
MOS Current Mode Logic for Digital Applications" (Anis and Elmasry), re-sized
for the 1.2 V sg13_lv devices.

## Cells

| Cell | Kind | What it is |
|---|---|---|
| egstm_pgen_1 | row cell (CoreSite) | pulse on either edge of A, the input-transition pulse generator |
| egstm_sa_1 | row cell (CoreSite) | sense-amplifier flip-flop, Q takes the differential D on CLK rising and holds it |
| egstm_mbuf_1 | MCML block, row height | differential buffer with a pulsed tail |
| egstm_mxor2_1 | MCML block, row height | exclusive OR, the sum gate |
| egstm_mmaj3_1 | MCML block, row height | majority of three, the carry gate |

The other cells of the plan are listed in signoff/pending until they are built.
doc/cells.rst gives the cells' measured figures, doc/areas.rst their areas
beside the kit's cells, and doc/design_review.rst the design review.

Every layout is generated from Tcl: spec/template.tcl holds the row
template, magic/ the procs that draw frames, devices (through the kit's
generators), wires and pins, and cells/CELL/CELL.tcl each cell. The
schematics in cells/CELL/CELL.spice are written from the circuits and never
read back from the layouts.

magic/array.tcl places cells, ours and the kit's, in rows that share rails,
and writes the array's schematic from the same instance list. Its first use
is egstm_mabut (cells/egstm_mabut/), which puts every MCML cell beside every
other in both flips and between kit cells, so that sign-off's DRC and LVS
judge the edge rules of spec/template.tcl. A new MCML cell joins it through
MCML_CELLS in the Makefile.

The row cells are also placed and routed by OpenROAD in a small block,
egstm_pulse_blk (block/): four pulse generators, a kit or4 and a kit
buffer, the start of the adder's pulse path, and a sense amplifier clocked
by the pulse. Magic merges the routed DEF with the cells' GDS, and sign-off
checks that block with the kit's DRC and LVS.

## Use

    make          # build every cell (mag, gds, lef) and the routed block into build/
    make check    # project tests, template check, then signoff run

`make check` runs `tclsh tests/all.tcl` first, which ends with a line
"N passed, N failed", then checks/template.tcl on each cell, which holds
its layout and LEF to spec/template.tcl. checks/mirror.tcl holds the two
legs of egstm_sa_1 to their mirror image and compares the extracted
capacitance of its sense nodes. Sign-off runs it as the sa_mirror bench.
`make views` copies the built LEF over the committed lef/ after a layout
change.

## Tools

The build needs Tcl 8.6 with tcltest, GNU make, Magic 8.3, netgen, ngspice 45,
KLayout and OpenROAD, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
No package is substituted. The kit's
run_drc.py runs inside sign-off.

Sign-off is the installed command `signoff`, configured by
signoff/egstm.toml, which includes signoff/egstm.limits.toml (a locked copy
of the specification's corners and limits). `make check` ends with
`signoff run signoff/egstm.toml`. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in signoff/pending, which CI prints after each run.

# MCML-like test cell drawn in Magic with the kit's device generators.
# Run with magic -dnull -noconsole; out_dir names the folder for GDS and LEF.

set cell egstm_tcase_magic
load $cell
tech unlock *

# Devices, one of them reflected so the GDS carries a transformed reference
box 1.2um 0.9um 1.2um 0.9um
magic::gencell sg13g2::sg13_lv_nmos tail_device w 0.6 l 0.13 nf 1
set device [lindex [cellname list children $cell] 0]
box 2.2um 2.6um 2.2um 2.6um
getcell $device 90v
select clear

# Rails, well and pulse track
box 0um -0.22um 3.84um 0.22um
paint metal1
label VSS FreeSans 0 0 0 0 c metal1
port make 1
port use ground
port class inout
box 0um 3.56um 3.84um 4.00um
paint metal1
label VDD FreeSans 0 0 0 0 c metal1
port make 2
port use power
port class inout
box -0.24um 1.75um 4.08um 4.17um
paint nwell
box 0um 1.16um 3.84um 1.36um
paint metal2
label TAIL FreeSans 0 0 0 0 c metal2
port make 3
port class input

# Signal pins on the 0.48 um grid
box 0.38um 2.00um 0.58um 2.60um
paint metal1
label A FreeSans 0 0 0 0 c metal1
port make 4
port class input
box 3.26um 1.80um 3.46um 2.60um
paint metal1
label Y FreeSans 0 0 0 0 c metal1
port make 5
port class output

box 0um 0um 3.84um 3.78um
property FIXED_BBOX [box values]
property LEFclass BLOCK
select top cell
gds write [file join $out_dir $cell.gds]
lef write [file join $out_dir $cell.lef]
quit -noprompt

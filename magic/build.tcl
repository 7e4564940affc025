# Build one cell into build/: mag, gds and lef

namespace eval egstm {

    # Row cells sit on CoreSite; MCML cells are blocks of the same height
    proc cell_class {cell class} {
        property LEFclass $class
        if {$class eq "CORE"} {
            property LEFsite [spec site_name]
        }
        property LEFsymmetry "X Y"
    }

    proc build {cell} {
        variable root
        set build [file join $root build]
        foreach folder {gds lef} {
            file mkdir [file join $build $folder]
        }

        # Start from an empty folder, because Magic would load a stale layout of the same name
        set mag [file join $build mag $cell]
        file delete -force $mag
        file mkdir $mag
        cd $mag

        variable top $cell
        variable width
        uplevel #0 [list source [file join $root cells $cell $cell.tcl]]
        load $cell -silent
        box values 0 0 0 0
        draw_$cell

        select top cell
        writeall force
        gds write [file join $build gds $cell.gds]
        rhigh_layers [file join $build gds $cell.gds]
        set band [dict get {CORE pmos_implant BLOCK load_implant} [property LEFclass]]
        implant_band [file join $build gds $cell.gds] $cell $width $band
        lef write [file join $build lef $cell.lef]
    }
}

# egstm row template (lengths in um)

namespace eval egstm {
    variable template [dict create]

    # Row and site, from CoreSite in the kit's tech LEF
    dict set template height    3.78
    dict set template site      0.48
    dict set template site_name CoreSite

    # Rails, wells and taps as sg13g2_inv_1 and sg13g2_xor2_1 draw them in the kit's GDS
    dict set template vss_rail     {layer Metal1 y0 -0.22 y1 0.22}
    dict set template vdd_rail     {layer Metal1 y0 3.56 y1 4.00}
    dict set template nwell        {layer NWell y0 1.75 y1 4.17 overhang 0.24}
    dict set template ptap         {layer Activ y0 -0.15 y1 0.15}
    dict set template ptap_implant {layer pSD y0 -0.18 y1 0.18 overhang 0.07}
    dict set template ntap         {layer Activ y0 3.63 y1 3.93}
    dict set template pmos_implant {layers {pSD} y0 1.76 y1 3.60 overhang 0.07}

    # The loads of every MCML cell lie in one implant band over the PMOS
    # half. The kit's rhigh needs nSD and EXTBlock over the same area as its
    # pSD, and all three reach the side edges, so neighbouring MCML cells
    # merge their bands and a kit cell's pSD band runs on into ours.
    dict set template load_implant {layers {pSD nSD EXTBlock} y0 1.76 y1 3.60 overhang 0.0}

    # Cell edges. The rails, taps, wells, implant bands and the pulse track
    # reach the side edges and merge with the neighbour's. Everything else
    # keeps half of the kit's spacing rule from every edge, as the kit's
    # cells do. That holds at the top and bottom too, where a flipped row
    # meets ours over a shared rail. Via1 keeps 0.12 um rather than half of
    # V1.b, because Magic's GDS reader merges cuts 0.22 um apart, which
    # would join two nets across a mirrored junction in an array.
    dict set template edge_reach {vss_rail vdd_rail nwell ptap ptap_implant ntap pmos_implant load_implant track}
    dict set template edge_keep {
        Activ    {rule Act.b  space 0.21}
        GatPoly  {rule Gat.b  space 0.18}
        Cont     {rule Cnt.b  space 0.18}
        Metal1   {rule M1.b   space 0.18}
        Via1     {rule V1.b   space 0.22 keep 0.12}
        Metal2   {rule M2.b   space 0.21}
        pSD      {rule pSD.b  space 0.31}
        EXTBlock {rule EXTB.b space 0.31}
    }

    # Signal pins on Metal1. Each pin holds a square of the landing size
    # centred on the 0.48 um vertical Metal2 pitch of the tech LEF, so a Via1
    # from a Metal2 track lands on it in either flip.
    dict set template pin_layer   Metal1
    dict set template pin_pitch   0.48
    dict set template pin_landing 0.20

    # Pulse track of every MCML cell. It sits on the 0.42 um grid of the
    # flow's horizontal Metal2 tracks (make_tracks.tcl of the kit's OpenROAD
    # platform), so y = 1.26 becomes 2.52 in a flipped row and stays on the
    # grid. It is a signal net with its own pin, never a rail. We kept the
    # planned y because the tail devices sit in the lower half of the cell,
    # just below it.
    dict set template track      {layer Metal2 net TAIL y 1.26 width 0.20}
    dict set template track_grid 0.42
}

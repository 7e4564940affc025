# Base cells for the template check tests (lengths in um)
#
# Each shape has a name so that a case can replace, drop or add shapes.
# Shapes use the element forms of gds_writer.tcl.

set cells {
    mcml {
        cell egstm_tcase_mcml
        lef mcml.lef
        flags --mcml
        shapes {
            boundary {rect prBoundary 0 0 3.84 3.78}
            vss      {rect Metal1 0 -0.22 3.84 0.22}
            vdd      {rect Metal1 0 3.56 3.84 4.00}
            nwell    {rect NWell -0.24 1.75 4.08 4.17}
            track    {rect Metal2 0 1.16 3.84 1.36}
            tail     {text Metal2 TAIL 0.30 1.26}
            tap      {rect Metal1 1.33 0.22 1.59 1.00}
            strap    {rect Metal1 0.33 2.235 0.59 3.56}
            a        {rect Metal1 0.38 0.50 0.58 0.90}
            an       {rect Metal1 1.34 0.50 1.54 0.90}
            y        {rect Metal1 2.78 2.00 2.98 3.00}
            yn       {rect Metal1 3.26 1.50 3.46 2.20}
            stub     {rect Metal2 2.30 0.80 2.50 1.80}
        }
    }
    row {
        cell egstm_tcase_row
        lef row.lef
        flags {}
        shapes {
            boundary {rect prBoundary 0 0 1.92 3.78}
            vss      {rect Metal1 0 -0.22 1.92 0.22}
            vdd      {rect Metal1 0 3.56 1.92 4.00}
            nwell    {rect NWell -0.24 1.75 2.16 4.17}
            tap      {rect Metal1 0.33 0.22 0.59 1.21}
            a        {rect Metal1 0.31 1.52 0.625 1.85}
            y        {rect Metal1 1.335 0.61 1.565 3.175}
        }
    }
}

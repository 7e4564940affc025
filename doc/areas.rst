Cell areas
==========

Every egstm cell is placed in the kit's 3.78 um row on the 0.48 um CoreSite, so one site is 1.8144 um2 and a cell's area follows from its width in sites. Area is the users' first goal, so each cell is compared with the kit's cells that would do the same job in static CMOS. An MCML cell carries both rails of every signal and its own loads, which is why egstm_mbuf_1 is planned at twice the width of sg13g2_buf_1. egstm_pgen_1 replaces an xor2_1 and a delay gate in about 60% of their area.

The targets are those of the architecture's Budgets section. The measured figure is signoff's lvs figure CELL.area_um2 (egstm_mbuf_1.area_um2, for example), and the sites are that area over 1.8144 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Target sites
     - Target area (um2)
     - Measured
     - Nearest kit cells
     - Kit area (um2)
   * - egstm_mbuf_1
     - 8
     - 14.5
     - measured: see below
     - sg13g2_buf_1
     - 7.26
   * - egstm_pgen_1
     - 10
     - 18.1
     - measured: see below
     - sg13g2_xor2_1 and sg13g2_dlygate4sd3_1
     - 30.84

Kit cells
---------

The kit's areas are computed from the SIZE statement of each macro in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, as width times height. sg13g2_and2_1, sg13g2_a21o_1 and sg13g2_dfrbpq_1 are listed already because they are the partners of egstm_mmaj3_1 and egstm_sa_1, which join the table above when they are built.

.. list-table::
   :header-rows: 1

   * - Kit cell
     - SIZE (um)
     - Sites
     - Area (um2)
   * - sg13g2_buf_1
     - 1.92 x 3.78
     - 4
     - 7.26
   * - sg13g2_xor2_1
     - 3.84 x 3.78
     - 8
     - 14.52
   * - sg13g2_dlygate4sd3_1
     - 4.32 x 3.78
     - 9
     - 16.33
   * - sg13g2_and2_1
     - 2.40 x 3.78
     - 5
     - 9.07
   * - sg13g2_a21o_1
     - 3.36 x 3.78
     - 7
     - 12.70
   * - sg13g2_dfrbpq_1
     - 12.96 x 3.78
     - 27
     - 48.99

Measured
--------

Placeholder. The measured sites and area of each cell are entered here from a signoff run, together with the name of that run, and replace "measured: see below" in the first table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Run
   * - egstm_mbuf_1
     - placeholder
     - placeholder
     - placeholder
   * - egstm_pgen_1
     - placeholder
     - placeholder
     - placeholder

Cell areas
==========

Every egstm cell is drawn in the kit's 3.78 um row on the 0.48 um CoreSite, so one site is 1.8144 um2 and a cell's outline follows from its width in sites. Area is the users' first goal, so each cell is compared with the kit cells that would do the same job in static CMOS. An MCML cell carries both rails of every signal and its own loads, which is why egstm_mbuf_1 is twice the width of sg13g2_buf_1.

The outline is the LEF SIZE. The sign-off figure is signoff's lvs figure CELL.area_um2. For a row cell it equals the outline. For an MCML block it is the drawn extent, which also counts the N-well's 0.24 um overhang on each side and the rails' half-width above and below the outline, so it reads larger than the space the cell takes in a row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Target sites
     - Sites
     - Outline (um2)
     - area_um2
     - Nearest kit cells
     - Kit outline (um2)
   * - egstm_mbuf_1
     - 8
     - 8
     - 14.52
     - 18.96
     - sg13g2_buf_1
     - 7.26
   * - egstm_mxor2_1
     - 9
     - 11
     - 19.96
     - 25.29
     - sg13g2_xor2_1
     - 14.52
   * - egstm_mmaj3_1
     - 11
     - 12
     - 21.77
     - 27.39
     - sg13g2_and2_1 and sg13g2_a21o_1
     - 21.77
   * - egstm_pgen_1
     - 10
     - 15
     - 27.22
     - 27.22
     - sg13g2_xor2_1 and sg13g2_dlygate4sd3_1
     - 30.84
   * - egstm_sa_1
     - 20
     - 20
     - 36.29
     - 36.29
     - sg13g2_dfrbpq_1
     - 48.99

The measured columns come from the sign-off run of this commit (``make check``, ``signoff run signoff/egstm.toml``, figures CELL.area_um2 of its report.json for each cell).

egstm_mbuf_1 was re-drawn to the MCML edge rules (design review DR-28) in the same 8 sites, and its area_um2 is unchanged.

egstm_mxor2_1 and egstm_mmaj3_1 miss their targets of 9 and 11 sites by two and one. Each needs two diffusion strips, because the device graph of the tree has four nets with an odd number of device ends, and the internal nets between strips run under them, where the row has room for one Metal1 lane and two Metal2 lanes below the pulse track. Only a few columns (the outputs, and the tail node in the sum gate) rise between the gate contacts, which are moved aside for them, and those contacts above the strip must stay 0.20 um below the lower load's salicide block (design review DR-29). That limit also caps the devices at 0.8 um in the sum gate and 0.72 um in the carry gate, where the diffusion is raised to make room for the Metal1 lane. The first drawings with 0.96 um devices took 13 sites each. In 10 sites the nine contact columns of the sum gate would take 4.76 of the 4.80 um, and an attempt at it found no strip order in which every pin keeps a landing square, though it did not show that none exists. egstm_mxor2_1 is 1.4 times the kit's xor2_1, and egstm_mmaj3_1 takes the same area as the sg13g2_and2_1 and sg13g2_a21o_1 that make a static carry.

egstm_pgen_1 misses its 10-site target. Its 16 devices fit only one tier of NMOS between the tap and the well, the w 0.6 um PMOS of the output stage can share no contact with its narrower neighbours, and the kit generator's gate landing spans the whole channel length, so each chain drain must run outside its contact. It is still smaller than the kit's xor2_1 and dlygate4sd3_1, the pair it replaces.

egstm_sa_1 meets its 20-site target and takes three quarters of the kit's sg13g2_dfrbpq_1, the flip-flop it stands in for, although the kit cell also has a reset. The legs fill the left half, and the two output inverters and the NOR latch sit in one row of six gate columns on the right. To reach 20 sites every diffusion strip shares its contacts, so the devices of each strip have one width (0.8 um in the legs' NMOS strip, 0.4 um in their PMOS strips, 0.42 and 0.6 um on the output side), which makes the latch's pull-ups smaller than the kit's.

Kit cells
---------

The kit's outlines are computed from the SIZE statement of each macro in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, as width times height. sg13g2_and2_1 and sg13g2_a21o_1 together stand beside egstm_mmaj3_1, as the carry of a static ripple adder.

.. list-table::
   :header-rows: 1

   * - Kit cell
     - SIZE (um)
     - Sites
     - Outline (um2)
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

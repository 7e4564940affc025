Cells
=====

egstm_mbuf_1
------------

The differential MCML buffer. A tail NMOS (0.45/0.3 um, gate on TAIL) feeds an input pair (0.8/0.13 um, gates A and AN), and two rhigh loads (w 0.5 um, l 2.6 um, about 8.8 kohm) pull the outputs up to VDD. Y follows A. With TAIL low no current flows and both outputs sit at VDD. The loads lie flat over the row's N-well, so their body terminal is VDD. The Metal2 pulse track runs across the cell at y = 1.26 um and carries the TAIL pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - A, AN
     - in
     - differential input, MCML levels or full rail
   * - TAIL
     - in
     - Metal2 pulse track, full width
   * - Y, YN
     - out
     - MCML levels, Y = A while TAIL is high

Measured by the mbuf_1 bench on the netlist that ``signoff extract`` writes (``signoff sim signoff/egstm.toml mbuf_1 --corner tt`` and ``--corner ss``, run again on the layout re-drawn to the edge rules below), with the input driven from a copy of the cell and one like gate as the load:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv
     - 718.5
     - 374.7
     - at least 300
   * - tail_ua
     - 81.8
     - 45.2
     -
   * - delay_ps
     - 24.6
     - 26.8
     -
   * - wake_ps
     - 50.4
     - 86.2
     -
   * - max_rate_ghz
     - 12
     - 10
     - at least 1.0

The rate is the highest of the bench's fixed list of rates (0.5 to 20 GHz) at which every bit still reaches 240 mV.

egstm_sa_1
----------

The sense-amplifier flip-flop, a row cell of 20 sites, after the Alpha-style sense amplifier of the paper's Section 3.2. While CLK is low the precharge pair (P3 and P4, 0.4 um) holds both sense nodes S and SN at VDD. When CLK rises the foot (N1, two 0.8 um fingers) pulls current through the input pair (N2 and N4, 0.8 um, gates D and DN), and the cross-coupled pair stacked on top (N3 with P1 and N5 with P2, 0.8 and 0.4 um) regenerates the small difference, so the sense node on the side of the higher input falls to VSS. Two inverters turn the falling node into SET or RESET, and a NOR set-reset latch holds Q and QN until the next evaluation. Q takes D on CLK rising, as in a flip-flop, and nothing changes while CLK stays low.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - Q, QN
     - out
     - full rail, held between evaluations
   * - CLK
     - in
     - the delayed pulse. Low precharges, the rising edge samples.
   * - D, DN
     - in
     - differential data at MCML levels (VDD to VDD minus 330 mV), legal while D differs from DN

The latch has no reset, so after power-up Q holds whatever it settled to until the first evaluation. The Verilog model has no delays yet. They will come from the cell's Liberty.

The two legs are drawn as mirror images about x = 2.64 um. An exact mirror of the cross-coupled pair would short S to SN where the cross-over meets the axis, so the source states a legs' window (x from 0.195 to 5.085 um, y from 0.30 to 2.60 um) and the cross-over runs in the strip above it: S on Metal2 at y = 2.77 um to the N5 and P2 gate contact, SN on Metal2 at y = 3.23 um to the N3 and P1 gate contact. S reaches its inverter on poly under SN's Metal2, and SN runs on past its own inverter in a stub of 1.8 um, which was tuned so that the two sense nodes carry the same wiring capacitance. checks/mirror.tcl holds the window to its mirror image.

Measured on the netlist that ``signoff extract`` writes, with ``signoff sim signoff/egstm.toml BENCH --corner tt`` and ``--corner ss`` (with ``--samples 0`` for the nominal figures and ``--samples 30`` for the mismatch runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss
     - Limit
   * - errors on 120 mV of either sign, 30 mismatch samples
     - sa_1
     - 0
     - 0
     - at most 0 (sa_1_offset)
   * - decision_ps, no mismatch
     - sa_1
     - 64.4
     - 97.5
     - 80 at tt (the architecture's target)
   * - decision_ps over the 30 samples
     - sa_1
     - 63.7 to 80.0
     - 96.5 to 123.4
     -
   * - clk_high_ps, 240 mV input, five amplifiers on one clock
     - sa_1_clk
     - 102.9
     - 162.6
     -
   * - clk_slew_ps at the clock pin
     - sa_1_clk
     - 61.3
     - 92.2
     -
   * - sa_1_asymmetry_um2
     - sa_mirror
     - 0
     - 0
     - at most 0 (sa_1_mirror)
   * - sa_1_cap_mismatch_pct
     - sa_mirror
     - 0.19
     - 0.19
     - at most 2 (sa_1_node_match)

The decision time runs from CLK crossing vdd/2 to the first sense node falling through vdd/2, which is where the output inverter switches. The sa_1 bench drives CLK with a 35 ps edge and loads Q and QN with 4 fF. The least CLK-high time is found by bisection on the width of the pulse into an sg13g2_buf_4 that drives the cell and four more copies, and it is the CLK-high time at the pin of the narrowest pulse after which Q still holds the new value. It is the sense amplifier's part of the pulse width W, so W must exceed Td by at least 163 ps at ss and 103 ps at tt, against the architecture's budget of 270 and 190 ps.

Sign-off draws the 30 mismatch samples of sa_1_offset at tt alone. tests/sa_1_offset.test runs the same bench over 30 samples at ss through ``signoff sim`` in every test run. The mirror figures do not depend on the corner, so sign-off runs the sa_mirror bench once.

egstm_pgen_1
------------

The input-transition pulse generator, a row cell of 15 sites. A fast inverter makes AN, a chain of three like inverters (0.3/0.31 um, NMOS and PMOS) delays it to D1, DN and D, and one AOI22 gives Y = !(A & D | AN & DN), which is high while A and its delayed copy differ. So Y pulses once on either edge of A. The chain is the unit delay that egstm_dly_1 will reuse.

Its Verilog model is written by hand as a pulse of width W = 400 ps on either edge, because the settled output is always 0 and a Liberty function cannot describe the pulse. signoff judges the cell by the pgen_1 bench instead of its logic and arcs checks.

Measured by the pgen_1 bench on the extracted netlist, into two sg13g2_or2_1 inputs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - high_pct
     - 99.2
     - 99.8
     - at least 90
   * - width_rise_ps (A rising)
     - 387
     - 644
     -
   * - width_fall_ps (A falling)
     - 410
     - 673
     -

The width is set for the TAIL net rather than for Y (design review DR-17). The OR tree and pulse buffer of the block stretch the pulse by about 180 ps at tt and 290 ps at ss, so TAIL should come out near 570 ps at tt, which covers Td and the sense amplifier's least CLK-high time, and near 950 ps at ss, which keeps the bit under 2 ns.

Note that most of the chain's delay comes from the wiring. On the schematic alone the pulse is only about 235 ps wide at tt and peaks at 85% of VDD, so a sizing run on the schematic says little about this cell.

MCML abutment
-------------

MCML cells abut one another in the adder's rows and sit beside kit cells in a block, so each one is drawn to the edge rules of spec/template.tcl. The rails, taps, N-well, implant bands and the Metal2 pulse track reach the side edges and merge with the neighbour's. Everything else keeps half of the kit's spacing rule for its layer from every edge, the top and bottom included, because a flipped row meets the cell over the shared rail. The kit's own cells follow the same pattern (sg13g2_and2_1 brings its gate poly and Metal1 to 0.105 um from its left edge).

The rhigh loads need nSD and EXTBlock over the same area as their pSD. In an MCML cell all three are drawn as one band over the upper half of the row, at the y of the kit's PMOS pSD band and across the full width. Two MCML cells then merge their bands, and a kit cell's pSD band, which runs 0.07 um past its edge, overlaps ours. Before this band existed the loads' implants stopped 0.01 um inside the edge, and two egstm_mbuf_1 side by side left a 0.02 um EXTBlock gap (design review DR-28).

egstm_mabut is the test of these rules. It is built by magic/array.tcl from the list of MCML cells in the Makefile (MCML_CELLS), in three rows that share rails above and below. Each row starts with a walk through every ordered pair of MCML cells, plain and mirrored, so every pair and flip abuts once, and then puts each MCML cell in both flips between sg13g2_inv_1, sg13g2_buf_1 and sg13g2_and2_1, each kit cell plain and mirrored. The array proc writes the schematic from the same instance list, with the kit cells' ports taken from the kit's CDL, and sign-off runs drc and lvs on it in every run. A cell added to MCML_CELLS joins the array on the next build.

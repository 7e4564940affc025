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

Measured by the mbuf_1 bench on the netlist that ``signoff extract`` writes (``signoff sim signoff/egstm.toml mbuf_1 --corner tt`` and ``--corner ss``, run again after the A and AN pins were carried up clear of the pulse track), with the input driven from a copy of the cell and one like gate as the load:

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
     - 26.3
     - 28.8
     -
   * - wake_ps
     - 50.9
     - 88.0
     -
   * - max_rate_ghz
     - 12
     - 8
     - at least 1.0

The rate is the highest of the bench's fixed list of rates (0.5 to 20 GHz) at which every bit still reaches 240 mV. The taller A and AN pins of design review DR-31 add to the load on the driving copy, and the rate at ss fell from 10 to 8 GHz with them.

egstm_mxor2_1
-------------

The sum gate, Y = A xor B. The tail (0.8/0.3 um, gate on TAIL) feeds the A pair, and each A branch feeds a B pair whose drains cross to Y and YN, so the current reaches YN when A and B differ. Every pair device is 0.8/0.13 um. That is the widest device whose gate contact stays 0.20 um below the salicide block of the lower load (design review DR-29). The loads are those of egstm_mbuf_1, at the same heights.

In the adder each bit uses two of these gates. The first makes P = A xor B from the full-rail operands. The second makes S = P xor C with P on the A pair and the carry on the B pairs, so the lower pair sees an MCML-level input. That is why the pairs are as wide as they can be: at ss a 300 mV difference must still steer nearly the whole tail through the lower pair. On the schematic at ss, with 300 mV on both inputs and TAIL at VDD, the low output sits 364 mV below VDD and the high one 115 mV below it (an operating-point sweep of the four input states, which are alike by symmetry). With A at full rail the figures are 394 and 36 mV.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - A, AN
     - in
     - lower pair, full rail or MCML levels (P in the sum gate)
   * - B, BN
     - in
     - upper pairs, MCML levels (the carry) or full rail
   * - TAIL
     - in
     - Metal2 pulse track, full width
   * - Y, YN
     - out
     - MCML levels, Y = A xor B while TAIL is high

At tt a 300 mV input on both pairs leaves the high output about 330 mV down, because a short-channel pair at the typical tail current does not steer fully from so small a difference. In the adder P swings about 750 mV at tt, so this case never arises there. Sign-off's logic check therefore drives A at full rail and B at MCML levels, and the mxor2_1 bench covers MCML levels on both inputs at both corners.

Measured by the mxor2_1 bench on the netlist that ``signoff extract`` writes (``signoff sim signoff/egstm.toml mxor2_1 --corner tt`` and ``--corner ss``, on the cells of this commit). Both inputs come from copies of the cell at their own swing, and the lower pair of a like gate is the load, as P loads a sum gate. The bench steps through every input state, with each single-input edge in both directions at both values of the other input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv
     - 747.1
     - 368.3
     - at least 300 (mxor2_1_swing)
   * - tail_ua
     - 85.2
     - 50.8
     - 
   * - delay_ps
     - 48.6
     - 51.4
     - 
   * - wake_ps
     - 75.1
     - 128.0
     - 
   * - max_rate_ghz
     - 8
     - 5
     - at least 1.0 (mxor2_1_rate)

egstm_mmaj3_1
-------------

The carry gate, Y = MAJ(A, B, C). The tail (0.72/0.15 um) feeds the A pair. On each side a B pair either settles the output at once (A and B equal) or hands the current to one shared node NX (A and B unequal), and the C pair above NX decides. The carry C is therefore on top, where a low-swing input steers best, and the operands are lower inputs that act as switches. Every pair device is 0.72/0.13 um. Its diffusion starts 0.08 um higher than the sum gate's, which leaves room for a Metal1 lane under the contacts, and its top stays at the height that keeps the gate contacts clear of the lower load's salicide block. The path through NX stacks four devices, so it carries less current than the direct paths (40 against 50 uA at ss on the schematic, with the operands at full rail and a 300 mV carry), and that path sets the swing. To make up for the narrow switches the loads are 0.3 um longer than the other cells' (w 0.5 um, l 2.9 um, about 9.7 kohm), and the tail is short (l 0.15 um) because the three switches above it already limit the current. The low output then sits 356 mV below VDD at ss and 622 mV at tt, and the high output sags by 27 and 86 mV.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - A, AN, B, BN
     - in
     - lower pairs, full rail (the operands in the adder)
   * - C, CN
     - in
     - upper pair, MCML levels (the carry)
   * - TAIL
     - in
     - Metal2 pulse track, full width
   * - Y, YN
     - out
     - MCML levels, Y = MAJ(A, B, C) while TAIL is high

Measured by the mmaj3_1 bench on the extracted netlists (``signoff sim signoff/egstm.toml mmaj3_1 --corner tt`` and ``--corner ss``, on the cells of this commit). The cell under test is the second of a cascade. A copy with A = B passes a full-rail data bit to MCML levels, a first carry gate with A = 1 and B = 0 carries it through its C pair, and the cell under test takes that as its carry, with its operands at full rail. Its output is loaded as a carry net is in the adder, with the C pair of a next carry gate and the B pairs of a sum gate. wake_ps is taken with that load. Every input state is covered, with each operand edge and each carry edge that turns the output.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv
     - 673.5
     - 360.6
     - at least 300 (mmaj3_1_swing)
   * - tail_ua
     - 74.9
     - 44.2
     - 
   * - delay_ps
     - 90.5
     - 108.9
     - 
   * - wake_ps
     - 97.1
     - 189.4
     - 
   * - max_rate_ghz
     - 4
     - 3
     - at least 1.0 (mmaj3_1_rate)

Carry chain
-----------

The carry4 bench is the first measurement of the evaluation time on which the sense delay Td rests. Four extracted egstm_mmaj3_1 form a ripple-carry chain with A = 0000 and B = 1111, so every bit propagates. The carry in is full rail from two sg13g2_inv_1, as egstm_add4 will take CI. Each carry net carries the next carry gate's C pair and a sum gate's B pairs, and the carry out drives an egstm_sa_1 held in precharge (egstm_sa_2 is not built yet). An sg13g2_buf_8 drives TAIL to all twelve gates of the adder, the four carry gates with four propagate and four sum gates, because a buffer with four tails alone would give a sharper edge than the adder's. The bench evaluates twice, with the carry in at 1 and then at 0, and reports the slower. The figures come from ``signoff sim signoff/egstm.toml carry4 --corner tt`` and ``--corner ss`` on the cells of this commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - carry4_ps
     - 194.0
     - 350.2
     - recorded
   * - swing_mv
     - 673.4
     - 350.9
     - recorded
   * - sum3_ps
     - 180.9
     - 357.8
     - recorded

carry4_ps runs from TAIL crossing vdd/2 to the fourth carry reaching 240 mV. The chain starts from a full-rail carry in, so it times four gates from neutral, as the adder does. sum3_ps is the same interval for S3, the sum of the last bit, which the sum gate on the third carry makes from P3 and C3. The first design review found S3 to be the last sense-amplifier input, and it is later than the carry out here at ss too. It is measured on the bench's sum gates, not on a chain of its own.

On the extracted cells the fourth carry reaches 240 mV 350 ps after TAIL at ss, and S3 358 ps after it, against the plan's budget of about 400 ps at ss for the last sense-amplifier input. From tt to ss the carry stretches 1.8 times and S3 2.0 times, where a long-channel inverter chain stretches about 1.64 times, so Td must be set at ss as the plan says. If the macro's wiring added nothing, the Td rule (1.15 times the last input's time, plus the 100 ps skew) would ask for at least 512 ps at ss, inside the budget's 560 ps. The chain leaves out the wiring between the cells of egstm_add4, the sense amplifiers on the four sums and their kickback, and S3 is timed only on the sum gate that loads the third carry. Td is therefore still set on the extracted egstm_add4_top, where the sense bench's swing_mv at ss judges it (design review DR-1 and DR-11).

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
     - differential data at MCML levels (VDD to VDD minus 330 mV), legal while D differs from DN. With D equal to DN, as while an MCML tail is off, the cell decides on its own offset.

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

The input-transition pulse generator, a row cell of 15 sites. A fast inverter makes AN, a chain of three like inverters (0.3/0.31 um, NMOS and PMOS) delays it to D1, DN and D, and one AOI22 gives Y = !(A & D | AN & DN), which is high while A and its delayed copy differ. So Y pulses once on either edge of A, provided the edges are at least twice the pulse width apart (820 ps at tt and 1346 ps at ss, twice the width_fall_ps figures below). Closer edges can give one merged pulse, a runt or none, and the Verilog model, which pulses after every edge, does not show that. The chain is the unit delay that egstm_dly_1 will reuse.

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

MCML cells abut one another in the adder's rows and sit beside kit cells in a block, so each one is drawn to the edge rules of spec/template.tcl. The rails, taps, N-well, implant bands and the Metal2 pulse track reach the side edges and merge with the neighbour's. Everything else keeps half of the kit's spacing rule for its layer from every edge, the top and bottom included, because a flipped row meets the cell over the shared rail. Via1 keeps 0.12 um rather than 0.11 um, because Magic's GDS reader merges Via1 cuts 0.22 um apart and would join two nets across a mirrored junction (design review DR-30). The n tap of the flipped row above sits at the same height as ours, so an MCML cell cannot cut its tap to make room for a load. Its loads stay at y 2.30 and 2.98 um. The kit's own cells follow the same pattern (sg13g2_and2_1 brings its gate poly and Metal1 to 0.105 um from its left edge).

The rhigh loads need nSD and EXTBlock over the same area as their pSD. In an MCML cell all three are drawn as one band over the upper half of the row, at the y of the kit's PMOS pSD band and across the full width. Two MCML cells then merge their bands, and a kit cell's pSD band, which runs 0.07 um past its edge, overlaps ours. Before this band existed the loads' implants stopped 0.01 um inside the edge, and two egstm_mbuf_1 side by side left a 0.02 um EXTBlock gap (design review DR-28).

egstm_mabut is the test of these rules. It is built by magic/array.tcl from the list of MCML cells in the Makefile (MCML_CELLS), in three rows that share rails above and below. Each row starts with a walk through every ordered pair of MCML cells, plain and mirrored, so every pair and flip abuts once (the middle row walks it backwards, so that across a shared rail a cell meets other cells than its own mirror image), and then puts each MCML cell in both flips between sg13g2_inv_1, sg13g2_buf_1 and sg13g2_and2_1, each kit cell plain and mirrored. The array proc writes the schematic from the same instance list, with the kit cells' ports taken from the kit's CDL, and sign-off runs drc and lvs on it in every run. A cell added to MCML_CELLS joins the array on the next build.

Design review
=============

This table holds the design review's findings on the plan, together with the fix made to the plan for each one and the test or run that covers it. A row stays open while its covering test belongs to a cell or block that has not been built yet.

DR-1 to DR-4 come from the first review. Its figures were taken from an ngspice stand-in adder built from the plan's own circuit and sizes. DR-5 to DR-15 come from a reading of the fixed plan for failures at limits, at mode changes and in the budgets, done by hand calculation. The static reference figures in DR-15 were measured with OpenSTA on the kit's typical and slow Liberty and with ngspice on the kit's SPICE netlists. DR-16 comes from a reading of the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - DR-1
     - On the worst-case vector at ss, CO and S3 reach 240 mV only 659 and 663 ps after TAIL. The planned Td of 530 ps leaves them near 122 mV. Evaluation slows 2.0 times from tt to ss against 1.64 times for a long-channel inverter chain, and every carry net drives three pair gates.
     - high
     - Td is taken from an ss transient of the real carry chain with three pair-gate loads, with a margin of at least 1.15 (about 760 ps at ss). W is widened to Td plus hold and the budget table is updated.
     - sense bench swing_mv at ss on the extracted egstm_add4_top (sense_swing), and a wake_ps figure for egstm_mmaj3_1 with three pair-gate loads at ss
     - open. The mmaj3_1 bench gives wake_ps with a carry net's load (189 ps at ss), and the carry4 bench times the four extracted carry gates (the fourth carry at 240 mV 350 ps after TAIL at ss, S3 at 358 ps). The sense bench and Td wait for egstm_add4_top.
   * - DR-2
     - At ss a top pair driven with about 300 mV does not steer the whole tail, so the swing decays along the carry chain (297, 281, 273 and 269 mV with 0.5 um pairs, down to 207 mV and S3 at 190 mV with a weaker tail). A single-cell bench with full-rail inputs still shows 300 mV.
     - medium
     - MCML benches drive top inputs at MCML levels from a copy of the cell, and logic-check levels for top inputs are MCML levels. The mmaj3_1 bench runs two cells in cascade at ss. Top pairs are sized to steer fully from 300 mV at ss.
     - mbuf_1 bench (benches/mbuf_1.sp) at ss with its input from a copy of the cell, locked rows mbuf_1_swing and mbuf_1_rate. mmaj3_1 bench with two cells in cascade (mmaj3_1_swing).
     - covered. The mmaj3_1 bench judges the second of two extracted carry gates in cascade at tt and ss (361 mV at ss), and the mxor2_1 bench drives both inputs from copies of the cell.
   * - DR-3
     - A Verilog model written from Liberty cannot pulse, because the only function that matches the pulse generator's settled output is 0. The latches in egstm_add4_top's structural Verilog then never see CLK rise, and the logic check fails on A=0001.
     - medium
     - egstm_pgen_1's Verilog is a hand-written model of a pulse of width W on either input edge. Where logic and arcs cannot describe a pulse, the cell is judged by its own bench, with a written reason in signoff/egstm.toml. egstm_add4_top's logic check uses a behavioural adder model and its structural netlist serves LVS.
     - pgen_1 bench (locked row pgen_1_high) for the cell. ``signoff run --only logic`` on egstm_add4_top with A=0001 for the block.
     - covered for egstm_pgen_1. The egstm_add4_top part is open, block not built.
   * - DR-4
     - The planned fault "pulse track off pitch" shifts the template, which moves every cell's track together, so egstm_add4 LVS still passes. A shift of one cell by less than the track width still overlaps its neighbours. The plan's 0.42 um is also not the tech LEF's Metal2 pitch (Metal2 is vertical at 0.48 um).
     - medium
     - spec/template.tcl states the 0.42 um grid of the flow's horizontal Metal2 tracks as the pulse track's own grid. Two fault entries are planned. The template shift must fail the template check, and one MCML cell's track moved by 0.42 um must fail the template check and egstm_add4 LVS.
     - test cases of checks/template.tcl with the track moved by one grid step (0.42 um) and by 5 nm. The faults check with both entries.
     - grid and template check covered. Both faults are entries (track_off_grid, mbuf_track_moved) and fail the template check. The second one's egstm_add4 LVS part is open until the macro exists.
   * - DR-5
     - A0 rises at 0 ps and CI at 600 ps at tt. The OR merges the two pulses and the sense clock rises once, at about 560 ps, before CI has changed, so S=0000 is held where 0001 is right. At ss a skew of 300 ps already fails. Raised again in the second reading.
     - high
     - The block's port table states that the inputs of one operation change within S = 100 ps and that operations are at least one bit apart. Td includes S.
     - skew bench on the extracted egstm_add4_top at tt and ss, edges spread over 100 ps in both orders (locked row skew_errors)
     - open, block not built. signoff/pending holds plan:bench:skew and egstm:spec:skew_errors.
   * - DR-6
     - After power-up with A=0000, B=1111, CI=0 and the carry-in pattern 0000111000, no pulse fires for four bits, so the latches show whatever state they powered up in. A bench that presets them to the right values hides this. Raised again in the second reading.
     - high
     - A START port with its own egstm_pgen_1 feeds the OR tree. The pattern bench starts every latch wrong and toggles START once before the first bit.
     - pattern bench (locked row pattern_errors)
     - open, block not built. signoff/pending holds plan:port:START and egstm:spec:pattern_errors.
   * - DR-7
     - In a carry-lookahead adder P comes from an mxor2_1 and reaches egstm_mgen_1's lower pair at about 300 mV. With P=1 and C=1 a 10% leak to the G side drops a 300 mV swing to 240 mV. A bench with full-rail P shows none of this. Raised again in the second reading.
     - medium
     - The lower pair is sized for small overdrive. The mgen_1 bench and the logic check drive P from an egstm_mxor2_1.
     - mgen_1 bench (locked row mgen_1_swing)
     - open, cell not built. signoff/pending holds plan:bench:mgen_1_p and egstm:spec:mgen_1_swing.
   * - DR-8
     - A tail sized for 15 uA at ss gives 15 uA x 19.6 kohm = 294 mV, under the 300 mV rows before any steering loss. A DC bias below VDD in a later conventional mode would leave 200 to 230 mV.
     - high
     - Every tail is sized on its own stack for 330 mV at ss with TAIL at VDD. The bias cell is a replica loop whose output can reach VDD, and benches record the swing at its output once it exists.
     - swing_mv of every MCML bench at ss, starting with mbuf_1 (mbuf_1_swing)
     - met for egstm_mbuf_1, egstm_mxor2_1 and egstm_mmaj3_1 (375, 368 and 361 mV at ss after extraction). Open for the other MCML cells and the bias cell.
   * - DR-9
     - The pulse path was budgeted at 160 ps at ss, but the kit's Liberty gives 390 to 720 ps for the pulse generator's logic, the OR tree and the TAIL buffer. The sense clock then falls 2.0 to 2.25 ns after the edge and the five sense amplifiers precharge in the next bit. A repeated bit then costs 10 to 15% of a transition bit against the 10% row.
     - high
     - P is budgeted from Liberty. egstm_dly_1 delays only its rising edge (X is A and A delayed), so the sense clock falls with TAIL. A bit rule is added to the architecture's One evaluation section.
     - pattern bench idle_energy_pct at ss (pattern_idle_energy), and egstm_dly_1's fast falling arc in its Liberty
     - open, cells not built
   * - DR-10
     - A 20 kohm rhigh load is 7 um end to end and cannot stand in the 3.34 um between the rails. Every MCML cell would then be at least 15 sites (27 um2) against 8 for the kit's xor2_1, and the block about five times the reference.
     - medium
     - Loads of about 9 kohm (2.6 um body, 8.8 kohm at tt and 8.6 kohm at ss in ngspice) lie flat above the NMOS network and never set the width. Tails are raised about 2.3 times. The architecture's Budgets section gives an area target for every cell.
     - the Cell areas table, from lvs's CELL.area_um2 beside the kit's cells, for every MCML cell
     - open. egstm_mbuf_1, egstm_mxor2_1 and egstm_mmaj3_1 are in the table with their measured areas. The sum and carry gates miss their targets (11 and 12 sites against 9 and 11), because the stacks, not the loads, set their width (DR-29). The other MCML cells are not built.
   * - DR-11
     - "Td is 70% of W" gives Td = 700 ps at ss with W = 1000 ps, only 1.06 times the 659 ps evaluation instead of 1.15 times, and extraction adds about 13% for each fF on the carry nodes.
     - medium
     - Td, W and the bit are stated once as rules in the architecture's One evaluation section, and Td is measured on the extracted block.
     - sense bench swing_mv at ss (sense_swing)
     - open, block not built
   * - DR-12
     - CI allows 6 minutes for characterisation, but the sense amplifiers' setup and hold tables on the kit's grid need about 6,500 ngspice runs (about 14 minutes on 2 cores). Layout faults rebuilt with a full ``make`` cost about 30 minutes more.
     - medium
     - Each fault builds only what its check reads, the constraint grids are chosen to fit, and stage times are measured on a 2-core run.
     - CI stage times from a 2-core run, recorded in the documentation
     - open, no 2-core run recorded yet
   * - DR-13
     - An exact mirror of a cross-coupled pair shorts its sense nodes where the cross-over meets the axis. A working latch therefore always leaves unmatched area (one Via1 cut is 0.036 um2), and a 0 um2 row could never pass.
     - medium
     - The cross-over runs in a strip outside the legs' stated window. The window is held to zero unmatched area and the two sense nodes' extracted capacitance to 2%.
     - the mirror check's cases in tests/mirror.test (a symmetric window, one shape moved by one grid step, a planted rectangle on either leg against its width times height, a node mismatch just past 2% in both orders, missing and garbled inputs), and the sa_mirror bench on egstm_sa_1 (locked rows sa_1_mirror and sa_1_node_match) in every sign-off run
     - covered for egstm_sa_1, whose source states the window and routes the cross-over above it. egstm_sa_2 is not built.
   * - DR-14
     - signoff plants a patch in a copy but builds nothing. A patch to cells/egstm_sa_1/egstm_sa_1.tcl is then judged on the clean GDS, LVS passes and the fault is not caught.
     - medium
     - Every layout-source fault entry has a build that remakes the touched cell, and the macro that contains it.
     - signoff's faults check on each entry as it is added
     - applied to both track faults, whose builds remake egstm_mbuf_1 only, and to the four faults of egstm_sa_1 (sa_cross_cut and sa_precharge_gone in the layout source, caught by lvs, and sa_cross_cut_both and sa_precharge_gone_both in the layout source and schematic, caught by logic), whose builds remake egstm_sa_1 only
   * - DR-15
     - The plan took the static reference adder as about 250 ps at tt. OpenSTA gives 609 ps (Yosys and ABC mapping, 207 um2) and 652 ps (xor2, and2 and a21o per bit, 203 um2) at tt, 946 and 1015 ps at ss, and about 170 to 200 fJ per 2 ns cycle at 50% input activity. In ngspice the worst-case vector takes 467 to 514 ps at tt and 747 to 807 ps at ss, at 68 to 104 fJ per CI edge. The self-timed adder is then 1.5 to 2 times slower on that vector, not 2.6 times faster, and draws about nine times the energy per transition.
     - medium
     - The architecture's Budgets section states the measured reference, the changed expectation and where the energy goes.
     - compare bench on the extracted egstm_ref_add4 and egstm_add4_top
     - open, block not built
   * - DR-16
     - With the sense clock ending at TAIL's fall, CLK is high only for W minus Td (100 ps at tt and 140 ps at ss in the budget). Deciding, switching the output inverter and closing the NOR latch take about 190 ps at tt and 270 ps at ss, so the latches keep their old state. The sense and pattern rows fail while the sa_1 bench, whose CLK stays high, passes.
     - high
     - W is Td plus the sense amplifier's least CLK-high time, measured at ss with a 240 mV input and five clock loads. It is carried as CLK's min_pulse_width in Liberty, where signoff's arcs check proves it and fails it 30% short. egstm_dly_1 drives its load with a sharp edge, and the bit rule counts S.
     - the sa_1_clk bench (least CLK-high time with a 240 mV input and four more sense amplifiers on the clock, at tt and ss), then the sa_1 Liberty min_pulse_width and its arcs items, sense and pattern benches at ss
     - the sa_1_clk bench runs in every sign-off run. The Liberty, block and benches are open, not built.

Review of the first cells
-------------------------

Drawing egstm_pgen_1 and egstm_mbuf_1 changed the plan in five places: the pulse generator became one AOI22 (Y = A xor D) with no output inverter, the loads lie over the N-well so their body is VDD, the mbuf_1 pair shrank to 0.8 um with a 0.45/0.3 um tail, the MCML logic check takes a 1 as within 150 mV of VDD, and Metal1 pins sit on the tech LEF's 0.48 um Metal2 pitch. One reviewer read the requirements and the plan with these changes and checked them by hand calculation and ngspice runs on schematics and stand-ins (nothing on the extracted layouts).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - DR-17
     - With the 0.55 um chain the pulse at Y is 1038/963 ps wide at ss, and a stand-in of the plan's OR tree (nor3_1, nand3_1, buf_8 into 45 fF) stretches it by 290 ps at ss and 180 ps at tt. TAIL then falls 1.93 ns after A at ss, and with 100 ps of skew and 167 ps of load recovery the bit is 2.2 ns against 2 ns. The precharge of the transition bit then lands in the next, repeated bit.
     - high
     - W is set at the TAIL net rather than at Y. The chain was re-sized on the extracted netlist (see DR-22) to 0.3/0.31 um, so Y is 387/410 ps wide at tt and 644/673 ps at ss, which with the stand-in's stretch puts TAIL near 570 ps at tt and the bit near 1.9 ns at ss.
     - pgen_1 bench (width at Y, recorded); a TAIL width and A-to-TAIL-fall figure on the extracted egstm_add4_top, and the pattern bench at ss
     - chain re-sized; the block-level test is open, block not built
   * - DR-18
     - MCML input levels on every pin fail stacked cells that work: a stand-in XOR with both inputs at 300 mV sags its 1 by 173 to 288 mV at tt, and a majority gate with A and B at 300 mV reads a wrong 0. In the adder A and B are full rail and only the carry is low swing.
     - medium
     - Levels are set per pin. Lower inputs that are full rail in the adder get full-rail levels, top inputs MCML levels, and the sum gate's lower input (P) MCML levels at each corner's own swing, or its tt case moves to the mxor2_1 bench.
     - logic check of the extracted mxor2_1 and mmaj3_1 at tt and ss
     - covered. egstm_mmaj3_1 takes A and B at full rail and C at MCML levels. egstm_mxor2_1 takes B at MCML levels, and its A at full rail, because at tt a 300 mV A and B leave the high output about 330 mV down, while P swings about 750 mV there. Its case with both inputs at MCML levels is covered by the mxor2_1 bench at tt and ss, as signoff/egstm.toml says. Both pass logic at tt and ss.
   * - DR-19
     - A stack sized to exactly 330 mV at ss steers 94% of its tail from a 300 mV input, so its 0 sits about 309 mV below VDD on the schematic and about 299 mV after a 3% extraction loss, against the check's 300 mV.
     - medium
     - The worst path of every stack is sized for at least 350 mV at ss on the schematic. egstm_mbuf_1 already gives 375 mV at ss after extraction.
     - logic check at ss on each extracted MCML cell
     - met for egstm_mbuf_1, egstm_mxor2_1 (364 mV at ss on the schematic with 300 mV on both inputs) and egstm_mmaj3_1 (356 mV through its four-device path with a 300 mV carry). Open for the cells not built.
   * - DR-20
     - The kit's OpenROAD platform puts vertical Metal2 tracks at an x pitch of 0.42 um, so a pin on the 0.48 um grid lies on a track in only one placement phase out of seven, and the router must jog off-track elsewhere.
     - medium
     - The project's block flow makes its own Metal2 tracks at the tech LEF's 0.48 um x pitch and 0.42 um y pitch.
     - routed block with the row cells (signoff's routed check)
     - open until the routed block lands
   * - DR-21
     - A pin landing centred on the cell's edge (k = 0 or k = N) would stick 0.1 um out of the cell and could short to an abutting cell's pin.
     - low
     - None needed. The template check already requires the landing square inside the cell.
     - template check case pin-landing-outside-cell
     - covered
   * - DR-22
     - Found on the drawn cell. The wiring adds about 3 fF to each node of the 0.15/0.55 um chain, so the extracted pulse was 997/925 ps at tt and 1822/1648 ps at ss against 587/559 and 1038/963 ps on the schematic, and TAIL would have overrun the bit by far more than DR-17.
     - high
     - The chain was re-sized on the extracted netlist (0.3/0.31 um devices, 0.6 um input PMOS) and the cell re-drawn in 15 sites. On the schematic alone the pulse is now too narrow to reach full rail (85% at tt), which the hand check of high_pct flags as a listed miss.
     - pgen_1 bench on the extracted netlist in every sign-off run; pgen_1_hand-5 in tests/misses
     - fixed for egstm_pgen_1

The reviewer also checked, and found to hold, that the AOI22 computes A xor D with no glitch outside the pulse, that one nor3_1 input is within the rated load of two or2_1 inputs, that the rhigh value does not depend on its body and Magic takes the body from the well (so the schematic ties it to VDD), and that mbuf_1 steers 86% of its tail at tt and 94% at ss from a 300 mV input.

Review of the next work
-----------------------

After the first cells one reviewer read the plan with the next three pieces of work (the sum and carry gates, characterisation and the adder macro), by reading and with two short ngspice sweeps on the extracted cells. Its rows are entered here as the issue that covers each is taken up. DR-28 was found by placing built cells side by side, and DR-29 to DR-31 while drawing the sum and carry gates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - DR-27
     - A carry-chain bench driven from an MCML buffer times five gates from neutral, not four, and a TAIL buffer driving four tails gives a sharper edge than the adder's, which drives twelve. Its time is then not the adder's.
     - low
     - The carry4 bench takes its carry in at full rail from two sg13g2_inv_1, as egstm_add4 will take CI, and its sg13g2_buf_8 drives the tails of all twelve gates of the adder (four carry, four propagate and four sum gates). The sum gates load the carry nets as in the adder, and the bench also times S3, which is not in the chain.
     - carry4 bench (benches/carry4.sp) on the extracted cells at tt and ss, recorded in the cells document; tests/carry4_hand.test compares carry4_ps and the swing with a second simulation at tt
     - covered. carry4_ps is a recorded figure, not a locked row.
   * - DR-28
     - Two built egstm_mbuf_1 side by side fail the kit's DRC. The loads' implants and EXTBlock stop 0.01 um inside the cell edge, so two cells leave a 0.02 um gap against EXTB.b (0.31 um), and a mirrored cell on the left of a plain one brings the Metal2 landings of YN to 0.18 um apart (M2.b). The first run of egstm_mabut found one more case: the Via1 from Metal2 onto the VDD rail came 0.01 um from the top edge, so a flipped row above broke V1.b and M2.b. The plan judged MCML abutment only with the macro, so every macro row would have failed DRC.
     - high
     - Edge rules in spec/template.tcl: rails, taps, wells, implant bands and the pulse track reach the side edges, everything else keeps half of its spacing rule from every edge. The loads sit in one pSD, nSD and EXTBlock band across the cell. egstm_mbuf_1 was re-drawn to the rules in the same 8 sites. egstm_mabut, built by magic/array.tcl, holds every pair and flip of the MCML cells and each between kit cells.
     - egstm_mabut drc and lvs in every sign-off run; the fault mbuf_edge_metal2 (the YN landing one 0.005 um step inside the Metal2 rule) must fail egstm_mabut's drc
     - fixed for egstm_mbuf_1, egstm_mxor2_1 and egstm_mmaj3_1, which join egstm_mabut through MCML_CELLS
   * - DR-29
     - Found while drawing. A gate contact above a 0.96 um device reaches y 1.83, inside the lower load's salicide window (Sal.d and Sal.e keep gate poly and contacts 0.20 um from the SalBlock, which starts at y 1.85). Raising the loads instead brings the upper load's SalBlock within 0.20 um of the n tap that the flipped row above places at y 3.63. The first carry gate did that with its own tap cut under the load, and passed DRC alone but failed it in egstm_mabut.
     - high
     - The sum gate uses 0.8 um devices and the carry gate 0.72 um devices, whose diffusion is raised to leave room for a Metal1 lane under it. Both keep their gate contacts at or below y 1.65. The tails were re-sized and the carry gate's loads lengthened to l 2.9 um to hold the ss swing. The loads stay at y 2.30 and 2.98 as in egstm_mbuf_1 and the n tap is whole.
     - egstm_mabut drc in every sign-off run
     - fixed
   * - DR-30
     - Found while drawing. Magic's GDS reader merges Via1 cuts 0.22 um apart. Two mirrored cells with a Via1 at the template's 0.11 um edge keep then read back as one net in egstm_mabut's LVS, although the kit's DRC passes.
     - medium
     - Via1 keeps 0.12 um from every cell edge (spec/template.tcl).
     - egstm_mabut lvs in every sign-off run
     - fixed
   * - DR-31
     - Found while drawing. egstm_mbuf_1's A and AN pins spanned y 1.39 to 1.61 um, so a router's Via1 on them would overlap the Metal2 pulse track or come 0.04 um from it (M2.b 0.21 um). The template check held pins only to the x grid.
     - medium
     - The template check requires every MCML signal pin to hold a landing square 0.21 um clear of the track, and egstm_mbuf_1's A and AN pins now run up to y 1.95 um.
     - template check cases pin-below-track-at-limit, pin-above-track-5nm-near, pin-over-track and their neighbours in tests/template.test
     - fixed
   * - DR-37
     - On the extracted cells, egstm_pgen_1 merges or drops edges of A closer than twice the pulse width, and egstm_sa_1 decides with D equal to DN. The cells document and models said otherwise.
     - low
     - Both limits are stated there.
     - none
     - documented

Second reading
--------------

A second reading of the plan, filed as an issue, raised three cases: an input that changes during another input's pulse, latches holding arbitrary values after power-up with steady inputs, and egstm_mgen_1 passing only with full-rail P. They are DR-5, DR-6 and DR-7 and are not entered twice. For each one the plan's fix holds by reading. Nothing has been simulated for them yet, and their benches wait for egstm_add4_top and egstm_mgen_1.

Not yet reviewed
----------------

Sense-amplifier kickback and offset, the sense amplifier's Liberty arcs and DRC were not part of this review. They are left to the benches and to each cell's own issue. Since then egstm_sa_1 has been drawn and passes the kit's DRC, and its offset bench (locked row sa_1_offset) finds no wrong decision on 120 mV over 30 mismatch samples at tt and at ss. Kickback into the MCML outputs waits for the sense bench on egstm_add4_top, and the Liberty arcs for the characterisation issue.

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

Measured by the mbuf_1 bench on the netlist that ``signoff extract`` writes (``signoff sim signoff/egstm.toml mbuf_1 --corner tt`` and ``--corner ss``), with the input driven from a copy of the cell and one like gate as the load:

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
     - 86.1
     -
   * - max_rate_ghz
     - 12
     - 10
     - at least 1.0

The rate is the highest of the bench's fixed list of rates (0.5 to 20 GHz) at which every bit still reaches 240 mV.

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

Routed block
============

The pipe block (``block/pipe``) is the library's routed block. It carries
four bits from launch flops through a TSEL P, N, P pipeline into capture
flops, so it uses every row cell of the library: ec_sdfrq_dr, tsel_pbuf,
tsel_nbuf, tsel_pao21, tsel_nxor2, ec_cdfrq, ec_edfsq, ec_inv_2, ec_buf_4,
ec_tiehl, ec_tap, ec_fill_1 and ec_fill_2. OpenROAD-flow-scripts places and routes it
with ``make block``, and the ``routed`` check of ``signoff run`` runs the
kit's DRC and LVS on the result (``build/block/pipe/6_final.odb`` and
``6_final.gds``).

The pipe
--------

Each bit has one launch flop, whose Q and QN drive A and AN of the first
tsel_pbuf. Y and YN of each stage drive A and AN of the next, and the last
tsel_pbuf drives D and DN of an ec_cdfrq. The launch flops form one scan
chain: SI of bit 0 comes from the block input, and Q of each flop feeds SI
of the next. Bit 0's first stage is a tsel_pao21 on the launch flops of bits
0, 1 and 2 (A, B and C), and bit 1's second stage is a tsel_nxor2 on the
first stages of bits 1 and 2. Bit 3's first stage is a tsel_pao21 too, on
the launch flops of bits 3 and 2 (A and B), with C and CN tied to HI and LO
of an ec_tiehl, which turns it into an OR. Q[0] therefore carries
D[0] D[2] + D[1], Q[1] carries D[1] xor D[2] and Q[3] carries D[3] + D[2],
where bit 2 carries its own D. The netlist ``block/pipe/pipe.v`` is
structural, so synthesis is skipped. It buffers CK and SE with an ec_buf_4
each before they reach the flops.

An ec_edfsq holds the valid flag inverted, and an ec_inv_2 turns it into the
output V. RN sets the flop, so the block reads not valid after reset. At each
CK edge enabled by DE it stores SE, so captures taken during a scan shift
read not valid too.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - CK
     - in
     - clock of both flop kinds
   * - PHI
     - in
     - power clock of the TSEL stages
   * - RN
     - in
     - clear of the data flops and set of the valid flag, low active
   * - SE, SI
     - in
     - scan enable and scan input
   * - DE
     - in
     - enable of the valid flag
   * - D[3:0]
     - in
     - data into the launch flops
   * - Q[3:0]
     - out
     - captured bits
   * - SO
     - out
     - scan output, Q of the last launch flop
   * - V
     - out
     - low while Q is not valid
   * - VDD, VSS, PREF, NREF
     - supply
     - rails and the TSEL references

Clocks
------

The SDC (``block/pipe/pipe.sdc``) runs both clocks at 100 MHz, the
characterised PHI frequency. CK rises at the start of PHI's crest. The TSEL
Liberty times its latches at PHI's 50% crossings, so the SDC puts PHI's edges
there too (second review, case S3). The ramp takes T/4, so its rising 50%
point lies T/8 before CK and its falling one 3T/8 after CK. PHI is an ideal
clock, so the SDC must also give its 20 to 80% ramp time with
set_clock_transition (1.5 ns for a T/4 ramp at 100 MHz). Without it STA
takes a zero slew and extrapolates every PHI table below its first entry,
which makes setup and PHI-to-Y delays far too short.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Rise
     - Fall
   * - CK
     - 10 ns
     - 0
     - 5 ns
   * - PHI
     - 10 ns
     - 8.75 ns (7T/8)
     - 13.75 ns (11T/8)

PHI is an ideal network and is never buffered (first review, case R4). CK
reaches its nine flops through one ec_buf_4 in the netlist, and the flow
builds no clock tree of its own. A buffer that CTS inserted after the rows
are packed could stand outside a tap's reach.

Platform
--------

``make platform`` assembles ``build/platform`` from the kit's ORFS platform
and ``block/platform``. From the kit we copy the technology LEF, the RC
settings, the KLayout technology and layer map and the extraction rules,
and nothing of it goes into the repository. Our part is:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``config.mk``
     - EcSite, our LEF, Liberty and GDS, and the steps that must insert nothing
   * - ``make_tracks.tcl``
     - Metal1 tracks every 0.42 um, Metal2 columns at x = 0.24 + n x 0.48 um
   * - ``pdn.tcl``
     - VDD and VSS: Metal1 rails and a Metal3/Metal4 ring
   * - ``tsel_grid.tcl``, ``tsel_straps.tcl``
     - the grid of PHI, PREF and NREF
   * - ``place_rows.tcl``
     - packed rows and taps, after detailed placement
   * - ``no_buffers.tcl``, ``no_tree.tcl``
     - repair_design and CTS left out
   * - ``keep_cells.tcl``, ``release_cells.tcl``
     - the netlist's ec_buf_4 kept through the floorplan's remove_buffers

The core's lower left corner sits on a multiple of 0.48 um in x and of
0.42 um in y, so the tracks line up with every site and every row.

Rows and taps
-------------

Our cells carry no well ties. A gap between two cells would leave each
one's NWell as an island, which no tap reaches and which LVS reads as a
floating body, and a one-site gap would also break NW.b (0.62 um). We
therefore let global and detailed placement run as usual, and then push the
cells of each row together from the row's left end, in their placed
order. An ec_tap goes in front of any cell whose far edge would lie more
than 20 um from the centre of the last tap, and after the last cell if it
does, so every device is within 20 um of a tie (LU.a, LU.b). A row thus
holds one unbroken run of cells, as in this row of the block::

    ec_tap  ec_cdfrq  ec_tap  ec_sdfrq_dr  ec_tap  tsel_nbuf

The packed cells are fixed, so later legalisation leaves them alone. Global
placement pads each cell by one site to spread the rows, and detailed
placement pads by none, since packing closes every gap anyway. After
routing, the flow's fill step puts ec_fill_2 and ec_fill_1 into the free
sites at the right end of each row, which carry the rails and the NWell to
the row's end.

Supplies and the TSEL grid
--------------------------

VDD and VSS run on the Metal1 rails of the rows, which pdngen draws over the
cells' own rails and extends to a ring on Metal3 and Metal4 around the core.
The ring's Metal4 sides are the block's VDD and VSS pins.

PHI, PREF and NREF are special nets, drawn by our grid script instead of the
router. In every row each gets a Metal3 strap 0.2 um wide over its Metal2
track, and a Via2 at every site centre under each TSEL pin joins the strap
to the pin. Rows are flipped alternately, so the script mirrors the track
positions in a flipped row (NREF at y = 4.20 um and PREF at y = 0.84 um
there). The straps end in Metal4 stripes 0.6 um wide, 1.2, 2.4 and 3.6 um
outside both ends of the rows (PHI innermost), and the left stripes are the
block's pins. The vias have pads exactly one track wide, so they add no
Metal2 outside the reserved track. Metal2 blockages along the three tracks
keep signal wires off them where static cells leave them empty.

PHI, PREF and NREF must stay between VSS and VDD. VDD comes up before they
are driven and goes down after they stop, because PHI and PREF reach PMOS
diffusions in the NWell on VDD.

We chose the grid over routing PHI as a signal. The abutted Metal2 pins
already join every TSEL cell in a row, so any route the router picked would
only add a second, arbitrary path to the same net, and a signal net is
open to the resizer and to CTS, which would buffer PHI into clusters that
the abutted pins short together (case R4). As a special net with
dont_touch set, PHI is left alone by every step after the grid, and its
straps follow the template exactly.

What the flow leaves out
------------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Reason
   * - Clock tree
     - CK is buffered in the netlist; a buffer inserted after row packing
       could stand outside a tap's reach
   * - repair_design, repair_timing
     - the netlist places its own buffers, for the same reason
   * - Metrics reports, IR drop
     - both start OpenSTA's power analysis, which stopped (STA-0226,
       unsupported table axes) while our Liberty's energy tables had the
       delay axis name input_net_transition. The Liberty writer now uses
       input_transition_time, and ``report_power`` reads the routed block
       (2026-12-20), but the flow has not been run with these steps on.
   * - The flow's own DRC and LVS
     - signoff's routed check runs them

Checks
------

``signoff run signoff/ecotone.toml --only routed`` checks that the block
holds every row cell as now drawn and that its GDS passes the kit's KLayout
DRC and LVS. ``tests/test_block.py`` reads the routed DEF and fails if any
cell output drives a PHI pin, if a PHI pin lies on a net that the PHI port
does not feed, or if any net's Metal2 overlaps a reserved track it does not
own. Its cases in ``tests/cases/block`` take each rule just past its limit
and feed it unreadable DEF.

On the 8-core development machine, with six cores for the flow, ``make
block`` takes 4 to 5 minutes, most of it in detailed routing. The flow is
seeded (OR_SEED) and gives the same routed database on every run.

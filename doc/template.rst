Row template
============

Every ecotone cell is drawn on one template, so that any two cells abut in
any flip and a row can carry the three TSEL supplies next to VDD and VSS.
The template is taller than the kit's CoreSite (3.78 um) because PHI, PREF
and NREF each need a Metal2 track of their own. The figures below live in
``ecotone/template.py``, and the cell generator takes every rule value from
the rule table ``rules/sg13g2.toml``.

Site and rails
--------------

The site is EcSite, 0.48 um wide and 5.04 um high (12 tracks of 0.42 um).
We gave it a name of its own so that no kit cell is ever placed in an
ecotone row. ``lef/site.lef`` holds it, and every cell is a whole number of
sites wide.

VSS runs on Metal1 along the bottom edge and VDD along the top edge. Each rail
is 0.44 um wide and centred on the edge, so flipped rows share it. A rail is
wider than 0.3 um, so Metal1 running beside it for more than 1 um keeps
0.22 um away (M1.e), not the plain 0.18 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Reason
   * - Site
     - 0.48 x 5.04 um
     - 12 Metal1 tracks of 0.42 um
   * - VSS rail
     - Metal1, y = -0.22 to 0.22 um
     - shared with the flipped row below
   * - VDD rail
     - Metal1, y = 4.82 to 5.26 um
     - shared with the flipped row above
   * - NWell
     - y = 2.52 um to 0.31 um past the top edge, full width
     - merges with the NWell of the flipped row above
   * - pSD
     - y = 2.52 um to the top edge, full width, in every cell
     - merges with the flipped row above
   * - PMOS diffusion
     - y >= 2.83 um
     - NWell enclosure of P+Activ, 0.31 um (NW.c)
   * - NMOS diffusion
     - y <= 2.21 um
     - NWell space to N+Activ, 0.31 um (NW.d)
   * - Diffusion to any cell edge
     - >= 0.105 um
     - half of Act.b, so abutted cells keep 0.21 um
   * - PMOS diffusion to the cell sides
     - >= 0.31 um
     - NW.c, so that a cell at a row end is clean alone; the generator
       refuses less than 0.18 um (pSD.c, the pSD band stops at the sides)

Wells and implants
------------------

The NWell covers the upper half of the cell, from the PHI track (y = 2.52 um)
up, and runs 0.31 um past the top edge. In a flipped row above it lands inside
that row's own NWell, so the two merge. Because the NWell spans the full
width of every cell, a row carries one continuous well, and even a one-site
filler between two other cells meets the NWell width rule (NW.a, 0.62 um).

PMOS devices sit under a pSD band that spans the cell from the well edge to
the top edge. Every cell carries the band, even one with no PMOS, because a
band that stops at a cell side would meet the band of a flipped row above only
at a corner, which pSD.a and pSD.b refuse. An NWell tie gets a hole in the
band that keeps 0.03 um of pSD.d1 from the tie. NMOS devices sit below the well edge with no implant drawn, which
makes them N+. The gap of 0.62 um between the two device bands meets both
NW.c and NW.d, and also keeps every NFET gate 0.30 um or more from the pSD edge
(pSD.j).

Reserved Metal2 tracks
----------------------

PHI, PREF and NREF each own one horizontal Metal2 track across the row:

.. list-table::
   :header-rows: 1

   * - Net
     - Track
     - y (um)
   * - NREF
     - 2
     - 0.84
   * - PHI
     - 6
     - 2.52
   * - PREF
     - 10
     - 4.20

A TSEL cell draws PHI and its reference as full-width Metal2 pins, 0.20 um
wide, on these tracks, so abutted cells join them. Static cells leave the
three tracks empty on Metal2. The kit routes Metal2 vertically, so no Metal2
route crosses a row. In the block, PHI, PREF and NREF are strapped on Metal3
over their tracks, and block pins sit on Metal4.

Via1 landings
-------------

Signal pins are on Metal1. Every signal pin must offer at least one Via1
landing whose Metal2 pad clears the reserved tracks. The router lands with a
pad of 0.20 x 0.29 um that is long along y (Via1 0.19 um, Metal2 end cap
0.05 um, M2.c1). Its centre must therefore sit at least

    0.10 + 0.21 + 0.145 = 0.455 um

from the centre of a reserved track (half the track, M2.b, half the pad). A
pad on the track next to a reserved one is 0.42 um away and fails by
0.035 um, which rules out Metal1 tracks 1, 3, 5, 7, 9 and 11.

Landings are therefore taken on the routing grid: Metal2 columns at the site
centres (x = 0.24 um + n x 0.48 um) and Metal1 track 4 (y = 1.68 um) or
track 8 (y = 3.36 um). At such a point the pin's Metal1 must hold the Via1
with its enclosures (0.01 um, V1.c, and 0.05 um at two opposite ends, V1.c1),
so a pin needs a patch at least 0.21 x 0.29 um there, and the Metal2 pad
must keep 0.21 um (M2.b) from any other Metal2 of the cell.
``tests/test_template.py`` checks every signal pin of every cell in ``lef/``
for such a landing.

Taps
----

Cells carry no well ties. ec_tap (three sites) ties the NWell to VDD through an
N+ tie and the substrate to VSS through a P+ tie under its own pSD. The N+
tie sits in a hole of the pSD band, and the tie is sized so that the hole
meets the enclosed-area rule pSD.l (0.25 um2). Rows place
an ec_tap so that no point of a cell lies more than 20 um from the centre of a
tap, which keeps every device within the 20 um of the latch-up rules LU.a
(P+Activ in NWell to an NWell tie) and LU.b (N+Activ in PWell to a substrate
tie). Two taps may then stand more than 20 um apart, as they do around an
ec_sdfrq_dr (21.12 um between centres in the routed pipe block).

The substrate tie sits 0.51 um in from the sides of ec_tap and its pSD
0.48 um in, and the band around the N+ tie keeps 0.39 um of pSD on each side,
so ec_tap puts no burden on its neighbours beyond the 0.105 um edge keep-out
above. The substrate tie sits 0.45 um above the VSS edge, so two
taps stacked in flipped rows keep their ties and pSD apart.

Stick diagrams
--------------

Each cell is drawn from ``cells/CELL/CELL.stick``. A stick file lists the
cell's wires as centrelines, its cuts as points and its pins as labels, in um
from the cell's lower left corner. ``python -m ecotone.layout`` turns them
into polygons on the kit's layers, sizing each shape from the rule table, and
writes ``build/gds/CELL.gds``. The template's rails, NWell, pSD band and
boundary are added to every cell.

.. list-table::
   :header-rows: 1

   * - Line
     - Draws
   * - ``cell NAME sites N``
     - the cell, N sites wide (first line)
   * - ``diff n|p|ntie|ptie X0 Y0 X1 Y1 w=W``
     - Activ of width W along the centreline
   * - ``poly X0 Y0 X1 Y1 [w=L]``
     - GatPoly, default width Gat.a, with the Gat.c end cap past every
       diffusion it crosses
   * - ``cont X Y [m1=h|v]``
     - Cont with its Activ or GatPoly enclosure and a Metal1 pad whose end
       caps run along h or v (default v)
   * - ``via1 X Y [m1=h|v] [m2=h|v]``
     - Via1 with Metal1 and Metal2 pads (default m1=h, m2=v)
   * - ``m1 X0 Y0 X1 Y1 [w=W]``, ``m2 ...``
     - metal, default width M1.a or M2.a, ends extended by half the width
   * - ``psd X0 Y0 X1 Y1``
     - a pSD rectangle (corners)
   * - ``track PHI|PREF|NREF``
     - the full-width Metal2 pin on that net's reserved track
   * - ``pin NAME m1|m2 X Y``
     - a label; the metal under it becomes the pin
   * - ``set NAME VALUE``
     - a named width in um, which later lines take as ``w=NAME``

A named width lets one device be resized on every line that draws it, and
the schematic generator uses the same name for the same device, so a sweep
changes both views together. For example, ``set TRIM_P 0.5`` and then
``diff p 12.72 4.43 13.36 4.43 w=TRIM_P``. A name must be set before it is
used and set only once, and a name that no line uses is an error. Widths are
on the 5 nm grid. A width of an odd number of grid steps cannot be centred on
a grid line, so the odd step goes above a horizontal centreline and to the
right of a vertical one.

The generator refuses a stick file that breaks the template: a diffusion
outside its device band or too near the cell edge, a P diffusion that pSD does
not enclose, a contact on a gate or on nothing, or a point off the 5 nm grid.
Every error names the file and line.

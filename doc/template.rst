Row template
============

Every gadrix cell is drawn on the same template, so that it abuts sg13g2_stdcell and any other gadrix cell in
either orientation. The numbers are read from the kit's cells and its technology LEF, and
``tests/test_template.py`` compares the drawn template with sg13g2_inv_1 and sg13g2_dfrbpq_1 from the kit's GDS.
The template is ``src/gadrix/template.py``. It draws the rails, taps, wells, implants and boundary, and refuses a
cell whose width is not a whole number of sites or whose pins miss the track grid.

The origin is the lower left corner of the prBoundary (189/4). All cells are 3.78 um tall.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Item
     - Value
     - Reason
   * - Site
     - 0.48 um wide, 3.78 um tall
     - CoreSite of the kit's LEF; a cell is a whole number of sites wide
   * - VSS rail
     - Metal1, 0.44 um, centred on y = 0, full width
     - as the kit's cells, so that abutting rails merge into one
   * - VDD rail
     - Metal1, 0.44 um, centred on y = 3.78, full width
     - as above
   * - Substrate tap
     - Activ, y = -0.15 to 0.15, full width, 0.16 um contacts at x = 0.24 + 0.48 k
     - every cell ties its own well and substrate, so no tap cell is needed
   * - pSD over the substrate tap
     - y = -0.18 to 0.18, x = -0.07 to W + 0.07
     - makes the tap p+; the overhang merges with the neighbour's
   * - N-well tap
     - Activ, y = 3.63 to 3.93, contacts as above, no pSD
     - ties NWell to VDD under the rail
   * - NWell
     - y = 1.75 to 4.17, x = -0.24 to W + 0.24
     - encloses the PMOS and the well tap by the kit's margins; the overhang merges with the neighbour's well
   * - pSD over the PMOS
     - y = 1.76 to 3.60, x = -0.07 to W + 0.07
     - as the kit's cells; it stops 0.03 um short of the well tap's Activ
   * - Signal pins
     - Metal1, each with a point of the grid x = 0.48 k, y = 0.42 k inside it
     - Metal2 tracks run vertically at a 0.48 um pitch and Metal1 tracks horizontally at 0.42 um (technology LEF)
   * - Pin access
     - a 0.19 um Via1 on the grid point fits inside the pin with 0.01 um of Metal1 on one axis and 0.05 um on the
       other
     - Via1 enclosure rules V1.c and V1.c1

ORFS's ihp-sg13g2 platform lays its own tracks, vertical Metal2 every 0.42 um and horizontal Metal3 every 0.48 um,
which miss this grid. The router reaches pins off its tracks there, and the slice of doc/register_file.rst is
routed on both.

The kit notches NWell and pSD around some devices between y = 1.66 and 2.23 um (sg13g2_dfrbpq_1 does). The
template keeps straight edges there, and the test compares the wells above that band only for such cells.

Devices are the kit's SG13_dev PCells. ``src/gadrix/layout.py`` places them, flattens them into the cell and
removes the pin and marker shapes that they carry (Metal1.pin on each source and drain, GatPoly.pin, a bulk pin
on the Substrate layer, HeatTrans and TEXT), which would otherwise read as ports or stray layers. The flat cell
also avoids clashes between PCell variant names when the cells are merged into a block.

Layout
======

The transconductor, the quad, the bleeders and the notch are drawn, each by one Magic Tcl script in ``layout/`` that places the kit's device generators and wires them with explicit shapes. ``make layout`` writes ``build/layout/CELL.gds``. The IF load and followers and the bias stay schematic. Every row of the specification simulates the four drawn blocks as extracted by Magic (capacitance only), and the drawn core is judged on its own by ``signoff run signoff/murmix_core.toml``: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on each block alone.

Drawn blocks
------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 46 14

   * - Block
     - Size (um)
     - Matching
     - Picture
   * - murmix_gm
     - 214.9 x 102.9
     - Pair in four parts of 15 fingers, A B B A, with shorted dummies at both ends. Sinks in one row of two 76-finger halves whose drain strips interleave A B B A from the centre, dummies at both ends. DC blocks (three 25.95 um units a side) and gate resistors mirrored about the axis. Foot capacitor of twelve 28.8 um units between the two sink buses.
     - ``doc/murmix_gm.png``
   * - murmix_quad
     - 104.4 x 36.2
     - Each switch in two halves, one row M1 M3 M2 M4 M4 M2 M3 M1 with dummies at the ends, so all four share one centroid. One metal 2 track a net. The gate tracks run in the same order above and below the row, so both outputs see the same gate coupling. LO coupling arrays (four 15.95 um units a side) and bias resistors mirrored.
     - ``doc/murmix_quad.png``
   * - murmix_bleed
     - 35.7 x 23.9
     - Two rows of 26 fingers sharing one nwell ring, drains in a checkerboard (x_p, x_n alternating in one row and x_n, x_p in the other), one dummy finger at each row end.
     - ``doc/murmix_bleed.png``
   * - murmix_notch
     - 103.3 x 86.9
     - The p half is the mirror image of the n half about the block's axis: end capacitor on top, bank capacitors below it, each switch level with its own capacitor. Pole capacitor on the axis, code inverters and pull-downs on the axis below the banks.
     - ``doc/murmix_notch.png``

The pictures are made by ``make plots`` (``doc/layout_png.py``).

Extraction
----------

Magic's rules for the kit count the metal 4 over metal 3 overlap across each MIM, which adds about 4.5 % to every MIM in the extracted netlists (see the design notes). This accounts for most of the wiring capacitance that the extraction reports for the transconductor (2.0 pF, of which 0.93 pF lies across the foot capacitor and 0.18 pF across each DC block) and for the notch (0.64 pF).

The foot capacitor's bottom plates sit on lf_n and put about 0.22 pF from it to ground, and the pole capacitor's bottom plate puts 5 fF more on ln_n than on ln_p. Both follow the terminal order of the schematic.

Floorplan and wire loads
------------------------

The nets between the blocks are not drawn. ``spice/murmix.sp`` loads each of them with 0.1 fF per um of wire (a 1 um metal 3 line over field, from the kit's extraction rules) over its length in the floorplan below, with the notch turned by 180 degrees so that its x and ln pins face the transconductor. The IF stage and the bias are placed at their schematic's estimated size.

::

      x (um) 0          103 108       150 155    191    215
  y 230      +------------+                +--------+
             |            |                |  bias  |
  y 199      |            +---------+      +--------+
             |   notch    |  ifout  |      | bleed  |
  y 159      |  (turned)  +---------+------+--------+--+
             |            |          quad             |
  y 113      +------------+---------------------------+
  y 103      +----------------------------------------+
             |            transconductor              |
  y 0        +----------------------------------------+

.. list-table::
   :header-rows: 1
   :widths: 24 40 14 12

   * - Net
     - Route
     - Length (um)
     - Load (fF)
   * - x_p, x_n
     - transconductor top to quad, notch and bleeders
     - 190
     - 19
   * - o_p, o_n
     - quad top to the IF stage
     - 60
     - 6
   * - ln_p, ln_n
     - notch to the IP's left edge
     - 60
     - 6
   * - ls_p, ls_n
     - transconductor top to the IP's right edge
     - 110
     - 11
   * - lf_p, lf_n, rf_p, rf_n
     - transconductor ends to the IP's edges
     - 20
     - 2
   * - lo_p, lo_n
     - quad's coupling arrays to the IP's right edge, equal lengths
     - 90
     - 9
   * - if_p, if_n
     - IF stage to the IP's top edge
     - 40
     - 4
   * - vb_gm
     - bias to the transconductor's gate resistors
     - 160
     - 16
   * - vb_lo
     - bias to the quad's bias resistors
     - 40
     - 4
   * - vbn
     - bias to the sinks and the followers' sinks
     - 380
     - 38
   * - vbp
     - bias to the bleeders, loaded to vdd
     - 30
     - 3

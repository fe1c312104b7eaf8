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
     - 214.9 x 121.1
     - Pair in four parts of 15 fingers, A B B A, with shorted dummies at both ends. Sinks in two rows of 80 fingers of 9.375 um at l = 2, whose gates face each other on one vbn bus, with a shorted dummy at each row end. Each row's drain strips run A B B A from the centre, mirrored with p and n swapped, and the other row holds the opposite order, so both sinks share one centroid. DC blocks (three 25.95 um units a side) and gate resistors mirrored about the axis. Foot capacitor of twelve 28.8 um units, whose straps reach the lf tracks of both sink rows.
     - ``doc/murmix_gm.png``
   * - murmix_quad
     - 92.1 x 36.2
     - Each switch in two halves of one 10 um finger at l = 0.3, one row M1 M3 M2 M4 M4 M2 M3 M1 with shorted dummies at the ends, so all four share one centroid and the halves of each switch mirror each other with their sources inward. One metal 2 track a net. The o_p track lies 2.1 um farther from the row centre than the o_n track, which shortens its risers over the row and cancels the net differential gate coupling of the outputs. The gate tracks run in the same order above and below the row, both gate and both output tracks span the whole row, and each output rises in two mirrored gaps, so it passes both gate trunks and bias resistors alike. LO coupling arrays (four 15.95 um units a side) and bias resistors mirrored.
     - ``doc/murmix_quad.png``
   * - murmix_bleed
     - 70.8 x 50.5
     - Two rows of 30 fingers of 20 um share one nwell ring, with a shorted dummy finger at each row end. The 14 drain strips of each row alternate between c_p and c_n and run in the opposite order in the other row, so both sources share one centroid. The two 8-finger cascodes are a mirrored pair below the lower row in the same nwell, and each source node rises in one metal 3 line from its cascode's centre to its drain tracks in both rows.
     - ``doc/murmix_bleed.png``
   * - murmix_notch
     - 166.2 x 100.2
     - The p half is the mirror image of the n half about the block's axis. The two pole units sit side by side on the axis, and each side's two end-capacitor units follow in the top row with their top plates facing each other under the x pin. The bank lies below in two columns of equal 14.14 um units, bit 2 on top and bit 0 at the bottom, joined by one metal 4 trunk from the inner end capacitor, with each switch level with its own units. The code inverters and pull-downs sit on the axis below the banks.
     - ``doc/murmix_notch.png``

The pictures are made by ``make plots`` (``doc/layout_png.py``).

Extraction
----------

Magic's rules for the kit count the metal 4 over metal 3 overlap across each MIM, which adds about 4.5 % to every MIM in the extracted netlists (see the design notes). This accounts for most of the wiring capacitance that the extraction reports for the transconductor (2.0 pF, of which 0.93 pF lies across the foot capacitor and 0.18 pF across each DC block) and for the notch.

The foot capacitor's bottom plates sit on lf_n and put about 0.22 pF from it to ground, and the two pole units' bottom plates, both on ln_n, put 9 fF more on it than on ln_p (55.2 against 46.2 fF to ground). Both follow the terminal order of the schematic.

Floorplan and wire loads
------------------------

The nets between the blocks are not drawn. ``spice/murmix.sp`` loads each of them with 0.1 fF per um of wire (a 1 um metal 3 line over field, from the kit's extraction rules) over its length in the floorplan below. The notch is turned by 180 degrees and centred on the transconductor's axis, so that its x and ln pins face the quad and both x routes have the same length. The IF stage and the bias are placed at their schematic's estimated size.

::

      x (um) 0  10   52 62        154 164   191 201   235 242
  y 287            +-----------------------+
                   |                       |
                   |     notch (turned)    |  +-------+
                   |                       |  | bias  |
  y 187            +-----------------------+  +-------+  y 192
                                             +---------+  y 182
             +-----+  +----------+           |  bleed  |
             |ifout|  |   quad   |           |         |
  y 131      +-----+  +----------+           +---------+
  y 121  +-------------------------------------+
         |            transconductor           |
  y 0    +-------------------------------------+

.. list-table::
   :header-rows: 1
   :widths: 24 40 14 12

   * - Net
     - Route
     - Length (um)
     - Load (fF)
   * - x_p, x_n
     - transconductor top to quad, notch and bleeders
     - 200
     - 20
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
     - 60
     - 6
   * - vbn
     - bias to the sinks and the followers' sinks
     - 380
     - 38
   * - vbp, vbc
     - bias to the bleeders, loaded to vdd
     - 30
     - 3

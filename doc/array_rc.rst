Array parasitics: second figures
================================

The word line of an array row is one poly line, 0.15 um wide, through every cell and strap of the row: two straps at the ends and one after the eighth live column (0.945 um each), a dummy column at each side and the live cells (1.89 um each). It is driven from a metal3 pin at the block's left edge, through a via stack down to the poly landing of the left dummy cell. Each cell hangs two access gates (``nfet_01v8_lvt``, W 0.42 um, L 0.15 um) on it, so a 16-column row carries 36 gates. A bitline is a metal2 line, 0.26 um wide, through the 16 live rows and the two dummy rows and down to the block's bottom edge, with one access drain in each of the 18 cells.

``signoff extract signoff/array.toml`` writes the RC-extracted flat netlists in ``build/extracted/``. ``arrays/array_rc.tcl`` checks four figures of such a netlist against hand figures that it works out from the drawn layout (``build/mag/*.mag``), the tech file's extraction rules (``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``, nominal style) and the kit's models. The aim is to catch a factor of two, in the extraction or in our reading of it, before the array's timing is built on it.

Figures
-------

A figure passes when its extracted (or simulated) value over the hand value lies between 0.65 and 1.35. A factor of two reads 0.5 or 2 and fails with room to spare, while the terms that the hand figures leave out (Magic's shielding of fringe fields by nearby shapes, the gate charge below threshold) each move a ratio by up to about 20 %.

.. list-table:: array_16x16, WL0 and BL0
   :header-rows: 1
   :widths: 40 20 20 10 10

   * - Figure
     - Hand
     - Extracted or simulated
     - Ratio
     - Result
   * - WL0 resistance, pin to the far gate (BLB15 side)
     - 9605 ohm
     - 9605 ohm (extracted)
     - 1.000
     - PASS
   * - WL0 wiring capacitance
     - 6.24 fF
     - 5.42 fF (extracted)
     - 0.869
     - PASS
   * - Access-gate capacitance, per gate
     - 0.561 fF
     - 0.478 fF (simulated)
     - 0.851
     - PASS
   * - BL0 wiring capacitance
     - 14.48 fF
     - 12.00 fF (extracted)
     - 0.829
     - PASS

.. list-table:: array_8x8, WL0 and BL0
   :header-rows: 1
   :widths: 40 20 20 10 10

   * - Figure
     - Hand
     - Extracted or simulated
     - Ratio
     - Result
   * - WL0 resistance, pin to the far gate (BLB7 side)
     - 4820 ohm
     - 4820 ohm (extracted)
     - 1.000
     - PASS
   * - WL0 wiring capacitance
     - 3.85 fF
     - 3.38 fF (extracted)
     - 0.876
     - PASS
   * - Access-gate capacitance, per gate
     - 0.561 fF
     - 0.477 fF (simulated)
     - 0.849
     - PASS
   * - BL0 wiring capacitance
     - 8.14 fF
     - 6.77 fF (extracted)
     - 0.832
     - PASS

The figures were made by these runs on the work tree at commit 4231364 plus uncommitted changes, with the build of that tree:

.. code-block:: sh

   tclsh arrays/array_rc.tcl                      # array_16x16, 6 s on one core
   tclsh arrays/array_rc.tcl -array array_8x8     # 5 s

Each prints every figure as ``name = value unit`` with its hand terms, and ends with ``array_rc: PASS`` or ``array_rc: FAIL``. It exits 1 when a figure is off the bar, and also when an input is missing or garbled, or when the netlist has no WL0 or BL0 pieces. Its files go to ``build/array_rc/ARRAY/``.

Word-line resistance
--------------------

The extracted figure comes from nodal analysis of the resistors on WL0's pieces, from the WL0 port to the gate node of each device on BL15 or BLB15 whose gate is on WL0. Magic's ``extresist`` writes meshes (the pin ends in a triangle of 508, 508 and 508 ohm), so the network is solved rather than summed along a chain. The farther gate, on the BLB15 side, reads 9605 ohm and the BL15 gate 9267 ohm.

The hand figure follows the drawn poly column by column from the centre of the pin's via stack (x = 2.765 um) to the centre of the farther gate (x = 34.550 um), at 48.2 ohm/sq (``resist (allpolynonres)/active`` of the tech file):

- the line is 0.15 um wide, and 0.27 um wide over the 0.33 um of each landing, so a cell is 1.56/0.15 + 0.33/0.27 = 11.62 squares (560.2 ohm) and a strap 0.945/0.15 = 6.3 squares (303.7 ohm),
- from the stack to the far gate's centre the poly runs 31.785 um, 5.445 um of it in landings: 26.34/0.15 + 5.445/0.27 = 195.77 squares, 9436 ohm,
- the stack has one cut of each contact in series: 152 + 9.3 + 4.5 + 3.41 = 169.2 ohm (poly contact, mcon, via1, via2),
- in all 9605 ohm. Metal3, metal2, metal1 and li1 in the stack add well under 1 ohm and are left out.

Note that Magic counts the poly over each channel as wire and places each gate's node at the centre of its gate. The extracted segments show it exactly: 221.72 ohm between neighbouring cells is 0.69 um of poly (0.27 um of wire and two half gates), 338.47 ohm within a cell is the 0.78 um between its gates with the landing and two half gates, and 525.38 ohm across the middle strap is 1.635 um. The review's chained model (424 ohm a cell, 304 ohm a strap, about 7.8 kohm to the far column) leaves the gate poly out. The same path on our geometry without the gate poly is 5219 ohm. The tool prints it as ``wl_resistance_gate_poly_left_out_hand`` and does not judge it, since it would read 1.84 against the extraction for the reason above.

Word-line wiring capacitance
----------------------------

The extracted figure is the sum of every capacitor with exactly one end on a WL0 piece: 5.42 fF, of which 3.21 fF is to VSS (the substrate) and the rest couples to WL1, the bitlines, VDD and the storage nodes. The 36 gates are not in it, because the models hold them.

The hand figure applies the tech file's rules to the drawn shapes of the net, flooded from the pin through the contacts, with the rows on either side for neighbours. Each rule is taken in full and no term shields another, so the sum reads somewhat high.

.. list-table:: WL0 of array_16x16, hand terms
   :header-rows: 1
   :widths: 60 25 15

   * - Term
     - Rule
     - fF
   * - poly area over the substrate, gates left out
     - 106.13 aF/um2
     - 0.422
   * - poly edges to the substrate
     - 55.27 aF/um
     - 2.658
   * - poly sidewall to the nearest poly of another net within 8 um (the next row's word line 0.84 um away, the latch gates 0.23 um away)
     - 16.0 aF / separation
     - 0.911
   * - other nets over the poly: the 36 bitline and 6 supply crossings in metal2 (0.590 fF), and the bitline contacts' metal1 pads, whose edges lie over the gates (0.513 fF), area and fringe both ways
     - 24.50, 44.81 aF/um2, 41.22, 46.72, 11.17 aF/um
     - 1.103
   * - li1 landings of the 18 cells: edges and sidewall to Q and QB
     - 40.70 aF/um, 25.5 aF / (s + 0.14)
     - 0.435
   * - metal1 and metal2 pads of the pin stack
     -
     - 0.169
   * - metal3 pin: area, edges and sidewall to the WL1 pin 0.58 um away
     - 12.37 aF/um2, 40.99 aF/um, 74.0 aF / (s + 0.40)
     - 0.542
   * - total
     -
     - 6.24

Per cell the extraction gives 0.30 fF (5.42 fF over 18 cells, with the straps and the pin), against the 0.26 fF that R14 used.

Access-gate capacitance
-----------------------

The hand figure comes from the bin of ``nfet_01v8_lvt`` at W 0.42 um and L 0.15 um in ``continuous/models_fet.spice``, evaluated at tt:

- Cox = 3.9 eps0 / 4.148 nm = 8.325 fF/um2 (epsrox and toxe),
- BSIM4 charges the channel over the capacitance-effective area, (0.42 - 2 dwc) x (0.15 - 2 dlc) = 0.368 um x 0.1258 um, which gives 0.385 fF,
- the overlaps and fringe add (cgso + cgdo + 2 cf) x 0.368 um = 0.176 fF,
- so a gate is 0.561 fF, a cell 1.12 fF and the row of 36 gates 20.2 fF. The drawn area would give 0.524 fF of channel and 0.73 fF a gate.

The simulated figure is the charge of one ngspice run at tt and 27 C (``arrays/array_rc.sp``, one thread). WL0 steps from 0 to 1.8 V in 10 ps through an ideal source, and the source's current is integrated to 3 ns. The charge at 2 ns must agree within 0.2 %, or the run fails as unsettled. The deck holds the extracted row: the resistors of WL0, its capacitors with their far ends grounded, and the 36 devices whose gate is on WL0 with every other terminal grounded. Every channel then forms from grounded ends, which is the condition the hand figure describes. The row draws 40.72 fC, that is 22.62 fF, and less the 5.42 fF of extracted wiring this leaves 17.20 fF. That is 0.478 fF a gate or 0.96 fF a cell, against the hand figure of 0.561 fF a gate and the 1.1 fF a cell that R14 used. It is below the hand figure because the charge over 0 to 1.8 V includes the stretch below threshold, where no channel has formed yet.

The row stands in for the whole array. The charge is read after the step has settled, when every node but WL0 is back at 0 V in the row and in the array alike, so the two can differ only by what has not settled. The whole array is too slow for CI. With every port but WL0 at 0 V, the operating point of the whole extracted 16x16 alone took 350 s and 1.4 GB on one core (a one-off ``ngspice -b`` deck with an ``op`` and nothing else), and ``tclsh arrays/array_rc.tcl -whole 1`` had simulated only 0.33 ns of its 3 ns when it was stopped after 35 minutes. On the 8x8, ``tclsh arrays/array_rc.tcl -array array_8x8 -whole 1`` simulates the whole array instead of the row. It drew 23.23 fC in a 357 s run, against 23.24 fC from the row (in 4 s), so the gate figure is the same to the third digit.

In a read the bitlines are precharged, and the access device on the cell's high node forms no channel. The word line's load in operation is therefore below the figure measured here.

Bitline wiring capacitance
--------------------------

The extracted figure is 12.00 fF on BL0's pieces, 2.03 fF of it to VSS. The largest parts couple to the dummy column's BLB (tied to VDD) and to BLB0.

The hand figure uses the same rules on the line flooded from the BL0 pin, with its contact pads.

.. list-table:: BL0 of array_16x16, hand terms
   :header-rows: 1
   :widths: 60 25 15

   * - Term
     - Rule
     - fF
   * - metal2 area over the first layer below: the VDD and VSS rails, the Q strip, the word-line gates, diffusion, or the substrate
     - 133.86, 37.56, 24.50, 20.8, 17.5 aF/um2
     - 0.692
   * - metal2 edges onto the layer below outside the line, or to the substrate
     - 67.05 ... 37.76 aF/um
     - 4.972
   * - metal2 sidewall to the nearest lines: the dummy column's BLB 0.43 um to the left, BLB0 0.94 um to the right
     - 50 aF / (s + 0.30)
     - 6.614
   * - li1 and metal1 pads of the 18 bitline contacts: area, edges and sidewall
     -
     - 2.198
   * - total
     -
     - 14.48

The hand figure reads high (0.83) because every fringe term is counted in full: 2.06 fF from the edges of the line to the substrate and 2.91 fF onto the rails, the Q strip and the diffusion below, where Magic shares the field with the neighbouring lines 0.43 um and 0.94 um away.

The access drains are left out of the comparison, because the extraction does not hold them. The 18 drains on BL0 (16 live rows and the two dummy rows) each have AD 0.1197 um2 and PD 1.41 um. At zero bias, with cjs 1.21 fF/um2, cjsws 0.0323 fF/um and cjswgs 0.1795 fF/um over the 0.368 um gate edge (permod 1, so PD includes that edge), a drain is 0.145 + 0.034 + 0.066 = 0.245 fF and the 18 drains are 4.40 fF. The bitline then carries 12.00 + 4.40 = 16.4 fF, against the 14.7 fF of the budget.

Tests
-----

``tclsh tests/run.tcl tests/test_array_rc.tcl`` runs the tool's own tests on the hand-written netlists in ``tests/cases/array_rc/``. They cover a series chain, Magic's triangle and an unbalanced bridge with known answers, a far gate that comes first in the file, a gate piece with no resistor to the port (which must fail), picks of the greatest in both orders, ratios of 0.64 and 1.36 (which fail) and 0.66 and 1.34 (which pass), a zero figure, a missing, empty or garbled netlist, a netlist without WL0 pieces, and the hand geometry on a lone poly line, a line beside it, a gate in it and a gap in it.

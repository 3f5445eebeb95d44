Simulation netlist of the 16x16
===============================

Every bench of ``array_16x16`` runs on a netlist of our own, ``build/reduced/array_16x16.spice``, which ``signoff`` takes through the ``extracted`` key of ``signoff/array.toml``. It is Magic's RC extraction with one change. A coupling capacitor under 0.1 fF whose two nets are both other than the bitlines and the supplies is removed, and a capacitor of the same value is placed from each of its two nodes to VSS. Every node keeps its total capacitance, the DC solution is untouched, and devices, resistors and every coupling that touches a bitline (BL, BLB) or a supply stay as Magic extracted them. ``arrays/ground_coupling.tcl`` writes the netlist from ``build/extracted/array_16x16.spice``. signoff checks that it matches the schematic and holds at least half of Magic's capacitance. The grounded capacitors count twice in the sum of element values, so it holds about 116 % of Magic's.

The 8x8 stays on Magic's netlist. It is cheap to simulate, and its faults are planted in the layout, whose fresh extraction a fault copy must simulate.

Why the couplings
-----------------

One ``pattern_16x16`` run on Magic's netlist spends nine tenths of its time factorising the circuit matrix, once for each Newton iteration. The matrix has 19,421 equations and 156,236 non-zeroes, and KLU's LU factors hold 1,565,656 after fill-in. About half of the equations are resistor nodes of the extraction, and the other half the internal nodes of the kit's transistor models (body network and source and drain resistances). The fill comes from the couplings. Magic gives the array 26,220 capacitors, and 9,216 of them (123 fF in all) join storage nodes of neighbouring cells, while thousands more join storage nodes to the word lines and bitlines. Each one ties two columns of the matrix together across the array, so the factors fill in as they would for a dense two-dimensional mesh.

We found this by changing one thing at a time on a copy of the deck that ``signoff sim`` wrote for ss, 1.4 V, 125 °C and reading ngspice's ``rusage all`` over the first 0.6 ns (about 95 iterations):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Netlist
     - Fill-in non-zeroes
     - Factor time (s)
   * - Magic's extraction
     - 1,565,656
     - 23.7
   * - every capacitor to ground
     - 358,690
     - 1.3
   * - capacitors under 0.1 fF removed
     - 359,382
     - 1.5
   * - VDD and VSS meshes collapsed onto their ports
     - 577,582
     - 5.7
   * - every body terminal tied to its port
     - 1,093,552
     - 13.0
   * - supply resistors above 10 kohm removed
     - 1,318,300
     - 17.5
   * - capacitors to the supplies moved to ground at their supply end
     - 1,515,452
     - 20.1
   * - ours (small couplings between unkept nets grounded)
     - 638,280
     - 4.3

Only the first three rows change the factorisation by a large factor, and collapsing the meshes moves the bitlines by up to 15.9 mV. Which couplings may be grounded was then decided on whole runs, comparing every sampled bitline with the run on Magic's netlist at ss, 1.4 V, 125 °C:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Couplings under 0.1 fF grounded
     - Largest bitline difference (mV)
     - Run time (s)
   * - every one between nets other than the supplies
     - 6.18
     - 54
   * - the same, and those to the supplies
     - 6.11
     - 44
   * - all but bitline to storage node
     - 5.77
     - 64
   * - all but bitline to word line
     - 10.24
     - 55
   * - all but those touching a bitline (ours)
     - 0.91
     - 75 to 79

A read moves the accessed cell's storage nodes and the selected word line, and both couple straight into the bitline that is sampled. Grounding those couplings moves the falling bitline by up to 6 mV, and the two kinds move it in opposite directions, which is why dropping only one of them reads worse. Couplings between two nets that are not bitlines act on the bitlines only through the cells and word lines, and grounding them moved no sample by more than 0.91 mV. The run times here are wall times with three other ngspice runs on the machine.

Two other levers were measured and not taken. Eliminating resistor nodes that carry no device terminal, by series and star-mesh steps, removes few nodes, because nearly every node of Magic's extraction is a device terminal (1,440 of the 1,709 VSS nodes). Up to degree 6 it took 2,104 nodes out and cut the fill-in by 6 %, and up to degree 3 it raised the fill-in. Fewer distinct source corners in the pattern bench (the restore and the write data on the word line's edges, four instants a cycle instead of five) took a run from 293 time points and 1037 iterations to 266 and 961, 7 % fewer, and the ff run gained nothing, so the bench was left as it is. The order of the netlist's elements moved the fill-in by 1 to 3 %.

Check
-----

``make netlist-check`` runs ``pattern_16x16`` on Magic's netlist at ss, 1.4 V, 125 °C and at ff, 1.95 V, -40 °C, and ``arrays/netlist_check.tcl`` compares all 128 sampled bitline voltages of each point with the last sign-off run, which simulates ours. Every sample must agree within 2 mV. ``make test`` runs it, so CI repeats it on every change of the layout.

The Magic run of the check simulates ``build/extracted/array_16x16.spice``, the same extraction from which our netlist was written, so the difference measures the grounding alone. Two extractions of the same layout differ by more than rounding, as the next section shows. In ``.ci/run`` on a clean clone of commit 2c4de0d the check still ran against a fresh extraction and failed at 4.746 mV (ss, 1.4 V, 125 °C) and 2.820 mV (ff, 1.95 V, -40 °C), which is how that spread came to light.

Repeatability
-------------

Two clean clones read the least split of the 16x16 at ss, 1.4 V, 125 °C up to about 1.5 mV apart in earlier CI runs (653.3, 653.9 and 652.4 mV). The layouts are the same. The GDS files of two clones and of this tree differ only in their date records, and ngspice gives bit-identical samples for the same circuit with its elements shuffled or its nodes renamed (8x8 and 16x16). The circuits differ, though. Magic writes the lines of an extraction in an order that follows memory addresses, so its resistance extraction numbers the pieces of a net differently on each run, and signoff's RC netlist spreads each net's coupling capacitance over four of its pieces taken in the order of those numbers. Between two clones, 5117 of the 16x16's 26,220 capacitors (214.5 of 838 fF, half of VDD's coupling and 12 to 17 % of the storage nodes', none of the word lines', bitlines' or VSS's) sit on other pieces, while devices, resistors and every word-line piece are the same. Five extractions of one GDS in this tree and two clones gave least splits from 653.156 to 653.396 mV, with single splits up to 0.49 mV apart, and that spread stays the same at a 0.01 ns step, so the time-step control is not its source. The fresh extraction in ``.ci/run`` on a clean clone of commit 2c4de0d read 654.549 mV, and single samples moved by up to 2.9 mV against this tree's extraction, so six extractions spread the least split over 1.39 mV.

The cause lies in signoff's netlist writer, which the project does not edit, so it stands in ``signoff/pending`` as a ``tool:`` row. Our netlist inherits it, because it starts from signoff's extraction. A netlist written by the project from Magic's own files, naming each piece by its place and choosing the pieces that carry the coupling in a fixed physical order, gave byte-identical files from all five extractions and identical bitlines from two clones in a trial outside the project. It also showed how coarse the four-piece spread is: with the coupling on other pieces of the same nets the least split read 703.7 mV against 673.8 mV at a 0.01 ns step. The same trials showed that the pattern bench's 0.2 ns maximum step reads the least split about 20 mV low (653 mV against 674 mV at 0.02 ns and 0.01 ns), which is on the safe side of the 100 mV rule.

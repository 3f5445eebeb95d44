Word-line delay of the 16x16
============================

The word line of a 16-column row is 36.9 um of poly with 36 access gates on it, driven from a metal3 pin at the left edge. Its far end is what sets the earliest sense time of the array, so we time it on the extracted layout with a bench of its own, ``wl_delay_16x16``. It runs on the clean layout only. Its probes are extracted pieces of WL0 inside the array, which a layout fault may rename or remove, and the pattern bench gets by with the ports alone (design review R12).

Bench
-----

``arrays/wl_delay.tcl`` writes ``benches/wl_delay_16x16.sch`` from the extracted netlist in ``build/extracted/``. It picks two pieces of WL0 by their resistance from the port, found by solving the extracted network: the gate of the nearer access device of column 0 (560 ohm) and the gate of the farther access device of column 15 (9605 ohm). The word-line driver (100 ohm), the bitline switches and the cycle timing are read from ``arrays/pattern.tcl``, so the two benches keep the same drive and timing. Because the probes are named after the extraction, the Makefile runs ``tclsh arrays/wl_delay.tcl -check 1`` before netlisting the bench, and the build fails when the committed schematic no longer names the pieces of the current extraction.

Row 0 runs five cycles of 2 ns at a 50 ps step:

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Cycle
     - Operation
     - Measured
   * - 0
     - write a checkerboard
     -
   * - 1
     - word line up with both bitlines held at VDD
     - near and far 50 % times, far 90 % time, driver charge, read current of column 0
   * - 2
     - read
     - splits of columns 0 and 15 at the sense time, far column's 100 mV time, column 0's split rate
   * - 3
     - write the inverse
     -
   * - 4
     - read
     - split of column 15 and its 100 mV time at the other stored value

Times are taken from the 50 % point of the word-line source. The sense time is the pattern bench's, 0.50 ns after the source edge.

Rows
----

The bench's rows are our own, in ``signoff/array.toml``, and all are held at ss, 1.4 V and 125 C, where the far column of the pattern runs is slowest. One run then serves the sense margin, the edge order and the second figures. A second figure is the simulated value over the hand value and must lie between 0.65 and 1.35, as in *Array parasitics: second figures*. The ratios come from ``arrays/wl_delay_check.tcl``, the bench's post script, which also writes its working to ``wl_delay_check.txt`` in the run folder.

.. list-table:: Figures at ss, 1.4 V, 125 C from ``.ci/run`` on a clean clone of commit c178333, and at tt, 1.8 V, 27 C from the same on commit 9c8c311 (rows then held at tt)
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Row
     - Bar
     - ss, 1.4 V, 125 C
     - tt, 1.8 V, 27 C
     - Gates
   * - far column's 100 mV time before the sense time (``wl_sense_margin``)
     - at least 0 ps
     - 306.2 ps
     - 365.6 ps
     - yes
   * - far 50 % after near 50 % (``wl_far_after_near``)
     - at least 1 ps
     - 68.4 ps
     - 69.4 ps
     - yes
   * - far 90 % after far 50 % (``wl_far90_after_far50``)
     - at least 1 ps
     - 127.2 ps
     - 129.4 ps
     - yes
   * - far-end delay, every channel formed (``wl_far_delay_ratio``)
     - 0.65 to 1.35
     - 0.756
     - 0.767
     - yes
   * - far-end delay, gates as held (``wl_far_delay_held_ratio``)
     - 0.65 to 1.35
     - 1.162
     - 1.179
     - yes
   * - gate capacitance, gates as held (``wl_gate_held_ratio``)
     - 0.65 to 1.35
     - 1.004
     - 1.028
     - yes
   * - column 0's split rate (``split_rate_ratio``)
     - 0.65 to 1.35
     - 0.856
     - 0.845
     - yes
   * - gate capacitance, every channel formed (``wl_gate_ratio``)
     - 0.65 to 1.35
     - 0.545
     - 0.558
     - no, a stretch row that misses
   * - column 0's split at the sense time (``split_sense_ratio``)
     - 0.65 to 1.35
     - 0.713
     - 0.401
     - no, a stretch row

At ss, 1.4 V and 125 C the near gate reaches 50 % 4.6 ps after the source and the far gate 72.9 ps after it, with its 90 % at 200.1 ps. The far column splits by 100 mV 172 ps (stored 0) and 194 ps (stored 1) after the edge, so the 0.50 ns sense time has 306 ps to spare. At tt, 1.8 V the far column needs 135 ps.

Hand figures
------------

The hand figures are those of *Array parasitics: second figures*: 9605 ohm from the pin to the far gate, 6.24 fF of word-line wiring, and 0.385 fF of channel and 0.176 fF of overlaps and fringe for each of the 36 gates. The bitline is 12.00 fF of extracted wiring and 4.40 fF of drain junctions. ``tests/test_wl_delay.tcl`` holds the check's copies of these numbers to the output of ``arrays/array_rc.tcl`` on the built array.

Far-end delay
   0.38 R (C wiring + C gate). With every channel formed (20.20 fF of gates, the figure of design review R14) this gives 96.5 ps, and the simulated 72.9 ps reads 0.756. While the word line rises the bitlines are at VDD, so in each cell only the access device on the stored 0 forms a channel, and it is saturated. Taking two thirds of its channel (the Meyer model) plus the overlaps, and the overlaps alone for the device on the stored 1, the gates come to 10.96 fF and the delay to 62.8 ps, which the simulation exceeds by 16 %. The driver's 100 ohm and the 50 ps source edge are not in either hand figure.

Gate capacitance
   The driver's charge over the hold cycle, over VDD, less the 5.42 fF of extracted wiring: 23.00 fC at 1.4 V gives 11.00 fF (30.04 fC at 1.8 V gives 11.27 fF at tt). Against the held figure of 10.96 fF this reads 1.004. Against the every-channel figure it reads 0.545, which is the expected miss, because half of the gates never form a channel in this condition. The row stays as a stretch row so that the gap is printed in every run. *Array parasitics: second figures* measures the every-channel case on the extracted row with every other terminal grounded, where it reads 0.851.

Split rate
   Column 0's split grows at the read current over the effective bitline capacitance while the access device stays saturated. The window runs from 10 ps after the source edge has ended, when the near gate is fully up, over 40 ps. The read current is 52.3 uA at ss, 1.4 V, 125 C (held cycle, bitlines at VDD). The high bitline floats during a read and follows the falling one through the 2.80 fF between BL0 and BLB0 (extracted), so the split grows slower than either line by 2.80/16.40. The effective capacitance is then 16.40 fF / (1 - 2.80/16.40) = 19.78 fF, and the hand rate 2.64 mV/ps against 2.26 mV/ps simulated (0.856). At tt, 1.8 V the current is 142.7 uA and the ratio 0.845.

Split at the sense time
   Read current times the time from the word line's arrival at column 0 to the sense time, over the same effective capacitance. At ss, 1.4 V and 125 C this gives 1243 mV against 886 mV simulated (0.713), inside the bar. At tt, 1.8 V it gives 3393 mV, more than the supply, against 1359 mV (0.401). The linear model stops holding once the bitline falls far enough for the access device to leave saturation, which at tt happens well before the sense time. The row is kept as a stretch row, printed in every run, and the split rate above is the second figure of the read that the bar holds.

Run time
--------

One run at ss took 3 min 49 s with ``signoff sim`` on one core (the array's extraction included), with other jobs on the machine. ``signoff run signoff/array.toml`` runs the bench once.

Design review
=============

The bitcell is a 6T SRAM cell on SKY130 with low-Vt access transistors (``nfet_01v8_lvt``) and a standard-Vt latch (``nfet_01v8``, ``pfet_01v8``). It is drawn from our own Magic primitives and signed off by ``signoff`` over the corners of the specification. The 8x8 and 16x16 arrays are tiled from it with dummy edges, strap columns and a p-tap guard ring, and pass DRC, LVS, RC extraction and LEF. *Design review of the plan* lists the findings made on the plan before any design work (R1 to R11), on the array plan once the cell was drawn (R12 to R15) and on the bank plan before any periphery was drawn (R16 to R20), each with the change it made to the plan, and no limit was eased for any of them. This page tracks each finding to the test or run that covers it.

Where a part is not built yet, the cover column gives the row of ``signoff/pending`` that keeps it open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 25 7 33 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A dummy row with tied bitlines holds BL0 at VDD, so every read split is 0 V. Tied gates in a dummy column hold every word line low.
     - high
     - A dummy row ties only its own WL to VSS and a dummy column only its own bitlines to VDD. Both pass the other lines through, and the dummies are in the array schematic.
     - Every array build extracts the tile and fails if a bitline or word line shares a net with a supply. ``tests/test_tile.tcl`` fails a tile whose dummy row has its bitlines tied to VDD, a dummy row cell in a live row and a dummy column cell in a live column. Both arrays pass LVS with every dummy in the schematic in ``signoff run signoff/array.toml`` (600 devices in the 8x8, 1944 in the 16x16). The 8x8 pattern reads every bit right at tt at both supplies and temperatures, which a dummy holding a live line would break.
   * - R2
     - With Q = 0 stored, the BL sweep never flips the cell, so all 10 write_trip runs are void.
     - high
     - BL is swept with Q = 1 stored and BLB with QB = 1 stored. The lower trip is reported, and 0 is printed when a sweep never flips the cell.
     - ``tests/test_benches_rw.tcl``: both states print and agree within 5 mV at the start sizes, a 0.5 um access on MAX1 and on MAX2 lowers the trip from either side (497.9 mV each), and a sweep that never flips prints 0. The ``access_length_raised`` fault (0.65 um) is caught by the write-trip row at 188 mV after extraction.
   * - R3
     - With no set state the cell sits at Q = QB, which reads a 1400 mV write trip, 0.79 uA of read current and 59,780 nA of leakage.
     - high
     - Each stored state is set by ``.nodeset``, no source stays on Q or QB while a current is measured, and every bench checks at its first point that Q and QB are more than 0.8 VDD apart.
     - The three ``no_nodesets_*`` faults in ``signoff/bitcell.toml`` plant ``tests/faults/no_nodesets.patch``. All three are caught in ``signoff run signoff/bitcell.toml``: read current 0 uA, write trip -1 mV and leakage 1e9 nA. The leakage catch needed the stored-side check described below. ``tests/test_benches_leak.tcl`` also applies the patch to a copy.
   * - R4
     - A whole-sweep measure reads a closed hold butterfly at 0.15 V as 28 mV.
     - high
     - Signed lobes on each side of the central crossing, with the forced inputs between 0 and VDD only. The SNM is the smaller lobe and goes negative when a lobe closes. The butterfly and drv benches share this measure.
     - ``tests/test_snm.tcl``: hold at 0.10 V reads -5.3 mV, the 0.42 um pull-down at sf, 125 C, 1.95 V reads 123.7 mV by both the rotated axes and a direct square search, and tt, -40 C, 1.4 V reads 289.2 mV at the start sizes.
   * - R5
     - A pull-down at the 0.42 um model floor still gives 124 mV of read SNM, and a narrower device stops ngspice.
     - high
     - None reaches the target. The cut is planted at 0.42 um and the access is not widened for the fault's sake. The entry is listed as a miss with its best figure, and the sizing script prints the depth each fault can reach.
     - The ``pulldown_width_cut`` fault in ``signoff/bitcell.toml`` runs in every sign-off and misses: 129.5 mV after extraction at sf, 125 C, 1.95 V. It is listed in ``signoff/pending`` as out of reach.
   * - R6
     - A 16x16 pattern run at a 10 ps step takes 385 s, so CI on 2 cores needs over 80 minutes.
     - high
     - The pattern step, cycle count (24 or fewer) and saved nodes come from one measured 16x16 run. Array faults run on the 8x8, the schematic run drops the mismatch samples, and CI logs the wall time of each signoff run.
     - ``make test`` logs the wall time of every sign-off run in ``build/tests/wall_times.log``. In ``.ci/run`` on a clean clone of commit b6983c0 (8 cores) the bitcell configuration took 82 s with its six faults, the primitives 6 s and the schematic run 17 s. Held to two cores (``taskset -c 0,1``, ``signoff run -j 2``, commit dd9c10d, before the twin benches), the bitcell run took 108 s for 234 ngspice runs of 0.3 to 0.45 s each (the drv run 3.1 s). With the arrays tiled and signed off, ``.ci/run`` on a clean clone of commit a7e3734 held to two cores (``taskset -c 0,1``, so ``JOBS=2``) ended green in about 8 minutes: the bitcell configuration 125 s, the primitives 5 s, the arrays 31 s (drc, lvs, pex, lef and both tap faults), the second figures of the arrays 5 s and 11 s, and the schematic run 34 s. The array configuration now holds 24 pattern runs, one word-line delay run and the 12 runs of the word-line open on the 8x8, and its time is in R13.
   * - R7
     - A CLASS BLOCK bitcell LEF and a strap without a LEF fail the lef and drc checks of a row cell.
     - medium
     - The bitcell LEF is CLASS CORE with our own SITE from ``lef/site.lef`` and full-width VDD and VSS rails. WL gets an li1 landing for its pin in each cell, and the strap and the twin get LEF views and are configured.
     - ``signoff run signoff/bitcell.toml``: drc (each row cell between straps) and lef pass for ``bitcell_dvt``, ``bitcell_svt`` and ``bitcell_strap``.
   * - R8
     - ``signoff sim`` exits 1 on any missed row and never reads the pending list, so a rightly pending row blocks every landing.
     - medium
     - ``tools/schematic_gate.tcl`` reads the row status from the table that ``signoff sim`` writes, and the pending list. It fails only on a row that is missed before extraction and not pending.
     - ``tests/test_schematic_gate.tcl``, and ``make schematic-gate`` in CI.
   * - R9
     - A strap that loses its taps is hidden by the strap one cell height away, and the p-tap guard ring reaches every n-diffusion of the 8x8.
     - medium
     - The 8x8 entry replaces every strap of one column with a tapless filler (LU.3). The 16x16 entry removes the p-taps of the middle strap column (LU.2). Each narrows ``fails`` to its latch-up item, and the guard ring is not claimed as required.
     - ``strap_ntap_removed`` (8x8, first strap column) and ``strap_ptap_removed`` (16x16, middle strap column) are caught in ``signoff run signoff/array.toml``. signoff's DRC items are cells, so ``fails`` names the cell (``drc:array_8x8``, ``drc:array_16x16``). ``tests/test_array.tcl`` applies each patch to a copy and shows that Magic's full style then breaks only LU.3 (70 markers) or only LU.2 (320 markers). Neither removal is hidden by the ring or by a neighbouring strap.
   * - R10
     - At ss and 1.4 V the far column splits 33 to 40 mV 0.2 ns after the WL edge, against 482 to 596 mV on a C-only netlist.
     - medium
     - The arrays are extracted with ``parasitics = "rc"`` and the sense time is set from the far column (at least 0.35 ns after the edge). The bench prints the near and far 50 % times, which are compared with the hand RC figure.
     - Both arrays are extracted with ``parasitics = "rc"`` in ``signoff run signoff/array.toml`` (5566 resistors in the 8x8, 15774 in the 16x16). ``make array-rc`` solves the extracted network of WL0 in the 16x16 from its pin to the far access gate, 9605 ohm, and matches the hand figure from the drawn poly (see *Array parasitics: second figures* in ``doc/array_rc.rst``). Magic counts the poly over each channel as wire, so this is above the review's 7.8 kohm. The pattern bench samples the bitlines 0.50 ns after each word-line source edge. In ``.ci/run`` on a clean clone of commit c178333 the least split at ss, 1.4 V was 653 mV at 125 C and 743 mV at -40 C, both on the far column (column 15 of the 16x16). The ``wl_delay_16x16`` bench (``doc/wl_delay.rst``) prints the near and far 50 % times of WL0 and compares the far one with the hand RC figure. In the same run, at ss, 1.4 V and 125 C, the near gate reached 50 % 4.6 ps and the far gate 72.9 ps after the source, against 96.5 ps from 0.38 R C with every channel formed (0.756) and 62.8 ps with the gates as held (1.162). The far column split by 100 mV 194 ps after the edge, 306 ps before the sense time.
   * - R11
     - A cell ratio of 3 gives 8.2 um2 and breaks the area limit, while a ratio of 1 already meets read SNM.
     - medium
     - The sizing script picks the smallest cell ratio that meets read SNM and the four-sigma stretch with a stated margin. The area is budgeted as the cell width times the stack plus the pull-down width.
     - ``tests/test_sizing.tcl``: the budget model gives 7.2 um2 at a 0.84 um pull-down and fails 8 um2 at 1.26 um. The sizing script first chose a 0.50 um pull-down (cell ratio 1.19) and now chooses 0.65 um (cell ratio 1.55, see *Later findings*). The drawn cell is 1.89 by 3.35 um, 6.33 um2 in its LEF and in the area figure of ``signoff run signoff/bitcell.toml``. The drawn cell is narrower than the budget's 2.4 um, so a drawn cell with a 1.26 um pull-down would come to about 7.5 um2 (1.89 um by about 3.96 um) and still meet the limit.
   * - R12
     - With the word-line poly of row 0 opened mid-row, the far word-line node never crosses 0.7 V, and a failed measure voids the run, so neither array fault is caught.
     - high
     - Every figure of the pattern bench comes from the ports, with the bitlines sampled at the sense time. The word-line delays move to a separate bench on the clean arrays, and the open is planted in a corner word's row.
     - The pattern bench (``arrays/pattern.tcl``, ``benches/pattern_8x8.sch`` and ``pattern_16x16.sch``) samples only the ports, and ``arrays/pattern_check.tcl`` counts the errors. In ``signoff run signoff/array.toml`` the ``wl_poly_open`` fault (live row 0 of the 8x8 cut in live column 3) reads 9 bits wrong at each of its 12 points (``.ci/run`` on a clean clone of commit bade57f; 6 to 9 before the pattern bench gave a floating net a DC level, R13), and the ``bl_blb_short`` entries plant a metal2 bar in one cell of live row 0 for the pattern and for LVS. ``bl_blb_short_lvs`` is caught. ``bl_blb_short_pattern`` gives no value, because signoff refuses to extract a layout whose ports are shorted, and it stands in ``signoff/pending`` as a ``tool:`` row. The word-line delays are in the ``wl_delay_16x16`` bench, which runs on the clean layout only and probes extracted pieces of WL0. Its committed schematic is checked against the current extraction before it is netlisted. Both catches held in ``.ci/run`` on clean clones of commits 9c8c311, c178333 and bade57f.
   * - R13
     - A 16x16 pattern run at 24 cycles and 30 ps takes about 850 s, so CI on 2 cores needs about 140 minutes.
     - high
     - The step, cycle count and solver are fixed from one measured 16x16 run on the extracted netlist, with the faults on the 8x8.
     - One 16x16 pattern run of 12 cycles at ss, 1.4 V, 125 C took 9.1 minutes on one core with KLU (``signoff sim``), so the pattern was cut to the 8 cycles of a march on a checkerboard background with a 0.2 ns step. ngspice's statistics (``rusage all``) on the extracted 16x16 show where the time goes: 19421 equations whose LU factors hold 1.64 million entries (156 thousand before fill), so each Newton iteration costs about 0.18 s, of which the factorisation is nine tenths. About half of that fill comes from the RC meshes of VDD and VSS. Loosening reltol to 5e-3, trtol to 14, a larger maximum step or the gear method each left the iteration count within 5 %. The time points crowd around the corners of the stimulus, where ngspice steps short after each breakpoint, so the edges now share their corners (the release falls with the word line's rise, the restore and the next write's data start as the word line ends falling) and the run stops one step after its last sample. On the 8x8 at ss, 1.4 V, 125 C this took a run from 429 time points and 1383 iterations to 291 and 1005. A 16x16 run there took 1034 iterations in 293 time points and 239 s of analysis on one core with other jobs on the machine, and with the release and restore alone the least split moved by 7 mV. The array configuration then runs 24 pattern runs (12 of the 16x16 at about 250 s each with ``signoff``'s set-up, 12 of the 8x8 at about 35 s), one word-line delay run of about 200 s, and the 12 runs of ``wl_poly_open`` one after another, since signoff gives each fault one core. That is about 64 CPU-minutes. In the run below two 16x16 runs side by side each took 290 to 430 s. ``.ci/run`` on a clean clone of commit 9c8c311, held to two cores (``taskset -c 0,1``), took 75 minutes with three other jobs running ngspice on the other six cores of this machine: the array configuration 3508 s, its spec 2791 s (two word-line delay runs then) and its faults 716 s. That run is over the 60 minutes, and it is not a clean measure of a two-core machine. ``.ci/run`` on a clean clone of commit c178333, held to two cores with nothing else running, ended green in 3737 s (62.3 minutes): the array configuration 3113 s, of which the spec check 2442 s (the 16x16 pattern runs in pairs at 309 to 318 s each) and the faults 670 s (``wl_poly_open``'s 12 runs one after another), the bitcell configuration 149 s, the tests about 3 minutes, the kit peer 34 s and the datasheet 3 s. That run was 2.3 minutes over the limit, and it showed where the two cores sat idle: one core during the tail of the word-line delay run (the array spec ran 2032 s of 16x16 pattern runs in pairs, then 163 s of the delay run alone) and one core through the whole fault check (657 s, ``wl_poly_open``'s 12 runs at 54 s each, one after another). Two changes followed, in commit bade57f. First, a layout fault can leave a net with no DC path (the far piece of the cut word line touches only gates), and ngspice's operating point then failed every method: each run of ``wl_poly_open`` spent about 670 Newton iterations before its transient started, 46 s against 35 s for a clean 8x8 run on one core. The pattern bench now sets ``.option rshunt=1e12``, a 1e12 ohm shunt from each node to ground, which gives such a net a DC level; the faulted operating point then took 35 iterations and the run 33 s. On the clean 8x8 at tt, 1.4 V, -40 C the shunt moved no sampled bitline by more than 10 uV, and in the run below the least split of the 16x16 at ss, 1.4 V, 125 C read 653.9 mV against 653.3 mV before. The fault is still caught: 9 bits read wrong at every one of its 12 points (6 to 9 before, when the floating piece started wherever the failed operating point left it). Second, ``make test`` starts the array's sign-off first, in the background with its output in a log that is printed after the other steps, and runs the own tests beside it under ``nice -n 19``, so that they take the cores that the array run leaves idle and hardly slow its pattern runs. The other sign-off runs, which carry signoff's time-outs, run at normal priority after the tests. ``.ci/run`` on a clean clone of commit bade57f, held to two cores (``taskset -c 0,1``) with only light single-core jobs on the other cores, ended green in 2703 s (45.1 minutes), 795 passed and 0 failed: the array configuration 2611 s, of which the spec check 2084 s and the faults 526 s (``wl_poly_open`` 509 s), the bitcell configuration 271 s and the schematic run 77 s, both now sharing the cores with the array's faults, and the kit peer 41 s. The own tests finished while the array's faults ran. ``.ci/run`` on a clean clone of commit 2d86c21 (with the corner-crossing tools, 31 more own cases and the own row ``leakage_all_corners``), held to two cores in the same way, ended green in 2840 s (47.3 minutes), 826 passed and 0 failed: the array configuration 2780 s, its spec check 2242 s and its faults 538 s, the bitcell configuration 252 s and the schematic run 68 s. Between these clean clones the least split of the 16x16 at ss, 1.4 V, 125 C read 653.3, 653.9 and 652.4 mV, and the far column's sense margin 306.2, 306.4 and 306.0 ps; the cause of that spread was traced later to signoff's placement of the coupling capacitance, which changes from one extraction to the next (*Simulation netlist of the 16x16*, section Repeatability). The finding is closed. The layout part of the 16x16 is cheap: one DRC of the 16x16 (Magic's full style and the kit's KLayout deck, ``signoff run --only drc`` on a configuration holding the 16x16 alone) took 6.0 s held to one core (``taskset -c 0``, ``-j 1``) and 4.9 s on all 8 cores, and its RC extraction (``--only pex``) 8.0 s and 8.5 s.
   * - R14
     - The extracted word line holds only wiring capacitance, so 0.38 R C from it is 3.8 times below the simulated far-end delay.
     - medium
     - The word-line capacitance is split into wiring, checked against the extracted capacitors, and effective gate capacitance, checked against a hand figure from the gate area. The bitline has the same split.
     - ``make array-rc`` (in ``make test``) on WL0 and BL0 of the 16x16: word-line wiring 5.42 fF extracted against a hand figure of 6.24 fF (0.30 fF a cell), effective access gate 0.478 fF a gate from the charge of one ngspice run of the extracted row against a hand figure of 0.561 fF from the gate area (0.96 and 1.12 fF a cell), bitline wiring 12.00 fF extracted against a hand figure of 14.48 fF, with 4.40 fF of drain junctions given apart. Each must lie within 0.65 to 1.35 of its hand figure. The figures and their run are in ``doc/array_rc.rst``. The ``wl_delay_16x16`` bench adds the delay comparison and the driver's charge (``doc/wl_delay.rst``). In ``.ci/run`` on a clean clone of commit c178333, at ss, 1.4 V and 125 C, the far-end delay was 72.9 ps, 0.756 of 0.38 R (C wiring + C gate) with every channel formed and 1.162 with the gates as held. The driver's charge gave 11.00 fF of gates, 1.004 of the held figure (10.96 fF). With the bitlines at VDD half of the access devices form no channel, so the every-channel figure (20.20 fF) reads 0.545, and that row is kept as a stretch row that misses. The bitline part is column 0's split rate, 0.856 of the read current over 19.78 fF (the bitline over one less its 2.80 fF of coupling to BLB0 as a fraction of it). Read current times time over that capacitance at the sense time reads 0.713 there, but 0.401 at tt, 1.8 V (commit 9c8c311), where the bitline has left the access device's saturation long before the sense time, so that row is a stretch row.
   * - R15
     - A dummy row tiled on its own pitch is 1.89 um short of a strapped 8-column row and lands its bitlines 5 nm onto the live ones.
     - medium
     - The dummy rows, corners and strap slots are placed in the same ``tile`` call as the live rows, with a pitch for each column.
     - ``arrays/build.tcl`` tiles each array in one call. The tiler reads every placed cell back from Magic and requires each seam to be an exact abutment. ``tests/test_tile.tcl`` fails a dummy row one cell short (at the bottom and at the top), a dummy cell in a strap slot, a bitline 5 nm off across a seam, and a cell moved one grid step after placement. Both arrays pass DRC and LVS.
   * - R16
     - With SAE at a fixed delay after the word line, nothing holds the selected bitline, which falls 300 mV 81 ps after the word line at ff, 1.95 V, -40 C. A data line left at 0 V by a write takes 104 to 190 mV off the bitline when the select opens.
     - high
     - The select and SAE rise together when PREB ends, before the word line, and the data lines are precharged and equalized during PREB. Only the DOUT sample (and a latch) is timed from the far column, and the droop is measured over the whole time the word line is high.
     - The sense amplifier's half is built. ``sense_amp`` switches its data-line loads on while PREB is low or SAE is high, precharges and equalizes the data lines while PREB is low, and only its latch strobe is timed late. The bench ``sense`` (``benches/sense.sch``, written by ``cells/sense_amp/benches.tcl``) raises SAE and the select together when PREB ends and reads through one extracted ``column_mux`` gate, once from a precharged data line and once after a write that left DL at 0 V. In ``signoff run signoff/periphery.toml`` on this session's working tree (after extraction) the written case read right at all twenty points, and opening the select onto the low data line took 35 to 127 mV off the bitline before the word line, which does not count toward the droop. The bank pattern's droop rows come with the bank (``bank:*``).
   * - R17
     - A mux sized by ``mux_ron`` alone (2.6/0.2 um ``pfet_01v8``) drops 315 to 460 mV at the cell's read current with an ideal amplifier behind it, against 300 mV of droop.
     - high
     - The mux pfet and the amplifier's load are sized together from the droop at the cell's largest read current, L stays at 0.2 um or more, and ``sense_droop`` is measured with the bitcell's read stack pulling 25 fF through one extracted mux gate.
     - The mux's half is built. ``cells/column_mux/sizing.tcl`` (``make mux-sizing``) solves the bitline level at which the transmission gate carries the cell's read current from a data line held at VDD, by hand equations on the device constants and with the contact cuts of each finger, at every point of ``sense_droop``, and gives the mux 150 mV of the 300 mV. Its least read pfet is 10.3 um at L 0.2 um (two fingers), with a hand droop of 122.7 mV at sf, 1.4 V, -40 C, where the pfet is weakest and the cell current largest (108 uA), and a margin of 26 mV for the hand's error and the extraction. The bench ``mux_droop`` in ``signoff/periphery.toml`` draws the read stack beside one extracted ``column_mux`` gate and holds the mux's share in our own row ``mux_droop``: in ``signoff run signoff/periphery.toml`` of ``.ci/run`` on a clean clone of commit 3d23005 it read 123.6 mV at sf, 1.4 V, -40 C after extraction (112.7 mV on the schematic), and ``mux_droop_hand_ratio`` held it to the sizing script's figure at 1.007. ``mux_ron`` read 3.07 kohm at ss, 1.4 V, 125 C (the nfet's end of the line) and ``mux_leakage`` 6.1 nA at fs, 1.95 V, 125 C. The amplifier's half, ``sense_droop`` through the mux into the amplifier, comes with the sense amplifier (``periphery:spec:sense_droop*`` and ``part:sizing/sense_amp`` in ``signoff/pending``). The amplifier's data-line budget is worked by hand in ``cells/sense_amp/sizing.tcl`` (``tests/test_sense_amp_sizing.tcl``): the data line may sit at most 77.7 mV below VDD at sf, 1.4 V, -40 C, and a passive load meets every point only at 639 ohm or less. *Sense amplifier topology study* (``doc/sense_amp_study.rst``) checks the budget in ngspice and records fifteen amplifiers tried against it; the best, with output offset storage, meets ``sense_droop`` and ``sense_delay`` and reads 1 of 80 wrong at 125 C in ``sense_mismatch``'s 40 samples when it starts from rest. The amplifier's half: ``cells/sense_amp/sizing.tcl`` (``make sense-sizing``) gives the data-line loads at least 10.93 um of ``pfet_01v8``, drawn as 12 um, from the budget that the mux leaves at sf, 1.4 V, -40 C. ``sense_droop`` is measured by the ``sense`` bench with the read stack pulling 25 fF through one extracted mux gate into the extracted amplifier. It meets the limit at 19 of 20 points after extraction (242.3 mV at most) but reads 450.2 mV at sf, 1.4 V, -40 C (232.8 mV on the schematic), where the mux pfet is near its threshold and the bitline follows the data line's 83 mV fall about twenty times over; the row stays open in ``signoff/pending``.
   * - R18
     - Cutting the equalizer's gate from PREB leaves it floating, and with the pattern bench's 1e12 ohm shunt the faulted precharge is faster than the clean one (0.74 against 0.83 ns).
     - medium
     - The fault removes the equalizer. It is caught only at -40 C (1.28 ns at ss and 1.38 ns at sf, 1.4 V, against 0.81 and 0.90 ns clean), and a wider pair that hides it gets the entry listed as a miss.
     - The ``equalizer_removed`` fault in ``signoff/periphery.toml`` plants ``tests/faults/equalizer_removed.patch``, which takes the equalizer and its contacts out of ``cells/precharge/layout.tcl``, and is held to ``spec:precharge_ns``. In ``signoff run signoff/periphery.toml`` in this tree at the pair of 1.2 um it read 1.220 ns at sf and 1.142 ns at ss, 1.4 V, -40 C (clean 0.882 and 0.805 ns after extraction) and only 0.841 ns at ss, 1.4 V, 125 C, so it is caught at -40 C only, as the review found. The 1 um start pair had read 1.008 ns clean at sf, 1.4 V, -40 C after RC extraction (0.924 ns on the schematic), because each pull-up has about 240 ohm of contact and wiring in series, so the pair was widened to 1.2 um; the fault still goes 0.22 ns past the limit.
   * - R19
     - Under the select-NMOS fault, a layout fault, signoff lets a deck probe only nets labelled in the top cell, so the droop probes on the inner bitlines void the bank run, and ``access_ns`` never crosses.
     - high
     - Every BL and BLB is labelled on metal in the bank's top cell, ``errors`` comes from DOUT with ``find ... at=``, and the access time and droop are computed by the post script from saved waveforms over the reads found correct.
     - Not built yet (``part:bank/16x16``, ``part:bench/bank_pattern`` and ``part:fault/select_nmos_removed`` in ``signoff/pending``).
   * - R20
     - One 16x16 pattern run took 311 s on one core at fdd36ef, so four bank runs and two fault runs in series would take CI on 2 cores to about 95 minutes.
     - high
     - The 16x16 run comes down at least threefold before the bank is built, by a lever chosen by measurement and shown not to move the figures, and one bank-sized run is timed before the bank's timing is fixed.
     - ``doc/array_netlist.rst`` gives the measurements that chose the lever. Coupling capacitors fill the circuit matrix, not the supply meshes: on a copy of signoff's deck at ss, 1.4 V, 125 C, grounding every capacitor cut KLU's fill-in from 1,565,656 to 358,690 non-zeroes, while collapsing the meshes gave 577,582 and moved the bitlines by 15.9 mV. The 16x16 now runs on ``build/reduced/array_16x16.spice``, Magic's netlist with every coupling under 0.1 fF between nets other than the bitlines and supplies grounded at both ends (``arrays/ground_coupling.tcl``, ``tests/test_ground_coupling.tcl``), given to signoff through the ``extracted`` key. One ``pattern_16x16`` run at ss, 1.4 V, 125 C, on one core (``taskset -c 7``) with other jobs on the other cores, ran the deck of the sign-off run of commit e2ce93e in 73.2 s against 299.2 s on Magic's netlist: set-up 8.4 s against 8.8 s (loading 2.9 s, subcircuit and parameter expansion 4.0 s, parsing 1.6 s), factorisation 48.8 s against 268.5 s, device loading 12.9 s, with 646,280 non-zeroes after fill-in against 1,565,656 and 1039 iterations over 293 time points. The set-up of 58 s in the plan's figure was not seen here, where signoff's ``.spiceinit`` sets ``ngbehavior=hsa``. The goal of 60 s was missed: the factorisation of the couplings that touch the bitlines, which must stay (grounding them moves a sample by up to 6 mV), and the device model loads bound it. ``make netlist-check``, in ``make test``, compares all 128 sampled bitlines of each point with the same bench on Magic's netlist of the same extraction: in the sign-off run of commit e2ce93e the largest difference was 0.670 mV at ss, 1.4 V, 125 C and 1.260 mV at ff, 1.95 V, -40 C against a fresh extraction. A fresh extraction moves single samples by up to 2.9 mV by itself, and in ``.ci/run`` on a clean clone of commit 2c4de0d that comparison failed at 4.746 mV, so the check now runs Magic's netlist of the same extraction. Against the same extraction, as the target now runs, ``make netlist-check`` on that sign-off run read 0.909 mV at ss, 1.4 V, 125 C and 0.255 mV at ff, 1.95 V, -40 C. In that sign-off run (``signoff run signoff/array.toml -j 4``) every pattern row read 0 errors at all 12 points, the least split of the 16x16 was 652.6 mV (652.4 to 653.9 mV before), the far-end delay ratios 0.758 and 1.165 (0.756 and 1.162 before) and the sense margin 306.0 ps (306.0 to 306.4 ps before). No row, point, corner or cycle was dropped. The 8x8 stays on Magic's netlist, because its faults need the fault copy's fresh extraction. The bank's budget was measured with ``make bank-budget``: ``bank/standin_bench.tcl`` writes one bank-sized run of 12 cycles of 5 ns with the bank's order of events (PREB, then select and SAE, then the word line) and ideal precharge, mux, load and comparator, on the 16x16's own netlist. At ss, 1.4 V, 125 C it took 249.0 s of ngspice on one core with other jobs running (256 s with signoff's set-up): 1091 time points, 3199 iterations, 178.9 s of factorisation, and every DOUT sample read right. Four sign-off runs and two fault runs that follow one another therefore cost about 26 CPU-minutes, and the two fault runs alone take about 9 minutes of one core, so the bank will add roughly 13 to 15 minutes to a two-core CI. ``.ci/run`` on a clean clone of commit a3db108, held to two cores (``taskset -c 0,1``, so ``JOBS=2``) with an empty HOME and other single-core jobs on the other six cores, ended green in 1777 s (29.6 minutes), 876 passed and 0 failed: the array configuration 1273 s (its spec check 813 s against 2242 s at 2d86c21, its faults 460 s), the bitcell configuration 205 s, the schematic run 41 s and the kit peer 36 s. Its netlist check read 0.913 mV at ss, 1.4 V, 125 C and 0.253 mV at ff, 1.95 V, -40 C, and the least split of the 16x16 652.5 mV (column 15, cycle 6), of the 8x8 1038.1 mV. The array's faults (``wl_poly_open``'s 12 runs one after another on one core) are now the longest single step. With the precharge cell and ``signoff/periphery.toml`` in ``make test`` (its 20 precharge runs, the 20 of its fault and the drawn checks, about 25 CPU-seconds; 13 s on two cores), ``.ci/run`` on a clean clone of commit 8759af1, held to two cores in the same way, ended green in 1870 s (31.2 minutes), 947 passed and 0 failed: the array configuration 1310 s, the bitcell configuration 248 s, the periphery 13 s and its schematic run 4 s. With the column mux and its strap in ``signoff/periphery.toml`` (60 runs of its three benches, 20 of its fault and the drawn checks of two more cells), ``.ci/run`` on a clean clone of commit 3d23005, held to two cores in the same way, ended green in 1524 s (25.4 minutes), 1073 passed and 0 failed: the array configuration 1015 s, the bitcell configuration 187 s, the periphery 66 s and its schematic run 19 s.

The review of the plan also noted two facts that are not faults of it. The read-current gain over the standard-Vt twin is about 25 % at 1.4 V but only 15 to 17 % at 1.8 V, so that stretch row is expected to miss at 1.8 V. The kit's sf model file shifts the nfet threshold further than ff does, so the worst read SNM lies at sf.

Later findings
--------------

The pull-down that the sizing script first chose (0.50 um, cell ratio 1.19) met every read SNM limit but put the stored 0 at up to 0.21 VDD during a read at ff, 125 C. The DC benches refuse any state whose two nodes are less than 0.8 VDD apart, so the write-trip and read-current benches rejected states that the cell really holds. The sizing script now also keeps that split with 0.02 VDD to spare, which sets the pull-down at 0.65 um (cell ratio 1.55).

The sense amplifier's topology study (*Sense amplifier topology study*) found five things that the bank plan did not foresee. First, at sf, 1.4 V, -40 C the mux's share and the data line's share of the droop do not add, because the mux pfet works close to its threshold: in ngspice the data line may sit only about 70 mV below VDD, against 77.7 mV by hand. Second, a feedback load cannot hold the data line, since the cell pulls about 50 fF of bitline and data line down 300 mV in about 60 ps, so the load must be passive. The hand's bound of 639 ohm for it is too loose: a ``pfet_01v8`` load of 8/0.15 um, 638 ohm at tt, is 763 ohm at sf, 1.4 V, -40 C and lets the bitline fall 458.5 mV, and the widest load that holds ``sense_droop`` with the drawn mux, 10 to 12 um, gives 4.3 to 5.1 mV for 10 uA. A 30 um read pfet would let a 5.5 um load hold the droop and double the signal, but needs an n-tap row inside the mux cell, because a 24 um read pfet fails LU.3. Third, a continuous preamplifier cannot make up for so small a signal, because its own offset reaches the latch at its full gain while the signal has only the 0.5 ns to the strobe; the best such prototype with a load that holds the droop reads 3 and 11 of 80 wrong at tt, 1.4 V, -40 and 125 C. Storing the preamplifier's output offset on two capacitors while PREB is low does make it enough: two resistive stages, the capacitors and a StrongARM latch read no wrong of 80 with a 12 um load, in 0.879 ns at worst, with the stages biased all the time (0.38 to 1.64 mA an amplifier), though that count takes an undecided latch as a right read when the read ends low. Fourth, started from rest when PREB falls, such stages only partly settle within its 1 ns and leave 10.8 and 5.8 mV rms of offset at the latch against at least 61.8 and 29.1 mV; with an output stage that holds DOUT, so that both senses are counted strictly, the best reads 1 of 80 wrong at 125 C over seeds 1 to 40 and none over seeds 41 to 80, in 0.909 ns at worst, and its bias reference draws 31 to 118 uA at rest. Fifth, that design takes PREB and a strobe for its latch, and the bank's port table has no strobe, although the architecture allows a latch timed from the far column.

The sense amplifier, once drawn, met every row on its schematic and missed four after extraction (*Sense amplifier*). The extraction found two things that the prototypes could not show. First, the supply: with one VDD and one VSS label, the latch's tail reached VSS through 460 ohm and the output stage VDD through 850 ohm, which cost 75 ps, so every rail now carries its label and the bank must join them all. Second, symmetry: the first layout's latch outputs differed by 0.6 fF, and its preamplifier coupled one side's input to the other side's output by 2 fF, which made the faster latch decide wrongly at 1.95 V until the latch was redrawn mirror-symmetric. The bank's port table also needs a strobe port for the latch, which the architecture allows but does not list.

The first leakage bench checked only that Q and QB were 0.8 VDD apart, not which node was high. Without its nodesets both of its operating points landed in the same state on the extracted netlist, and the bench reported one state twice. It now checks the stored side, so each state must hold the way it was asked.

Second review
-------------

*Cases from a second review of the plan* adds one case that touches the pattern bench.

Case 1 is that the pattern rows pass a read whose bitline split is far too small to sense. The bench reads a bit by the sign of the split at the sense time, so a split of a few millivolts in the right direction counts as a correct bit although no sense amplifier could resolve it. The far column of a 16-column row is where this bites, because the word-line poly delays it most (see R10).

We will build this rule into the pattern bench. A read bit counts as correct only when its split at the sense time is at least 100 mV in the expected direction. This holds at every column and every sign-off point, and a smaller split is counted as an error.

``arrays/pattern_check.tcl`` applies this rule to every read bit of the pattern bench, and its tests hold a 99 mV split as an error and 100 mV and 101 mV as correct, for both stored values, and a 150 mV split the wrong way as an error. In ``.ci/run`` on a clean clone of commit c178333 every read bit of both arrays met it at all 12 points of each pattern row. The least split was 1038.1 mV in the 8x8 (ss, 125 C, 1.4 V, column 7) and 653.3 mV in the 16x16 (ss, 125 C, 1.4 V, column 15). The sense time has 306 ps of margin over the far column's 100 mV time at that point (``wl_sense_margin``). The behavioural model's reads agree with every read bit of all 24 pattern runs (``make model``).

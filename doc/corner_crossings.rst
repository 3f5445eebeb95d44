Corner crossings
================

Each row of the specification is signed off at the points that it names. Many rows name fewer points
than the specification's ranges allow. Read current is signed off at ss only, leakage at ff only, and hold
SNM and write trip at 1.4 V only. The pattern rows cover tt, ss and ff. So, as *Corner crossings* in the
architecture asks, each block's shortest bench was run once outside CI at the crossings that the ranges
allow.

``make crossings`` runs them with ``signoff sim`` on the extracted netlists. It leaves each run's command
in its folder as ``command.txt``. ``tools/crossings.tcl`` then writes the tables from those runs into
``doc/corner_crossings_tables.rst``, which is included at the end of this page. Every figure on this page
comes from one run of ``make crossings`` on a clean clone of commit 18bd61e, on 6 of the machine's 8 cores.

What was run
------------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Block
     - Benches
     - Points
   * - ``bitcell_dvt``
     - butterfly (hold and read SNM), write trip, read current, leakage
     - all five process corners, each at 1.4 and 1.95 V and at -40 and 125 °C (20 points a bench). This
       covers slow and cold, fast and hot, and the skewed corners at both ends of supply and temperature.
   * - ``bitcell_dvt``, mismatch
     - butterfly, write trip; 200 samples each, seed 0
     - read SNM at sf, 1.4 V, -40 and 125 °C (the worst point of the read-SNM row); write trip at fs,
       1.4 V, 125 °C (the worst point of its row in the sign-off run)
   * - ``array_8x8``
     - pattern
     - tt, ss, ff, sf and fs at the four supply and temperature ends. signoff's passive corners (fast
       transistors with high resistance and capacitance, slow with low, typical with each), and the same
       four with the extracted wiring scaled. Slow transistors with high wiring were added.
   * - ``array_16x16``
     - pattern, word-line delay
     - slow transistors with high wiring at 1.4 V and 125 °C, the slowest point of the far column
   * - ``demo_mirror``
     - mirror
     - all five process corners at the four supply and temperature ends (its rows name 1.8 V, 27 °C)

The skewed corners and the passive corners of the arrays are corners of the study's own configuration,
``signoff/crossings_array.toml``, which includes the sign-off configuration. ``signoff/crossings_primitives.toml``
does the same for the mirror. Only ``signoff sim`` reads these two files, so they add nothing to CI.

Passives against transistors
----------------------------

signoff's ``res`` and ``cap`` corner keys replace the kit's passive model files
(``parameters_res_*.spice``, ``parameters_cap_*.spice`` and the ``rescap`` files) in the header of each
run. Those files hold the models of the kit's resistor and capacitor devices. The extracted arrays hold no
such device. Their wiring is plain R and C elements, whose values Magic wrote from the nominal sheet
resistances and capacitances. The four passive corners therefore gave exactly the figures of their
transistor corners. For example, ``pattern_8x8`` at ``tt_rc_high`` gave the same least split, to the last
digit printed, as at ``tt``, at all four points (tables below). The crossing that the specification asks
for is not made by these keys. ``signoff/pending`` holds this as the ``tool:`` row
``part:study/wiring_corners``.

``arrays/wiring_corner.tcl`` stands in. It runs as a command bench of the study configuration. It reads
signoff's extracted netlist and model header, multiplies every extracted R by the corner's ``wire_r`` and
every C by its ``wire_c``, and runs the bench's own netlist on that in ngspice. It then prints the figures
of the bench's checker. The factors are the widest spreads among the kit's own passive corner parameters:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Kit parameter (``parameters_res_*``, ``parameters_cap_*``)
     - Nominal
     - High
     - Low
   * - li1 sheet resistance ``sw_rl1``
     - 12.3 ohm
     - +2.5 (x1.2033)
     - -2.7 (x0.7805)
   * - poly sheet resistance ``sw_rp1``
     - 48.2 ohm
     - +7.4 (x1.154)
     - -6.1 (x0.873)
   * - metal1 sheet resistance ``sw_sky130_fd_pr__res_generic_m1_rs``
     - 0.124 ohm
     - +0.019 (x1.153)
     - -0.019 (x0.847)
   * - field-oxide capacitance ``sw_fox_cap``
     - 1
     - +0.19 (x1.19)
     - -0.19 (x0.81)

The high wiring corners use ``wire_r = 1.2033`` and ``wire_c = 1.19``, and the low ones ``0.7805`` and
``0.81``. One factor for all resistance takes li1's spread, which covers poly and metal1. It does not
cover the contacts: the kit's licon resistance ``sw_rcl1`` spans 9.3 ohm -7.7 +9.31 and its via
``sw_rcvia`` 4.5 ohm -2.5 +7.35, and the extracted netlist does not say which resistors are contacts. The
kit's ``sw_li_cap`` (1, -0.61 +1.55) was not applied either; which device models read it was not traced.
So the wiring corners are an estimate from the kit's sheet figures, not an extraction corner.

The script is checked in two ways. First, ``tests/test_crossings.tcl`` holds its scaling with unequal
factors, holds the extracted 8x8 unchanged at factors of 1, and refuses a garbled element. Second, the
study runs it at factors of 1 (``tt_wire_nominal``) at tt, 1.4 V, -40 °C. There the least split is
1075.73 mV, the same as signoff's own pattern run at that point, so the script's deck reproduces signoff's.

What moved
----------

**Bitcell.** Every figure met its limit at every crossing. For hold SNM, read SNM, write trip and read
current, the worst point over the whole grid is a point that the sign-off already runs: read SNM at sf,
1.4 V, 125 °C (200.17 mV, 100.17 mV over its limit) is the tightest. The higher supply never made a row
worse, because hold SNM and write trip rise with VDD. Leakage is the one row whose worst point lies
outside its sign-off points. It is largest at fs, 125 °C, 1.95 V: 21.79 nA against 15.65 nA at the ff
corner that the specification's row names, still 178 nA under the limit. The kit's fs and ff files are not
ordered for leakage by their names. In the continuous models the threshold shift ``sw_vth0`` of both nfets
is +27 mV at fs and -15 mV (standard-Vt) and -19 mV (low-Vt) at ff. No breakdown of which device leaks was
run. That case is kept as the binding row ``leakage_all_corners`` of ``signoff/bitcell.toml``: the leakage
limit at every process corner at 1.95 V and 125 °C.

**Mismatch.** At sf, 1.4 V, the read SNM over 200 samples has a mean of 181.9 mV and a sigma of 14.25 mV
at 125 °C, so mean less four sigma is 124.9 mV and the least sample 134.2 mV. At -40 °C the figures are
183.7 mV, 13.56 mV, 129.4 mV and 143.1 mV. The mean lies 17 to 18 mV under the figure without mismatch
(about 200.2 mV), because the SNM is the smaller of two lobes and mismatch opens one as it closes the
other. Write trip at fs, 1.4 V, 125 °C has a mean of 430.9 mV and a sigma of 18.44 mV, so mean less four
sigma is 357.1 mV and the least sample 383.4 mV, against 250 mV. Four sigma stays inside every limit, the
read SNM by 24.9 mV.

**8x8 array.** The pattern read every bit right at every crossing. The least split at the sense time is
1038.1 mV at ss, 125 °C, 1.4 V among the transistor corners, a sign-off point. The skewed corners lie
within 35 mV of tt at 1.4 V (1054.7 to 1087.3 mV). With the wiring scaled, slow transistors with high wiring give the least split,
972.7 mV at 125 °C, 1.4 V. That is 65 mV under ss with nominal wiring: the word line's delay grows with
the product of its R and C, 1.43 times here, and the bitline's capacitance by 1.19 times. Fast transistors with high wiring read 1042.0 mV at -40 °C, 1.4 V, and the
low wiring corners raise every split.

**16x16 array.** At slow transistors with high wiring, 1.4 V and 125 °C, the 16x16 pattern read every
bit right. Its least split was 511.2 mV on column 15, against 653.9 mV with nominal wiring in the sign-off
run of ``.ci/run`` on a clean clone of commit bade57f. The word-line delay bench's far column split by
100 mV 266.5 ps before the sense time, against 306.4 ps with nominal wiring in the same sign-off run. This is the tightest crossing of the arrays in time, and its margin is held
by the sense time. The bench's second figures (far-end delay and gate charge over the hand figures) are
not judged here: the hand figures are of the nominal wiring, so they move by the wiring factors.

**Mirror.** The ratio stayed between 3.92 and 4.13 at every crossing. The tightest point is sf, 125 °C,
1.95 V at 4.1289, 0.071 under the upper limit of 4.2. The ratio rises with the supply at every corner
(3.92 to 4.00 at 1.4 V, 4.07 to 4.13 at 1.95 V). The bench holds the output at VDD/2, 0.975 V at the
higher supply against 0.7 V at the lower one, while the reference's drain sits at its own gate voltage.
So the output device's channel-length modulation lifts the ratio at the higher supply. The reference's
gate voltage was not printed.

Rows added or listed
--------------------

- ``leakage_all_corners`` (binding, ``signoff/bitcell.toml``): the leakage limit at all five corners at
  1.95 V and 125 °C, from the fs case above.
- ``part:study/wiring_corners`` (``signoff/pending``, ``tool:``): signoff's passive corner keys do not
  reach the extracted wiring. The wiring corners of ``arrays/wiring_corner.tcl`` stand in.
- ``part:study/corner_crossings`` is dropped from ``signoff/pending``.

Nothing missed a limit, so no circuit or bench was changed. In the table of worst points, a row whose
points all give the same figure (no error, or eight cycles) shows its first point. The wiring-corner rows of the study
configuration are the study's own. CI does not run them.

Tables
------

.. include:: corner_crossings_tables.rst

Sense amplifier topology study
==============================

The sense amplifier reads the selected bitline through one ``column_mux`` gate. In current mode the whole read current of the cell flows through the mux into the amplifier, so the amplifier's input has two jobs that pull against each other. It must hold the bitline within 300 mV of VDD while the word line is high (``sense_droop``), at a read current of up to 247.7 uA, and it must turn a 10 uA difference into a full-swing DOUT within 1 ns (``sense_delay``) with no wrong read over 40 mismatch samples at tt and 1.4 V (``sense_mismatch``). Of the topologies tried, only a preamplifier whose output offset is stored on capacitors while PREB is low, in front of a strobed latch, comes near the delay and mismatch rows with a load that holds the droop: its best form meets the delay and the droop, and started from rest reads 1 of 80 wrong at 125 C. That form became the ``sense_amp`` cell (*Sense amplifier*), whose latch and output stage were changed again after extraction. The figures on this page are the study's own, on its prototype decks, and not the cell's.

The decks of the study are in ``cells/sense_amp/study/``. They are prototypes that were written while choosing the topology, not product code, and each figure below names the command that made it. ``run.sh DECK "SIZES" STROBE mc`` runs a deck with the 10 uA difference applied in each sense at 3.0 ns, 25 fF on each data line, at ten points (ss, fs and tt at 1.4 V with -40 and 125 C, sf at 1.4 V and -40 C, ff at 1.95 V with -40 and 125 C, and sf at 1.95 V and 125 C). It prints the delay from the step to the last time DOUT was on the wrong side of half VDD, where 2.000 means never right within 2 ns, and with ``mc`` the wrong reads over seeds 1 to 40 of ``tt_mm`` at 1.4 V, -40 and 125 C (80 reads each, both senses, DOUT sampled 1.02 ns after the step). Seeds are set with ``.option seed=N``. ngspice's ``set rndseed`` in the control section did not give the same samples twice, so it is not used.

The data-line budget
--------------------

The bitline droop is the mux's own drop plus the data line's drop below VDD. ``cells/sense_amp/sizing.tcl`` (``tclsh cells/sense_amp/sizing.tcl``) works the data line's share by hand on top of the mux's sizing. At each point of ``sense_droop`` it finds how far the data line may sit below VDD while the cell's largest read current flows, with the mux's margin of 26 mV kept, and the passive load that would hold it there. The points that bind are these:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - Droop with the line at VDD (mV)
     - Line budget (mV)
     - Cell current (uA)
     - Largest load (ohm)
   * - sf, 1.4 V, -40 C
     - 122.7
     - 77.7
     - 105.7
     - 735
   * - ff, 1.95 V, -40 C
     - 95.7
     - 158.3
     - 247.7
     - 639
   * - sf, 1.95 V, -40 C
     - 101.5
     - 148.7
     - 228.9
     - 650
   * - tt, 1.4 V, -40 C
     - 79.4
     - 132.2
     - 86.2
     - 1533
   * - tt, 1.4 V, 125 C
     - 51.9
     - 196.4
     - 68.3
     - 2877

A passive load that meets every point is at most 639 ohm, and 10 uA across it is 6.39 mV. The script also gives the input pair that would resolve 6.39 mV at four sigma from the kit's mismatch constants: 1.60 mV of pair offset, which is 8.8 um2 of gate for ``nfet_01v8`` or 23.3 um2 for ``nfet_01v8_lvt``.

``lines.sh`` checks the shares in ngspice. It runs the read stack pulling a 25 fF bitline through the schematic ``column_mux`` into a source held below VDD (``line_droop.sp``):

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Bitline droop (mV), data line below VDD by
     - 0 mV
     - 25 mV
     - 50 mV
     - 75 mV
     - 100 mV
     - 150 mV
   * - sf, 1.4 V, -40 C
     - 112.7
     - 154.7
     - 206.3
     - 288.7
     - 552.9
     - 890.6
   * - the same by hand
     - 116.5
     - 156.6
     - 202.4
     - 260.2
     - 367.6
     - 852.1
   * - ss, 1.4 V, -40 C
     - 59.0
     - 89.8
     - 122.2
     - 157.1
     - 196.0
     - 318.3
   * - tt, 1.4 V, -40 C
     - 70.2
     - 101.6
     - 134.6
     - 170.0
     - 209.4
     - 323.5
   * - ff, 1.95 V, -40 C
     - 84.6
     - 111.4
     - 138.4
     - 165.4
     - 192.7
     - 247.9

At sf, 1.4 V, -40 C the mux pfet works close to its threshold, and a lower data line takes more from it than the hand equations give. The two shares are not additive there. ngspice reaches 274 mV (the limit less the mux's margin) with the data line about 70 mV low, against the hand's 77.7 mV. ``tests/test_sense_amp_sizing.tcl`` compares the two at 25, 50 and 75 mV and lists the 75 mV point as a miss in ``tests/misses``.

The mux's width
---------------

The mux's share is what leaves the amplifier so little. ``widths.sh`` runs a lone read pfet at L 0.2 um with the 1 um write nfet, no contacts (``mux_width.sp``):

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Read pfet at sf, 1.4 V, -40 C, droop (mV) with the line low by
     - 0 mV
     - 50 mV
     - 100 mV
     - 150 mV
   * - 10.3 um (the drawn mux)
     - 111.5
     - 206.4
     - 628.3
     - 949.8
   * - 15 um
     - 71.7
     - 143.3
     - 249.2
     - 853.8
   * - 20 um
     - 52.2
     - 116.3
     - 195.4
     - 511.2
   * - 25 um
     - 41.0
     - 101.5
     - 171.5
     - 294.1
   * - 30 um
     - 33.8
     - 92.2
     - 157.5
     - 249.5

A 25 um read pfet at ff, 1.95 V, -40 C gives 33.9, 85.3, 137.0 and 188.9 mV at the same data-line levels. With 25 um the data line may sit about 130 mV low at sf, 1.4 V, -40 C instead of about 70 mV, so a load of about twice the resistance fits and the 10 uA signal doubles. The drawn mux cannot simply be widened. With ``read_w`` set to 24 um the mux layout fails LU.3 in Magic's DRC, because the far end of the read pfet's p-diffusion lies more than 15 um from an n-tap. A wider mux needs an n-tap row inside the mux cell.

The load in ngspice
-------------------

``loads.sh`` runs the same read stack through a lone read pfet (L 0.2 um, with the 1 um write nfet, no contacts) into a data line held only by a ``pfet_01v8`` load of width W at L 0.15 um, gate at 0 V, with the gate of a 32/0.5 um ``nfet_01v8`` input device on the line (``load_droop.sp``), and then the load's resistance at 10 uA (``load_r.sp``). The bitline droop in mV:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Read pfet, load (um)
     - sf 1.4 -40
     - ss 1.4 -40
     - tt 1.4 -40
     - ff 1.95 -40
     - sf 1.95 -40
     - ff 1.4 -40
     - tt 1.95 -40
     - sf 1.4 125
   * - 10.3, 12
     - 234.5
     - 100.6
     - 120.9
     - 143.8
     - 159.1
     - 137.4
     - 127.8
     - 101.7
   * - 10.3, 8
     - 458.5
     - 124.5
     - 150.2
     - 175.0
     - 195.3
     - 170.7
     - 155.7
     - 123.3
   * - 30, 5.5
     - 250.3
     - 106.0
     - 126.2
     - 159.0
     - 178.7
     - 141.5
     - 142.2
     - 107.1

sf, 1.4 V, -40 C binds in every row. There the droop with the drawn 10.3 um read pfet is 234.5, 285.7, 458.5, 812.1 and 990.1 mV for loads of 12, 10, 8, 6 and 4 um. With a 20 um read pfet it is 186.8 and 290.5 mV for loads of 8 and 6 um, with 25 um 164.8, 239.2, 288.5, 406.7 and 800.3 mV for 8, 6, 5.5, 5 and 4 um, and with 30 um 215.4, 250.3, 319.4 and 689.8 mV for 6, 5.5, 5 and 4 um. Past the budget the droop runs away, because the read pfet then nears its threshold. The load's resistance at 10 uA, in ohm:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Load W (um)
     - tt 1.4 -40
     - tt 1.4 125
     - sf 1.4 -40
     - ff 1.95 -40
   * - 12
     - 425
     - 377
     - 508
     - 221
   * - 10
     - 510
     - 452
     - 610
     - 266
   * - 8
     - 638
     - 566
     - 763
     - 332
   * - 6
     - 857
     - 761
     - 1029
     - 447
   * - 5.5
     - 941
     - 835
     - 1130
     - 491
   * - 4
     - 1322
     - 1169
     - 1596
     - 689

The 8 um load, which sits at the hand's 639 ohm bound at tt, is 763 ohm at sf, 1.4 V, -40 C, where the budget binds, and fails ``sense_droop`` there with 458.5 mV. With the drawn mux the widest load that passes is 10 to 12 um, 425 to 510 ohm at tt, 1.4 V, -40 C, so 10 uA gives 4.3 to 5.1 mV (3.8 to 4.5 mV at 125 C). A 30 um read pfet lets a 5.5 um load pass (250.3 mV), 941 ohm, about 9.4 mV. A ``pfet_01v8_lvt`` load of 6/0.35 um was worse at 1.95 V: 277 to 564 mV at sf, 1.95 V, -40 C in runs of ``load_droop.sp`` with the device changed by hand, which are not kept.

Signal and mismatch
-------------------

With a ``pfet_01v8`` load of 8/0.15 um, switched on by SAE, ``chain.sp`` shows 6.3 mV between the data lines at tt, 1.4 V, -40 C and 5.7 mV at 125 C. That load was chosen from the hand's 639 ohm bound and fails ``sense_droop`` (above), and a load that passes gives 4.3 to 5.1 mV. The load is set at its weakest point and its resistance falls as the supply rises, so at tt and 1.4 V the 10 uA gives about 5 mV, not the 15 mV that the tt point alone would allow. No wrong read in 80 then asks for an input-referred offset of about 1.2 to 1.5 mV (four sigma) for the whole amplifier.

``sigma.sh`` runs three diode-connected pairs at 5 uA over 20 seeds of ``tt_mm`` at -40 C (``pair_sigma.sp``). The root mean square of their gate-voltage difference is:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Pair
     - Gate area each (um2)
     - Offset (mV)
   * - ``nfet_01v8`` 8/1 um
     - 8
     - 2.03
   * - ``nfet_01v8_lvt`` 2/0.15 um
     - 0.3
     - 14.55
   * - ``pfet_01v8_lvt`` 1/0.35 um
     - 0.35
     - 17.77

The sizing script's constants give 1.68 mV for the 8 um2 ``nfet_01v8`` pair, 17 % below this run, which is within the spread of a 20-sample estimate. A 16 um2 input pair alone then uses about 1.4 mV of the 1.5 mV, and a latch or a later stage built from small fast devices adds 15 to 18 mV divided by whatever gain stands in front of it.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 14 30 32 24

   * - Deck
     - Topology and sizes
     - Figures
     - Why it fails
   * - ``fvf.sp``
     - Flipped-voltage-follower load on each data line, current copies into a gain-boosted current latch, mirror comparator, all continuous. The sizes of this run were not kept.
     - Delays 0.305 to 0.727 ns. Front-end offset 16.4 mV against a 54 mV signal (20 samples, ``lyrun.sh`` with ``yoff.sp``). 8 wrong reads at -40 C and 17 at 125 C.
     - The follower's set point and the copies carry the offset of small devices straight to the comparator.
   * - ``fvf_latch.sp``
     - Follower load with its gate node preset while SAE is low, copies into nfet diodes, cross-coupled inverters strobed at 3.6 ns. ``wl=16 wc=16 wr=4 lc=0.35 ls=2.7 wm=4 lm=0.35 wn=1 lnn=0.5 wlp=2 llp=0.15 wln=2 lln=0.15 wh=4 wf=4 wg=2 wry=1 lry=8``.
     - Delays 0.687 to 0.961 ns. Front-end offset 4.9 mV against 51 mV. No wrong read at -40 C (125 C not run). Droop (``run.sh ... droop``, ``fvf_droop.sp``) 366 to 965 mV at eight points, 965 mV at sf, 1.4 V, -40 C, and 928 and 963 mV there with the follower's sink at ``ls=0.6`` and ``ls=0.3``.
     - Fails ``sense_droop`` everywhere. The cell pulls its current from about 50 fF of bitline and data line, which falls 300 mV in about 60 ps, and no feedback load responds that fast. A passive load beside the follower would hold the line but turn the follower's set-point mismatch into a current offset.
   * - ``passive_latch.sp``
     - Passive ``pfet_01v8_lvt`` loads, nfet preamplifier with pfet loads, quenchers and an equalizer on its outputs, strobed latch. The sizes of this run were not kept.
     - Delays 0.625 to 0.827 ns. 34 wrong reads at -40 C and 35 at 125 C.
     - The latch's ``nfet_01v8_lvt`` pair has about 14 mV of offset and the preamplifier's gain is about 1.5.
   * - ``line_latch.sp``
     - Passive ``pfet_01v8`` loads 8/0.15 um, a StrongARM latch whose ``nfet_01v8`` input pair (8/1 um) sits on the data lines, latch ``nfet_01v8_lvt`` 2/0.15 and ``pfet_01v8_lvt`` 1/0.35, tail 4/0.15, strobe at 3.2 ns. ``wl=8 ll=0.15 wi=8 li=1 wlt=4 wln=2 lln=0.15 wlp=1 llp=0.35``.
     - Delays 0.357 to 0.625 ns for the sense that ends high. 22 wrong reads at -40 C and 26 at 125 C. With ``wl=8 ll=0.15 wi=4 li=2 wlt=4 wln=2 wlp=1``, the latch lengths then fixed at 0.15 and 0.35 um, 24 and 29. With ``wl=4`` (1322 ohm, far past the droop budget): 3 and 12. With ``wl=8`` and a larger latch, ``wln=4 lln=0.5 wlp=2 llp=0.5``: delays up to 1.157 ns, 17 and 27. The latch's input-referred offset, found by bisection on ideal data-line sources over 12 seeds of ``tt_mm`` at -40 C with the first sizes, is 13.6 mV (one sigma).
     - The data lines differ by 5 to 10 mV 0.3 ns after the strobe, and the strobe's kickback pulls both lines 30 to 40 mV. The input pair gives little gain before the latch regenerates, so the latch devices' 15 to 18 mV of offset comes through. DOUT rests low while the latch resets, so the delay of the sense that ends low reads 0 and means nothing.
   * - ``chain.sp``
     - Continuous, with the quenchers of the architecture. Passive loads 8/0.15 um. First stage an ``nfet_01v8`` pair 16/1 um with ``pfet_01v8`` loads 6.4/0.35 in triode, a tail 4/4 um on SAE, outputs preset and equalized while SAE is low, two 0.42/0.15 um quenchers across them. A second stage like it with a 4/1 um pair, a third stage with a ``pfet_01v8_lvt`` mirror, two inverters. ``wl=8 ll=0.15 wi=16 li=1 wt1=4 lt1=4 wr1=6.4 lr1=0.35 wj=4 lj=1 wt2=4 lt2=4 wr2=6.4 lr2=0.35 wk=4 lk=0.5 wt3=2 lt3=4 wm=8 lm=0.5 wbp=0.42 wbn=1``.
     - DOUT stays high in both senses at every one of the ten points, so the sense that should end low never does within 2 ns. At tt, 1.4 V, -40 C the first stage turns 6.3 mV into 15 mV and the second stage passes 14 mV, at 125 C 5.7 mV into 3.7 mV and then 1.2 mV. The first stage's outputs rest 0.09 to 0.23 V below VDD at -40 C and 0.04 to 0.07 V at 125 C. Mismatch not run.
     - A stage with resistive loads has a gain of at most its standing drop over n kT/q, and the quenchers need that drop to stay under about 0.4 V. With tails switched by SAE the drop shrinks with temperature, so the bound is 1 to 1.5 at 125 C (0.65 measured at tt) and three such stages cannot bring 6 mV to full swing.
   * - ``chain2.sp``
     - Continuous, four stages, biased from a ``pfet_01v8`` 0.42/0.5 um reference that stays on, into an ``nfet_01v8`` diode 0.5/1 um, so that each stage's drop follows its pfet loads. Tails 1 um long with 4 um switches on SAE at their drains. Loads 8/0.15 um. First stage an ``nfet_01v8`` pair 32/0.5 um with ``pfet_01v8`` loads 9/0.35 um in triode, preset and equalizer, the two quenchers. Second stage like it, third a ``pfet_01v8_lvt`` mirror, fourth a common-source copy of the mirror, an inverter. ``wl=8 ll=0.15 wpr=0.42 lpr=0.5 wnb=0.5 wt1=8 ws=4 wi=32 li=0.5 wr1=9 lr1=0.35 wt2=4 wj=8 lj=0.5 wr2=4 lr2=0.35 wt3=4 wk=2 lk=0.5 wm=2 lm=0.35 wcs=2``.
     - At -40 C the delays of the two senses are 0.627 and 0.253 ns at ff, 1.95 V, and 0.819 to 1.089 ns at the 1.4 V points (sf the slowest). At 125 C DOUT never turns within 2 ns. At tt, 125 C the first two stages give 1.7 and 1.5. The first stage's drop is 0.11 to 0.26 V, nearly flat over temperature. The reference draws about 6.6 uA at ss, 1.4 V, -40 C and 38 uA at ff, 1.95 V, -40 C, all the time. Mismatch not run.
     - Too little gain at 125 C, for the reason given for ``chain.sp``, and a start-up fault: when SAE rises, the first stage pulls the data lines 0.35 to 0.4 V through the gate-drain capacitance of its pair and stays out of balance for 1.5 to 2 ns. A reference switched by SAE takes nanoseconds to charge the tails' gates, and tail switches on the source side kicked the bias node and stopped the stage.
   * - ``chain_latch.sp``
     - The first two stages of ``chain2.sp`` as a preamplifier in front of a StrongARM latch on its outputs, strobed by ``sal``. Latch tail 4/0.15 um, input pair ``nfet_01v8`` 8/0.5, cross-coupled ``nfet_01v8_lvt`` 2/0.35 and ``pfet_01v8_lvt`` 2/0.35. ``ll=0.15 wpr=0.42 lpr=0.5 wnb=0.5 wt1=8 ws=4 wi=32 li=0.5 wr1=9 lr1=0.35 wt2=4 wj=8 lj=0.5 wr2=4 lr2=0.35 wlt=4 wli=8 lli=0.5 wln=2 lln=0.35 wlp=2 llp=0.35`` with ``wl`` as given, strobe at 3.5 ns.
     - With ``wl=4``: delays 0.653 to 0.885 ns for the sense that ends high at all ten points, no wrong read of 80 at -40 C nor at 125 C (DOUT rests low while the latch resets, so the sense that ends low reads 0, as in ``line_latch.sp``). The data lines then differ by 13.2 mV at -40 C and 11.7 mV at 125 C, and the preamplifier's stages give 2.3 and 2.1 at -40 C, 1.5 and 1.34 at 125 C. Its offset at balance over 20 seeds is 4.34 mV (-40 C) and 2.41 mV (125 C) at the first stage's outputs, 13.9 and 5.9 mV at the second's. With ``wl=6``: 0.661 to 0.903 ns, 1 and 1 wrong reads. With ``wl=8``: 0.665 to 0.917 ns, 2 and 5. The amplifier draws 200 to 780 uA while SAE is high.
     - Fails ``sense_droop``: a 4 um load gives 990.1 mV at sf, 1.4 V, -40 C, and the widest load that passes, 10 to 12 um, halves the signal again. It needs a strobe port, carries the start-up fault of ``chain2.sp``, and its quenchers sit across the first stage's outputs, which rest 0.1 to 0.26 V below VDD.
   * - ``chain_latch.sp`` with a load that passes
     - ``chain_latch.sp`` again with ``wl=10``, which holds ``sense_droop`` with the drawn mux (285.7 mV at sf, 1.4 V, -40 C in ``loads.sh``), and four changes tried one at a time from the sizes above: (a) as above, (b) input pair 64/0.5 um and second pair 16/1 um (``wi=64 wj=16 lj=1``), (c) the first and second stages' loads at 3/0.35 and 1.4/0.35 um (``wr1=3 wr2=1.4``), (d) the latch's input pair 16/0.5 um and its cross-coupled devices 4/0.35 um (``wli=16 wln=4 wlp=4``), (e) (d) with the stages' loads at 6/0.35 and 2.8/0.35 um (``wr1=6 wr2=2.8``). Strobe at 3.5 ns.
     - (a): delays 0.669 to 0.927 ns, 3 wrong reads of 80 at -40 C and 11 at 125 C. At tt, 1.4 V, 125 C the data lines differ by 4.5 mV at the strobe, the first stage's outputs by 7.3 mV and the second's by 10.3 mV. (b): 10 and 11; the larger gates load the data lines and the first stage, and the signals at the strobe are smaller. (c): the first stage's outputs rest at 0.26 to 0.75 V at -40 C and the amplifier never reads at tt, ss and fs, 1.4 V, -40 C; 40 and 21. (d): delays up to 1.033 ns, 5 and 8. (e): delays up to 1.087 ns, the first stage's outputs rest at 0.75 to 1.05 V at ss, fs and tt, 1.4 V, -40 C, 24 and 7.
     - The best, (a), still misses ``sense_mismatch`` by 3 and 11 wrong reads. At 125 C the preamplifier gives about 2.3 in all, against the latch's 13.6 mV of offset. More drop in the first stage raises the gain at 125 C but the pfet loads leave triode at -40 C, because the tail current follows a 0.5 um reference and the loads are 0.35 um long, so the stage collapses there. A larger latch is slower than the 1.0 ns of ``sense_delay``.
   * - ``chain_latch3.sp``
     - ``chain_latch.sp`` with ``pfet_01v8_lvt`` loads in both stages and a ``pfet_01v8_lvt`` reference, all 1 um long, so that a load stays further into triode and follows the reference. The bias diode 2/1 um instead of 0.5/1, because the narrow diode gave the 8/1 tail more than 16 times its current at -40 C. ``wl=10 ll=0.15 ws=4 wt1=8 wt2=4 wlt=4 wi=32 li=0.5 wj=8 lj=0.5 wli=8 lli=0.5 wln=2 lln=0.35 wlp=2 llp=0.35 wpr=1 lpr=1 wnb=2 wr1=4 lr1=1 wr2=2 lr2=1``.
     - Delays 0.647 to 0.937 ns. The first stage's drop is 0.18 to 0.25 V at 1.4 V and 0.34 to 0.37 V at 1.95 V, at every point. At tt, 1.4 V the two stages give 16.8 at -40 C and 11.1 at 125 C when settled, but only 8.7 and 4.8 at the strobe. Over 20 seeds at balance (``offsets.sh``) the second stage's outputs differ by 25.97 mV rms at -40 C and 21.39 mV at 125 C. Wrong reads not run.
     - The offset of a continuous preamplifier has settled to its full gain when the input arrives, while the signal has had 0.5 ns, so the latch sees 21 to 26 mV of offset against 22 to 43 mV of signal.
   * - ``chain_latch4.sp``
     - ``chain_latch3.sp`` with a third stage like the second, the stages' loads with their gates at VSS and no preset, and the SAE inverter 2/1 um. ``wl=10``, ``wr1=5 wr2=2.5 wr3=2.5 wt3=4 wk=4 lk=0.5 wpr=2``, the rest as ``chain_latch3.sp``.
     - Delays 0.635 to 0.905 ns. 9 wrong reads of 80 at -40 C and 13 at 125 C. In the first run the stages' loads were still switched by SAE, 35 um2 of gate on the first 1/0.5 um inverter: the data lines fell to 0.89 V and the first stage's outputs to 0.3 V at ss, 1.4 V, 125 C, and the amplifier was not settled until about 3.5 ns. With the loads' gates at VSS and the larger inverter it settles by about 0.8 ns.
     - Three settled stages give 39 at 125 C, so the offset at the latch grows further ahead of the signal.
   * - ``chain_oos.sp``
     - ``chain_latch4.sp``'s three stages with output offset storage: two ``cap_mim_m3_1`` capacitors of 10 by 10 um (about 200 fF) between the third stage and the latch's inputs, which 0.42/0.15 um pfets hold at VDD while PREB is low. The stages run while PREB is low or SAE is high. PREB and SAE change at 1.0 ns. ``wc=10``, ``wli=8 lli=0.5``, the rest as ``chain_latch4.sp``.
     - Delays 0.619 to 0.857 ns. 0 wrong reads of 80 at -40 C and 1 at 125 C. With the latch's input pair at 16/0.5 um, 0 and 1. With the third stage's loads at 2/1 um, 1 and 0, all in seed 39.
     - Seed 39's first stage has about 5 mV of input offset. The gain behind it drives the third stage's outputs to 0.38 and 1.28 V before the input arrives (-40 C, loads at 2/1 um), so that stage no longer works as a linear stage, and when the latch fires its kickback through the capacitors turns the 82 mV at its inputs the wrong way.
   * - ``chain_oos2.sp``
     - Two stages with the offset storage on the second stage's outputs. The operating point at 0 ns has the stages running and settled, as if they were biased before PREB fell. ``wl=12 ll=0.15 ws=4 wlt=4 wi=32 li=0.5 wj=8 lj=0.5 wln=2 lln=0.35 wlp=2 llp=0.35 wpr=2 lpr=1 wnb=2 lr1=1 lr2=1 wt1=8 wt2=4 wr1=5 wr2=2.5 wc=10 wli=8 lli=0.5``.
     - Delays 0.637 to 0.871 ns at the ten points, and 0.871 ns at worst over all twenty points of the corners, 1.4 and 1.95 V, -40 and 125 C (ss, 1.4 V, 125 C). No wrong read of 80 at -40 C nor at 125 C. At the strobe the latch's inputs differ by at least 67.8 mV at -40 C and 27.6 mV at 125 C, and the offset left there is 0.5 and 0.1 mV rms. With ``wl=10``: 0 and 0, at least 78.7 and 32.2 mV. The stages draw 0.22 to 0.91 mA while they run.
     - Meets ``sense_delay`` and ``sense_mismatch`` with a load that holds ``sense_droop`` (234.5 mV at sf, 1.4 V, -40 C in ``loads.sh``), but only because its stages were settled before PREB fell.
   * - ``chain_oos2b.sp``
     - ``chain_oos2.sp`` started from rest, as in a read cycle: PREB high and SAE low until 0.5 ns, PREB low until 1.5 ns, then SAE high (``tpre=1.5n``). Then, one change at a time: the enable from a NOR of SAE and the inverted PREB, so that it does not dip as PREB rises; the reset pfets 2/0.15 um; the second stage twice the current with half the load resistance and 5 by 5 um capacitors into a 4/0.5 um latch pair; the first stage likewise (``wt1=16 wr1=10``); the data-line loads on while PREB is low; a 20/5 um gate capacitor on the bias node and larger enable gates. Each step was an edit of the deck, which holds the last.
     - Wrong reads of 80 at -40 and 125 C, with the offset left at the strobe in mV rms: 1 and 5 (43.9, 23.1) from rest with the sizes of ``chain_oos2.sp``; 1 and 2 (25.8, 12.6) with the faster second stage (``wt2=8 wr2=5 wc=5 wli=4``); 1 and 2 (27.3, 9.9) with the enable and the reset pfets (``wru=2``); 0 and 1 (26.9, 8.2) with the faster first stage; 0 and 1 (11.3, 7.2) with the loads on during PREB; 0 and 3 (7.3, 4.4) with the bias capacitor (``wcb=20``). From the last of these, with sizes only: the reset pfets at 4 um (``wru=4``), 0 and 3 (5.6, 3.7); with that, the latch's cross-coupled devices at 4/0.5 um instead, 0 and 6 (5.6, 3.7), delays up to 1.063 ns; with ``wru=4``, the second stage's loads at 8/1 um instead, 1 and 14 (1.5, 1.4), or its tail at 16/1 and loads at 10/1 um, 1 and 14 (1.5, 1.3), the second stage's gain then about 1; with ``wru=4``, the loads and the reference 0.35 um long at the same ratios (``wpr=0.7 lpr=0.35 wr1=3.5 lr1=0.35 wr2=1.75 lr2=0.35``), 0 and 1 (5.5, 3.1), with at least 62.3 and 29.5 mV at the latch's inputs; with the pairs then at 16/0.35 and 4/0.35 um, 0 and 3 (3.4, 2.3), 21.9 mV at 125 C; and with the short loads, the latch's input pair at 8/0.5 um and capacitors of 7 by 7 um (``wli=8 wc=7``), 0 and 0 (10.8, 5.8), with at least 61.8 and 29.1 mV, the best from rest; over seeds 41 to 80 as well (``FIRST=41``), 0 and 0 (14.3, 7.4), with at least 62.0 and 29.2 mV. Delays up to 0.921 ns except where given. With PREB low for 1.5 ns instead of 1 ns (``tpre=2n``): 0 and 1 (1.1, 0.8) with the short loads and ``wli=4 wc=5``, and 0 and 1 (0.7, 0.3) with 2 ns, the wrong read in both being seed 38 at 125 C, whose latch decides against 29.3 mV; 0 and 0 (4.9, 2.8) with ``wli=8 wc=7``, and 0.875 ns at worst over all twenty points. The best from rest draws 0.38 to 1.5 mA while it runs, and its reference 31 to 118 uA at rest (ss, 1.4 V, 125 C to ff, 1.95 V, -40 C).
     - The stages only partly settle within the 1 ns of PREB. The data lines fell to 1.16 V as the stages started and were not back when PREB ended, the enable rose 0.4 ns after PREB fell, and switching the tails on kicked the bias node 78 mV, which took about 2 ns to recover. What the stages still change after PREB ends reaches the latch as offset. At the best sizes no read of 80 is wrong, but 10.8 and 5.8 mV rms of offset are left against at least 61.8 and 29.1 mV, a thin margin for 40 samples, and the reference draws 31 to 118 uA at rest.
   * - ``chain_oos2c.sp``
     - ``chain_oos2b.sp`` before its bias capacitor and larger enable gates, with the tail switches held on, so that the stages are biased all the time. ``wl=12``, ``wt1=16 wt2=8 wr1=10 wr2=5 wc=5 wli=4 lli=0.5 wru=2``, the rest as ``chain_oos2.sp``.
     - Delays up to 0.879 ns. No wrong read of 80 at -40 C nor at 125 C, at least 48.4 and 21.2 mV at the latch's inputs, 0.5 and 0.3 mV rms of offset left. The stages draw 0.38 to 1.64 mA all the time (1.64 mA at ff, 1.95 V, -40 C).
     - Meets the delay and mismatch rows in a read cycle from rest, at a standing current that no memory of this size should spend.

The delays and wrong reads of ``fvf.sp``, ``fvf_latch.sp`` and ``passive_latch.sp`` were made in earlier sessions of this study with ``run.sh`` as it stands. Those of ``line_latch.sp`` were made with ``run.sh line_latch.sp "SIZES" 3.2n mc``, those of ``chain.sp`` and ``chain2.sp`` with ``run.sh chain.sp "SIZES"``, and those of ``chain_latch.sp`` with ``run.sh chain_latch.sp "SIZES" 3.5n mc`` (the five runs with the 10 um load on 2026-12-25), the stage signals and offsets read from the wave files and logs that the runs leave in their folders. The offsets at balance of ``chain_latch.sp`` come from runs over seeds 1 to 20 of ``tt_mm`` with no input current, which are not kept in the folder, and so do the bisection runs of the latch offset of ``line_latch.sp``. The decks' ``ddl``, ``ddlb`` and ``oob`` measures of the differences at the strobe failed in ngspice as first written (``find v(dl,dlb)``) and were rewritten through ``let`` vectors on 2026-12-25. One run of ``chain_latch.sp`` at tt, 1.4 V, 125 C, attempt (a), then gave 4.52, 7.30 and 10.32 mV, the figures read from its wave file. In every deck of the table DOUT rests low while the latch resets, so their wrong reads are counted leniently for the sense that ends low: a latch that has not decided when DOUT is sampled counts as right (see *Output* below). The loads of ``line_latch.sp``, ``chain.sp``, ``chain2.sp`` and the first ``chain_latch.sp`` runs were chosen before ``loads.sh`` was run, and none of them passes ``sense_droop`` with the drawn mux. The figures of ``chain_latch3.sp`` to ``chain_oos2c.sp`` were made with ``run.sh DECK "SIZES" 3.5n mc`` on 2026-12-25, the twenty points of ``chain_oos2.sp`` with ``PTS`` naming them, the stage signals read from the wave files, and the offsets at balance of ``chain_latch3.sp`` with ``offsets.sh chain_latch3.sp "SIZES" -40`` and ``125``. The runs of ``chain_oos2.sp`` with ``wl=12``, of ``chain_oos2c.sp`` and of ``chain_oos2b.sp`` with the bias capacitor were made a second time from the committed decks with the same figures. The runs of ``chain_oos2b.sp`` with ``wli=8 wc=7``, at both PREB lengths and over the twenty points, were made with the committed deck and ``tpre`` in the sizes, and its current at rest from the average supply current between 0.2 and 0.45 ns of the same runs' decks, measured by an added ``meas`` line.

The quench case
---------------

``quench.sh`` runs a deck with the input current stopped at 5.0 ns and SAE still high, with and without the two quenchers, and prints the first stage's difference ``y - yb`` over the next 2 ns and the supply charge over the same 2 ns. On ``chain_oos2.sp`` with the sizes above (``quench.sh chain_oos2.sp "SIZES"``), at tt, 1.4 V, -40 and 125 C, ff, 1.95 V, -40 C and ss, 1.4 V, 125 C, with 10 uA and with 100 uA:

- The difference falls from its largest value (16.1 to 27.9 mV with 10 uA, 163.2 to 295.8 mV with 100 uA) to at most 1.6 mV without changing sign, so there is no turning point and ``quench_ringing`` would read 0.
- The supply charge is the same with and without the quenchers to four figures (0.4673 to 1.8473 pC with 10 uA), a saving of 0.00 %, against the least saving of 1.42 % in table 3 of *6-T SRAM Using Dual Threshold Voltage Transistors and Low-Power Quenchers*. The stretch row ``quench_saving`` would not be met.

The stages' currents are set by their tails, and their outputs stay close enough to VDD that the quenchers, whose gates sit at VDD, carry no current that shows in the supply charge. A resistive stage without feedback has nothing to ring. The paper's oscillation belongs to a high-gain sense amplifier with feedback. The quenchers stay in these decks because the architecture asks for them, and cost two 0.42/0.15 um devices on the first stage's outputs.

Where this leaves the amplifier
-------------------------------

The droop bound on the load, not the amplifier, sets the signal. With the drawn mux a load that passes ``sense_droop`` gives 4.3 to 5.1 mV for 10 uA at tt, 1.4 V, -40 C and 3.8 to 4.5 mV at 125 C (``loads.sh``), and the whole offset at the latch's decision must then stay near 1.2 mV. A read pfet of 30 um, with an n-tap row inside the mux cell for LU.3, would let a 5.5 um load pass and double the signal. That is a change to the signed-off ``column_mux`` and goes through its own rows (``mux_ron``, ``mux_leakage``, ``mux_droop``).

Output offset storage is what makes the present signal enough. A continuous preamplifier has amplified its own offset to its full gain before the input arrives, while the signal has only the time to the strobe, so the offset at the latch grows faster than the signal as the gain rises (``chain_latch3.sp``, ``chain_latch4.sp``). With the second stage's outputs coupled to the latch through two capacitors whose far side is held at VDD while PREB is low, only what changes after PREB ends reaches the latch. ``chain_oos2.sp`` and ``chain_oos2c.sp`` then read no wrong of 80 at -40 C nor at 125 C with a 12 um load that holds the droop, in 0.879 ns at worst, and so does ``chain_oos2b.sp``, which starts its stages from rest when PREB falls, all three counted leniently for the sense that ends low. Counted strictly, with an output stage that holds DOUT, the last of them reads 1 of 80 wrong at 125 C (``chain_oos2e.sp``, under *Output*). Three stages in front of the capacitors are too many, because an outlier's offset drives the last of them to one side (``chain_oos.sp``, seed 39).

The best amplifier from rest also holds the droop with its own input. ``oos_droop.sp`` puts it behind the read stack pulling a 25 fF bitline through the schematic ``column_mux`` from 3.0 to 5.0 ns, with no capacitor on the data lines beyond the mux's own (``DROOP=oos_droop.sp run.sh chain_oos2b.sp "tpre=1.5n SIZES" 3.5n droop``). The bitline falls at most 233.1 mV, at sf, 1.4 V, -40 C, against the limit of 300 mV, and 163.0 mV at sf, 1.95 V, -40 C and 146.6 mV at ff, 1.95 V, -40 C; the data line falls 60.2 mV at sf, 1.4 V, -40 C. DOUT is low at 4.9 ns at all eight points, and high at all eight with the read stack on BLB (``CELLSIDE=blb0``), where BL falls at most 5.2 mV.

``oos_wlow.sp`` is the same after a write that left DL at 0 V and DLB at VDD, with the selects held off until PREB ends and then opened with 20 ps edges, as R16 asks (``DROOP=oos_wlow.sp``). The amplifier's PREB devices and loads bring DL back to VDD by 0.8 ns, 0.3 ns after PREB falls (read from the wave of ff, 1.95 V, 125 C, the only point whose wave was read), and the read is right at all eight points on either side and the droop while the word line is high is the same, 233.1 mV at worst. The selects' opening itself pulls both bitlines 102 to 255 mV below VDD (255 mV at ff, 1.95 V, 125 C) through the read pfet's gate and channel, and at that point they are back within about 0.2 ns, 1.3 ns before the word line rises in this deck. That dip is outside ``sense_droop``'s window here, but the bank's timing has to keep the word line clear of it, and slower select edges would make it smaller.



``chain_oos2e.sp``, described under *Output* below, is the design that the cell would start from. Its sizes, in the parameters of the decks (um; ``SIZES`` below): ``tpre=1.5n wcb=20 wl=12 ll=0.15 ws=4 wlt=4 wi=32 li=0.5 wj=8 lj=0.5 wnb=2 wln=2 lln=0.35 wlp=2 llp=0.35 wt1=16 wt2=8 wpr=0.7 lpr=0.35 wr1=3.5 lr1=0.35 wr2=1.75 lr2=0.35 wc=7 wli=8 lli=0.5 wru=4``, and for its output stage ``wip=1 win=0.5 wdp=2 wdn=1``. That is a 12/0.15 um ``pfet_01v8`` load on each data line, a first stage of two 32/0.5 um ``nfet_01v8`` with ``pfet_01v8_lvt`` loads of 3.5/0.35 um on a 16/1 um tail, a second stage of two 8/0.5 um ``nfet_01v8`` with 1.75/0.35 um loads on an 8/1 um tail, a 0.7/0.35 um ``pfet_01v8_lvt`` reference into a 2/1 um diode with a 20/5 um gate capacitor, two ``cap_mim_m3_1`` of 7 by 7 um (about 100 fF) reset through 4/0.15 um pfets, and a StrongARM latch with an 8/0.5 um ``nfet_01v8`` input pair and 2/0.35 um ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` cross-coupled pairs.

Three things are open before the cell is drawn:

- Start-up. The stages must be settled when PREB ends, and from rest they are only partly settled within its 1 ns: at the best sizes 10.8 and 5.8 mV rms of offset are left at the latch at -40 and 125 C against at least 61.8 and 29.1 mV of signal (14.3 and 7.4 mV rms over seeds 41 to 80), and with PREB low for 1.5 ns 4.9 and 2.8 mV rms. Each change that settled the stages faster also took gain, because the stages' gain and their settling are bound by the same current and capacitance. Biasing them all the time (``chain_oos2c.sp``) costs 0.38 to 1.64 mA an amplifier, which we do not take. The bias reference stays on at 31 to 118 uA an amplifier; a smaller reference behind the larger capacitor is the next thing to try. In back-to-back reads the stages would stay on between PREB and SAE if SAE fell after PREB, and only the first read after rest would need to settle from rest.
- Output. In all the decks before ``chain_oos2d.sp`` DOUT rests low while the latch resets, so a read that ends low never moves DOUT and its delay reads 0. Their counts of wrong reads are also lenient for that sense: a latch that has not decided by the sample leaves DOUT low and counts as right. ``chain_oos2d.sp`` holds DOUT between reads with an output latch and starts it at the value opposite to the read (``run.sh chain_oos2d.sp "tpre=1.5n SIZES wip=1 win=0.5 wno=2 wnn=0.5" 3.5n``). Two NOR gates behind the StrongARM's inverters read both senses right at all ten points, but take 0.685 to 1.001 ns for a read that ends low and 0.745 to 1.145 ns for one that ends high (ss, 1.4 V, 125 C), over the 1.0 ns of ``sense_delay``; with the inverters at 2/1 um and the NOR gates at 4/1 um, 0.983 and 1.085 ns at worst. A first version, with two NAND gates straight on the StrongARM's outputs and not kept, read ff, 1.95 V, -40 C wrong against 47 mV at the latch's inputs. The held value decides which NAND gate switches, so the StrongARM's two outputs carried unequal loads; behind the inverters the same point reads right. ``chain_oos2e.sp`` drives DOUT and DOUTB instead from a pfet on one StrongARM output and an nfet on the other's inverter, with a weak cross-coupled pair to hold them, so both outputs carry the same load and a read that ends high takes one stage. Over the twenty points it reads both senses in 0.653 to 0.909 ns (0.909 ns at ss, 1.4 V, 125 C), and its counts are strict in both senses: 0 wrong of 80 at -40 C and 1 at 125 C over seeds 1 to 40 (seed 38, whose latch stays undecided for 0.3 ns against 25 mV and then falls the wrong way), 0 and 0 over seeds 41 to 80 (``run.sh chain_oos2e.sp "tpre=1.5n SIZES wip=1 win=0.5 wdp=2 wdn=1" 3.5n mc``, with ``FIRST=41`` and ``PTS``). Seed 38 stays wrong with the strobe 50 ps later (``3.55n``, 0.957 ns at worst over the twenty points) and with the latch's cross-coupled pairs at 4/0.35 um (``wln=4 wlp=4``, 0.945 ns at worst over the ten). In its wave the latch's firing kicks its inputs, which float on the capacitors, from 25.0 mV apart to 14.6 mV, so a buffer between the capacitors and the latch is the next thing to try. ``quench.sh`` on it finds no turning point and a saving of 0.00 % at the four points and both currents, as on ``chain_oos2.sp``.

Seed 38 was then taken up with sizes only, on a copy of ``chain_oos2e.sp`` whose capacitors have the drawn 6.4 by 7.6 um (the same counts and delays as 7 by 7 um). Its latch inputs are 25.2 mV apart at the strobe and 13.5 mV after the kick, then recover to 14 to 19 mV the right way, yet it decides wrongly after 0.2 ns, while seed 32 reads right from 13.3 mV; so that sample's latch carries an offset of some 15 to 20 mV, and the kick is the smaller part. Over seeds 1 to 40 at -40 and 125 C: the second stage's loads at 1.25 um (``wr2=1.25``) read 0 and 0 wrong (0.655 to 0.923 ns) but 1 at 125 C over seeds 41 to 80 (seed 75, 10.1 mV at its latch); at 1.5 um (``wr2=1.5``) 0 and 0, and 0 and 0 over seeds 41 to 80 (0.653 to 0.909 ns); the second stage's pair at 12 um (``wj=12``) 0 and 0, and 0 and 0 over seeds 41 to 80 (0.649 to 0.899 ns); the latch's input pair at 16 um (``wli=16``) 0 and 0 but 0.943 ns; at 4 um (``wli=4``) still 1 at 125 C. Larger capacitors (9 by 9 um), ``lli=0.25``, the strobe at 3.55 ns, the latch's cross-coupled devices at 4/0.5 or 1 um, and ``wlt=8`` each left seed 38 wrong when run on that seed alone. The cell's latch was changed later for speed after extraction, so these counts are the prototype's and not the cell's.
- Ports. The amplifier takes PREB, which R16 allows (PREB devices at the amplifier's inputs), and a strobe for its latch. The architecture times a latch from the far column, but the bank's port table has no strobe, so the plan needs a port for it. The ``sense`` bench's delay, measured from the 10 uA step until DOUT crosses half VDD, then depends on the strobe time, which these decks set 0.5 ns after the step.

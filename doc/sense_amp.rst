Sense amplifier
===============

``sense_amp`` reads one mux group. The read current of the selected cell flows through the column mux into the amplifier's two data-line loads, which turn the difference between the DL and DLB currents into a few millivolts between the lines. Two resistive stages amplify it, the second stage's output offset is stored on two MIM capacitors while PREB is low, a StrongARM latch decides on the strobe, and an output stage holds DOUT until the next strobe. The cell is 7.56 um wide, the pitch of one mux group, so four amplifiers tile under the mux row. The topology was chosen in *Sense amplifier topology study*, where fourteen other prototypes are recorded.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Use
   * - DL, DLB
     - inout
     - data lines from the mux, on metal3 at the top edge where the mux's DL and DLB land
   * - PREB
     - input
     - low: data lines precharged and equalized, the latch side of the storage capacitors held at VDD
   * - SAE
     - input
     - sense enable; the loads and the stages are on while PREB is low or SAE is high
   * - STB
     - input
     - latch strobe, rising when the far column's signal is ready
   * - DOUT
     - output
     - the read bit, high when DL is the higher line, held from one strobe to the next
   * - VDD, VSS
     - inout
     - every rail carries its label, and the level above must join them all

The bank's port table in the architecture has no strobe. The architecture allows a latch timed from the far column, so the bank will need an STB port (or a strobe made from SAE inside the bank).

Operation
---------

A read cycle starts with PREB low. The data lines are precharged and equalized, the loads and both stages are on, and the latch's inputs u and ub are held at VDD through MRU and MRUB, so that each storage capacitor takes up the second stage's output offset. When PREB rises, SAE and the select rise together (design review R16), the loads stay on and hold the data lines, and u and ub float. From then on the latch's inputs follow only the change of the second stage's outputs, with the stored offset removed. The strobe fires the StrongARM latch. Its falling output drives DOUT high through MO1 in one stage, or low through the inverter on qb and MO2 in two, and a weak cross-coupled pair holds DOUT once the latch resets.

The quenchers MQ1 and MQ2 are 0.42/0.15 um ``nfet_01v8`` devices with their gates at VDD across the first stage's outputs y and yb. They conduct only once an output falls about a threshold below VDD, so they do not load a balanced stage.

Sizes
-----

Device sizes are in ``cells/sense_amp/params.tcl``, from which ``cells/sense_amp/schematic.tcl`` writes the schematic. ``cells/sense_amp/sizing.tcl`` (``make sense-sizing``) works the hand figures on device constants measured from the kit's models (``make constants``):

- the data line's budget at each point of ``sense_droop``, with the mux's share and its 26 mV margin kept, and from it the data-line loads, 10.93 um of ``pfet_01v8`` at least, drawn as five fingers of 2.4 um (``WRITE=--write`` writes the width);
- the headroom at ss, 1.4 V, -40 C, where only one threshold fits in series under the data line (a diode load above the pair or a follower in front of it would leave -369 or -295 mV);
- the bias, each stage's gain and the signal at the latch, and the delay from the 10 uA step to DOUT at the points where the constants of every device exist (tt, ss and sf);
- where the quenchers start to conduct, against the first stage's largest fall;
- how deep each planted fault goes.

The other devices keep the sizes of the study's best prototype, except the latch and the output stage, which were made faster after extraction (see below). The script checks those sizes but does not choose them.

Benches
-------

The three benches are written by ``cells/sense_amp/benches.tcl`` as xschem schematics, each with a CI form (5 ps largest step) and a full form (1 ps). All start from rest: PREB falls at 0.5 ns and rises at 1.5 ns, SAE and the select rise with it, the 10 uA step or the word line comes at 3.0 ns and the strobe at 3.5 ns. Each DOUT starts at the value opposite to its read and carries 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Cases and figures
   * - ``sense``
     - Two amplifiers with 25 fF on each data line and 10 uA pulled from DL or DLB give ``sense_ns``, the later of the two times from the step until DOUT is last on the wrong side of half VDD (to within one time step). Two more read the bitcell's read stack through one ``column_mux`` gate, pulling BL0 or, after a write that left DL at 0 V, BLB0. ``droop_mv`` is the larger fall of the pulled bitline below VDD while the word line is high, and ``read_errors`` counts the four amplifiers whose DOUT is wrong 1.0 ns after the step. The post script ``hand_figure.tcl`` gives ``sense_hand_ratio``, the time after the strobe over the sizing script's.
   * - ``sense_mc``
     - One mismatch sample of two amplifiers, one in each sense. ``errors`` counts those whose DOUT is on the wrong side of half VDD 1.0 ns after the step.
   * - ``quench``
     - The oscillation case of section 3.1 of *6-T SRAM Using Dual Threshold Voltage Transistors and Low-Power Quenchers*: 10 uA on DL from 3.0 to 4.0 ns, then none, with SAE still high and the strobe low, for the amplifier and for ``sense_amp_noq`` on separate supplies. ``quench_figures.tcl`` counts the turning points of y - yb of at least 10 mV from 4 to 6 ns (``turns``) and the supply charge saved (``saving_pct``), and checks both against the deck's own count and ngspice's ``meas ... integ`` of the same run.

``sense_amp_noq`` is the same layout with the quenchers' gates on VSS, drawn by ``layout.tcl`` with ``VARIANT=noq``, so the two amplifiers of the quench bench are extracted alike and differ only in what the quenchers do.

Faults
------

Two planted faults come with the cell. ``sense_inputs_crossed`` exchanges the input pair's gates in the layout, so that DL drives the device on yb, and is held to ``lvs:sense_amp``. ``sense_input_offset`` keeps only the lowest 2 um of each finger of the device on y, 8 um against 32 um, and is held to ``spec:sense_mismatch``. The sizing script puts that offset at 158.7 mV at tt, 1.4 V, 125 C, 370 uA across the data-line load against the 10 uA signal, more than the first stage can hold at its outputs, so the stored offset cannot cancel it.

Results
-------

The figures are from ``signoff run signoff/periphery.toml`` on this session's working tree (after extraction, RC) and ``signoff sim signoff/periphery.toml sense quench sense_mc --schematic`` (before). ``signoff/pending`` carries every row that is missed.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Row
     - Limit
     - Before extraction
     - After extraction
     - Worst point after
   * - ``sense_delay``
     - at most 1.0 ns
     - 0.7825 ns
     - 1.0225 ns, missed
     - fs, 1.4 V, 125 C (ss there 1.0175 ns)
   * - ``sense_droop``
     - at most 300 mV
     - 232.8 mV
     - 450.2 mV, missed
     - sf, 1.4 V, -40 C (242.3 mV at most elsewhere)
   * - ``sense_mismatch``
     - 0 of 40 samples
     - 0 at both temperatures
     - 22 samples with a wrong read, missed
     - tt, 1.4 V: 6 at -40 C, 16 at 125 C
   * - ``sense_reads`` (own)
     - 0
     - 0
     - 1, missed
     - ss and fs, 1.4 V, 125 C (a slow read, not a wrong decision)
   * - ``quench_ringing``
     - at most 1 turn
     - 0
     - 0
     - every point
   * - ``quench_saving`` (stretch)
     - at least 1.42 %
     - -0.11 to 0.15 %
     - 1.40 to 3.08 %
     - ss, 1.4 V, 125 C (1.399 %)
   * - ``sense_hand_ratio`` (own)
     - 0.7 to 1.4
     - 0.97
     - 1.78, missed
     - ss, 1.4 V, 125 C
   * - ``quench_charge_ratio`` (own)
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - tt, 1.4 V, 125 C
   * - ``quench_turns_check`` (own)
     - 0
     - 0
     - 0
     - tt, 1.4 V, 125 C

The extraction costs the amplifier more than the prototypes suggested. On the first layout, with the study's latch, the slowest read took 1.2475 ns. Labelling every supply rail, shortening the latch's devices (cross-coupled pair at 0.15 um, input pair at 0.25 um) and widening the output drivers brought it to 0.9775 ns at 1.4 V, but with low-Vt output inverters the inverters tripped while both latch outputs were still falling together, and the first layout's unequal latch outputs (0.6 fF) then made seven 1.95 V points read wrong. Standard-Vt inverters and a mirror-symmetric latch fixed those, at 1.0225 ns. A strobe 50 ps earlier gave 0.9925 ns but 22 to 27 wrong samples of 80, and one 100 ps earlier read wrong again at 1.95 V.

The mismatch misses come from the latch's starting point. With no mismatch at tt, 1.4 V, 125 C the latch's inputs are already 7.3 mV apart before the 10 uA step, and 17 mV in a failing sample, because PREB's rising edge reaches the two sides unequally through the reset pfets and the layout (0.37 fF to ub and 1.22 fF to z after extraction, none to u and zb). Adding the missing coupling in the extracted netlist cut the wrong samples only from 24 to 18, so the faster latch's own offset (its cross-coupled pair is 2/0.15 um low-Vt) is the larger part. The planted input-offset fault reads wrong in every sample, so it would be caught once the clean design passes.

The droop miss is set by the mux. At sf, 1.4 V, -40 C its read pfet works near its threshold, so the bitline follows the data line about twenty times over. After extraction the data line falls 83 mV below VDD there, 8.5 mV of it already at rest from the amplifier's bias current through the cell's supply to its one simulated VDD node, and the loads' contact cuts add the rest. The first layout's data line fell 76 mV and its bitline 315 mV.

The quench figures are small either way. With 10 uA the first stage's outputs stay far above the quenchers' onset (0.74 to 1.01 V below VDD in the sizing script), no point shows a turning point, and on the schematic the two amplifiers draw the same charge within 0.15 %. After extraction the amplifier draws 1.40 to 3.08 % less than ``sense_amp_noq``. Both are the same layout apart from the quenchers' gate strap, and we have not traced where that difference comes from, so we do not count it as the quenchers' action.

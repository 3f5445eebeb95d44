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

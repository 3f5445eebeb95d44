The kit's SRAM cell as a peer
=============================

The kit ships a 6T cell of its own, ``sky130_fd_bd_sram__sram_sp_cell_opt1``, drawn under the SRAM core rules of the process with the special SRAM devices. We run it through our own DC benches at the points of the specification, beside ``bitcell_dvt`` and ``bitcell_svt``, so that the three cells can be read side by side. The peer gates nothing and is no row of any sign-off configuration. It is read from ``$PDK_ROOT/sky130_fd_bd_sram/cells/sram_sp_cell_opt1/`` at run time and never copied into the repository.

``cells/bitcell_dvt/kit_peer.tcl`` does the whole job. It takes the decks and post scripts of the benches from ``signoff/bitcell.toml`` (``butterfly``, ``write_trip``, ``read_current``, ``leakage``), the rows and their points from ``signoff/bitcell.limits.toml`` (``hold_snm``, ``read_snm``, ``write_trip``, ``read_current``, ``leakage``) and runs every cell on its schematic netlist at every point. That is 72 runs for each cell, because one butterfly run gives both SNM figures.

The cells
---------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Cell
     - Access W/L (um)
     - Pull-down W/L (um)
     - Pull-up W/L (um)
     - Devices
   * - ``bitcell_dvt``
     - 0.42 / 0.15
     - 0.65 / 0.15
     - 0.42 / 0.15
     - ``nfet_01v8_lvt`` access, ``nfet_01v8`` and ``pfet_01v8`` latch
   * - ``bitcell_svt``
     - 0.42 / 0.15
     - 0.65 / 0.15
     - 0.42 / 0.15
     - ``nfet_01v8`` access, same latch
   * - kit cell
     - 0.14 / 0.15
     - 0.21 / 0.15
     - 0.14 / 0.15
     - ``special_nfet_pass``, ``special_nfet_latch``, ``special_pfet_latch``

Our benches place the cell under test as ``xdut`` with our nine ports, and the butterfly forces and reads Q and QB through them. In the kit cell the storage nodes ``Q`` and ``Q_bar`` are inner nets, so the tool writes the kit's subcircuit again as ``sram_sp_cell_opt1_peer`` into ``build/kit_peer/kit_cell.spice``. The device lines are the kit's own, and the port line lists the kit's nets in our order:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Our port
     - Kit net
     - Note
   * - BL
     - BL
     - bitline on the Q side
   * - BLB
     - BR
     - bitline on the Q_bar side
   * - WL
     - WL
     -
   * - VDD
     - VPWR
     -
   * - VSS
     - VGND
     -
   * - Q
     - Q
     - inner net of the kit cell, made a port
   * - QB
     - Q_bar
     - inner net of the kit cell, made a port
   * - VPB
     - VPB
     - n-well
   * - VNB
     - VNB
     - p-well

The netlist is the kit's ``.spice``. Its ``.lvs.spice`` gives the sizes with a ``u`` suffix, which under the models' ``scale=1.0u`` stops ngspice with "could not find a valid modelname", and it holds two more pfets (``X3``, ``X4``) with gate on WL and source and drain on one storage node. The ``.spice`` has these two commented out. They carry no DC current, and their L of 0.095 um lies in neither bin of the pfet model.

The latch pfet's name
---------------------

The kit's netlist names its pull-ups ``sky130_fd_pr__special_pfet_pass``. The models define that name only as an alias, at the end of the pfet model file of ``libs.ref/sky130_fd_pr``, with a note that it was the wrong name for ``sky130_fd_pr__special_pfet_latch`` and is kept for old netlists. The alias subcircuit writes its parameters before the name of the subcircuit it calls, so ngspice stops with "unknown subckt". The combined library includes that file for every corner (``corners/all.spice``), and each corner's ``specialized_cells.spice`` sets the corner parameters of ``special_pfet_latch``, ``special_nfet_latch`` and ``special_nfet_pass`` and none under the old name. Magic's technology file extracts the same device (type ``ppu``) as ``special_pfet_latch``, while Netgen's set-up lists ``special_pfet_pass`` for backwards compatibility. So the tool names the two pull-ups ``sky130_fd_pr__special_pfet_latch`` in its copy and says so in the copy's first lines. ``tests/test_kit_peer.tcl`` puts the alias back and shows that the run then fails.

The corners move the kit's SRAM devices as they move ours. At ss, for example, the pass nfet's threshold rises by 0.194 V and the latch nfet's by 0.148 V.

Runs
----

Each run folder under ``build/kit_peer/runs/CELL/BENCH/POINT/`` holds a ``run.sp`` laid out as signoff's own: the model section of ``libs.tech/combined/sky130.lib.spice`` written out as ``.include`` lines, ``.temp``, ``.param vdd``, the cells, and the bench deck without its title and its own copies of our cells, with ``xdut`` bound to the cell. ngspice starts from the same ``.spiceinit`` lines as in signoff (one thread, ``ngbehavior=hsa``). Written out this way, a run of the kit's library loads in about 0.4 s, against about 4 s through ``.lib``. The post scripts are signoff's (``tools/snm.tcl``, ``cells/bitcell_dvt/cell_figures.tcl``), and the leakage figure is read from the ngspice log.

Every run is bounded by counts, never by time. The deck carries ``.options itl1=200 itl2=200 gminsteps=10 srcsteps=10``, and the ``.spiceinit`` ends with ``optran 1 10 10 0 10u 0``. ngspice's default gmin and source stepping adapt their step and can shrink it almost without end, and its transient operating point (on by default in ngspice 45) runs a transient whose time points no count bounds. With more than one step both ladders are fixed instead (gmin from 1e-2 S down to 1e-12 S in factors of 10, the sources in tenths), and the step size of 0 in ``optran`` switches the transient off. An operating point then takes at most 200 + 11 x 200 + 200 + 11 x 200 = 4800 Newton iterations, and a sweep point 200 more. The tool refuses a bench deck that runs a transient or loops in its control block, and a run with an analysis of more than 1000 points fails (the benches sweep 281 to 393 points).

At ngspice's own 100 and 50 iterations the fixed gmin ladder found no solution past the flip in the kit cell's write trip at ss, 1.4 V, -40 C, so both counts are 200. With them every run converges, and every figure is that of the adaptive stepping but one point of the twin's write trip (587.767 mV at sf, 1.4 V, -40 C, against 587.766 mV), which is not a worst figure.

A run fails the tool when ngspice exits non-zero, when its log holds an error, when it ran no analysis or ran one at another temperature, when a post script fails, and when a figure is missing, printed twice, or not a finite number. The benches' figures for a state that was not held (a write trip of -1 mV, a read current of 0 uA, a leakage of 1e9 nA) fail it too. On any failure no ``peer.csv`` is written.

Against ``signoff sim signoff/bitcell.toml BENCH --schematic --samples 0``, the peer runs of ``bitcell_dvt`` and ``bitcell_svt`` gave the same figures to the digits that signoff prints at every point tried: the butterfly of ``bitcell_dvt`` at sf, 1.4 V, 125 C, the twin's butterfly and both write trips at fs, 1.4 V, -40 C, the read current at ss, 1.4 V, 125 C and both leakages at ff, 1.95 V, 125 C. The test holds the butterfly at sf, 1.4 V, 125 C to signoff's figure within 1 uV.

Figures
-------

Worst over each row's points, least for a min row and greatest for a max row. The limits are those of our own cell and are given only for reading.

.. list-table:: ``kit_peer.tcl -jobs 2`` on the work tree of commit 9c8c311 with the tool added
   :header-rows: 1
   :widths: 17 8 8 20 20 27

   * - Figure
     - Points
     - Our limit
     - ``bitcell_dvt``
     - ``bitcell_svt``
     - kit cell
   * - area
     - drawn
     - at most 8 um2
     - 6.33 um2
     - 6.33 um2
     - 2.07 um2
   * - hold SNM
     - 10
     - at least 300 mV
     - 498.9 mV (sf, 1.4 V, -40 C)
     - 498.9 mV (sf, 1.4 V, -40 C)
     - 386.5 mV (sf, 1.4 V, -40 C)
   * - read SNM
     - 60
     - at least 100 mV
     - 196.9 mV (sf, 1.4 V, 125 C)
     - 239.6 mV (sf, 1.4 V, 125 C)
     - 119.4 mV (sf, 1.4 V, 125 C)
   * - write trip
     - 10
     - at least 250 mV
     - 438.2 mV (fs, 1.4 V, 125 C)
     - 288.0 mV (fs, 1.4 V, -40 C)
     - 318.0 mV (fs, 1.4 V, 125 C)
   * - read current
     - 1
     - at least 10 uA
     - 54.5 uA (ss, 1.4 V, 125 C)
     - 43.9 uA (ss, 1.4 V, 125 C)
     - 13.1 uA (ss, 1.4 V, 125 C)
   * - leakage
     - 1
     - at most 200 nA
     - 15.7 nA (ff, 1.95 V, 125 C)
     - 15.3 nA (ff, 1.95 V, 125 C)
     - 1.73 nA (ff, 1.95 V, 125 C)

The worst points are the same for the three cells, except the twin's write trip, which is 288.0 mV at -40 C and 288.2 mV at 125 C. At fs, 1.4 V and 125 C the kit cell trips at 318.0 mV against our 438.2 mV, and at sf, 1.4 V and 125 C its read SNM is 119.4 mV against our 196.9 mV. The kit cell gives about a quarter of our read current and about a ninth of our leakage at its worst points, on a third of our area.

Area is the LEF SIZE of each cell. Ours is the row cell's outline as signoff takes it, 1.890 by 3.350 um (``build/lef/``). The kit's LEF is 1.310 by 1.580 um, because its VGND and VPWR pins reach 0.055 um past each side. Its GDS boundary, its deep n-well and its ``areaid.ce`` are 1.200 by 1.580 um (1.896 um2), the LEF outline without the overhang.

Every point is in ``build/kit_peer/points.csv``. The kit cell's read SNM runs from 119.4 mV (sf, 1.4 V, 125 C) to 431.9 mV (fs, 1.95 V, -40 C), where ours reads 409.6 mV. At tt, 1.8 V and 27 C it reads 296.8 mV against our 315.8 mV.

Limits of the comparison
~~~~~~~~~~~~~~~~~~~~~~~~

- All three cells run on schematic netlists, so no wiring is in any figure. The kit's netlist gives no source and drain areas, so its devices have no junction leakage or capacitance. For scale, our ``bitcell_dvt`` with every ``ad``, ``as``, ``pd`` and ``ps`` set to 0 leaks 15.61 nA at ff, 1.95 V and 125 C instead of 15.65 nA.
- *SkyWater SKY130 PDK documentation*, Device Details, SRAM cells, states the SRAM models as valid for VDS and VGS from 0 to 1.8 V. The read SNM points at 1.95 V and the leakage point lie outside that range for the kit cell.
- No mismatch is run for any cell.

Design rules
------------

``build/kit_peer/rules.csv`` records the rules each cell was drawn under.

Our cells are drawn under the ordinary SKY130 rules and carry no memory-core layer. Each is checked clean between straps in Magic's full style and in the kit's KLayout deck (*Design review*, finding R7). ``signoff run --only drc`` on a configuration that includes ``signoff/bitcell.toml`` under another name, on the same work tree, found no violation in ``bitcell_dvt``, ``bitcell_svt`` or ``bitcell_strap``.

The kit cell is drawn under the SRAM core rules. Its GDS carries ``areaid.ce`` (81/2, named ``areaid.core`` in the kit's KLayout layer table) over the whole cell, and its ``.mag`` holds the layers ``npd``, ``npass``, ``ppu`` and ``corelocali``, from which Magic writes that mark (layer ``COREID`` in the sky130A technology file). *SkyWater SKY130 PDK documentation*, Design Rules, Layers (table C4b), gives ``areaid.ce`` as the memory core, for memory cells and approved on-pitch cells only. Its Periphery Rules flag P marks a rule that applies outside ``areaid.ce`` only, where a core rule may take its place. The kit's KLayout deck does so: for example diffusion may be 0.14 um wide inside ``areaid.ce`` (difftap.2) against 0.15 um outside (difftap.1), which the kit cell's 0.14 um access devices use. Device Details, SRAM cells, says the SRAM cells are built with smaller design rules and OPC, and that their cells and devices must not be used outside the IP. The project does not check the kit cell's layout.

Output
------

``build/kit_peer/peer.csv`` holds one line per cell and figure, after a header line:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Column
     - Contents
   * - cell
     - ``bitcell_dvt``, ``bitcell_svt`` or ``sky130_fd_bd_sram__sram_sp_cell_opt1``
   * - figure
     - ``area_um2``, ``hold_snm_mv``, ``read_snm_mv``, ``write_trip_mv``, ``read_current_ua`` or ``leakage_na``
   * - worst
     - the worst value over the row's points
   * - unit
     - um2, mV, uA or nA
   * - where
     - the point of the worst (``sf vdd=1.4 temp=125``), or the LEF SIZE for the area
   * - points
     - the number of points run (1 for the area)

Commands
--------

.. code-block:: sh

   tclsh cells/bitcell_dvt/kit_peer.tcl -jobs 2   # needs make views; writes build/kit_peer/
   tclsh tests/run.tcl tests/test_kit_peer.tcl

The 216 runs took 42 to 56 s on two cores (``taskset -c 2-7``, other jobs on the machine), and the tests about 3 s.

Layout of mux_slice
===================

``mux_slice`` is drawn in Magic by ``layout/mux_slice.tcl`` from the kit's own device
generators. The eight bit-line columns sit in a row at one pitch, and the level-2 column
closes the row on the right. Every column holds its level shifter at the bottom and its
switches above it, so each bit-line sees the same wiring.

.. image:: mux_slice.png

Floorplan
---------

Each column is built from rows of guard-ringed devices, bottom up:

#. the shifter's 1.8 V inverter (nfet, then pfet in a VDD well that runs along the slice),
#. the two pull-down nfets,
#. the two latch pfets in a VDDH well,
#. a channel where ON and ON_B jog across in metal3,
#. the switch nfets, force on the left and sense on the right,
#. a channel with the force group and sense group buses in metal3,
#. the switch pfets in a second VDDH well, each above its nfet,
#. the line wires and the pins on the top edge.

The force wire rises from the force gate and the sense wire from the sense gate. They
meet only on the LINE pin, which is therefore the Kelvin junction, and no force current
flows in metal that the sense path uses. The level-2 column has two force gates in
parallel and one sense gate, with FORCE_BUS and SENSE_BUS on separate pins, so the two
buses meet nothing. Supply rails run in metal1 on the guard-ring metal and are strapped
at the left end.

The force nfet is drawn with two fingers. LVS accepts the schematic's ``nf=1`` as well
as ``nf=2``, but only ``nf=2`` gives the schematic the junction areas of the drawn device.

Ports
-----

===================  ===================  =========================================
Port                 Layer, edge          Notes
===================  ===================  =========================================
LINE0 to LINE7       metal2, top          Kelvin junction of each bit-line
FORCE_BUS            metal2, top          over the two level-2 force gates
SENSE_BUS            metal2, top          over the level-2 sense gate
SEL1_0 to SEL1_7     metal2, bottom       level-shifter inputs
SEL2                 metal2, bottom       level-2 shifter input
VDD                  metal1, left         inverter rail
VDDH                 metal2, left         strap over the three VDDH rails
VSS                  metal2, left         strap over the three VSS rails
===================  ===================  =========================================

Building and checking
---------------------

Device sizes are variables at the top of the script. Copy them from the leaf schematics
whenever a schematic is resized, because LVS compares sizes within 1 %. Then run::

    make layout
    signoff run signoff/slice.toml

``make layout`` writes ``build/layout/mux_slice.gds`` and the LVS schematic
``build/netlist/mux_slice.spice``, which is ``spice/mux_slice.spice`` followed by the
``tg_force``, ``tg_sense`` and ``level_shifter`` netlists. The slice's schematic carries no wire
estimates: every whole-circuit bench takes the slice's wiring from its extraction. ``make layout-png`` redraws the picture above.

The configuration extracts resistance as well as capacitance, because contacts and local
interconnect are part of the force path. Its one row is the force-path resistance from
LINE0 to FORCE_BUS at ss_cold, from ``benches/slice_rpath.sp``. The planted fault
``tests/faults/slice_level2_force_missing.patch`` draws one level-2 force gate instead of
two, and ``tests/faults/tg_force_pfet_gate.patch`` ties a force switch pfet's gate to ON in the
switch schematic; LVS reports both.

Results
-------

The first line is the slice at the sizes of the first cut. The second was a trial of the same
script and configuration at 10.5 by 2 um, against a schematic netlist edited to match, run in a
scratch folder. The third is the slice as built now (force nfet 12 by 2 um in two fingers, sense
nfet 1 by 2 um, shifter latch pfets 0.42 by 4 um), from ``signoff run signoff/slice.toml`` on commit
a70a337, which ended SIGNOFF PASS with both planted faults caught by LVS.

======================  ===========  ==========  ======  ======================  ==========
Sizes                   Pitch        Area        DRC     LVS                     R (kOhm)
======================  ===========  ==========  ======  ======================  ==========
force nfet 4.5 by 1     8.46 um      2405 um2    clean   92 devices, 22 ports    2.51
force nfet 10.5 by 2    10.75 um     3405 um2    clean   92 devices, 22 ports    2.09
force nfet 12 by 2      12.46 um     3936 um2    clean   92 devices, 22 ports    1.82
======================  ===========  ==========  ======  ======================  ==========

The path resistance is the row's figure at ss_cold (limit 3 kOhm). Extracted with
capacitance only, the first two layouts give 2.37 and 2.03 kOhm, so contacts and local
interconnect add about 140 and 60 Ohm. The wiring capacitance of the whole slice is 308, 383
and 426 fF. The slice now measures 118.6 by 33.1 um; the level-2 column is 17.3 um wide.

Design failure notes
--------------------

Device placed off its channel
    The first build failed LVS (the SEL ports lacked the inverter gates) and DRC. The
    generator centres a device cell on its guard ring, so a device drawn with one gate
    contact row has its channel off the cell origin. The script now finds the channel
    from the gate layer of each generated cell and places the device by it.

Generator drawing in microns
    With Magic's units set to microns before a device is generated, the generator draws
    broken cells ("Mcon width must be at least 0.17um"). The script sets microns only
    while it measures a generated cell.

Pad clamps included from their xschem netlists
    Including the netlists of ``pad_clamp`` and ``sense_resistor`` in the bench gave
    1.47 kOhm in place of 2.37 kOhm at ss_cold. Those netlists write the diode area as
    ``area=36e12``, which signoff rewrites to 36 only in the cells that it supplies. Taken
    as written under the kit's ``scale=1u``, the clamp held the sense pad at 1.3 mV, so
    part of the line current left through the sense path and the measured resistance
    fell. The bench now draws its next stages from kit devices with the area in square
    micrometres.

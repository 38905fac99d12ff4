.. ----------------------------------------------------------------------------
.. switch_sizing.rst    datasheet of the switch array cells
.. ----------------------------------------------------------------------------

=========================
Switch array cells
=========================

This datasheet describes the generator ``aalvo::switch_array`` and the five
switch cells drawn with it for the channel. These are the H-bridge and
shorting switches SA, SC, HV, HG and SS, the DAC bit switches and the trim
bit switches. Every voltage drop below is from the schematics of the cells
at the slow corner (ss, 125 C, VDD = 3.0 V) unless a table names another,
and section 6 gives the commands that made each figure.


1 Generator
===========

``aalvo::switch_array NAME`` draws a row of switches, each with its own
inverter driver, so that a high control input closes the switch. Switch k,
counted from 0, has the ports Ak and Bk for its terminals and Ck for its
control, and the cell adds VDD and VSS. Every port is labelled on Metal1 in
the top cell with the library's ``port`` procedure.

The options are listed in the table below. Widths are totals over a unit's
fingers, as LVS compares them, and every length and width is in µm on the
0.005 µm grid. A bad value stops the generator before it draws anything,
with a message that names the option and its legal range.

==================  ========================================================  ========
Option              Legal values                                              Default
==================  ========================================================  ========
``-type``           nmos, pmos or gate (transmission gate)                    required
``-width``          0.3 to 10 per finger, of the unit's NMOS for a gate       required
``-length``         0.45 to 10 for nmos and gate, 0.4 to 10 for pmos          required
``-fingers``        1 to 64 fingers in a unit switch                          1
``-weights``        1 to 16 switches of 1 to 64 units, 256 fingers at most    required
``-pmos_width``     0.3 to 10 per finger, gate only, 0 for ``-width``         0
``-pmos_length``    0.4 to 10, gate only, 0 for ``-length``                   0
``-ring``           0, 1 or 2 guard rings around the switches                 0
==================  ========================================================  ========

Switch k has its weight times the unit's fingers, each of the unit's finger
width, in one row. The weights {1 1 1} give equal switches and {1 2 4 8}
binary-weighted ones. Until the package loads the file itself, a script
sources lib/aalvo/switch_array.tcl after ``package require aalvo``.


2 Drawing
=========

Each cell holds two parts. The switches lie in a subcell NAME_switches with
their body ties, and the drivers lie in one row below them with a substrate
tie rail at VSS and an NWell tie rail at VDD. Every inverter has an NMOS of
0.6/0.45 and a PMOS of 1.2/0.45 on one poly gate.

The drive of each type is given in the table below. In a transmission gate
the PMOS gate is taken from the first inverter and the NMOS gate from the
second, so the control input loads one small inverter only and both switch
gates swing between the rails.

======  =====================================  ===========================
Type    Switch gate drive                      Inverters per switch
======  =====================================  ===========================
nmos    control through two inverters          2
pmos    control through one inverter           1
gate    NMOS through two, PMOS through one     2
======  =====================================  ===========================

With ``-ring 1`` or ``-ring 2``, ``aalvo::guard_ring`` wraps the subcell of
switches in a cell NAME_rings, and the drivers stay outside the rings. The
drivers have no diffusion on E1 or E2, and an NWell-tie ring fills its hole
with NWell, which would hold their NMOS. Around NMOS switches the inner ring
has substrate ties at VSS and the outer ring NWell ties at VDD. Around PMOS
switches the order is the reverse. A transmission gate takes the NMOS
order, because its NMOS must not lie in NWell. Its PMOS keeps its own NWell
tie strip along the far side of its well, and the inner substrate-tie ring
then collects the holes that its drain injects when E1 rises above VDD, as
the outer ring of a PMOS does.

The gate wires and two rail wires cross the rings on Metal2. The rail wires
join the drivers' rails, the rings and the switches' ties of the same net
with vias. Magic writes nBuLay over every NWell, and the kit's rule NBL.e
keeps nBuLay 1.0 µm from N+ diffusion of another net, so every NMOS
diffusion stands 1.0 µm from NWell instead of the 0.62 µm of the NWell rule.


3 Terminal voltages
===================

The voltages that each switch sees follow from the plan of the channel
(architecture, sections 3.1 to 4.2). In the anodic phase E2 is tied to VSS
through HG, and E1 rises from about 0 V at the start of a phase into
1 kOhm to 1.33 V at code 8 and 2.5 V at full scale into 25 kOhm. In the
cathodic phase E2 is tied to VDD through HV, so E1 falls from about 2.9 V
into 1 kOhm to 1.67 V at code 8 and 0.5 V at full scale into 25 kOhm. The
sink then stands out of compliance, but SC is sized down to that point.

The table below gives the range over which each switch was swept and the
current that it must pass. For the DAC and trim bits it gives the current
of the largest bit. Each smaller bit carries less current in a switch
narrower in the same proportion.

======  ==================  ===============================  ==============
Switch  Terminals           Range swept                      Current
======  ==================  ===============================  ==============
SA      SRC to E1           E1 from 0 to 2.5 V               96 µA
SC      E1 to SNK           E1 from 0.5 to 3.0 V             96 µA
SS      E1 to E2            E2 from 0 to 2.5 V, both ways    96 µA
HV      VDD to E2           E2 at VDD                        96 µA
HG      E2 to VSS           E2 at VSS                        96 µA
DAC     XP to a cascode     XP from 1.9 to 2.5 V             5.12 µA (bit 3)
Trim    trim to MOP drain   MOP drain from 1.9 to 2.5 V      9.6 µA (bit 4)
======  ==================  ===============================  ==============

SA, SC and SS must pass current anywhere from near VSS to near VDD. An NMOS
with its gate at 3.0 V cannot do that near the top of the range, nor a
PMOS with its gate at 0 V near the bottom, so all three are transmission
gates. HV has its source at VDD and HG at VSS, so one device of the
matching type serves each. The DAC bits pass current at node XP, about
VDD - 0.85 V. There an NMOS alone of the size of bit 3 passes 0.035 µA with
20 mV across it, against the 5.12 µA needed, so the DAC bits are
transmission gates too and keep working if the switch moves to the low side
of the cascode. The trim bits sit at the drain of MOP near XP's voltage and
are PMOS.


4 Sizes and drops
=================

Each H-bridge switch is sized for a drop of at most 20 mV at 96 µA. The
table below gives the chosen sizes and the largest drop over the range of
section 3. The transmission gates drop most near 1.9 V (SA at E1 =
1.93 V, SC at E1 = 1.95 V), where the NMOS half has little gate drive left
and the PMOS half sees the body effect of a source 1.1 V below its well.
SS is the same gate as SA and SC, and its drop is 15.36 mV in both
directions.

======  ==============  ====================================  ===========  =========
Switch  Type            Size (total W / L in µm, fingers)     Drop (mV)    Limit
======  ==============  ====================================  ===========  =========
SA      gate            NMOS 32/0.45 and PMOS 80/0.4, 8 each  15.36        20 mV
SC      gate            NMOS 32/0.45 and PMOS 80/0.4, 8 each  15.36        20 mV
SS      gate            NMOS 32/0.45 and PMOS 80/0.4, 8 each  15.36        20 mV
HV      pmos            50/0.4 in 5                           14.73        20 mV
HG      nmos            16/0.45 in 4                          13.22        20 mV
DAC     gate            unit NMOS 0.6/0.45 and PMOS 1.2/0.4   6.27         none set
                        in 1, weights 1 2 4 8
Trim    pmos            unit 1/0.4 in 1, weights 1 2 4 8 16   8.30         none set
======  ==============  ====================================  ===========  =========

Every bit of the DAC and trim switches drops the same, 6.27 mV and
8.30 mV, because each bit's width grows with its current. These drops are
small beside the headroom of the cascodes and the trim devices, and equal
drops keep the bits matched.

The same bench at five other corners gave the smaller drops of the table
below, so the slow corner at 125 C sizes every H-bridge switch.

=====================  ===========  =========  =========
Corner                 SA, SC, SS   HV (mV)    HG (mV)
                       (mV)
=====================  ===========  =========  =========
ss, 125 C, 3.0 V       15.36        14.73      13.22
fs, 125 C, 3.0 V       12.95        12.76      11.95
sf, 125 C, 3.0 V       12.12        10.27      12.80
ss, -40 C, 3.0 V       12.94        11.34      7.40
ff, 125 C, 3.0 V       10.25        9.43       11.52
tt, 27 C, 3.3 V        9.45         9.04       8.52
=====================  ===========  =========  =========


5 Cells
=======

The five cells are drawn by cells/build_switches.tcl, have hand-written
schematics in cells/, and are held to the kit's KLayout DRC deck, LVS and
extraction by signoff/scratch_switches.toml. The table below gives each
cell with the switches it holds, its ports and its area as signoff reports
it (CELL.area_um2).

================  ====================  ======================  ===========
Cell              Switches              Ports                   Area (µm²)
================  ====================  ======================  ===========
hbridge_gate      SA, SC, SS, 2 rings   A0 to C2, VDD, VSS      1307.1
hbridge_pmos      HV, 2 rings           A0, B0, C0, VDD, VSS    367.26
hbridge_nmos      HG, 2 rings           A0, B0, C0, VDD, VSS    295.11
switch_dac        4 DAC bits            A0 to C3, VDD, VSS      410.5
switch_trim       5 trim bits           A0 to C4, VDD, VSS      414.61
================  ====================  ======================  ===========

In hbridge_gate, switch 0 is SA (A0 on SRC, B0 on E1), switch 1 is SC (A1
on E1, B1 on SNK) and switch 2 is SS (A2 on E1, B2 on E2). In hbridge_pmos
A0 is VDD and B0 is E2, and in hbridge_nmos A0 is E2 and B0 is VSS. The
three H-bridge cells together take 1970 µm², against the 2,000 µm² of the
plan's area estimate (architecture, section 4.4).

All five cells pass drc, lvs and pex in the scratch run of section 6. The
drops of section 4 are from the schematics, without the resistance of the
wiring, which signoff extracts only where a cell asks for "rc".


6 Commands
==========

Every command below runs in the project's root. The first builds the cells,
the second signs them off, the third prints every figure of sections 3 and
4, and the fourth runs the generator's tests inside Magic.

.. code-block:: sh

   export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       cells/build_switches.tcl </dev/null
   signoff run signoff/scratch_switches.toml --only drc,lvs,pex -v
   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/switch_ron.sp
   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       tests/switch_array.tcl </dev/null

The other corners of section 4 came from copies of the bench with the
corner section, temperature and supply replaced, as below.

.. code-block:: sh

   for corner in "fs 125 3.0" "sf 125 3.0" "ss -40 3.0" "ff 125 3.0" "tt 27 3.3"; do
       set -- $corner
       sed "s/mos_ss/mos_$1/; s/^.temp 125/.temp $2/; s/vdd=3.0/vdd=$3/" \
           benches/switch_ron.sp > /tmp/switch_ron_$1.sp
       SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b /tmp/switch_ron_$1.sp
   done

The bench benches/switch_ron.sp loads the kit's corner library
cornerMOShv.lib, section mos_ss, at 125 C with VDD at 3.0 V, and includes
the five schematics. It prints sa_drop_mv, sc_drop_mv, ss_forward_mv,
ss_reverse_mv, hv_drop_mv, hg_drop_mv, the drop of each DAC and trim bit,
the voltage of E1 at the worst drop of SA and SC, and the current of an
NMOS alone at XP.

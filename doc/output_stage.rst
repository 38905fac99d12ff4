.. ----------------------------------------------------------------------------
.. output_stage.rst    parked output stage, compensation and switch order
.. ----------------------------------------------------------------------------

Output stage between and within phases
======================================

Both conveyor loops of the channel stay in regulation while EN is high.
Between phases the parking switch PA ties SRC to VSS and PC ties SNK to VDD, so each half's keep-alive current flows through its output cascode and neither amplifier runs to a rail.
A phase therefore starts from a regulated loop, and its cascode gate moves only by the change of its own gate voltage with the current.
This note gives the design of the output stage, its loop gain over the corners, the operating point of the idle channel, and the figures of the pulse and switch-state benches on the schematic channel/stim_channel.spice.

1 Design
--------

1.1 Parking and keep-alive
~~~~~~~~~~~~~~~~~~~~~~~~~~

Three long NMOS devices in series (0.3/10 each) draw a keep-alive current of about 30 nA from XP and from the polarity mirror's input.
The output devices carry ten times that, about 0.3 uA in each half, through their parking switch.
PA is an NMOS of 4/0.45 and PC a PMOS of 10/0.4, each driven through inverters so that a high control closes it.
They carry the whole output current for the few ns that a phase switch and its parking switch overlap.

1.2 Switch order
~~~~~~~~~~~~~~~~

Each phase runs a chain of three delay stages, and the switch controls decode its taps.
A delay stage is a minimum-length inverter (NMOS 0.3/0.45, PMOS 0.6/0.4) loaded by an NMOS and a PMOS capacitor of 10/10 to the rails, followed by a second minimum-length inverter.
Table 1 gives the decode, where d is one stage's delay and T the length of the phase.

.. list-table:: Table 1. Switch intervals of a phase that starts at 0 and ends at T
   :header-rows: 1
   :widths: 20 30 50

   * - Switch
     - Closed or open
     - Decode of the taps
   * - HG
     - open from 0 to T + 3d
     - NOR of C0 and C3
   * - HV
     - closed from d to T + 2d
     - OR of C1 and C2
   * - SC
     - closed from 2d to T + d
     - AND of C1 and C2
   * - PC
     - open from 3d to T
     - NAND of C0 and C3
   * - SA
     - closed from d to T + 2d
     - OR of A1 and A2
   * - PA
     - open from 2d to T + d
     - NAND of A1 and A2
   * - SS
     - open while either chain is busy
     - closed with SHORT or EN low once A0, A3, C0 and C3 are all low

A phase's first tap waits until the other phase's chain has run down, so a direct change from one phase to the other passes through idle.

1.3 Amplifiers and compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each amplifier has two stages: an input pair with a mirror load, biased at 0.64 uA, and a common-source output stage biased at 1.28 uA.
Three MIM plates of 10 x 10 um (cap_cmim, about 0.45 pF) compensate each amplifier.
A long MOS device in triode lies in series with the plates, a PMOS of 1/10 with its gate at VSS in the source amplifier and an NMOS of 0.5/10 with its gate at VDD in the sink amplifier.
Its resistance of the order of 100 kOhm moves the zero of the Miller capacitor into the left half-plane.

Three designs of the output stage were simulated on the way.
With the output stage at 0.64 uA and six plates, the cascode gate slewed at about 0.4 V/us and the current took up to 2.3 us to settle at ss_hot_low.
A switched boost of the tail and output currents during the phase raised the unity-gain frequency to 50 MHz to 75 MHz, where the series resistor no longer compensated, and the source loop's margin fell below zero at every corner.
The design in use keeps the output stage at 1.28 uA and halves the capacitor.

2 Loop gain
-----------

The deck benches/loop_gain.sp holds both halves of the conveyor with the channel's own subcircuits: bias, dac_array with switch_dac, source_mirror, switch_trim at code 16, polarity_mirror, sink_mirror, amp_source, amp_sink, hbridge_gate for SA and SC, and park_source and park_sink for PA and PC.
The electrode is its resistor to a source at the capacitor's end-of-phase voltage.
Each loop is broken between its amplifier's output and the cascode gate by an inductor of 1 GH, and a capacitor of 1 F drives the gate with the AC source.
The loop gain is ``-v(OUT) / v(CAS)``, and the margin is 180 degrees plus its phase where its magnitude is 1.
The figures came from these commands, run from the project's root on commit 5fed1f6.

.. code-block:: sh

   export PDK=ihp-sg13g2
   mkdir -p build/loop_tt && cd build/loop_tt
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
   printf '.lib %s/cornerMOShv.lib mos_tt\n.lib %s/cornerCAP.lib cap_typ\n.temp 27\n.param vdd = 3.3\n' $models $models > corner.spice
   ngspice -b ../../benches/loop_gain.sp

The other corners take mos_ss with cap_wcs at 125 C and 3.0 V, mos_ff with cap_bcs at -40 C and 3.6 V, and mos_sf and mos_fs at 27 C and 3.3 V.
Table 2 gives the phase margin and unity-gain frequency of the source loop.

.. list-table:: Table 2. Source loop, margin in degrees and unity-gain frequency in MHz
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Code 1, 1 kOhm
     - Code 15, 1 kOhm
     - Code 8, 25 kOhm
     - Parked
   * - tt
     - 120.9, 2.69
     - 123.6, 2.97
     - 122.9, 2.89
     - 103.6, 2.21
   * - ss_hot_low
     - 136.3, 2.67
     - 139.6, 3.51
     - 138.9, 3.22
     - 115.8, 1.82
   * - ff_cold_high
     - 108.5, 3.21
     - 110.4, 3.44
     - 109.8, 3.38
     - 92.2, 2.75
   * - sf
     - 117.3, 2.51
     - 120.0, 2.74
     - 119.2, 2.68
     - 101.4, 2.12
   * - fs
     - 125.1, 2.97
     - 128.0, 3.34
     - 127.2, 3.22
     - 106.1, 2.33

Table 3 gives the sink loop in the same way.

.. list-table:: Table 3. Sink loop, margin in degrees and unity-gain frequency in MHz
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Code 1, 1 kOhm
     - Code 15, 1 kOhm
     - Code 8, 25 kOhm
     - Parked
   * - tt
     - 97.1, 1.64
     - 98.7, 1.73
     - 98.2, 1.70
     - 90.8, 1.50
   * - ss_hot_low
     - 106.6, 1.21
     - 108.9, 1.28
     - 108.2, 1.26
     - 100.1, 1.09
   * - ff_cold_high
     - 89.4, 2.18
     - 90.3, 2.28
     - 89.9, 2.25
     - 82.8, 1.98
   * - sf
     - 98.7, 1.67
     - 100.4, 1.75
     - 99.8, 1.73
     - 92.1, 1.52
   * - fs
     - 95.5, 1.62
     - 97.0, 1.70
     - 96.6, 1.68
     - 89.5, 1.47

The lowest margin is 82.8 degrees, the sink loop parked at ff_cold_high, against the 45 degrees asked for at every corner and the 60 degrees aimed at for full scale.
Margins above 90 degrees come from the series resistor's zero, which lies near the unity-gain frequency.
The gain margin was not measured.

The unity-gain frequency was checked once against a hand calculation at tt, code 15.
The follower MCP passes the cascode gate's voltage to the mirror output with a gain near 1, so the loop crosses where the amplifier's input transconductance meets the compensation capacitor, f = gm1 / (2 pi Cc).
Three plates of 10 x 10 um at 1.5 fF/um2 and 40 aF/um of edge give Cc = 0.455 pF.
Each input device carries half the tail's 0.64 uA, and in moderate inversion (inversion coefficient 0.46 for the NMOS pair of 8/2 with a current factor of about 100 uA/V2, 1.5 for the PMOS pair at about 31 uA/V2, slope factor 1.3) gm1 is 7.1 uS and 5.3 uS.
That gives 2.5 MHz for the source loop and 1.85 MHz for the sink loop, against the bench's 2.97 MHz and 1.73 MHz, within 20 %.
The pulse bench's ripple at code 1 (section 5) is the transient check that no loop rings.

3 Operating point
-----------------

The bench benches/idle_op.sp solves the idle channel's operating point with the hook-up of benches/hookup.spice, with SHORT low and with SHORT high, EN high, code 15 and trim 16, at every corner. No row reads it, so ``signoff run`` leaves it out and ``signoff sim`` runs it.
The first Newton solve from the all-zero guess meets a singular matrix, which KLU names at node e1.
In that guess every switch on E1 is off and the electrode capacitor is open at DC, so E1, EM, EC and E2 have no DC path.
The option noopiter skips that solve and goes straight to gmin stepping. benches/pulse_train.spice, the states bench, the linearity bench and the calibration deck set it.
Table 4 gives the result of ``signoff sim signoff/stim_channel.toml idle_op --schematic --samples 0`` on the commit that added the bench.

.. list-table:: Table 4. Idle operating point, VDD current with IREF in uA
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - SHORT low
     - SHORT high
     - Warnings
   * - tt
     - 7.787
     - 7.787
     - none
   * - ss_hot_low
     - 7.829
     - 7.830
     - none
   * - ff_cold_high
     - 7.776
     - 7.776
     - none
   * - sf
     - 7.791
     - 7.792
     - none
   * - fs
     - 7.784
     - 7.784
     - none

With SHORT low E1 floats between the off switches, so its voltage in the operating point is set by their leakage and varies from corner to corner.
Every bench therefore starts with SHORT high, which holds E1 at E2 and the capacitor discharged.

4 Transients that stop
----------------------

Some channel transients stop with "Timestep too small".
With ``set ngdebug`` ngspice reports every node as NaN from the first Newton iteration of the failing step, while the last accepted solution is finite and within the rails.
The node that its message names, IREF, is only the first node of the flattened netlist, which the convergence test meets first, and ``where`` finds no unconverged node.
The step falls a few ns into a logic or switch edge, and a smaller maximum step does not cure it. Of 8 calibration pulses at trim code 16 that stopped at a 1 us step in one sign-off run, 5 stopped again at 0.2 us and 4 of those at 0.05 us.
The failure moved, and did not go away, under each of these changes: the KLU solver, gmin of 1e-10 and 1e-9, rshunt of 1e12, 1e11 and 1e10, abstol of 1e-10 with vntol of 1e-5, pivrel and pivtol, an ideal capacitor in place of the MIM, ideal capacitors in the delay stages, 2 fF on the internal nodes of the gate stacks, 1 GOhm or 1 pF from E1 and E2 to ground, 10 ns control edges, and smaller maximum steps.
Taking blocks out of a copy of the channel (the control, the H-bridge, the sink half, the amplifier, the trim switches) lowered the rate of stops but removed none of them, so the cause is not known device by device.

A capacitance on the reference input helps at code edges.
A deck that steps code 0 to code 1 with a 100 ns edge at ff_cold_high, run at 24 maximum steps from 0.4 us to 1 us, stopped in 16 of the 24 runs with the ideal current source alone, and in none with 0.1 pF or 1 pF from IREF to VSS, where the reference line's wiring and source put some anyway.
In the sign-off run, the linearity bench's 45 runs needed 17 retries without it and 2 with it.
benches/hookup.spice therefore carries 1 pF on IREF for every bench; the phase edges of the calibration pulses still stop about as often as before.

The benches keep running by their integration order and by retrying.
The pulse bench integrates with second-order Gear at trtol=1, so that ringing is not damped away.
The other transient benches integrate by backward Euler, as the sign-off header sets it, and run through benches/transient.py, which runs a deck again at 0.7, 0.45, 0.3 and 0.2 times its steps when a transient stops.
With second-order Gear in place of backward Euler, one sign-off run lost the compliance figure at two corners and the switch-state figures at sf, every retried step stopping, against no stop at all in those benches by backward Euler.
The calibration routine runs its pulses by the trapezoidal rule, which took about a third of the Newton iterations of backward Euler, and reruns a stopped pulse in a fresh ngspice at 0.7 us, then by backward Euler at 1 us and 0.7 us.
It takes each phase's charge from the electrode capacitor's voltage, because the trapezoidal rule rings in branch currents: at ff_cold_high the integral of the E1 current came out 0.2 % low, and the capacitor's charge agreed with backward Euler and with a run at a tenth of the step within 1e-5.
In one run at tt and its 40 Monte Carlo samples, 19 of about 80 such pulses stopped once or twice and went through on a retry.
A charge tolerance (chgtol) of 1 pC cut one calibration transient's time by four, with the phase charges unchanged to 0.002 %, but with it the fullscale, compliance and supply transients stopped at ff_cold_high at every retried step, so the benches keep the default.

5 Pulse bench
-------------

The bench runs four transients at a 50 ns maximum step: two pulses at code 15 into 1 kOhm, two at code 8 into 25 kOhm, one at code 1 into 1 kOhm, and one at code 15 into 25 kOhm, which leaves compliance at ss_hot_low.
benches/pulse.py measures each from its raw file.
Each phase is measured in a window that starts where the phase input (ANODIC or CATHODIC) rises through VDD/2 and ends at the last time point at which the input still stands at its high level, within 0.1 %, before it falls.
Settling is the time from the start of the window until the E1 current stays within 1 % of its mean over the window's last 5 us, on the second pulse.
Ripple is the span of the E1 current over the window's last 50 us, in % of its mean.
The edge charge is the integral of the whole E1 current from the end of the window until the phase switch's control (SA or SC) falls through VDD/2.
It is printed for each case and phase, and as edge_charge_fc, the largest magnitude over the cases, and no row reads it.
Excursion is the largest step past VDD or VSS of any channel node but E1 and E2.

The bench saves every node of the netlist that it runs on, which it reads from $SIGNOFF_NETLIST with benches/channel_nodes.py at run time.
On the schematic these are its 135 nets, named down the hierarchy (xdut.xbias.kn1).
On the extraction they are its 2,673 nodes, every piece of an extracted net included (xdut.xbias_kn1, xdut.vdd__label0xn1344), and the pieces of E1 and E2 count as the electrode.
ngspice drops the .save of an unknown node without an error, so the bench fails when a raw file lacks any probed node.
``python3 benches/pulse.py --check-probes`` as the bench's command runs each case for 1 us and checks only that every probe was saved.
Run so through signoff at tt on the extraction of build/channel/stim_channel_rc.spice, every case saved all 2,678 vectors.

Table 5 gives the figures of ``signoff run signoff/stim_channel.toml`` in the clean-clone run of .ci/run on commit cdffba1, whose window still ended at the middle of the phase input's fall.

.. list-table:: Table 5. Pulse bench on the schematic
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - settle_us
     - ripple_pct
     - excursion_v
     - excursion_out_v
     - Net of the largest excursion
   * - tt
     - 0.460
     - 0.0141
     - 0.206
     - 1.889
     - xdut.xctl.idle_a
   * - ss_hot_low
     - 0.580
     - 0.0055
     - 0.190
     - 1.817
     - xdut.xhb.cb2
   * - ff_cold_high
     - 0.383
     - 0.0436
     - 0.240
     - 0.399
     - xdut.xbits.ct3
   * - sf
     - 0.464
     - 0.0128
     - 0.211
     - 1.930
     - xdut.xctl.xpc.nab
   * - fs
     - 0.453
     - 0.0156
     - 0.227
     - 0.369
     - xdut.xbits.ct3

Settling is met with at least 0.42 us to spare against the 1 us of the row, and ripple by a factor of 23 against 1 %, the largest at ff_cold_high in the cathodic phase of code 15 into 1 kOhm.
The longest settling is the anodic phase of code 8 into 25 kOhm at ss_hot_low.
The excursion is met at every corner, the largest 0.240 V on the gate net of the DAC's bit 3 switch at ff_cold_high (section 7).
Over the in-compliance cases the cascode gates CASP and CASN stay at least 0.70 V inside the rails, and the delay stages' nets within 3 mV of them.
Full scale into 25 kOhm, out of compliance at ss_hot_low, drives a cascode gate up to 1.93 V past a rail; it gates nothing.
One of the 20 transients was run again at a smaller step.

With the window ending before the input's fall, ``signoff sim signoff/stim_channel.toml pulse --corner tt`` on the schematic saved 140 vectors and gave settle_us 0.460, ripple_pct 0.0141, excursion_v 0.206 and excursion_out_v 1.889, the figures of Table 5 to its last digit.
Table 6 gives the edge charges of that run.

.. list-table:: Table 6. Edge charge at tt on the schematic, fC
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Cathodic
     - Anodic
   * - fullscale_1k
     - 331.9
     - 942.3
   * - code8_25k
     - -54.7
     - 500.3
   * - code1_1k
     - 11.6
     - 76.6
   * - fullscale_25k
     - -118.5
     - 943.0

At full scale into 1 kOhm, SA opens 18.8 ns after the anodic input starts to fall.
Over that interval the current falls from 96 uA to about 75 uA in the first 10 ns, and stays near 10 uA for the rest.
At the end of the cathodic phase the current reverses to about +54 uA within 2 ns of the input's fall and holds there until SC opens 9.7 ns after it, so the cathodic charge has the anodic sign.

6 Switch states
---------------

benches/states.sp steps through every state of the switch table, both phases together and EN falling in a cathodic phase.
Table 7 gives its figures from the same run.

.. list-table:: Table 7. Switch-state bench on the schematic
   :header-rows: 1
   :widths: 16 12 12 12 14 12 12 12

   * - Corner
     - state_errors
     - overlap_count
     - order_errors
     - break_before_make_ns
     - gap_charge_nc
     - residual_mv
     - supply_spike_ma
   * - tt
     - 0
     - 0
     - 0
     - 8.96
     - 0.00093
     - 0.263
     - 2.22
   * - ss_hot_low
     - 0
     - 0
     - 0
     - 12.50
     - 0.00100
     - 0.212
     - 1.41
   * - ff_cold_high
     - 0
     - 0
     - 0
     - 6.48
     - 0.00092
     - 0.380
     - 3.28
   * - sf
     - 0
     - 0
     - 0
     - 8.52
     - 0.00095
     - 0.266
     - 2.27
   * - fs
     - 0
     - 0
     - 0
     - 8.91
     - 0.00092
     - 0.262
     - 2.16

Every state is right, HV and HG never close together, and the 35 order checks of the sequence find no handover out of order at any corner.
The gap charge is at most 0.00100 nC against 0.05 nC, and the residual after SHORT at most 0.380 mV against 10 mV.
supply_spike_ma is the largest VDD current within 1 us after a handover, which includes the charging of the switch gates and of the electrode pins when HV closes; the order checks show no handover that joins the rails.

7 Rail excursion
----------------

On the first schematic with parking, the largest excursion at every corner came from the gate nets of the H-bridge switches, up to 0.57 V at fs.
Their drivers were the switch_array generator's minimum inverters (0.6/0.45 and 1.2/0.45), and the overlap capacitance of the 32 um and 80 um switches coupled the electrode's edges onto them.
The generator now takes the inverters' widths as options (-driver_width, and -driver_pmos_width, twice the first when not given), and the H-bridge cell hbridge_gate has inverters of 3.6/0.45 and 7.2/0.45, six times the minimum.
The runs below are `signoff sim signoff/stim_channel.toml pulse --schematic --samples 0` on the schematic of commit 55429fc with the drivers and parking switches changed as the table says; the figure is the largest excursion over the four cases at each corner, and its net.

.. list-table:: Largest excursion by driver width and parking switch width
   :header-rows: 1

   * - drivers
     - PA / PC
     - worst
     - net, corner
     - stopped transients
   * - 4x
     - 4 / 10 um
     - 0.417 V
     - xhb.cb2, fs
     - 0 of 20
   * - 6x
     - 4 / 10 um
     - 0.311 V
     - snk, ff_cold_high
     - 0 of 20
   * - 8x
     - 4 / 10 um
     - 0.302 V
     - snk, fs (fs and ff_cold_high run)
     - the code 8 case at ff_cold_high at all four steps
   * - 8x
     - 8 / 20 um
     - 0.240 V
     - xbits.ct3, ff_cold_high
     - 6
   * - 6x
     - 8 / 20 um
     - 0.240 V
     - xbits.ct3, ff_cold_high
     - 3

Four-times drivers let HV's lift of E2 at the cathodic start kick the shorting switch's PMOS gate net (xhb.cb2) above VDD through the 80 um switch's overlap capacitance.
Wider drivers hold that net, but open SA and SC faster: at the end of a phase the parking switch has already closed, and the opening switch's channel charge and gate edge kick SRC below VSS and SNK above VDD against the parking switch alone.
With eight-times drivers SNK rose 0.302 V above VDD at fs, and at ff_cold_high the code 8 case stopped at every step.
Parking switches of twice the width, PA 8/0.45 and PC 20/0.4, hold SRC and SNK within 0.21 V of their rail at every corner, and the largest excursion is then 0.240 V on the gate net of the DAC's bit 3 switch at ff_cold_high.
Of the five corners' twenty transients with six-times drivers, three were run again (the code 1 case at ff_cold_high, which stopped 6.5 ns into the first cathodic start at the first three steps and ran through at the fourth), against six with eight-times drivers, so six times the minimum is drawn, and benches/transient.py keeps a fifth step of 0.2 times the first.

With wider drivers the largest excursion moved to the internal node of the NMOS stack of each phase decode (a NAND3 of the phase input, the other phase's inverted input and EN), at 0.335 V below VSS.
That node lay between the device of the decode's own phase input at the top, off while its phase is off, and the device of the other phase's inverted input in the middle, whose falling edge at the other phase's start coupled the node down while it was cut off at both ends.
A stand-alone deck of the two decodes at ff_cold_high gave the node 0.344 V below VSS in that order, 0.41 V above VDD with EN at the top, and at most 16 mV past a rail with the other phase's inverted input at the top and the phase's own input in the middle, which is the order now drawn.

8 Extracted amplifier
---------------------

The source loop was run again at tt with the cells amp_source and source_mirror as extracted by ``signoff run signoff/primitives.toml --only pex`` on commit cdffba1, each netlist in place of its cell's schematic in a copy of the channel, and with both together.
The commands are those of section 2, run on a copy of benches/loop_gain.sp beside copies of channel/ and cells/ in which build/signoff/primitives/netlists/amp_source.spice and source_mirror.spice replace the schematics.
Table 8 gives the margin in degrees and the unity-gain frequency in MHz.

.. list-table:: Table 8. Source loop at tt, schematic against extracted cells
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cells
     - Code 1, 1 kOhm
     - Code 15, 1 kOhm
     - Code 8, 25 kOhm
     - Parked
   * - schematic
     - 120.9, 2.69
     - 123.6, 2.97
     - 122.9, 2.89
     - 103.6, 2.21
   * - amp_source extracted
     - 106.4, 2.54
     - 108.0, 2.77
     - 107.6, 2.71
     - 91.2, 2.13
   * - source_mirror extracted
     - 112.3, 2.21
     - 120.0, 2.82
     - 117.9, 2.68
     - 87.8, 1.51
   * - both extracted
     - 100.2, 2.15
     - 105.1, 2.67
     - 103.7, 2.55
     - 79.4, 1.48

The amplifier's wiring adds 47 fF to its mirror node LOAD and 44 fF to STAGE, and the mirror pole at LOAD, with about 5 uS from the 2/2 load device at 0.32 uA, moves to about 10 MHz, which takes some 15 degrees at the crossing.
The mirror's wiring adds 334 fF to the gate node G of MXP and MOP and 445 fF to XMOP, which lowers the crossing at code 1 and parked, where the DAC current alone charges G.
With both cells extracted the lowest margin is 79.4 degrees, parked, against the 45 degrees asked for.
Both loops were then run with amp_source, source_mirror, amp_sink and sink_mirror all extracted, in the same way, at tt and at ff_cold_high, where the schematic's margins are lowest.
Table 9 gives the margins in degrees, with the schematic's from Tables 2 and 3 in brackets.

.. list-table:: Table 9. Both loops with the four cells extracted, margin in degrees
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Loop, corner
     - Code 1, 1 kOhm
     - Code 15, 1 kOhm
     - Code 8, 25 kOhm
     - Parked
   * - source, tt
     - 100.2 (120.9)
     - 105.1 (123.6)
     - 103.7 (122.9)
     - 79.4 (103.6)
   * - sink, tt
     - 91.5 (97.1)
     - 93.0 (98.7)
     - 92.5 (98.2)
     - 83.7 (90.8)
   * - source, ff_cold_high
     - 89.4 (108.5)
     - 93.0 (110.4)
     - 91.8 (109.8)
     - 69.2 (92.2)
   * - sink, ff_cold_high
     - 83.4 (89.4)
     - 84.2 (90.3)
     - 83.7 (89.9)
     - 75.2 (82.8)

The lowest margin with the extracted cells is 69.2 degrees, the source loop parked at ff_cold_high, against the 45 degrees asked for, and full scale keeps at least 84 degrees against the 60 aimed at.
The other three corners have not been run with extracted cells, and the channel's own wiring between the cells is not drawn yet.

.. ----------------------------------------------------------------------------
.. channel_runs.rst    present figures and earlier runs of the channel
.. ----------------------------------------------------------------------------

Channel runs
============

The channel's rows are held to its schematic until the layout is drawn.
Section 1 gives the present figure of every row, from the sign-off run named there.
The sections after it record the runs of the schematic as commit fe702c2 left it, before both conveyor loops were kept in regulation between phases, and their figures are those of that schematic.
The note Output stage between and within phases gives the present design of the output stage and its runs.

1 Present figures
-----------------

Table 1 gives the worst figure of every row over the five corners, or over the 40 Monte Carlo samples for the rows that name them, from ``signoff run signoff/stim_channel.toml`` in the clean-clone run of .ci/run on commit cdffba1.
Every row is met on the schematic, and each stays pending because the channel layout is not drawn.
The last four rows are stretch rows.

.. list-table:: Table 1. Rows of the specification on the schematic
   :header-rows: 1
   :widths: 22 22 16 8 16 16

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - State
   * - fullscale_source
     - at least 91.2, at most 100.8
     - 96.3998
     - uA
     - ff_cold_high
     - met
   * - fullscale_sink
     - at least 91.2, at most 100.8
     - 97.4244
     - uA
     - ff_cold_high
     - met
   * - dnl
     - at most 0.5
     - 0.01195
     - LSB
     - ff_cold_high
     - met
   * - dnl_mc
     - at most 0.5
     - 0.11107
     - LSB
     - tt sample 22
     - met
   * - inl
     - at most 0.5
     - 0.02703
     - LSB
     - ff_cold_high
     - met
   * - inl_mc
     - at most 0.5
     - 0.10047
     - LSB
     - tt sample 3
     - met
   * - mismatch
     - at most 2
     - 0.2093
     - %
     - ff_cold_high
     - met
   * - mismatch_mc
     - at most 2
     - 0.361
     - %
     - tt sample 10
     - met
   * - trim_down
     - at least 8
     - 9.9992
     - %
     - fs
     - met
   * - trim_up
     - at least 8
     - 9.3733
     - %
     - ss_hot_low
     - met
   * - compliance_code8
     - at most 5
     - 0.402102
     - %
     - ff_cold_high
     - met
   * - supply_fullscale
     - at most 250
     - 124.348
     - uA
     - ff_cold_high
     - met
   * - supply_idle
     - at most 10
     - 7.83068
     - uA
     - ss_hot_low
     - met
   * - area
     - at most 43000
     - -
     - um2
     - -
     - no layout
   * - settling
     - at most 1
     - 0.579653
     - us
     - ss_hot_low
     - met
   * - ripple
     - at most 1
     - 0.0436267
     - %
     - ff_cold_high
     - met
   * - rail_excursion
     - at most 0.3
     - 0.239672
     - V
     - ff_cold_high
     - met
   * - switch_states
     - at most 0
     - 0
     - -
     - tt
     - met
   * - bridge_overlap
     - at most 0
     - 0
     - -
     - tt
     - met
   * - gap_charge
     - at most 0.05
     - 0.00100324
     - nC
     - ss_hot_low
     - met
   * - short_residual
     - at most 10
     - 0.380304
     - mV
     - ff_cold_high
     - met
   * - compliance_fullscale
     - at most 5
     - 0.840173
     - %
     - ss_hot_low
     - met, stretch
   * - mismatch_fine
     - at most 0.5
     - 0.2093
     - %
     - ff_cold_high
     - met, stretch
   * - mismatch_fine_mc
     - at most 0.5
     - 0.361
     - %
     - tt sample 10
     - met, stretch
   * - mismatch_code1
     - at most 2
     - 0.8973
     - %
     - ff_cold_high
     - met, stretch

Every bench gave its figures at every corner in that run. The pulse bench ran one of its 20 transients again at a smaller step, and the calibration searches ran 21 pulses again.
The fault trim_sign_inverted could not run there, because its patch still added the channel's own inverter, which that commit replaced by the cell gate_inverter. The patch was rewritten on the gate cell afterwards.

2 Conditions
------------

This section and the ones after it hold the schematic channel/stim_channel.spice as commit fe702c2 left it, with the keep-alive bias.
The bench benches/fullscale.sp is that of commit 70dd028, which ramps IREF in after the supply, and the benches compliance and supply copy its hook-up.
Seven of the 70 transients of these runs failed to converge, and section 8 lists them.

The corners are those of signoff/stim_channel.limits.toml, as Table 2 gives them.

.. list-table:: Table 2. Corners
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - ss_hot_low
     - ss
     - 3.0
     - 125
     - wcs
   * - ff_cold_high
     - ff
     - 3.6
     - -40
     - bcs
   * - sf
     - sf
     - 3.3
     - 27
     - typical
   * - fs
     - fs
     - 3.3
     - 27
     - typical

The benches compliance and supply use the hook-up of benches/fullscale.sp.
The supply ramps up in 1 us from an all-zero start, and IREF ramps up from 1 us to 2 us.
The channel idles with SHORT until 9 us, so that the electrode starts discharged.
The standard pulse of section 3.3 of the architecture follows, with TRIM at code 16.
Every transient has a maximum step of 1 us, and the pulse edges are breakpoints of the sources.
The configuration sets ``method=gear maxord=1`` for every run.

3 Compliance
------------

The bench benches/compliance.sp runs four transients in one ngspice process.
They cover code 8 and code 15, each into 1 kOhm + 100 nF and into 25 kOhm + 100 nF.
Between runs the deck changes the resistor with ``alterparam`` and ``reset``, and then the code inputs with ``alter``, because ``reset`` undoes every ``alter``.
Each transient stops at 225 us, 5 us after the anodic phase, because the shorting interval carries no figure.

The current at the end of a phase is the mean E1 current over its last 5 us, from 105 us to 110 us and from 215 us to 220 us.
The change of a phase is ``100 |I(25 kOhm) / I(1 kOhm) - 1|``.
The figure code8_change_pct is the larger change of the two phases at code 8, and fullscale_change_pct the same at code 15.
ngspice reads an average whose window lies past the end of an aborted transient as zero without an error.
The deck therefore also measures the current at 222 us, and that measure fails the run when a transient stopped early.

The figures came from this command.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml compliance --schematic --samples 0

Table 3 gives the end-of-phase currents and the changes at code 8.
Currents are positive out of E1.

.. list-table:: Table 3. Code 8, currents in uA and changes in %
   :header-rows: 1
   :widths: 16 12 12 10 12 12 10 16

   * - Corner
     - Cathodic, 1 kOhm
     - Cathodic, 25 kOhm
     - Change
     - Anodic, 1 kOhm
     - Anodic, 25 kOhm
     - Change
     - code8_change_pct
   * - tt
     - -52.4632
     - -52.3998
     - 0.1208
     - 51.9944
     - 51.9938
     - 0.0012
     - 0.1208
   * - ss_hot_low
     - -52.4486
     - -52.4310
     - 0.0336
     - 52.0741
     - 52.0727
     - 0.0027
     - 0.0336
   * - ff_cold_high
     - failed
     - -52.4434
     -
     - failed
     - 51.9594
     -
     - no value
   * - sf
     - failed
     - -52.4120
     -
     - failed
     - 51.9986
     -
     - no value
   * - fs
     - failed
     - -52.3879
     -
     - failed
     - 51.9889
     -
     - no value

Table 4 gives the same at code 15.

.. list-table:: Table 4. Code 15, currents in uA and changes in %
   :header-rows: 1
   :widths: 16 12 12 10 12 12 10 16

   * - Corner
     - Cathodic, 1 kOhm
     - Cathodic, 25 kOhm
     - Change
     - Anodic, 1 kOhm
     - Anodic, 25 kOhm
     - Change
     - fullscale_change_pct
   * - tt
     - -97.5199
     - -97.3975
     - 0.1255
     - 96.8100
     - 96.8067
     - 0.0034
     - 0.1255
   * - ss_hot_low
     - -97.4670
     - -96.5957
     - 0.8939
     - 96.8834
     - 96.6761
     - 0.2140
     - 0.8939
   * - ff_cold_high
     - -97.7953
     - -97.5774
     - 0.2228
     - 96.7972
     - 96.7937
     - 0.0036
     - no value
   * - sf
     - -97.5313
     - -97.3556
     - 0.1801
     - 96.8149
     - 96.8136
     - 0.0013
     - no value
   * - fs
     - -97.5101
     - -97.4259
     - 0.0864
     - 96.8051
     - 96.7680
     - 0.0383
     - no value

At ff_cold_high, sf and fs the transient of code 8 into 1 kOhm stopped early, and signoff then takes no figure from the run.
The other three transients of those runs ran to their end, and the tables give their currents.

The row compliance_code8 is not met, because three of the five corners gave no value.
At tt and ss_hot_low the worst change at code 8 is 0.121 % at tt, against the limit of 5 %.
The stretch row compliance_fullscale has values at tt and ss_hot_low only, and its worst is 0.894 % at ss_hot_low, in the cathodic phase.
The code 15 transients that ran at the other corners give at most 0.223 %, at ff_cold_high.
At ss_hot_low the cathodic phase ends with about 2.51 V across the electrode, and the switches HV and SC add up to 30 mV.
This lies within 15 mV of the sink half's compliance limit of 2.555 V at ss_hot_low in Table 7.

4 Supply
--------

The bench benches/supply.sp runs the full-scale pulse into 1 kOhm + 100 nF, as benches/fullscale.sp does.
IREF draws its 2.56 uA from the source VDD, so the current of that source is the VDD current plus IREF.
The figure fullscale_ua is that current averaged over each phase, from 10 us to 110 us and from 120 us to 220 us, and taken in the worse phase.

The figure idle_ua is the settled current after the pulse, averaged from 325 us to 330 us.
The standard pulse releases SHORT at 320 us, so the channel then stands as it does between pulses, with EN high, code 15, no phase and SHORT low.
The bench also prints idle_shorted_ua, the same average from 310 us to 320 us with SHORT high.
Neither is an operating point, since the bench starts from zero like benches/fullscale.sp, whose operating point with the switches open failed at ff_cold_high.
A copy of the deck run on to 440 us at tt and ff_cold_high showed the current flat to 0.1 nA from 321 us to 440 us.

The figures came from this command.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml supply --schematic --samples 0

Table 5 gives the supply currents.
All are drawn from the supply and counted positive.

.. list-table:: Table 5. Supply current, VDD plus IREF, in uA
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Cathodic phase
     - Anodic phase
     - fullscale_ua
     - idle_shorted_ua
     - idle_ua
   * - tt
     - 123.611
     - 113.151
     - 123.611
     - 5.4262
     - 5.4263
   * - ss_hot_low
     - 123.489
     - 113.201
     - 123.489
     - 5.4347
     - 5.4347
   * - ff_cold_high
     - 123.982
     - 113.181
     - 123.982
     - 5.4317
     - 5.4320
   * - sf
     - 123.617
     - 113.159
     - 123.617
     - 5.4276
     - 5.4277
   * - fs
     - 123.606
     - 113.142
     - 123.606
     - 5.4250
     - 5.4250

Both rows are met at every corner.
The worst full-scale figure is 123.98 uA at ff_cold_high, against the limit of 250 uA and the plan's 121 uA.
The cathodic phase draws about 10.5 uA more than the anodic one, the polarity mirror's 9.7 uA and the sink half's 0.7 uA of extra output.
The worst idle figure is 5.435 uA at ss_hot_low, against the limit of 10 uA and the plan's 7 uA.
SHORT changes the idle current by less than 0.5 nA.

5 Amplifiers
------------

5.1 Deck
~~~~~~~~

The plain ngspice deck benches/amplifier_loop.sp holds both halves of the conveyor at full scale with the channel's own subcircuits.
They are bias, dac_array, source_mirror, switch_trim at code 16, polarity_mirror, sink_mirror, amp_source and amp_sink, as channel/stim_channel.spice defines them.
One DAC array's reference group is the diode that IREF sets the mirror gate with, and its groups draw the full-scale current from XP.
A second DAC array draws the same current from the polarity mirror's input.
A voltage source stands for the electrode at each output, at SRC for the source half and at VDD minus the electrode voltage at SNK for the sink half.
The H-bridge switches are left out.
At full scale they drop up to 30 mV in each path, by doc/switch_sizing.rst, and the compliance limits below do not include that drop.

Each loop is broken between the amplifier's output and the cascode gate by an inductor of 1 GH, which closes the loop at DC.
A capacitor of 1 F drives the cascode gate with the AC source.
The loop gain is ``T = -v(OUT) / v(CAS)``, and the phase margin is 180 degrees plus the phase of T where ``|T| = 1``.

The output range comes from a copy of each amplifier in open loop.
Its inputs stand at the voltages where the closed loop settles, with INP 50 mV above and then 50 mV below INN.
The range that the cascode gate needs comes from DC sweeps of each closed loop over the electrode voltage, from 0.1 V to VDD - 0.1 V.
The compliance limit is the electrode voltage where the output current has fallen 1 % below its value at 0.1 V.
The gate is read at 0.1 V, at 1.35 V and at that limit.
The point 1.35 V is the electrode voltage of code 8 into 25 kOhm at the end of a phase, 1.33 V, with the switch drop at code 8.

The figures came from these commands, run from the project's root.
The deck reads the corner from corner.spice in its working folder.

.. code-block:: sh

   export PDK=ihp-sg13g2
   mkdir -p build/amplifier_loop && cd build/amplifier_loop
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   for corner in "tt 27 3.3" "ss 125 3.0" "ff -40 3.6" "sf 27 3.3" "fs 27 3.3"; do
     set -- $corner
     printf '.lib cornerMOShv.lib mos_%s\n.temp %s\n.param vdd = %s\n' $1 $2 $3 > corner.spice
     ngspice -b ../../benches/amplifier_loop.sp > loop_$1.log 2>&1
   done

5.2 Range
~~~~~~~~~

Table 6 gives the source half.
CASP is the gate of the cascode MCP.
The amplifier's output range is its output with the inputs 50 mV apart each way, and an entry of 0.000 V lies below 10 uV.

.. list-table:: Table 6. Source half, voltages in V
   :header-rows: 1
   :widths: 16 10 12 12 12 12 12 14

   * - Corner
     - XP
     - Output low
     - Output high
     - CASP at 0.1 V
     - CASP at 1.35 V
     - Limit
     - CASP at limit
   * - tt
     - 2.4634
     - 0.000
     - 3.2931
     - 1.4718
     - 1.4607
     - 3.065
     - 0.000
   * - ss_hot_low
     - 2.1971
     - 0.000
     - 2.9897
     - 1.2333
     - 1.2222
     - 2.725
     - 0.000
   * - ff_cold_high
     - 2.7735
     - 0.000
     - 3.5948
     - 1.8142
     - 1.8033
     - 3.393
     - 0.000
   * - sf
     - 2.4911
     - 0.000
     - 3.2934
     - 1.5474
     - 1.5365
     - 3.068
     - 0.000
   * - fs
     - 2.4355
     - 0.000
     - 3.2928
     - 1.3960
     - 1.3848
     - 3.062
     - 0.000

Table 7 gives the sink half in the same way, with CASN the gate of the cascode MCN.

.. list-table:: Table 7. Sink half, voltages in V
   :header-rows: 1
   :widths: 16 10 12 12 12 12 12 14

   * - Corner
     - XN
     - Output low
     - Output high
     - CASN at 0.1 V
     - CASN at 1.35 V
     - Limit
     - CASN at limit
   * - tt
     - 0.7785
     - 0.0018
     - 3.300
     - 1.5638
     - 1.5901
     - 2.792
     - 3.300
   * - ss_hot_low
     - 0.7618
     - 0.0031
     - 3.000
     - 1.5577
     - 1.5841
     - 2.555
     - 3.000
   * - ff_cold_high
     - 0.7655
     - 0.0011
     - 3.600
     - 1.5065
     - 1.5326
     - 3.018
     - 3.600
   * - sf
     - 0.8030
     - 0.0018
     - 3.300
     - 1.6259
     - 1.6523
     - 2.779
     - 3.300
   * - fs
     - 0.7527
     - 0.0017
     - 3.300
     - 1.4997
     - 1.5258
     - 2.805
     - 3.300

Both amplifiers swing to within 11 mV of either rail at every corner.
Between 0.1 V and 1.35 V of electrode voltage each cascode gate moves by less than 0.03 V, so the binding compliance point uses a small part of the range.
At the 1 % limit each gate stands at its amplifier's rail, 0 V for CASP and VDD for CASN.
The amplifiers therefore cover the whole range that the cascode gates need, and the limit is set by the output devices once the gate can go no further.
The lowest limits are at ss_hot_low, 2.725 V for the source half and 2.555 V for the sink half.

5.3 Loop gain
~~~~~~~~~~~~~

Table 8 gives the source loop's unity-gain frequency and phase margin with the electrode at 1.3 V and at 0.1 V, and its gain at 10 Hz with the electrode at 1.3 V.

.. list-table:: Table 8. Source loop
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - UGF at 1.3 V (MHz)
     - Margin at 1.3 V (deg)
     - UGF at 0.1 V (MHz)
     - Margin at 0.1 V (deg)
     - Gain at 10 Hz (dB)
   * - tt
     - 1.600
     - 47.6
     - 1.652
     - 46.9
     - 99.5
   * - ss_hot_low
     - 1.181
     - 49.2
     - 1.205
     - 48.8
     - 97.5
   * - ff_cold_high
     - 2.117
     - 45.1
     - 2.229
     - 44.1
     - 101.1
   * - sf
     - 1.600
     - 47.9
     - 1.657
     - 47.2
     - 99.7
   * - fs
     - 1.604
     - 47.1
     - 1.652
     - 46.5
     - 99.2

Table 9 gives the sink loop in the same way.

.. list-table:: Table 9. Sink loop
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - UGF at 1.3 V (MHz)
     - Margin at 1.3 V (deg)
     - UGF at 0.1 V (MHz)
     - Margin at 0.1 V (deg)
     - Gain at 10 Hz (dB)
   * - tt
     - 1.062
     - 70.8
     - 1.087
     - 70.5
     - 89.2
   * - ss_hot_low
     - 0.852
     - 70.3
     - 0.867
     - 70.1
     - 89.0
   * - ff_cold_high
     - 1.241
     - 70.9
     - 1.278
     - 70.6
     - 88.4
   * - sf
     - 1.083
     - 70.4
     - 1.107
     - 70.2
     - 89.5
   * - fs
     - 1.039
     - 71.1
     - 1.065
     - 70.9
     - 88.8

The sink loop has at least 70.1 degrees of margin at every corner.
The source loop has between 44.1 and 49.2 degrees, and falls just under 45 degrees at ff_cold_high with the electrode at 0.1 V.
Its unity-gain frequency there is 2.23 MHz, the highest of all corners.

6 Untrimmed mismatch
--------------------

Finding 4 of the design review asks for the spread of the untrimmed mismatch between the halves.
The fullscale bench prints source_ua and sink_ua for each sample of a 40-run Monte Carlo at tt.
The mismatch of a sample is ``100 |Isrc - Isnk| / ((Isrc + Isnk) / 2)``, and its signed form takes ``Isnk - Isrc``.
The samples came from this command.
It ran in a copy of the project's benches, cells, channel and signoff folders, because other runs of the fullscale bench in the shared tree empty its run folders.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml fullscale --schematic --samples 40

Samples 3, 4, 12 and 20 failed to converge, and section 8 gives them.
Table 10 gives the statistics of the other 36 samples against the plan's estimate in section 4.3 of the architecture.

.. list-table:: Table 10. Untrimmed mismatch of 36 samples at tt, in %
   :header-rows: 1
   :widths: 40 30 30

   * - Statistic
     - Monte Carlo
     - Plan
   * - Minimum of the magnitude
     - 0.034
     -
   * - Maximum of the magnitude
     - 2.805
     -
   * - Mean of the magnitude
     - 1.034
     -
   * - Standard deviation of the magnitude
     - 0.713
     -
   * - Mean of the signed mismatch
     - +0.654
     - +0.5 to +0.8
   * - Standard deviation of the signed mismatch
     - 1.080
     - 1.2
   * - Mean plus and minus four standard deviations
     - +4.98 and -3.67
     - about 5.7

The spread and the offset agree with the plan.
With 36 samples the standard deviation carries an uncertainty of about 0.13 %, and the mean one of about 0.18 %.
Four standard deviations on either side of the mean stay inside the trim range of -10.0 % to +9.4 %.
The largest magnitude, 2.805 %, is sample 37, whose sink half carries less than its source half.

The same command with benches/fullscale.sp of commit fe702c2, whose IREF stands at 2.56 uA from the start, lost samples 14 and 16 instead.
The 34 samples that both runs solved agree to 0.0001 uA, the printed resolution.
Taken together the two runs give every sample a value, and the 40 samples have a signed mismatch of +0.760 % mean and 1.079 % standard deviation, and a largest magnitude of 2.805 %.

7 Bench times
-------------

Table 11 gives the time of each bench over the five corners, measured with ``time`` around the commands of sections 3 and 4 and the same command for fullscale.
The machine has 8 cores, and signoff runs the five corners side by side with one thread each.
Other runs kept the load average between 4 and 6 throughout, so these times are upper bounds.
CPU time is the sum over the runs, which sets the time on the 2-core CI machine.

.. list-table:: Table 11. Bench times over five corners
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - Transients
     - Wall time (s)
     - CPU time (s)
     - Note
   * - fullscale
     - 5
     - 9.3
     - 42.5
     -
   * - compliance
     - 20
     - 32.2
     - 148.4
     - three transients stopped early
   * - supply
     - 5
     - 9.1
     - 42.2
     -

One 330 us transient of the schematic takes about 8.5 s of CPU time here.
The plan's CI estimate in section 10 of the architecture takes 4 s for a transient of the extracted netlist.

8 Runs that failed
------------------

Table 12 lists the transients that stopped with ngspice's message "Timestep too small" in the runs of sections 3 to 7.

.. list-table:: Table 12. Failed transients
   :header-rows: 1
   :widths: 22 38 20 20

   * - Bench
     - Run
     - Stopped at
     - Phase
   * - compliance
     - ff_cold_high, code 8, 1 kOhm
     - 123.54 us
     - anodic
   * - compliance
     - sf, code 8, 1 kOhm
     - 1.34 us
     - IREF ramp
   * - compliance
     - fs, code 8, 1 kOhm
     - 122.95 us
     - anodic
   * - fullscale
     - Monte Carlo sample 3
     - 10.003 us
     - cathodic edge
   * - fullscale
     - Monte Carlo sample 4
     - 10.003 us
     - cathodic edge
   * - fullscale
     - Monte Carlo sample 12
     - 120.003 us
     - anodic edge
   * - fullscale
     - Monte Carlo sample 20
     - 123.05 us
     - anodic

Which transients fail changes with small changes of the bench.
With the hook-up of commit fe702c2, in which IREF stands at 2.56 uA from the start, the compliance bench ran at sf and fs.
It lost three transients at ff_cold_high instead, code 8 into both loads at 11.18 us and 11.08 us and code 15 into 25 kOhm at 0.23 us during the supply ramp.

Before commit fe702c2 the same benches failed more often.
With the schematic of commit 7eebb71 the operating point of the compliance bench failed at ff_cold_high, and its transients failed at tt and fs 2.9 us to 3.0 us into the cathodic phase.
A fullscale Monte Carlo run on a working copy between the two commits lost 21 of 40 samples, 2.6 us to 3.0 us into the cathodic phase or 0.8 us to 0.9 us into the anodic phase.

With ``set ngdebug`` ngspice reports "non-convergence, node iref is nan" for such a run, and iref is the first node of the circuit.
The whole solution thus turns NaN, and the step then shrinks to 1.25e-18 s without recovering.
The failures fall on a phase edge or within 3.6 us after it, while an amplifier leaves the rail where it sat between phases, or during the ramps of the supply and IREF.
Between phases no current flows in MOP or MON, so each amplifier drives its cascode gate to a rail.
At commit 7eebb71 CASN was pushed to 4.7 V, 1.4 V above VDD, when SC closed at tt, and the sink amplifier was still slewing 2.9 us into a code 8 phase.
The kit's PSP model is the compiled OSDI file psp103.osdi, in which no Newton limiting function is named.
The suspected cause is therefore one Newton iterate that overflows in a PSP device while an amplifier comes off its rail, after which the retries at smaller steps start from the NaN iterate.

With the schematic of commit 7eebb71 other solver settings moved the failures without removing them.
Over the five corners of the compliance bench these were ``reltol=1e-4``, a maximum step of 0.5 us or 0.2 us, a first step of 0.05 us, ``itl4=200`` with ``abstol=1e-11``, ``chgtol=1e-16``, and ``rshunt=1e8`` and ``1e6``.
On the run of code 8 into 1 kOhm at tt alone, ``method=trap``, ``maxord=2``, ``gmin=1e-10`` and ``rshunt`` of 1e15, 1e12 and 1e9 failed as well.
Holding the amplifier outputs off the rails between phases, by a keep-alive current in MOP and MON or by clamps, would remove the large step that each phase now starts with, and is the remedy that this suggests.

Parking switches that tied SRC and SNK to the far rails between phases, so that MOP's and MON's keep-alive currents flow and both amplifiers stay in regulation, were tried on the schematic after commit 70dd028.
The fullscale bench then stopped with "Timestep too small" at four corners instead of none, so the parking switches were taken out again and the channel keeps its amplifiers at the rails between phases.
The calibration routine runs a stopped transient again in a fresh ngspice at a maximum step of 0.2 us, 0.05 us and 0.01 us, and with that it finished at every corner and in all 40 samples of the run of section 10.

9 Mean phase current against the capacitor's charge
---------------------------------------------------

The fullscale bench reports the mean E1 current over the settled part of each phase, from 20 us after the phase starts to its end.
That figure was compared once with the change of the electrode capacitor's voltage over the same 80 us, times 100 nF.
The comparison used the fullscale deck of the run of section 10 at tt, with four more measures of the capacitor's voltage, run with ngspice directly rather than through signoff.
Table 13 gives both figures and the hand estimate from the plan, ten times the DAC current of 9.6 uA and the keep-alive current of about 80 nA in MXP and in the polarity mirror.

.. list-table:: Table 13. Mean phase current at tt, fullscale bench
   :header-rows: 1
   :widths: 28 24 24 24

   * - Phase
     - Mean of I(E1) (uA)
     - C dV / dt (uA)
     - 10 (9.6 uA + 80 nA) (uA)
   * - Anodic, source
     - 96.8101
     - 96.8101
     - 96.8
   * - Cathodic, sink
     - 97.5304
     - 97.5302
     - 96.8

The two simulated figures agree to 0.2 nA in both phases, with the sign of each phase as the bench reports it.
The sink's 0.7 % above the hand estimate is the polarity mirror's offset, which the conveyor mirrors note gives as +0.68 %.

10 Whole sign-off run
---------------------

``signoff run signoff/stim_channel.toml`` on the commit that added this section took 8 minutes 16 seconds on 8 cores, with 59 minutes of CPU.
Every bench ran at the five corners, and linearity and calibrate ran the 40 Monte Carlo samples that the rows dnl_mc, inl_mc and mismatch_mc ask for.
Every row was measured on the schematic except compliance_code8, whose code 8 transient into 1 kOhm stopped at ff_cold_high, sf and fs.
The compliance bench has since run at a 0.1 us maximum step with 1 ns control edges, the settings of the switch-state bench, and then met compliance_code8 at every corner, worst 0.400 % at ff_cold_high, and the stretch row compliance_fullscale, worst 0.893 % at ss_hot_low.
That run was ``signoff sim signoff/stim_channel.toml compliance --schematic --samples 0`` on the commit that changed the bench.
The pending list gives each row's worst figure from that run.

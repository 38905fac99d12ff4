Aalvo design review table
=========================

This document lists each finding of the plan's design review with its fix and the test or run that covers it.

1 Findings of the plan review
-----------------------------

The design review of the channel plan worked concrete failing cases against the plan before any design work began.
Its seven findings in section 1 and its note on the amplifiers in section 2 are the eight rows of Table 1.
The plan (architecture) carries each fix in the section that the table names.

The primitive library is built and signed off by ``signoff run signoff/primitives.toml``.
The channel's schematic channel/stim_channel.spice, its benches and the calibration routine calibrate/calibrate.tcl are built, and ``signoff run signoff/stim_channel.toml`` holds every row of the specification to the schematic.
The channel's layout is drawn, and the guard-ring check ``checks/guard_rings.py`` reads its GDS in every CI run (the channel layout note, section 4).
The last column names the project's notes by their titles, DAC linearity of the stimulator channel (the linearity note), Channel runs (the channel runs note) and Conveyor mirrors (the conveyor mirrors note).

Table 1 gives the findings in the order of the design review.

.. list-table:: Table 1. Findings of the design review of the channel plan
   :header-rows: 1
   :widths: 4 22 11 25 20 18

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - State
   * - 1
     - The linearity bench solved DC operating points with the 100 nF electrode capacitor in series. The capacitor blocks all current at DC, so the E1 current and the LSB are zero at every code and corner.
     - Blocks the rows dnl, inl, dnl_mc and inl_mc.
     - The linearity bench loads E1 and E2 with 1 kOhm alone. Its full-scale current is compared once with the figure of the fullscale bench (architecture, section 3.3).
     - The linearity bench on the schematic, and the single comparison of its full-scale current with the fullscale bench.
     - Run on the schematic. The linearity bench loads E1 and E2 with 1 kOhm alone. Its full-scale currents agree with the fullscale bench's within 0.06 % at every corner, against the 1 % that the finding asks for (the linearity note, section 5). The layout is not drawn, so the rows stay pending.
   * - 2
     - At the five corners the untrimmed mismatch is only the polarity mirror's offset of +0.5 % to +0.8 %. Calibration stays under 2 % even with a trim unit of zero width, so the fault trim_unit_missized cannot fail a corner row.
     - Blocks a fault that the specification names.
     - The fault is held to the Monte Carlo row mismatch_mc. The locked rows trim_down and trim_up require at least 8 % of reach each way at every corner (architecture, section 4.3).
     - The fault trim_unit_missized in ``signoff/stim_channel.toml``, which must fail the row mismatch_mc. The rows trim_down and trim_up of the calibrate bench.
     - Run on the schematic. The calibrate bench gives a trim reach of 10.0 % down and 9.37 % up at every corner (the channel runs note). The fault trim_unit_missized, a trim unit drawn at about a sixteenth of its current, fails mismatch_mc in all 40 samples, 7.23 % to 12.24 %, and trim_sign_inverted fails mismatch at every corner, 11.09 % to 11.56 % with the search reporting no convergence, in ``signoff run signoff/stim_channel.toml`` on commit fa73ac1.
   * - 3
     - The first trim law asked for MXP, MOP and the trim LSB in the ratio 1 to 9.04 to 0.06. As unit devices this needs 595 units in one centroid, or a ratio that is not an integer.
     - Risk to area, matching and CI time.
     - The trim step is 1/160 = 0.625 %. MXP is 16 units, MOP is 144 units and the trim groups are 1, 2, 4, 8 and 16 units. The array has 191 units and a trim range of -10.0 % to +9.4 % (architecture, section 3.1).
     - The source mirror array at channel size, signed off in ``signoff/primitives.toml``.
     - Served. The source mirror array at channel size, source_mirror, is signed off in signoff/primitives.toml with 191 units and its trim groups (the conveyor mirrors note).
   * - 4
     - In Monte Carlo, MXN at 10/2 into MON at 100/2 with 9.6 uA gave 1.41 % to 1.46 % against the planned 0.7 %. Four standard deviations plus offsets then passed the old trim top of +9.0 %.
     - Risk to the row mismatch_mc.
     - MXN is drawn at 20/4 and MON at 200/4, for about 0.75 %. The total is about 1.2 %, and four standard deviations plus offsets come to about 5.7 %, inside the new range (architecture, section 4.3).
     - The row mismatch_mc, and the untrimmed mismatch of the 40 Monte Carlo samples as printed by the calibrate bench. The plan (architecture, section 5) does not yet list the untrimmed mismatch among the routine's figures, so the routine must add it.
     - Run on the schematic. In 40 Monte Carlo samples of the fullscale bench the untrimmed mismatch, sink minus source, has a mean of +0.65 % and a standard deviation of 1.08 % over the 36 samples that ran, inside the plan's 1.2 % (the channel runs note, section 6). The calibrate bench prints it per sample as untrimmed_pct.
   * - 5
     - A transient of a 200-device stand-in took 3.5 s to 11.5 s at a 0.1 us step, and one operating point took 0.74 s with start-up. With the fault on the Monte Carlo row, the CI estimate came to about 69 minutes on 2 cores, past the 60-minute limit.
     - Risk to the 60-minute limit.
     - Each calibration search uses one ngspice process in pipe mode. The calibration pulse drops its shorting interval and lasts 210 us. Transients use a 1 us maximum step with the edges as breakpoints, and the linearity codes share one process. The revised estimate is 45 minutes (architecture, sections 5 and 10).
     - The bench times that the CI log prints.
     - Measured. One 330 us transient of the schematic takes about 8.5 s of one core against the plan's 4 s, and a whole run of signoff/stim_channel.toml took 55 minutes of CPU on 8 cores. CI prints the time of each step.
   * - 6
     - With a 10 nF electrode, E1 sits at -0.96 V after a full-scale cathodic phase. The n+ drains of SC and SS then inject electrons, and a p+ ring cannot collect them.
     - Risk that no row of the specification covers.
     - Every device with diffusion on E1 or E2 lies in a double ring. An NMOS has a p+ inner ring and an NWell outer ring, and a PMOS has the reverse. The guard-ring check requires both rings (architecture, sections 7 and 8).
     - The guard-ring check, and the fault output_guard_removed, which must fail it.
     - Built. ``make rings`` runs the guard-ring check on the drawn channel in CI. It judged 777 devices in 12 closed rings and passed all of them: 57 fingers of SA, SC, SS, HV and HG in double rings of the right order, and 720 fingers of the output mirrors and cascodes in single rings. The fault output_guard_removed draws the H-bridge without rings, and the check then fails all 57 (the channel layout note, section 4). Its tests are tests/guard_rings.test and tests/guard_ring_layouts.tcl.
   * - 7
     - At code 1 each half starts from zero current. The source edge loses about 1.3 % of the phase charge and the sink edge about 0.5 %, so about 0.8 % remains after the full-scale trim.
     - Risk with no binding row.
     - The stretch row mismatch_code1 measures it with the full-scale trim code. A keep-alive current in MXP and MXN between phases is the planned remedy once the binding rows are met (architecture, section 4.5).
     - The stretch row mismatch_code1, from the figure mismatch_code1_pct of the calibrate bench.
     - Run on the schematic. Keep-alive currents of about 30 nA hold MXP and the polarity mirror biased between phases, and the parking switches keep both loops in regulation. The stretch row mismatch_code1 reads 0.42 % to 0.91 % over the corners, worst at ff_cold_high, against its 2 % (the channel runs note, Table 1).
   * - 8
     - In one trial run a simple five-transistor amplifier with an NMOS input could not pull the gate of MCP low enough. The plan names no amplifier topology, so no fault of the plan was shown (design review, section 2).
     - Noted without a fault shown.
     - No fix yet, because the amplifiers are not designed. Their output range over the cascode gate's range and their loop stability with the real cascode sizes are left to the design.
     - A run of each amplifier's output range over its cascode gate's range, and a loop stability run with the real cascode sizes. The plan names no bench for these yet.
     - Run on the schematic. Each amplifier is a two-stage Miller amplifier whose output swung to within 11 mV of either rail in the first schematic (the channel runs note, section 5). With MIM compensation, a series resistor and the parked halves, the loop-gain bench gives at least 82.8 degrees of margin over the corners, codes 1, 8 and 15 and parked (the output stage note, section 2).

2 Cases from a second review of the plan
----------------------------------------

A second review read the plan and the specification without simulating.
Table 2 gives its cases that hold for the plan.
The channel's schematic now exists, and the state of each case names the run that covers it.
The locked pending list takes no new rows but those of the sign-off tool, so each case is carried here and by the channel's rows that are already pending.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Rule for the part
     - State
   * - 1
     - No planned bench drives SHORT, EN low or both phases at once (architecture, sections 3.4 and 8). An inverted SHORT decode in schematic and layout alike stays clean in LVS and passes every row. It leaves about 0.9 nC on the electrode, because the calibrate bench integrates only inside the phases.
     - The channel gets a transient bench on its extracted netlist that steps through every state of Table 3.4 of the plan, with both phases high and EN falling in mid-phase. It checks each switch state, that HV and HG are never closed together, the charge moved in the gap, and the discharge under SHORT.
     - Built on the schematic. The bench benches/states.sp checks 15 states at tt and finds none wrong, no overlap of HV and HG, a break-before-make gap of 4.8 ns, 0.0005 nC moved in the gap and 0.29 mV left after SHORT. The test tests/states.test runs it and also plants two bugs in copies of the schematic. With SHORT inverted it finds 8 wrong states and 0.89 nC moved in the gap, and without the interlock 17 wrong states. It runs in the test suite, because a row of the project's configuration would stay open until the layout exists and the locked pending list takes no new rows. The bench runs at a 0.1 us maximum step with 1 ns control edges, because at 1 us and 10 ns ngspice stopped in 5 of 9 runs. It also shows CASN rising to 4.7 V, 1.4 V above VDD, at the start of each cathodic phase, which is a gate stress that the channel's next revision must remove.

3 Review of the channel schematic and of its fix
------------------------------------------------

A review of the channel schematic simulated it at ff_cold_high and ss_hot_low with two standard pulses at a 0.1 us maximum step, and found four faults and a failing operating point.
A review of the fixed plan then found four more cases by reading and hand calculation.
Table 3 gives each case with the test or run that now covers it, numbered as in the design review. The failing operating point had no number there.
The note Output stage between and within phases (the output stage note) gives the design and the figures, and the runs named there are those of ``signoff run signoff/stim_channel.toml`` on the schematic.

.. list-table:: Table 3. Cases of the reviews of the channel schematic and of its fix
   :header-rows: 1
   :widths: 4 22 11 25 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 8
     - Between phases both halves ran their amplifiers to a rail. When SA closed, SRC fell about 3.5 V and MCP's gate-drain capacitance pulled CASP to -1.62 V (ff_cold_high, code 15, 1 kOhm). CASN reached 4.09 V at the second cathodic start into 25 kOhm.
     - Device stress on every pulse.
     - Parking switches PA and PC carry each half's keep-alive current between phases, so both loops stay in regulation, and each switches make-before-break with its phase switch.
     - The row rail_excursion of the pulse bench, and the planted bug tests/cases/pulse_bugs/no_parking.patch in tests/pulse_bench.test.
     - CASP and CASN stay inside the rails in every in-compliance pulse. The row rail_excursion is met on the schematic at every corner since the H-bridge drivers were widened to six times the minimum, the parking switches to twice their first width and the phase decodes' inputs reordered (output stage note, section 7, and Table 5), and is pending for the layout.
   * - 9
     - The E1 current took 2.04 us (anodic, 25 kOhm) and 3.36 us (cathodic, second pulse) to settle within 1 % at ff_cold_high.
     - Charge error, missed budget.
     - The parking of finding 8, and an output stage of 1.28 uA with a compensation capacitor of 0.45 pF, so that the cascode gate slews to its full-scale voltage in a few hundred ns.
     - The row settling of the pulse bench; the planted bug no_parking must fail it, and does.
     - Met on the schematic at every corner (output stage note, Table 5). The planted bug no_parking fails it at ff_cold_high when its transient runs through; in one run of the suite the transient stopped at every retried step, and the case is listed in tests/misses. Pending for the layout.
   * - 10
     - Both loops rang at code 1. The MOS Miller capacitors left inversion, the source loop had -18.7 degrees of margin and the sink loop -3.4 degrees at ff_cold_high, and a 2.5 MHz limit cycle of 3.9 uA peak-to-peak ran through the code-1 anodic phase.
     - A 13 % charge error at code 1.
     - MIM compensation (three 10 um cap_cmim plates in each amplifier) with a long MOS in triode in series, at least 45 degrees at every corner and code and parked.
     - The row ripple of the pulse bench at second-order Gear, the loop-gain bench benches/loop_gain.sp, and the planted bug tests/cases/pulse_bugs/mos_miller.patch, which must fail ripple at ff_cold_high.
     - Met on the schematic at every corner: at most 0.0436 % at ff_cold_high. The lowest phase margin is 82.8 degrees, the sink loop parked at ff_cold_high (output stage note, Tables 2 and 3). The planted bug mos_miller fails the row at ff_cold_high. Pending for the layout.
   * - 11
     - The break-before-make nodes HV_MID and HG_MID swung to 4.22 V and -0.78 V at every phase edge, through the 4 um inverters' own gate-drain capacitance.
     - Junction forward bias at every edge.
     - Minimum-length delay stages loaded by MOS capacitors to both rails.
     - The row rail_excursion over every channel net.
     - The delay stages' nets stay inside the rails in the pulse bench, and the row is met on the schematic (finding 8). Pending for the layout.
   * - (none)
     - The idle channel's operating point failed at ff_cold_high with SHORT low.
     - Benches had to start from a supply ramp.
     - The first Newton solve from the all-zero guess turns NaN, as the kit's compiled MOS model limits no step, and with the electrode's switches all off its capacitor leaves it open at DC. The hook-up sets noopiter for every bench, which goes straight to gmin stepping.
     - The operating point at the five corners with SHORT low and high (output stage note, section 3), and every bench, which now starts from it.
     - Converges at all ten points without a warning.
   * - 12
     - At full scale into 25 kOhm both loops leave regulation at ss_hot_low, and a saturated cascode gate is coupled past the rail when the parking switch closes.
     - Rows set where no loop regulates.
     - The settling and excursion rows take code 8 into 25 kOhm. Full scale into 25 kOhm is run too and printed apart as excursion_out_v.
     - The pulse bench's excursion_out_v.
     - Printed at every corner: 0.37 V to 1.93 V past a rail, at a cascode gate or a switch gate (output stage note, Table 5).
   * - 13
     - Once both loops regulate, each output stage and the parked keep-alive currents added about 4 uA, which put supply_idle near 10 uA.
     - The row supply_idle.
     - The PB and CASD bias branches at 0.32 uA, and keep-alive currents of about 30 nA from three long devices in series. The output stages stay at 1.28 uA for the settling of finding 9.
     - The row supply_idle.
     - Met on the schematic at every corner: 7.78 uA to 7.83 uA, worst at ss_hot_low, against the 8 uA aimed at and the row's 10 uA. Pending for the layout.
   * - 14
     - The cathodic handover joined the rails through the electrode: PC, SC and HG closed together while the delays raced (about 2.6 mA into 1 kOhm), and EN falling in a phase did it through SS (about 8.6 mA).
     - A rail-to-rail pulse at every cathodic edge.
     - Delay chains for each phase whose decoded taps close HG, HV, SC and PC in order and open them in the reverse order, and SS only once both chains are idle.
     - The rows switch_states and bridge_overlap, the states bench's order_errors and supply_spike_ma, and the planted bug tests/cases/states/sc_early.patch in tests/states.test.
     - Met on the schematic at every corner: no wrong state, no overlap of HV and HG and no handover out of order, gap charge at most 0.00100 nC and residual at most 0.380 mV (output stage note, Table 7). The planted bug sc_early gives 3 order errors and no wrong state. Pending for the layout.
   * - 15
     - Current-starved delays stall when EN falls, because their bias goes with it, and the Off state is never reached.
     - E2 floats.
     - Only minimum-length inverters with MOS load capacitors, which need no bias.
     - The states bench's EN falling in a cathodic phase, checked against the Off state.
     - Off is reached at every corner (row switch_states).

4 Layout faults
---------------

A random draw of 20 layout faults on the primitive library, with a fixed seed, was caught 18 times by DRC or LVS.
The two that survived sign-off and every test, and the two layout faults that the specification names, are the rows of Table 4.
Each survivor is now a planted case of the project's own check that must catch it, applied to a copy of the library.

.. list-table:: Table 4. Layout faults and the checks that catch them
   :header-rows: 1
   :widths: 18 30 26 26

   * - Fault
     - Failing case
     - Test or run that covers it
     - State
   * - Ring side removed (draw)
     - ring_nmos_single with the diffusion and contacts of its ring's left side removed, the Metal1 kept. The ring no longer closes, and DRC, LVS and the centroid tests pass it.
     - The planted patch tests/cases/ring_side_removed.patch in tests/guard_ring_layouts.tcl, judged by the guard-ring check.
     - Caught. The check finds no closed ring around either finger and fails the cell.
   * - End dummy cut (draw)
     - mirror_min with the gate of one end dummy cut back to its contact landing, the channel gone. The centroid check counted 9 dummies where the generator draws 10, and passed.
     - The planted patch tests/cases/dummy_gate_cut.patch in tests/centroid_layouts.tcl. The centroid check now takes the count it expects (``--dummies``) and needs a dummy at both ends of every unit row.
     - Caught by the count. The row ends still hold dummies, because mirror_min's bottom row starts with a spare slot of two dummy fingers.
   * - output_guard_removed
     - The H-bridge and shorting switches drawn without their guard rings.
     - The fault entry in ``signoff/stim_channel.toml``, whose command ``make rings`` must print GUARD RINGS FAIL.
     - Caught. In a patched copy the check failed all 57 fingers with diffusion on E1 or E2.
   * - dac_unit_dropped
     - One of the eight mirror units of B3 left out of the DAC array's centroid as a dummy, with the schematic's B3 at 14 um. LVS passes, so only the rows can catch it.
     - The fault entries in ``signoff/primitives.toml`` (row dac_ratio) and ``signoff/stim_channel.toml`` (row dnl).
     - Caught. dac_ratio reads 0.998 LSB at ff_cold_high against 0.05, and dnl reads 0.998 LSB at ff_cold_high against 0.5, on the schematic (the linearity note, section 9).

5 Review of the layout and extraction revision
----------------------------------------------

The first drawn channel was simulated on its extraction at ff_cold_high and tt, and a reviewer then worked cases through the revised plan with the kit's models on the extracted channel.
Table 5 gives its five findings, numbered as in the design review, with the test or run that covers each, or the work that will.

.. list-table:: Table 5. Cases of the review of the layout and extraction revision
   :header-rows: 1
   :widths: 4 22 11 25 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 16
     - Full scale into 1 kOhm at ff_cold_high with EN falling in mid-phase (1 ns edge). The schematic's keep-alive stacks fell 0.52 V below VSS, and on the extraction ENB fell 0.92 V below VSS through 122 fF from EN. The pulse bench never let EN fall, and on the extraction it read 31 of its 121 probes.
     - Blocks rail_excursion.
     - A fifth pulse case with EN falling in the middle of a cathodic and of an anodic phase, counted in excursion_v. Every piece of an extracted net is read. Lines that switch in opposite directions at one edge are kept apart.
     - The pulse bench takes its probes from the netlist it runs on and fails on a probed node missing from its raw file (tests/pulse.test). Its fifth case, en_fall_1k, lets EN fall in the middle of a cathodic and of an anodic phase (tests/pulse.test, pulse-2.6 to 3.9).
     - Run. The case gave 0.526 V below VSS on the keep-alive stacks on the schematic at ff_cold_high. Switches on ENB now hold the stacks' inner nodes at VSS, and ENB runs apart from EN, which cut their coupling from 122 fF to 26 fF. The case then gave at most 0.234 V on the schematic over the corners and 0.285 V on the extraction at ff_cold_high (the channel layout note, section 6). rail_excursion stays pending until the rows hold the extraction.
   * - 17
     - A reduction of the extracted network that kept only each capacitor's total could move the two EN to ENB capacitors to VSS, and ENB's 0.92 V excursion then read 0 V.
     - Risk to rail_excursion, settling and ripple.
     - Capacitors merge only within a net, a capacitor between two nets keeps its value between the same two nets, and the reduced netlist is compared once with the unreduced one on every pulse figure.
     - The reduction's tests and that comparison, still to come.
     - Not built. The benches run on the merged netlist of channel/fingers.py, which merges fingers and keeps every resistor and capacitor.
   * - 18
     - By the plan's own figures the extracted rows cost about 103 core-minutes at tt, a 50 ns deck ran 4.0 times slower at ff_cold_high, and the named cuts saved about 18 against 52 budgeted.
     - Blocks holding the rows to the extraction within 60 minutes.
     - The levers of the budget in their order: no retries, the reduction, a three-transient search for a Monte Carlo sample, and the tests under 5 minutes on 2 cores, each with its measured saving.
     - The bench times and retries that CI prints, still to come for the extraction.
     - Not built. CI prints each bench's time on the schematic.
   * - 19
     - The 16-unit trim group drawn at 24 units gives trim_down 14.3 % and trim_up 8.9 %, so both reach rows pass, while a needed correction of +1.4 % to +2.9 % keeps more than 2 % of mismatch in about 2 to 10 of 40 samples.
     - Risk to the coverage of mismatch_mc.
     - trim_unit_missized stays on mismatch_mc.
     - The fault trim_unit_missized in ``signoff/stim_channel.toml``.
     - Caught on the schematic in all 40 samples, 7.23 % to 12.24 %. Its patch changes the schematic only; once the rows hold the extraction it must change the drawn trim unit too.
   * - 20
     - A search visits a few trim codes, linearity printed only its worst DNL and INL, and the pulse cases stopped before the shorting interval, so no run held the data of the datasheet's plots.
     - Risk with no row.
     - Each plot names its bench and file: every code's current from linearity, the standard pulse from states, and a 32-code trim sweep at tt outside CI. The plot script fails when one is missing.
     - The datasheet's plot script, still to come.
     - Not built (aalvo:view:datasheet on the pending list).

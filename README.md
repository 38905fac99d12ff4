# Aalvo

Aalvo is a Magic Tcl library of parameterised layout primitives for the IHP SG13G2 3.3 V devices sg13_hv_nmos and sg13_hv_pmos, and a biphasic stimulator output channel built only from them, with a Tcl calibration routine that trims its charge balance. Each block is held to a written specification over corners and mismatch, is clean in DRC and LVS, and is simulated after extraction.

## 1 Use

On a fresh machine of the project's kind, two commands do everything from the project's root.

| Command | What it does |
|---|---|
| `make` | draws every layout from source with Magic, extracts the channel, runs the guard-ring check on it, signs the cells off with `signoff run signoff/primitives.toml` and the channel with `signoff run signoff/stim_channel.toml` |
| `make test` | draws the layouts if needed, extracts the primitive cells with `signoff run signoff/primitives.toml --only pex` for the hand-calculation tests, and runs every test file under tests/; a case listed in tests/misses that fails is printed as a known miss and does not fail the run |

`bash .ci/run` is the continuous-integration job. It installs the Debian packages it needs, runs both commands above, prints the pending list and the time of each step, and fails when sign-off fails.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which holds every row, cell, view and fault of the specification that is not built or met yet.

## 2 Library

The package `aalvo` lives in lib/aalvo. A batch Magic session started with the kit's magicrc loads it as below. The kit must be chosen before any generator runs.

```tcl
lappend auto_path lib
package require aalvo
aalvo::kit ihp-sg13g2
aalvo::output build
aalvo::device n1 -type nmos -width 4 -length 1 -fingers 2
```

The generators are listed in the table below. Widths are totals over the fingers, as LVS compares them. A bad value stops the generator with a message that names the option and its legal range, and no cell is written.

| Generator | Draws | Options |
|---|---|---|
| `aalvo::device` | one row of fingers with shared diffusion, gate strap, source and drain straps and a body tie | `-type`, `-width`, `-length`, `-fingers` |
| `aalvo::guard_ring` | a closed ring of substrate ties at VSS or NWell ties at VDD around a box or an aalvo cell, single or double | `-type`, `-box` or `-around`, `-width`, `-rings` |
| `aalvo::mirror_array` | unit devices in common-centroid order, end dummies in every row, optional cascode rows | `-type`, `-width`, `-length`, `-fingers`, `-ratios`, `-names`, `-rows`, `-cascode_length`, `-cascoded`, `-inner_ports` |
| `aalvo::switch_array` | NMOS, PMOS or transmission-gate switches with their inverter drivers, equal or binary-weighted, optionally inside double guard rings | `-type`, `-width`, `-length`, `-fingers`, `-pmos_width`, `-pmos_length`, `-weights`, `-ring` |
| `aalvo::matched_pair` | two devices interleaved ABBA or in a cross-quad, with dummies, equal wiring for both halves and an optional guard ring | `-type`, `-width`, `-length`, `-units`, `-fingers`, `-pattern`, `-ring` |
| `aalvo::capacitor` | a MIM capacitor (cap_cmim) of equal plates in parallel in full rows, top plates PLUS on TopMetal1, shared bottom plate MINUS on Metal5 | `-width`, `-length`, `-units`, `-columns` |
| `aalvo::gate` | a static CMOS inverter, NAND2, NAND3, NOR2 or delay stage in one NMOS row and one PMOS row, with VSS and VDD rails at fixed heights so that gates abut into a row | `-function`, `-nmos_width`, `-pmos_width`, `-length`, `-pmos_length`; for the delay stage `-stage_width`, `-stage_pmos_width`, `-stage_length`, `-stage_pmos_length`, `-load_width`, `-load_length` |
| `aalvo::assembly` | a row of aalvo cells wired by named nets, each port on its own Metal4 track to a Metal3 trunk of its net above or below the row | `-instances`, `-nets`, `-pins`, `-gap` |
| `aalvo::logic_block` | the gates of a SPICE subcircuit in abutted rows, wired from the netlist on Metal2 drops and Metal3 tracks, with pins on Metal2 feeds | `-schematic`, `-library`, `-rows` |
| `aalvo::block` | the cells of a SPICE subcircuit in two rows facing a routing channel, each port on a via stack and a Metal5 track to a Metal4 trunk of its net, with the stack positions of channel/landings.py | `-schematic`, `-subcircuit`, `-library`, `-cells`, `-below`, `-above`, `-landings`, `-order`, `-widths`, `-gap` |

cells/build.tcl draws every signed-off cell, and cells/*.spice holds their hand-written schematics.

## 3 Channel

channel/stim_channel.spice is the channel's hand-written schematic. It instantiates the signed-off cells' schematics from cells/, among them the steering switches switch_steer, the parking switches park_source and park_sink, the bias, the two conveyor amplifiers amp_source and amp_sink with their MIM compensation, and the control logic with its delay chains, cells/control.spice, built from the logic gate cells. Every device in it is an sg13_hv_nmos or sg13_hv_pmos of a size that the generators draw, or a cap_cmim of 10 um plates. channel/layout.tcl draws the channel cell stim_channel from the signed-off cells with aalvo::block, wired from this schematic, and `make layout` builds it after the cells. `make netlist` extracts it with resistance and capacitance and merges each device's fingers with channel/fingers.py into build/channel/stim_channel_rc.spice. `make channel-check` runs DRC, LVS and extraction of the drawn channel in every CI run with `signoff run build/channel/extract.toml --only drc,lvs,pex`, and the layout passes them, but signoff/stim_channel.toml does not name it yet, because the benches on its extraction take about twice CI's time and four rows miss on it (doc/channel_layout.rst). `signoff run signoff/stim_channel.toml` therefore holds every row of the specification to the schematic, and each row stays on the pending list. `make rings` runs checks/guard_rings.py on the drawn channel: every device with diffusion on E1 or E2 must lie in a closed double guard ring of its type's order, and every output mirror and cascode device in a closed single ring, each ring contacted on all sides and tied to its rail by metal (doc/channel_layout.rst, section 4).

The benches in benches/ print the figures that the rows name. Every channel bench includes benches/hookup.spice, which instantiates the channel with its supply, reference, codes, trims and electrode and sets the edge timing, and most include benches/pulse_train.spice, the standard pulse. They start from the idle channel's operating point with SHORT high.

| Bench | Runs as | Rows |
|---|---|---|
| fullscale, compliance, supply, states | `python3 benches/transient.py BENCH.sp`, which runs a deck again at 0.7, 0.45, 0.3 and 0.2 times its steps when a transient stops with "Timestep too small" | fullscale, compliance, supply, switch states |
| pulse | `python3 benches/pulse.py`, four transients at a 50 ns step measured from their raw files, probing every node of the netlist it runs on and failing when a probed node is missing | settling, ripple, rail_excursion |
| linearity | two transients, one for each polarity, that step through every code, run through benches/transient.py, and benches/linearity.py | dnl, inl |
| calibrate | `tclsh calibrate/calibrate.tcl`, the calibration routine | mismatch, trim reach |

The calibration routine drives one ngspice process in pipe mode. It measures trim code 16, estimates the balancing code from the nominal trim step of one unit in 160, and refines the estimate by the secant through the measured codes until a code lies within half a step of balance. benches/loop_gain.sp breaks each conveyor loop at its amplifier's output and runs outside signoff, as doc/output_stage.rst describes.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| lib/aalvo | the Magic Tcl package |
| cells | the build script of the signed-off cells and their schematics |
| channel | the channel's schematic, its layout script, the landing finder and the finger merge of its extraction |
| calibrate | the calibration routine |
| benches | ngspice decks that signoff runs on the extracted cells |
| checks | the project's own checks: the common-centroid check of the mirror arrays and the guard-ring check of the channel |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | test files, their cases and planted test bugs |
| doc | the primitives datasheet, the design review table, the channel's notes and runs, and the channel floorplan with its sketch generator |

## 5 Tools and packages

The project uses the tools below. Those marked as part of the machine come with this kind of machine and are not fetched by .ci/run.

| Tool or package | Use | Source |
|---|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, benches over corners and Monte Carlo | part of the machine |
| Magic 8.3 | layout generation and extraction | part of the machine |
| Netgen | LVS inside signoff | part of the machine |
| KLayout and its Python module | the kit's DRC deck inside signoff, the centroid and guard-ring checks, and the cell pictures and floorplan sketch of the datasheet | part of the machine |
| ngspice 45 | simulation of the benches | part of the machine |
| IHP SG13G2 kit (ihp-sg13g2 under $PDK_ROOT) | devices, rules and models | part of the machine |
| Tcl 8.6 with tcltest | tests | Debian package tcl |
| GNU make, patch, rsync, Python 3 | build, planted test bugs, the lock copy, the centroid check, the bench runner and the pulse and linearity scripts | Debian packages |

The shell's default PDK names another kit, so the Makefile and .ci/run export PDK=ihp-sg13g2.

# Design notes

These notes keep each failure met while building the switch, with its cause and its fix. Figures come from the schematic unless a note says otherwise.

## Series device wider than planned

The plan put 8 ohms at ss_hot in about 120 um of series device. A DC run of nfet_01v8 at L = 0.15 um gives 790 ohm um at tt (1.8 V of gate drive) and 1120 ohm um at ss_hot (1.62 V, 85 C), so 120 um would be 9.3 ohm there. We took 160 um, which is about 5 ohm at tt and 7 ohm at ss_hot. The off capacitance grows with it, but isolation still reads 47.3 dB at ss_hot and the worst loss is 0.79 dB (`signoff run`, schematic). The drawn core took it back to 120 um (see below).

## False operating point from the p-well junction diode

The first cut placed the kit's sky130_fd_pr__model__parasitic__diode_pw2dn from each p-well to VDNW. With VDNW at VDD, the operating point put every shunt p-well at +0.57 V, with about 1 uA flowing out of nowhere into each well. A transient from power-up settled into the same state, and the compression run stopped with a time step too small.

The cause is the diode's series resistance. The model divides rs (9e-10 in its units) by an area given in um2, so a 60 um2 well gets about 1e-11 ohm in series with its junction. Against a p-well fed through 300 kohm to 1 Mohm, that conductance leaves the matrix short of precision, and ngspice finds a wrong solution or none (a lone diode behind 458 kohm gives a singular matrix). Removing the diodes, or starting from a nodeset at 0 V, gives the right point.

The junction is reverse-biased by VDD at small signal, so we stand a fixed capacitor in for it, with the kit's capacitance at 1.8 V of reverse bias: 0.237 fF/um2 and 0.265 fF/um of perimeter at tt. It leaves out junction leakage, which is a few pA here, and forward bias, which the wells reach near +19 dBm at 1 GHz (see below). LVS refuses plain capacitors, so the stand-ins sit outside the core in mt_pwell.

## Enable pull-down at the ss corner

The pull-down on EN was first three nfet_01v8 of 0.42 / 20 um in series. At ss the operating point failed at every corner with that device in the circuit (gmin and source stepping both failed). The 20 um device falls in a model bin whose output-resistance parameter goes negative at ss. We use 15 um, which sits inside the bin, and five in series.

The pull-down draws 0.77 uA from the EN driver at tt and 1.38 uA at ff_cold. It draws nothing from VDD. A released EN with 2 pF on the pin falls below 0.04 V within 13 us at every corner (idle bench). The first idle run measured the released state 5 us after release, which at ss_hot still found EN at 0.61 V and 1.2 uA of inverter current, so the stretch was lengthened to 13 us.

Once the driver was drawn, the idle bench read 1.37 uA from EN at ff_cold on the extracted driver, while the schematic still said the chain drew under 1 uA there, and no row held the figure. The chain acts as one device of the summed length, so we lengthened it to eight devices (120 um of channel) in the schematic and the layout script. The driver grows from 7.3 to 10.9 um in height and keeps its width, and the macro's outline does not change. The idle bench now reads 0.86 uA at ff_cold and 0.26 uA at ss_hot, and the row en_input_current holds it to 1 uA at every corner. At ss_hot a released EN falls to 0.23 V in 13 us, and the series gate is at 0 V, so the released-EN row still holds (`signoff sim signoff/mikro_throw.toml idle`, five corners, extracted cells). The SPDT's driver already had eight devices on EN and on SEL, and its rows en_input_current and sel_input_current hold the same limit.

## Compression bench range

The compression bench first stepped from -3 to +12 dBm and found only 0.03 dB of gain drop at tt, so it gave no figure. The gates and p-wells follow the swing at 1 GHz, and the two-high off stacks split it, so compression sets in near +21 dBm. The bench then stepped from 0 to +24 dBm in 1 dB steps of 160 ns, which is only 1.5 p-well time constants at ss_hot.

The bench now holds a reference level at 0 dBm for 120 ns and then steps from +12 to +24 dBm in 1 dB steps. On the schematic the slowest p-well time constant was 123 ns at ss_hot, so the steps were first 370 ns long. The drawn core's p-wells are slower, because Magic adds its share of the junction and the wiring, and the slowest is 156 ns at ss_hot (tau_well_max_ns of the time-constant bench, extracted core). Each step now lasts 470 ns, three of those. The run is 6230 ns at 32 ps, 31 points a period and about 195k time points against the budget of 200k. The p-wells hardly move at 0 dBm, so the reference level is shorter. The bench prints how far the gain moved over the last third of each level (gain_settle_db, the worst level), which is 0.0008 dB at most (ss_cold, extracted core). At these powers the port swing exceeds the devices' 1.8 V rating, so the datasheet does not rate the input power at 1 GHz from compression or forward bias.

## Forward bias of the p-wells at 1 GHz

The stand-ins cannot conduct, so the compression bench watches each p-well against its own junction. It runs the kit's sky130_fd_pr__model__parasitic__diode_pw2dn of every well, at the well's area and perimeter, in a voltage-driven DC sweep in the same deck and at the corner's temperature. The current is read from the diode itself (@d[id]), because the current of a source in series with it is resolved only to several uA against its series resistance of about 1e-11 ohm. The threshold is the voltage where the junction passes 1 uA, 0.577 V for the series well at tt. The bench then prints the highest p-well-to-VDNW voltage of each level and the forward-bias power, the lowest input power at which any p-well passes its threshold, interpolated between levels. When no level gets there it prints the top level and says so in a note.

| Figure (compression bench, tt, schematic) | Value |
|---|---|
| P1dB | +21.72 dBm |
| Forward-bias power | +19.25 dBm |
| Lowest 1 uA threshold | 0.577 V |
| Highest p-well over VDNW at +18, +20, +24 dBm | 0.29 V, 0.76 V, 1.70 V |
| Gain settling, worst level | 0.0002 dB |

On the schematic the forward-bias power lay 2.5 dB under P1dB, so P1dB was not a physical rating and the input power had to be rated below the forward-bias power of the worst corner. Over the five corners that was ss_hot, at +17.8 dBm against a P1dB of +21.5 dBm (`signoff run` on the schematic, before the core was drawn), because the threshold falls to 0.44 V at 85 C. ff_hot followed at +18.1 dBm (P1dB +20.7 dBm). The schematic reads it about 0.5 dB low because it lacks Magic's share of the junction (19.78 dBm with the whole junction in the stand-ins).

On the extracted core the p-wells rise much less (`signoff run`, compression bench). The series device is narrower, its p-well resistor is longer, and Magic's share of the junction sits on each well, so no p-well reaches its threshold below +23.0 dBm. P1dB is now reached first at every corner.

| Corner | P1dB | Forward-bias power | 1 uA threshold |
|---|---|---|---|
| tt | +20.3 dBm | not reached by +24 dBm | 0.570 V |
| ss_hot | +19.5 dBm | +23.8 dBm | 0.433 V |
| ss_cold | +19.7 dBm | +23.0 dBm | 0.677 V |
| ff_hot | +19.2 dBm | not reached by +24 dBm | 0.433 V |
| ff_cold | +20.3 dBm | not reached by +24 dBm | 0.677 V |


## Oxide stress below 100 MHz

The low-frequency run (`make lowfreq`, extracted core) shows the plan's concern in full. At 10 MHz the series gate no longer follows, so the on series device sees VDD plus most of the peak swing between gate and channel: 2.24 V at tt and +3 dBm, 2.42 V at ff_cold, and 2.66 V at ff_cold and +7 dBm. In the open state the on termination device reaches 2.07 V at ff_cold. Junction forward bias reaches 0.44 V at +7 dBm. Gain drops by 0.47 dB at most, so compression gives no warning. The schematic gave the same picture within 0.03 V.

This is not fixed here. Longer gate time constants would cure it but break the 50 ns switching limit, so the cure is the gate-resistor bypass during each EN edge, which is a later mode. Until then the input power below 100 MHz is limited by oxide stress, and the README says so.

## Shared ground return

The rated return was first taken from the plan's resistance alone. The recorded run with inductance (`make returns`, tt) shows that 0.5 ohm and 40 pH shared already misses 35 dB at 3 GHz (34.7 dB on the schematic, 34.6 dB on the extracted core), and 0.1 ohm with 100 pH gives 28.8 dB (28.9 dB extracted). The rating is now 0.1 ohm and 40 pH shared, which a project row holds at every corner (35.4 dB worst on the extracted core, at ff_hot, see below).

## P-well ports and the stand-in cell

Each p-well is a port of mt_core, and mt_pwell beside it in the top cell holds one capacitor a well to VDNW. Once the core is drawn, Magic extracts 0.12 fF/um2 of each p-well to the deep n-well itself, so each stand-in carries only the rest of the kit's junction: 0.117 fF/um2 of the drawn p-well's area plus 0.265 fF/um of its perimeter. The areas and perimeters are parameters at the top of mt_pwell, where the compression bench also reads them. They were first the estimate the leaves used, the device plus 0.5 um a side, and are now the drawn p-wells as layout/pwells.py reads them from the GDS. Runs of the schematic lack Magic's share.

| Stand-in | Device | Estimate, area (um2) / perimeter (um) | Drawn, area (um2) / perimeter (um) | Drawn stand-in (fF) | Earlier leaf capacitor (fF) |
|---|---|---|---|---|---|
| PWS | 160 um then 120 um, 24 fingers | 90.48 / 42.16 | 93.65 / 40.58 | 21.7 | 32.6 |
| PWT1, PWT2 | 160 um, 32 fingers | 90.48 / 42.16 | 120.91 / 48.26 | 26.9 | 32.6 |
| PW1A1 to PW1B2 | 60 um, 12 fingers | 37.68 / 24.56 | 52.75 / 29.06 | 13.9 | 15.4 |
| PW2A1 to PW2B2 | 120 um, 24 fingers | 69.36 / 35.12 | 93.65 / 40.58 | 21.7 | 25.7 |

The estimated loads of the GS, GT, VDNW and VPW buses between the core's edge and the driver and well bias moved to the top cell, since those blocks are not drawn. The core's own RF wire loads and its 0.5 pF deep n-well junction are gone, because extraction of the drawn core supplies them. The rows at tt before and after the change, on the schematic:

| Row | Before | After | Change |
|---|---|---|---|
| Insertion loss (dB) | 0.646 | 0.672 | +0.025 |
| Isolation (dB) | 53.76 | 53.49 | -0.27 |
| Isolation at 1 GHz (dB) | 61.31 | 61.04 | -0.27 |
| S11, on (dB) | -18.95 | -17.44 | +1.51 |
| S22, on (dB) | -20.00 | -17.68 | +2.32 |
| S11, off (dB) | -25.99 | -27.45 | -1.47 |
| P1dB (dBm) | 21.64 | 21.72 | +0.09 |
| Switching, EN rising (ns) | 8.24 | 8.24 | 0.00 |
| Switching, EN falling (ns) | 6.17 | 6.17 | 0.00 |
| Loss at 1 GHz, transient (dB) | 0.599 | 0.603 | +0.004 |
| Isolation at 1 GHz, transient (dB) | 61.45 | 61.16 | -0.30 |
| Static supply current (nA) | 0.67 | 0.67 | 0.00 |
| Isolation with the rated shared return (dB) | 36.11 | 36.08 | -0.035 |
| Series gate after release (V) | 0.0 | 0.0 | 0.0 |
| Shortest off-state gate time constant (ns) | 3.04 | 3.01 | -0.03 |
| Longest on-state gate time constant (ns) | 6.90 | 6.90 | 0.00 |
| Shortest p-well time constant (ns) | 82.6 | 78.9 | -3.7 |

We put the old wire loads and the whole junction back in a scratch copy of the top cell, which gives the earlier figures to 0.002 dB, to find the cause of each move.

- Isolation, in both benches, falls by 0.24 dB with the smaller stand-ins. The p-well of the off series device then follows its drain more closely, so more signal crosses it. Dropping the wire loads costs another 0.03 dB.
- S11 and S22 on get worse because the line sections lose shunt capacitance, so their impedance rises above 50 ohm. The wire loads (15 fF at RFA, 20 fF at RFB) account for 1.2 dB of S11 and 1.8 dB of S22, and the smaller stand-ins behind the off shunt devices for the rest.
- S11 off improves by 1.35 dB without the 20 fF at RFI, and by 0.1 dB more with the smaller stand-ins.
- P1dB rises by 0.09 dB from the smaller loads. The new timing of the compression bench alone leaves it at 21.64 dBm.

Extraction restores the wire loads and Magic's share. On the drawn core S11 on reads -19.0 dB and S22 on -21.6 dB at tt.

## Drawn core

The core is drawn by layout/mt_core.tcl as four leaf cells in a row along the line, each in its own deep n-well, and the gaps between them are filled with deep n-well and n-well so the four form one. The leaves keep to the schematic's devices and resistor lengths, and `signoff extract` matches them. Long resistors are the generator's serpentines, which Magic extracts as one device of nx (l + 0.13) - 4.29 um, so each segment length was chosen for the schematic's total within 0.1%. The extracted netlist (`signoff extract signoff/mt_core.toml mt_core`, capacitance only) shows the RF nodes carrying more than the schematic's estimates: 95 fF of wiring and device-edge capacitance on RFA, 65 fF on RFB and 37 fF on RFI, most of it between the li strips of each device's source and drain fingers. The extracted coupling from RFI is 11.2 fF to RFA and none to RFB, against the review's allowance of about 12 fF and 3 fF.

The first assembly shorted GS, GT, VDNW and several p-well ports in LVS. Magic's findlabel leaves the box where it was once the leaves are placed in mt_core, so every riser was drawn on the last pin's rectangle. The script now reads every leaf's outline and port labels before it creates mt_core, and stops when a label is not found.

## Low-frequency probes on the extracted core

The first `make lowfreq` on the extracted core lost every gate and inner net without an ngspice error. signoff renames schematic probes onto the flat extracted names only through a cell that the deck instantiates itself, and the low-frequency deck reaches the core as XCORE inside mikro_throw, so v(XDUT.XCORE.XTERM.G1) stayed unrenamed and ngspice dropped the .save. The run failed only because the measurement then found no vector. The deck now saves both spellings, and measure/peaks.py takes the one that exists and fails when neither or both do. The review runs also fail when signoff's closing line lists mt_core among the cells it ran from the schematic.

## Series device narrowed for the rated return

The first drawn core kept the 160 um series device, with met1 on half of each finger and the source and drain straps leaving on opposite sides. It missed the rated-return row at two corners, 34.75 dB at ss_hot (`signoff sim`, extracted core). Its RFI-RFA coupling was 15.0 fF, but removing every extracted capacitor from the netlist only brought the row to 35.35 dB. The rest comes from the finger-by-finger netlist, in which the off device carries more capacitance than the schematic's single device. The intrinsic isolation at ss_hot fell from 47.1 dB on the schematic to 43.5 dB.

The rated return alone allows about 36.4 dB, 20 log(50 ohm / |Z|) with |Z| = 0.76 ohm at 3 GHz. The intrinsic path adds to it nearly in phase, which the figures above imply, so the row needs about 46 dB of intrinsic isolation at its worst corner. The series device is now 120 um in 24 fingers, the plan's own figure, with its gate resistor at 37.5 kohm and its p-well resistor at 458 kohm so both time constants stay as they were. It is 9.3 ohm on at ss_hot, and insertion loss rises to 1.02 dB there, against 1.8 dB. Isolation at ss_hot rises to 46.0 dB and the rated-return row to 35.41 dB at its worst corner (ff_hot, `signoff run`). The recorded crossing ss_reslow_hot reads 35.11 dB (`make crossings`), which is the thinnest margin of the design.

## Termination fault after the core was drawn

The planted fault that builds the termination from res_high_po_0p35 in the schematic was caught by s11_off while the leaves were simulated. Once the core was drawn, S11 off stayed at -26.9 dB at tt with the patch applied, and the fault was listed as a miss in signoff/pending. Its 'tool:' reason said that LVS does not compare resistor bodies, and that reason was wrong. With the schematic part of the patch alone, `signoff run signoff/mt_core.toml --only lvs` fails with "XTERM/XRT1 is res_high_po W=1.4 L=1.5 in the schematic and W=22.92 L=1.5 in the layout", so LVS does compare resistor sizes.

The cause of the miss lies in where the fault ran. signoff/mikro_throw.toml is of kind models, which runs no LVS, and its rows simulate the drawn termination, which a patch of the schematic alone leaves unchanged. A designer who takes the wrong resistor takes it in both views, so the patch now carries the same slip into layout/mt_term.tcl (the generator line draws res_high_po_0p35) and its build is `make netlist layout`. In the drawn copy all six narrow segments, dummies included, extract between RFI and the stack, S11 off reads -2.1 dB at tt, and s11_off catches the fault again. The row left signoff/pending. gt_from_enb got the same form once the driver was drawn, and insertion_loss still catches it.

## Verilog-A model

model/mt_switch.va holds the switch as the circuit joins it: the series device, the termination (its resistor and a stack of two devices) and both shunt sections (stacks of two, with legs A and B taken together), each device with its gate resistor to a static drive and its p-well resistor to ground, the drain-source resistors of the stacks and the two line inductors. EN is a parameter. Each device is a symmetric charge-sheet channel with a constant slope factor, DIBL on a rounded |vds|, mobility and velocity-saturation terms, a gate charge that turns on smoothly about threshold, two depletion junctions to its p-well and fixed body capacitances. The model bench (model/bench.py, a command bench with cell mt_core) fits it at each corner to block runs of the extracted core driven through its ports:

- DC sweeps of each path over gate and port voltage, with the p-wells at 0 V and -0.5 V, give the channels, the drain-source resistors and the termination resistor. The series device alone shows its leakage (in a stack it hides under the drain-source resistors), so its threshold, slope factor and DIBL serve every path.
- A DC run with each p-well 0.3 V below VPW gives the p-well resistors.
- 100 kHz runs with one p-well driven at a time, over levels of the channel terminals from -0.3 V to 1.5 V, split each well's capacitance into what reaches the channel terminals, the gates and the rest. The channel share gives the junctions, the gate share the gate-to-body capacitance, and the rest goes to ground with the p-well stand-ins. One more run with every gate high gives the body-to-channel capacitance of an on device.
- 100 kHz runs of the GS bus over its gate voltage give the gate charge per um, and sweeps of each gate bus from 1 MHz to 3 GHz give the gate time constants, and with them the gate resistors.
- Wiring between the RF nodes and to the grounds is read from the extracted netlist's capacitors, and the device widths from its transistors.

The line inductors are not fitted. The model carries them as the specification gives them (0.75 nH with a Q of 10 at 3 GHz), so the agreement row also holds mt_inductor to the specification.

### First fits

- The first channel followed the charge-sheet pinch-off with a body factor, which holds the pinch-off voltage at -phi below flat band. The fit set phi near 0.3 V, which put flat band at about 0 V, so an off device could not turn off any harder when its gate swung negative. At +4 dBm per tone the model's products were 24 dB above the transistors' at tt (-37.4 dBm from `signoff sim signoff/mikro_throw.toml model --corner tt`, against -61.8 dBm from a one-off two-tone run of the whole switch on the extracted core). A constant slope factor has no such floor, and the fit now weighs the leakage in log terms down to 0.1 pA. The products at +4 dBm are now 3.0 dB above the transistors' (`make iip3-transistors`).
- The junction fit first took each well's whole capacitance and placed its fixed part on ground. At 1 GHz the model's p-wells then followed their drains 15 to 25% less than the core's. Splitting each well's capacitance by where it goes, and placing the fixed channel share between body and channel, brought the off devices' p-wells within 2% but left the on series device's 11% short, because the gate drives only 3.6 fF into that well while the well drives 21 fF into the gate. Taking the gate-to-body capacitance from the well side brings it within 0.3%. These comparisons come from one-off AC runs at 1 GHz and tt of the model bench's own decks, with the inner nodes written out, which are not kept. In them the lower devices' p-wells, which swing about a tenth of RF_IN, are within 0.004 V of the core's, and the off devices' gates follow 2 to 10% more than the core's.
- At ff_hot the products first found no two neighbouring powers between -4 and +8 dBm that rise at 3 +- 0.3 dB/dB, because the off devices' leakage grows faster above -4 dBm there (`signoff sim` of the model bench at the five corners). The tones now start at -16 dBm. Down there the products are 110 dB under the tones and still rise at 3.0 dB/dB, so they are clear of the solver's floor.
- Holding the channel fit to within 0.2 V of the rails, in place of 0.4 V, cut its worst residual at ss_cold from 30% to 19% (`signoff sim` of the model bench at the five corners). It also put the products at +4 dBm 13 dB above the transistors' and raised the loss error at ss_hot from 0.05 dB to 0.09 dB, so the window stays at 0.4 V.

### Against the transistors

The kit's nfet_01v8 is a BSIM4 model, and its current is not smooth through vds = 0: in a sweep of one device about vds = 0 its third harmonic rises at 2 dB/dB (`make iip3-transistors`, doc/review_iip3.md). On the transistors the products of the switch therefore rise at about 2 dB/dB at low power, and no two powers meet the slope rule, so the transistors have no IIP3 by the specification's measure. The model is smooth there, and its products rise at 3 dB/dB. The record sets the two side by side at each power.

### Model fault

A well-fitted model follows a slip in the core, and the IIP3 of this design is far from its row. In a one-off run of the model at tt with every gate and p-well resistor shorted, the single-power estimate at -8 dBm per tone is still +23.5 dBm. Slips tried on a copy of the extracted netlist (the termination's gate resistors at a hundredth of their length, its p-well resistors at a thousandth, and shunt section 1's gate resistors at a tenth and a hundredth) moved the model's IIP3 by less than 2 dB and its loss error by less than 0.04 dB. The planted model fault is therefore a slip in the inductor leaf, whose series loss is written as 2 pi f L times Q in place of over Q. The core's loss then moves away from the model's, and model_agreement catches it (`signoff run`, faults). The model itself does not move under this slip, only the core it is compared with.

### Bench hazards

- ngspice reads v(gt) in a write command as a comparison (gt is its greater-than operator), and the first channel sweep of the GT paths wrote no file. The sweeps now write only the drive and the sensed current, and the gate levels are rebuilt from the sweep's order.
- OpenVAF allows no limexp inside an analog function. The softplus of the channel and gate charge is written with exp of a non-positive argument on each branch, so it never overflows.

## Drawn driver, well bias and macro

The driver and the well bias are drawn by layout/mt_driver.tcl and layout/mt_well_bias.tcl from the kit's generators, and layout/mt_macro.tcl places them with the core. Each cell has its own analog configuration with one row on it alone, and every row of signoff/mikro_throw.toml now runs on the three extracted cells.

- The driver's NMOS and PMOS generators with a gate contact on one side only centre their whole outline, so the channel sits 0.155 um (nfet) or 0.18 um (pfet) off the origin, towards the side without a contact. Placing them by the channel gave met1, diffusion and abutment errors. The script now places them with explicit offsets.
- The PMOS generator draws its own n-well down to 3.3 um, and a drawn n-well that started higher left notches (nwell.2a, hvi.5). The drawn n-well now reaches 3.3 um.
- The well bias first shared one guard-ring side between its two resistors. Magic's DRC was clean, but KLayout failed rpm.1a and rpm.2, because the two rpm markers were 0.73 um apart and Magic filled the gap when it wrote the GDS. The rings now sit side by side, 1.26 um apart at the markers.
- Met3 that is not a MIM's bottom plate must stay 1.34 um from capm (capm.11), so the well bias's pads stop at 1.0 um and the plates start at 2.2 um.
- The core's GT and VDNW pins were on its right edge and VPW only on its bottom edge, where no bus can reach them without crossing RFB or RF_IN. The core now brings GT, VDNW and a third top bus, VPW, out on its top edge, each right under the pad of the cell that drives it. The core grew by 2 um in height (29,993 um2, against 29,641 um2).
- The macro first placed the well bias by its outline and missed the core's VDNW pin by 0.125 um. Magic's bounding box of the core leaves out the implant that its GDS carries, so the cells are now placed by their pin centres, and the script stops when a pad does not land on its pin.
- The macro's first VDD strap joined the two cells across the well bias's top 1 um, where the head of RN that carries VDNW lies 0.36 um under the strap, so LVS found VDD and VDNW shorted. The driver's VDD now rises between the cells to the well bias's own strap.
- A solid met1 strap across the gap joined the core's ring and the cells' VSS straps into wide metal, and the driver's wiring broke its spacing rule (met1.3b). The gap now carries met1 fingers.
- The bus loads in the top cell were estimates for buses of 300 um (15 fF on GS, 30 fF on GT, 50 fF on each well bus). In the macro each bus is a 2 um met3 drop, and the macro's extraction less the three cells' own gives 0.18 fF on GS, GT and VDNW and 0.08 fF on VPW (`make buses`).
- With every cell drawn, signoff's closing line for a models run reads "Configured netlists" in place of "Extracted netlists" or a list of schematic cells, and the review records read it as extracted.


### Views for the integrator

- The first Touchstone files came from the sign-off's S-parameter decks, which hang the benches' 150 fF load on RF_OUT inside the two-port, so an integrator cascading the receive path's own load would have counted it twice. `make touchstone` now runs the same decks with cload=0. Cascading 150 fF to ground at RF_OUT onto the file gives back the sign-off's sweep at tt, switch on, with every S-parameter within 1e-13 (a scratch comparison in scikit-rf of the tt file of `make touchstone`, cascaded with 150 fF, against the sparam_on sweep of `signoff run signoff/mikro_throw.toml`; it is not kept as a test).
- A LEF with only the seven pins that an integrator joins fails signoff's lef check, which takes the ports from the macro's LVS schematic (19 of them) and their metal from the layout's labels. `make lef` writes the LEF with Magic's `lef write -hide`, so every labelled port becomes a pin and the rest of each layer is covered. VDNW and the eleven p-well pins serve the junction stand-ins of the simulations only, and the README and the datasheet say that they must be left unconnected.

## SPDT on transistors

mikro_throw_spdt joins one mt_term and two arms of mt_series, mt_shunt1 and mt_shunt2 in spice/mt_core_spdt.spice, with the driver mt_driver_spdt and the drawn well bias. Figures in this section come from `signoff run signoff/mikro_throw_spdt.toml` before the core and the driver were drawn, with the core's leaves and the driver on their schematics and the well bias extracted, unless a note says otherwise. The next section compares them with the drawn cells.

### Wire loads from the single throw's extraction

Until the SPDT core was drawn, its wiring was estimated from the drawn single throw. The estimate left the sources once the core was drawn, and git history keeps it. layout/wireloads.py read the capacitors of the extracted mt_core and removed every inner net (gates after their resistors, the middle of each stack) by Kron reduction of the capacitance matrix, because those nets float at RF. What remained were equivalent capacitors between the core's ports. Each arm's loads were placed once for each throw, the termination's once, and the loads among RFI, the wells and the substrate twice, since they span both arms. The coupling between the arms was left out, because the arms leave RFI in opposite directions. `make wireloads` wrote the result to spice/mt_wires_spdt.spice, and mt_core_spdt instantiated it.

We checked the method on the single throw. Its schematic leaves with its own reduced loads, run in a scratch configuration that was not kept, read 0.08 to 0.09 dB less loss and 1.7 to 2.6 dB more isolation than its extracted core at tt, ss_hot and ff_hot, and 0.15 to 0.33 dB more isolation with the rated return. The rest is the finger-by-finger devices of the extraction. So the SPDT's isolation rows were to be read about 2 dB high until the core was drawn, and its thinnest row, isolation_rated_return_open at 35.65 dB (ff_hot), was expected to fall to about 35.4 dB, as the single throw's did. The drawn core confirmed both (see below).

### Break-before-make from a replica

The driver closes a throw only when a flag says the other throw is open. The flag is a skewed inverter on a replica of the other throw's series gate network: res_high_po_0p35 of 366.4 um (ten times the series gate resistor) into an nfet_01v8 of 20 um with source, drain and body on VSS, about 1.6 times the real gate network's RC. The replica is driven by the other throw's GS, so it tracks the real gate over process, supply and temperature.

The first flag inverter had a weak PMOS (0.42 / 1 um) and a strong NMOS, to trip near the NMOS threshold. The break then spread from 10.5 ns at ff_cold to 20.3 ns at ss_cold, and a SEL change took up to 36.7 ns. The weak PMOS charges the flag slowly while the replica gate falls slowly, so the level at which the flag trips in the transient fell to 0.37 V at ss_cold against 0.59 V at ff_cold, although both DC trip levels lay near 0.6 V. The row reads the real gates at a fixed 0.3 V, so a trip level that moves with the corner moves the break with it. The flag inverter is now 4 um NMOS against 0.84 um PMOS (trip level 0.66 to 0.73 V). A larger flag NMOS also loads the replica, by about 15% for 8 um, which is another reason to keep it at 4 um. With 320 um of replica resistor the break was 3.3 ns at ff_cold. The 366.4 um resistor leaves room for the wiring that the drawn gate network will add.

| Corner | Break, SEL rising (ns) | Break, SEL falling (ns) | SEL to 90% at the closing throw (ns) |
|---|---|---|---|
| tt | 5.55 | 5.54 | 23.2 |
| ss_hot | 6.52 | 6.51 | 25.7 |
| ss_cold | 7.40 | 7.40 | 24.1 |
| ff_hot | 4.64 | 4.63 | 20.7 |
| ff_cold | 5.05 | 5.04 | 21.2 |

The interlock snaps over with hysteresis, so a SEL held at mid-rail leaves one throw on and draws 0.2 to 0.6 mA of crowbar current while it sits there. Slow SEL ramps of 100 ns to 2 us kept the break at 4.8 to 9.6 ns (scratch runs at tt, ff_hot, ff_cold and ss_cold, not kept).

The planted fault interlock_without_replica gates each command with the other throw's inverted drive in place of its replica flag. The series gates then overlap by 8.4 to 10.2 ns, while the function rows still pass because each throw's own shunts hide the overlap at its output. break_before_make catches it at every corner.

### Compression of the SPDT

The plan expected the throw's P1dB near +10 dBm at ff_hot, set by the other throw's off series device. On the schematic it is +16.0 dBm at ff_cold and +17.2 dBm at best, and no p-well reaches its 1 uA threshold by +20 dBm. At 1 GHz the off series device's gate and p-well follow the average of RFI and its shunted RFA2 closely enough that it stays symmetric well past the plan's estimate. The first exploratory run stepped from +4 dBm. On the schematic the bench then held 0 dBm and stepped from +8 to +20 dBm in 1 dB levels of 470 ns, as the single throw's does, at about 198k time points. The drawn SPDT's bench has fewer levels (see below).

### Records on the SPDT

`make spdt-lowfreq` first missed failed runs of benches run with a parameter. signoff prints such a run as "BENCH CORNER NAME=VALUE: reason", and the pattern that finds failures took only the corner. It now takes the corner and any parameters. signoff also passes parameters as decimals (1.0 for `--at enable=1`), so the bench's options read them as numbers.

## Drawn SPDT

layout/mt_core_spdt.tcl draws the SPDT core from the single throw's leaf scripts, with the termination in the middle and throw 1's arm mirrored to its left and throw 2's to its right. The instance names follow the schematic, so the extracted inner nets keep names such as xseries_1_g1, which the switching bench probes. layout/mt_driver_spdt.tcl draws the driver from one table of gate columns, each naming its devices, their widths and the nets on either side, so a wiring slip is a one-line change. Both matched in LVS and passed DRC at their first full run. The figures below come from `signoff run` of signoff/mikro_throw_spdt.toml, signoff/mt_core_spdt.toml and signoff/mt_driver_spdt.toml on the extracted cells.

### Coupling in the drawn core

The coupling was read from build/extracted/mt_core_spdt.spice (`signoff extract signoff/mt_core_spdt.toml mt_core_spdt`) by adding every capacitor between each pair of nets.

| Nets | Extracted coupling (fF) |
|---|---|
| RFI to RFA1, RFI to RFA2 | 11.25 each (mt_core: 11.25 to RFA) |
| RFI to RFB1, RFI to RFB2 | none |
| RFA1 to RFB1, RFA2 to RFB2 | 0.019 each |
| RFA1 to RFA2, RFB1 to RFB2, RFA1 to RFB2, RFB1 to RFA2 | none |

None means that the netlist holds no capacitor between the two nets, since the arms lie 100 um or more apart. The total wiring capacitance is 69.5 fF on RFI (37.1 fF in mt_core), 98.3 fF on each RFA (95.1 fF) and 65.4 fF on each RFB (65.2 fF). The RFA figure includes a short met4 return bridge under each RFA riser.

### Estimate against the drawn cells

| Row, worst corner | Schematic with estimated wire loads | Drawn |
|---|---|---|
| Insertion loss, ss_hot | 0.96 dB | 1.05 dB |
| Isolation to the off throw, ss_hot | 46.6 dB | 44.9 dB |
| Isolation, both throws off, ss_hot | 47.8 dB | 46.2 dB |
| Throw-to-throw isolation, ss_hot | 48.1 dB | 46.8 dB |
| Rated return, VSS1 and VSS2 shared, ss_hot | 47.0 dB | 45.1 dB |
| Rated return, VSS1, VSS2 and VSST shared, ff_hot | 35.65 dB | 35.42 dB |
| Break-before-make (whole circuit), ff_hot | 4.63 ns | 5.81 ns |
| SEL to the closing throw, ss_hot | 25.7 ns | 29.2 ns |

Isolation fell by 1.3 to 1.9 dB, as the check on the single throw predicted, and the thinnest row fell by 0.23 dB to a margin of 0.42 dB, as in the single throw. With the drawn cells the closing throw waits longer after the opening gate has fallen, so the break grew by 0.8 to 2.2 ns over the corners and the SEL switching time by 2.8 to 3.7 ns.

### Break after a short SEL state

The driver's own bench first switched SEL back 120 ns after the first edge and read 8.9 ns of break at ss_hot. A sweep of that interval on the extracted driver at ss_hot, in scratch runs of `signoff sim` that are not kept, read 0.91 ns after 40 ns, 4.32 ns after 50 ns, 6.23 ns after 60 ns and 9.12 ns after 240 ns. The replica settles more slowly than the real gate, so when SEL returns early the replica is still charging, its fall crosses the flag's trip level sooner, and the new throw closes before the old gate has fallen. At 40 ns the break misses its 2 ns limit. The datasheet now requires SEL to stay in each state for at least 50 ns, which is the switching-time limit, and the driver's bench returns SEL after exactly 50 ns, so driver_break_before_make reads the shortest break that the datasheet allows (4.32 ns at ss_hot). The whole-circuit bench holds each state 300 ns, by which the replicas have settled.

### Run time of the drawn SPDT

The first sign-off of the drawn SPDT took 24 minutes for its rows alone. The compression bench, 6230 ns at 32 ps with thirteen levels, ran 19 to 23 minutes a corner on the extracted cells, against 2.5 minutes on the schematic and 8.7 minutes for the single throw's drawn core. The extraction splits the devices into 464 fingers and adds 5.6 pF of wiring in many small capacitors, and each time point costs about three times the single throw's. The interlock fault reran the 2450 ns switching bench, 6 to 7 minutes a corner, at all five corners. The configuration alone came to about 33 minutes, past the whole of CI's 30.

- The compression bench now holds 0 dBm and then steps from +14 to +20 dBm in 2 dB levels of 470 ns (2000 ns). P1dB lies between +15.8 and +17.0 dBm at every corner. With 2 dB levels from +12 dBm the worst P1dB read 15.85 dBm against 15.86 dBm with 1 dB levels from +8 dBm (ff_cold), so the coarser levels move it by about 0.01 dB.
- The compression run at ff_cold spent 5.3 minutes in its diode sweep alone, against under a minute at the other corners (file times of a scratch `signoff sim` run that is not kept). Every point of the sweep solves the whole switch, and at ff_cold each of the 901 points fell back to gmin stepping, as the sign-off run's ngspice log shows. The sweep now takes 5 mV points, and the 1 uA threshold is still read by interpolating the logarithm of the current.
- The switching bench holds each EN and SEL state 300 ns in place of 600 ns (1250 ns in all). In the switching.raw of the 600 ns sign-off run at tt, ss_hot and ss_cold, read by a scratch script that is not kept, the on envelope 300 ns after each edge lay within 0.002 dB of its value after 600 ns, and the off envelope within 0.08 dB (it reads that much more isolation), against margins of 0.8 dB and 19 dB.
- The interlock fault moved to signoff/mt_driver_spdt.toml, where the driver's 82 ns bench catches it in seconds. Its patch carries the slip into the layout script, so it moves the same drawn driver that mikro_throw_spdt simulates.
- We also tried starting every configuration at once. The single throw's run then took 24.6 minutes against 12.8 minutes alone, because the two whole-circuit runs only share the same cores, so `make signoff` still runs the configurations one after another.

### Low-frequency record on the drawn cells

The SPDT's low-frequency record first ran on the schematic, because its deck read the drain current of throw 2's series device as the kit's BSIM4 instance inside one sky130_fd_pr__nfet_01v8, and the extracted core holds that device as 24 fingers numbered by the extraction (X1, X24 and so on, some with drain and source exchanged). The deck now saves each finger's current, and the post sums the fingers that it finds on that device's gate net in the run's netlist, failing unless the saved currents are exactly those. Summing with each finger's orientation first gave 1.8e-14 mA (a scratch `signoff sim` run at tt, 10 MHz and +7 dBm that is not kept), because ngspice reports a BSIM4 instance's [id] with the higher of its two ends as the drain, so the fingers turned one way cancelled those turned the other. On the drawn cells the device conducts 1.53 mA peak at 10 MHz, +7 dBm and tt, and 2.24 mA at ff_cold, against 1.48 and 2.13 mA on the schematic (`make spdt-lowfreq`).

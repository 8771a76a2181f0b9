# mikro-throw

mikro-throw is a nonreflective single-pole single-throw RF switch for 10 MHz to 3 GHz on SKY130. It sits between the stimulus source of a dielectric-spectroscopy sensor and its receive path, and opens during calibration. When it is open, its input stays terminated in 50 ohms, so the source sees no reflection. The signal path is a distributed series-shunt switch: a series NMOS behind an input termination, then two shunt NMOS pairs joined by lumped inductors into a two-section 50-ohm artificial line. Every RF device sits in its own p-well inside deep n-well, with res_high_po resistors on its gate and p-well, so gate and body follow the RF swing. Both RF ports are DC-coupled at 0 V. The core, the driver and the well bias are drawn, and mt_macro joins them into the hard macro that an integrator places, with the two line inductors outside it. A Verilog-A model of the switch, fitted at each corner to block runs of the extracted core, gives the two-tone intercept. doc/datasheet.md is the datasheet.

## Block diagram

```
            VDD   EN                                       VDD
             |     |                                        |
             |  +--------+  GS (series gate drive)      +-----------+
             +--| driver |--------------------+         | well bias |--- VDNW (deep n-wells)
             |  +--------+  GT (shunt, term.) |         +-----------+--- VPW  (p-well return)
             |   (drawn)  |                   |            (drawn)
 RF_IN ---+--|--------|----------[ series ]---+-- RFA --+--[ L1 ]--+-- RFB --+--[ L2 ]--+-- RF_OUT
          |  |        |                          |                 |                    |
       [ term ]       +-------------------[ shunt pair 1 ]   [ shunt pair 2 ]        (load 50 ohm
          |                                      |                 |                  || 150 fF)
         VSST                                   VSS               VSS
   |<------------------- mt_core (drawn) ------------------>|
   |<---------- mt_macro (drawn): mt_core, driver and well bias ------->|  L1, L2 outside
```

| Pin | Type | Description |
|---|---|---|
| RF_IN | RF, DC 0 V | input from the stimulus source, 50 ohms in both states |
| RF_OUT | RF, DC 0 V | output to the receive path |
| EN | digital input, 1.8 V | high closes the switch; low, undriven or released opens it |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | shunt returns, driver and well bias |
| VSST | ground | termination return only, joined to VSS off the IP |

The integrator joins seven pins of the hard macro: RF_IN, EN, VDD, VSS and VSST, and RFA and RFB, where L1 (RFA to RFB) and L2 (RFB to RF_OUT) attach. The macro's LEF also has pins for VDNW and the eleven p-well ports. They serve only the junction stand-ins of the simulations and must be left unconnected.

VSS and VSST must be joined off the IP through a shared return of at most 0.1 ohm and 40 pH. A larger shared impedance carries the termination current and lifts the shunt return, so isolation falls to about 20 log(50 ohm / |Z|). With 0.1 ohm and 100 pH shared it reads 28.9 dB, and with the pins returned apart it stays above 47.6 dB for up to 1 ohm and 100 pH each (`make returns`, tt, extracted cells, doc/review_returns.md).

## Results

Every block is drawn in Magic and extracted with capacitance only. Every figure below comes from `signoff run signoff/mikro_throw.toml` over the five corners of the specification, with mt_core, mt_driver and mt_well_bias from their extracted netlists and the bus loads between them from the macro's extraction. Isolation figures leave out substrate coupling, since Magic extracts capacitance to one substrate node. The IIP3 and the model's agreement come from the model bench of the same run, which fits the Verilog-A model to the extracted core at each corner. The margin is the distance from the worst corner to the limit.

| Figure | Limit | tt | Worst | Worst corner | Margin |
|---|---|---|---|---|---|
| Insertion loss, 10 MHz to 3 GHz | at most 1.8 dB | 0.81 dB | 1.02 dB | ss_hot | 0.78 dB |
| Isolation, 10 MHz to 3 GHz | at least 35 dB | 51.3 dB | 46.0 dB | ss_hot | 11.0 dB |
| Isolation at 1 GHz (stretch) | at least 45 dB | 59.4 dB | 54.7 dB | ss_hot | 9.7 dB |
| S11, on | at most -10 dB | -19.0 dB | -17.6 dB | ss_hot | 7.6 dB |
| S22, on | at most -10 dB | -21.6 dB | -19.7 dB | ss_hot | 9.7 dB |
| S11, off | at most -10 dB | -26.9 dB | -18.3 dB | ff_cold | 8.3 dB |
| S11, off, 10 mismatch samples | at most -10 dB | -26.6 dB (worst sample) | | tt | 16.6 dB |
| Input 1 dB compression at 1 GHz | at least +3 dBm (stretch +7) | +20.3 dBm | +19.2 dBm | ff_hot | 16.2 dB |
| Switching time, EN rising | at most 50 ns | 9.3 ns | 10.7 ns | ss_hot | 39.3 ns |
| Switching time, EN falling | at most 50 ns | 6.7 ns | 7.3 ns | ss_hot | 42.7 ns |
| Loss at 1 GHz, whole circuit, transient | at most 1.8 dB | 0.79 dB | 0.99 dB | ss_hot | 0.81 dB |
| Isolation at 1 GHz, whole circuit, transient | at least 35 dB | 59.5 dB | 55.0 dB | ss_hot | 20.0 dB |
| Static supply current | at most 2 uA | 0.7 nA | | tt only | 2.0 uA |
| Isolation with the rated shared return | at least 35 dB | 36.0 dB | 35.4 dB | ff_hot | 0.40 dB |
| IIP3 at 1 GHz (model) | at least +12 dBm | +38.9 dBm | +34.9 dBm | ss_cold | 22.9 dB |
| Model loss at 1 GHz against the extracted core | within 0.2 dB | 0.00 dB | 0.07 dB | ss_cold | 0.13 dB |

The specification judges the static supply current on the schematic, and here it is judged on the extracted cells. The project's own rows hold what the design review asked of the circuit. The first six come from the same run, and each drawn cell's configuration holds one row on that cell alone.

| Figure | Run | Limit | tt | Worst | Worst corner | Margin |
|---|---|---|---|---|---|---|
| Shortest off-state gate time constant | mikro_throw | at least 1.6 ns | 3.4 ns | 3.0 ns | ff_cold | 1.4 ns |
| Longest on-state gate time constant | mikro_throw | at most 10 ns | 7.4 ns | 8.3 ns | ss_hot | 1.7 ns |
| Shortest p-well time constant | mikro_throw | at least 50 ns | 98 ns | 76 ns | ff_cold | 26 ns |
| Series gate 13 us after EN is released from high | mikro_throw | at most 0.1 V | 0.0 V | 0.0 V | every corner | 0.1 V |
| EN input current, EN high | mikro_throw | at most 1 uA | 0.48 uA | 0.86 uA | ff_cold | 0.14 uA |
| Largest voltage at RF_OUT within 100 ns of an EN edge, no RF signal | mikro_throw | at most 10 mV | 2.07 mV | 2.54 mV | ff_cold | 7.46 mV |
| Core alone, isolation between the line inductors | mt_core | at least 35 dB | 51.8 dB | 46.6 dB | ss_hot | 11.6 dB |
| Driver delay, EN to GS and GT, both edges | mt_driver | at most 2 ns | 0.26 ns | 0.49 ns | ss_cold | 1.51 ns |
| VDNW within 1% of VDD after a 1 us ramp | mt_well_bias | at most 5 us | 1.63 us | 2.05 us | ss_hot | 2.95 us |
| Whole macro, isolation with the rated shared return | mt_macro | at least 35 dB | 36.0 dB | 35.4 dB | ff_hot | 0.40 dB |

The compression point lies far above the rows because the gates and p-wells follow the swing at 1 GHz. The p-well junction stand-ins cannot conduct, so the compression bench also watches every p-well against the voltage at which the kit's junction of that well passes 1 uA. No p-well gets there below +23.0 dBm (ss_cold, the forward-bias power), so the compression figures above stand. The forward-bias power is no input power rating, and the input power at 1 GHz with the switch on is not rated. Below 100 MHz the gates and p-wells no longer follow. At 10 MHz and +3 dBm the on series device then sees 2.24 V between gate and channel at tt and 2.42 V at ff_cold, against the 1.8 V rating of nfet_01v8, and 2.66 V at +7 dBm (`make lowfreq`, extracted cells, doc/review_lowfreq.md). Gain drops by 0.5 dB at most there. Until a gate-resistor bypass mode exists, the input power below 100 MHz is limited by this oxide stress, not by compression.

The model's third-order products rise at 3 dB/dB from -16 dBm per tone, and its IIP3 is taken from the lowest powers on that slope. On the transistors the products rise at about 2 dB/dB, because the kit's BSIM4 current is not smooth through zero drain-source voltage, so the transistors have no IIP3 by the specification's measure. `make iip3-transistors` records both side by side at each power (Third-order intercept on transistors, Results).

With the switch open, the isolation at 1 GHz stays at least 55 dB and within 1 dB of its 0 dBm value up to +10 dBm of input at tt, ff_hot and ss_hot. At +13 dBm it falls to 49.4 dB at ff_hot, so the stimulus is rated at +10 dBm while the switch is open (`make offpower`, extracted cells, doc/review_offpower.md).

Every configuration in signoff/ ends SIGNOFF PASS and passes `signoff run --release`. The planted faults are caught: two circuit faults in drawn cells (term_resistor_width in the termination, caught by s11_off, and gt_from_enb in the driver, caught by insertion_loss, each carried into its cell's layout script), the model fault inductor_q_inverted (model_agreement), and two layout faults caught by LVS (vsst_on_ring in the core, macro_vsst_on_ring in the macro). The SPDT's two faults are described below. signoff/pending, which CI prints, holds no unmet row. It lists the gate rail and the SPDT hard macro, which are not built yet.

The plots in doc/plots are made by `make plots` from the tt runs of the extracted cells, and `make layout-png` draws the macro from build/layout/mt_macro.gds and the SPDT core from build/layout/mt_core_spdt.gds.

![S-parameters at tt](doc/plots/sparam_tt.png)

![Compression at 1 GHz, tt](doc/plots/compression_tt.png)

![Switching at 1 GHz, tt](doc/plots/switching_tt.png)

## Layout

The hard macro, mt_macro, covers 36,545 um2 against a budget of 40,000 um2 (175.6 by 208.1 um). The driver and the well bias sit in a strip above the left part of the core, each right over the core's pins for the buses it drives, so GS, GT, VDNW and VPW are 2 um met3 drops. The strip ends more than 20 um short of RFA, so the MIMs and buses keep clear of the RF line. VSS joins the core's tap ring through met1 fingers, VDD rises between the two cells, and the VSS pin is a met4 stack at the left edge. RF_IN and VSST leave at the left edge, RFA at the top and RFB at the right, where the off-macro inductors attach.

| Cell | Script | Area (um2) | Configuration |
|---|---|---|---|
| mt_core | layout/mt_core.tcl and its leaf scripts | 29,993 | signoff/mt_core.toml |
| mt_driver | layout/mt_driver.tcl | 161 | signoff/mt_driver.toml |
| mt_well_bias | layout/mt_well_bias.tcl | 2,258 | signoff/mt_well_bias.toml |
| mt_macro | layout/mt_macro.tcl | 36,545 | signoff/mt_macro.toml |

The areas are the area_um2 figures of each configuration's `signoff run`.

mt_core is drawn from the kit's own nfet_01v8 and res_high_po generators, with painted wiring. The four leaves sit in a row along the RF line on met4, from RFI at the left edge past the termination and the series device to the two shunt sections, with the arms of each section mirrored about the line. RFA leaves on met5 to the top edge and RFB at the right edge. One deep n-well holds every RF device in its own p-well and every resistor on n-well tied to VDNW. A p-tap ring on VSS outside it is the core's only substrate contact, and VSST is its own met4 strap to its own pin. GT, VDNW and VPW come out on the top edge under the driver and the well bias. The extracted coupling from RFI is 11.2 fF to RFA and none to RFB. The tall p-well resistors of shunt section 1 set the core's height.

The driver is drawn from the kit's nfet_01v8 and pfet_01v8 generators on the substrate. Its PMOS devices share one n-well with n-taps on VDD, a p-tap strip on VSS serves the NMOS devices, and the eight long pull-down devices lie one above another. The well bias holds its two res_high_po serpentines, each in the generator's p-tap guard ring on VSS, above two 30 by 30 um MIMs with nothing under them.

![Layout of mt_macro with its cells named](doc/plots/layout.png)

## SPDT variant

mikro_throw_spdt routes RF_IN to RF_OUT1 or RF_OUT2, and keeps RF_IN terminated in 50 ohms when neither throw is on. It shares the single throw's termination at RFI, and each throw is built as the single throw is, from mt_series, mt_shunt1, mt_shunt2 and two 0.75 nH line inductors. Its core mt_core_spdt and its driver mt_driver_spdt are drawn like the single throw's, and the well bias is the single throw's own.

```
                        GS1, GT1                GT1              GT1
                       +--[ series 1 ]-- RFA1 --[ L1 ]-- RFB1 --[ L2 ]-- RF_OUT1
                       |                   |                |
 RF_IN ---- RFI -------+             [ shunt pair 1 ] [ shunt pair 2 ]  -- VSS1
             |         |             [ shunt pair 1 ] [ shunt pair 2 ]  -- VSS2
          [ term ] GTT |                   |                |
             |         +--[ series 2 ]-- RFA2 --[ L1 ]-- RFB2 --[ L2 ]-- RF_OUT2
            VSST        GS2, GT2                GT2              GT2

 EN, SEL --[ mt_driver_spdt ]-- GS1 GT1 GS2 GT2 GTT        VDD --[ mt_well_bias ]-- VDNW, VPW
```

| Pin | Type | Description |
|---|---|---|
| RF_IN | RF, DC 0 V | common port, 50 ohms in every state |
| RF_OUT1, RF_OUT2 | RF, DC 0 V | the two throws |
| EN | digital input, 1.8 V | high closes the selected throw; low, undriven or released opens both |
| SEL | digital input, 1.8 V | low or undriven selects throw 1, high throw 2 |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | driver, well bias and substrate |
| VSS1, VSS2 | ground | shunt returns of throw 1 and throw 2, joined off the IP |
| VSST | ground | termination return only, joined off the IP |

| EN | SEL | Throw 1 | Throw 2 | Termination |
|---|---|---|---|---|
| low or undriven | any | off | off | on |
| high | low or undriven | on | off | off |
| high | high | off | on | off |

Each throw's shunts return to their own pin, so the on throw's line current does not lift the off throw's shunt ground. The driver is static CMOS. A throw closes only when a flag says the other throw is open, and the flag comes from a replica of the other throw's series gate network (res_high_po into an nfet_01v8 gate), so the break tracks the real gate over process, supply and temperature. The termination's drive GTT is high whenever neither series drive is, so RF_IN stays terminated during the break. EN and SEL each have a pull-down of eight long nfet_01v8 in series. SEL must stay in each state for at least 50 ns. The replica settles more slowly than the series gate, so a SEL edge that follows the last one sooner shortens the break, and can close the other throw while the first still conducts. The driver's row reads 4.32 ns of break after a 50 ns state.

Every figure below comes from `signoff run signoff/mikro_throw_spdt.toml` over the five corners, with mt_core_spdt, mt_driver_spdt and mt_well_bias from their extracted netlists and the single throw's macro bus loads between them. As for the single throw, isolation leaves out substrate coupling. The rows are the project's own and hold the specification's limits for the single throw.

| Figure | Limit | tt | Worst | Worst corner | Margin |
|---|---|---|---|---|---|
| Insertion loss, throw 1 and throw 2 | at most 1.8 dB | 0.83 dB | 1.05 dB | ss_hot | 0.75 dB |
| Isolation to the off throw, the other on | at least 35 dB | 49.5 dB | 44.9 dB | ss_hot | 9.9 dB |
| Isolation, both throws off | at least 35 dB | 51.4 dB | 46.1 dB | ss_hot | 11.1 dB |
| Throw-to-throw isolation | at least 35 dB | 51.1 dB | 46.8 dB | ss_hot | 11.8 dB |
| Isolation to the off throw, VSS1 and VSS2 sharing the rated return | at least 35 dB | 49.6 dB | 45.1 dB | ss_hot | 10.1 dB |
| Isolation, both off, VSS1, VSS2 and VSST sharing the rated return | at least 35 dB | 35.9 dB | 35.4 dB | ff_hot | 0.42 dB |
| S11, either throw on | at most -10 dB | -18.0 dB | -16.5 dB | ss_hot | 6.5 dB |
| S11, both off | at most -10 dB | -21.5 dB | -17.4 dB | ff_cold | 7.4 dB |
| S22 at the on throw | at most -10 dB | -21.6 dB | -19.7 dB | ss_hot | 9.7 dB |
| Input 1 dB compression at 1 GHz, throw 1 with throw 2 off | at least +3 dBm (stretch +7) | +16.8 dBm | +15.8 dBm | ff_cold | 12.8 dB |
| Switching time, EN rising | at most 50 ns | 8.7 ns | 9.7 ns | ss_hot | 40.3 ns |
| Switching time, EN falling | at most 50 ns | 6.6 ns | 7.3 ns | ss_hot | 42.7 ns |
| Switching time, SEL to the closing throw | at most 50 ns | 26.2 ns | 29.2 ns | ss_hot | 20.8 ns |
| Switching time, SEL to the opening throw | at most 50 ns | 6.7 ns | 7.4 ns | ss_hot | 42.6 ns |
| Break-before-make on the series gates | at least 2 ns | 6.3 ns | 5.8 ns | ff_hot | 3.8 ns |
| Loss at 1 GHz through the selected throw, transient | at most 1.8 dB | 0.79 dB | 0.99 dB | ss_hot | 0.81 dB |
| Isolation at 1 GHz at every unselected throw, transient | at least 35 dB | 57.9 dB | 54.0 dB | ss_hot | 19.0 dB |
| Static supply current, each state | at most 2 uA | 2.8 nA | | tt only | 2.0 uA |
| Series gates 13 us after EN is released | at most 0.1 V | 0.0 V | 0.0 V | every corner | 0.1 V |
| Throw 2's series gate 13 us after SEL is released | at most 0.1 V | 0.0 V | 0.0 V | every corner | 0.1 V |
| Throw 1's series drive 13 us after SEL is released | at least 1.5 V | 1.80 V | 1.62 V | every 1.62 V corner | 0.12 V |
| EN input current, EN high | at most 1 uA | 0.48 uA | 0.86 uA | ff_cold | 0.14 uA |
| SEL input current, SEL high | at most 1 uA | 0.48 uA | 0.86 uA | ff_cold | 0.14 uA |
| Largest voltage at RF_OUT1 or RF_OUT2 within 100 ns of an EN or SEL edge, no RF signal | at most 10 mV | 2.19 mV | 2.75 mV | ff_cold | 7.25 mV |

The drawn cells have their own configurations, each with one row on the cell alone.

| Configuration | Row | Limit | tt | Worst | Worst corner | Margin |
|---|---|---|---|---|---|---|
| signoff/mt_core_spdt.toml | Throw-to-throw isolation of the core alone, gates on ideal sources | at least 35 dB | 52.4 dB | 48.0 dB | ss_hot | 13.0 dB |
| signoff/mt_driver_spdt.toml | Break-before-make of the driver alone into the core's gate networks, SEL held 50 ns | at least 2 ns | 4.7 ns | 4.3 ns | ss_hot | 2.3 ns |

Drawing the core cost 1.7 dB of isolation and 0.09 dB of loss at ss_hot against the schematic with estimated wire loads, and the thinnest row, the rated return with both throws open, fell from 35.65 to 35.42 dB, as the single throw's did (doc/design_notes.md, Drawn SPDT). The planted fault interlock_without_replica, which gates each throw with the other throw's command in place of its replica in the schematic and the layout script alike, overlaps the series gates by 8.2 to 9.8 ns on the driver alone and is caught by the driver's row at every corner. The core's planted fault vss1_on_ring straps VSS1 to the VSS ring and is caught by LVS.

| Cell | Script | Size (um) | Area (um2) | Configuration |
|---|---|---|---|---|
| mt_core_spdt | layout/mt_core_spdt.tcl and the single throw's leaf scripts | 300.9 by 170.8 | 51,402 | signoff/mt_core_spdt.toml |
| mt_driver_spdt | layout/mt_driver_spdt.tcl | 130.3 by 13.5 | 1,759 | signoff/mt_driver_spdt.toml |
| mt_well_bias | layout/mt_well_bias.tcl | | 2,258 | signoff/mt_well_bias.toml |

The three cells cover 55,419 um2. No SPDT macro is drawn, so the top cell joins them in SPICE with the bus loads of the single throw's macro. The termination sits in the middle of mt_core_spdt with the two arms mirrored to either side, so RFA1, RFB1 and RFA2, RFB2 lie at opposite ends with no extracted capacitance between the arms. Each arm's shunts cross the VSS ring on their own met4 strap to VSS1 or VSS2, and only the ring taps the substrate.

![Layout of mt_core_spdt with its leaves named](doc/plots/layout_spdt.png)

Throw 2 gives the same P1dB as throw 1 at tt on the drawn cells (`make spdt-throw2`, doc/review_spdt_throw2.md). Below 100 MHz the off series device of the open throw conducts at +7 dBm, 1.53 mA peak at 10 MHz and tt and 2.24 mA at ff_cold, and the off series devices' junctions pass 0.4 V of forward bias there (`make spdt-lowfreq`, extracted cells, doc/review_spdt_lowfreq.md). As in the single throw, the on series device is over its gate rating below 100 MHz at any power.

## Use

| Command | What it does |
|---|---|
| `make` | sets up build/venv, netlists the xschem leaves, draws the cells and the macro and runs every bench of mikro_throw and mikro_throw_spdt at tt, printing the results |
| `make test` | the whole check: netlists and layout from source, pytest, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | draws mt_core, mt_driver, mt_well_bias, mt_macro, mt_core_spdt and mt_driver_spdt, each into build/layout/CELL.gds |
| `make lef` | writes the hard macro's abstract view with Magic from its GDS into build/lef/mt_macro.lef, with all 19 labelled ports as pins, which the lef check of signoff/mt_macro.toml judges |
| `make buses` | prints the capacitance that the macro adds to each bus between its cells, which spice/mt_buses.spice carries |
| `make model` | compiles model/mt_switch.va with OpenVAF into build/model/mt_switch.osdi |
| `make touchstone` | writes the switch alone, without the benches' 150 fF load, for each corner: on and off .s2p files (build/touchstone/mikro_throw_{on,off}_CORNER.s2p) and the SPDT's .s3p files in its three states (mikro_throw_spdt_{throw1,throw2,open}_CORNER.s3p). Each holds the extracted cells, their buses, the p-well junction stand-ins and the line inductors, referred to 50 ohm, and says so in its head |
| `make datasheet` | the tables and plots of doc/datasheet.md, from the last `signoff run` of every configuration |
| `make returns`, `make lowfreq`, `make crossings`, `make iip3-transistors`, `make offpower` | the recorded review runs in doc/ |
| `make spdt-throw2`, `make spdt-lowfreq` | the SPDT's recorded review runs in doc/ |
| `make plots`, `make layout-png` | the PNG plots in doc/plots |

The project needs the `signoff` command, the sign-off tool installed on this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list. The tools are ngspice, xschem, Magic, OpenVAF, KLayout (for the layout picture) and the SKY130 kit under PDK_ROOT. The measurement code uses numpy, scipy and scikit-rf, which `make` installs from requirements.txt into build/venv.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the seven leaf cells (four RF leaves, the two drivers and the well bias), a schematic and a symbol each |
| spice/ | mt_core, mt_core_spdt and mt_macro (the LVS schematics above the leaves and cells), mt_pwell, mt_inductor, mt_buses and the top cells mikro_throw and mikro_throw_spdt |
| layout/ | the Magic scripts that draw the cells and the macro, and the scripts for its picture, the p-well sizes and the bus loads |
| benches/ | the ngspice decks that the sign-off runs |
| model/ | the Verilog-A model and the bench that fits it to the extracted core |
| measure/ | S-parameter, compression, switching, two-tone and off-state power measurements, and the review runs' device peaks, drain-current symmetry and isolation posts |
| review/ | the review runs' configurations and decks, and the generators of their record tables |
| signoff/ | the eight configurations, the locked limits and the open items |
| doc/ | the datasheet, design notes, the review table and the review records |
| tests/ | pytest tests, test decks in tests/cases and planted faults in tests/faults |

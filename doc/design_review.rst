Design review
=============

The plan was reviewed by reading, against the specification and its locked limits, before any circuit was built. Each finding below keeps its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The second reading's cases are R1 and R2. Figures in this table are from the schematic, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - O1
     - The body of a grounded off device follows its drain by about 0.41, not 0.5, so a single 330 um shunt-2 device has 70 mV of margin at ff_hot and +3 dBm and conducts at +6 dBm.
     - minor
     - Every off device to ground is a two-high stack (B1). Compression at ff_hot reads +20.6 dBm.
     - compression bench, every corner (row p1db)
   * - O2
     - Below about 100 MHz gates and bodies stop following, so the off devices see their whole share as gate drive and the on series gate sees VDD plus the peak swing.
     - minor
     - As L1. A gate-resistor bypass during edges is left for a later mode.
     - ``make lowfreq``, doc/review_lowfreq.md
   * - O3
     - A 50 ohm resistor added at RF_OUT in a .sp bench, where port 2's z0 is already the load, halves the load.
     - minor
     - The .sp benches add only the 150 fF at RF_OUT. The transient benches carry the explicit 50 ohm. S22 on reads -20.0 dB at tt.
     - sparam_on bench (row s22_on)
   * - L1
     - At 10 MHz, ff_cold and +3 dBm the on series gate sees about 2.4 V against its channel, off devices see 0.33 to 0.42 V of gate drive at negative peaks, and a p-well with less than 20 ns forward-biases by 0.57 to 0.69 V at +7 dBm.
     - serious
     - P-well time constants of at least 50 ns at res low, stacked off devices and per-device gate resistors. The recorded run confirms the case: at 10 MHz the on series device sees 2.23 V gate to channel at tt and +3 dBm, and 2.66 V at ff_cold and +7 dBm, while compression stays under 0.4 dB. No row covers it, and the gate-resistor bypass that would cure it is a later mode, so the input power below 100 MHz stays limited by oxide stress.
     - ``make lowfreq`` at tt, ff_cold and ff_hot, 10 and 100 MHz, +3 and +7 dBm, doc/review_lowfreq.md, and row well_time_constant
   * - L2
     - An undriven EN near mid-rail leaves the switch half on and the driver drawing about 35 uA.
     - minor
     - A pull-down on EN holds it low, so the switch opens. It is always on and draws from the EN driver, never from VDD (see R2).
     - idle bench, released stretch (row released_enable_opens, every corner)
   * - L3
     - The readings differed on whether mismatch samples run at tt alone or at each corner.
     - minor
     - The locked row draws 10 fixed-seed samples at the typical corner, as the sign-off tool does. Worst sample -25.6 dB.
     - row s11_off_mismatch
   * - B1
     - With the kit's capacitances a floating gate follows its drain by 0.35, so single grounded off devices see 0.25 to 0.29 V of gate drive at +3 dBm and conduct at +7 dBm.
     - serious
     - The termination and each shunt arm are two-high stacks, each device twice as wide, with its own gate and p-well resistor and a 100 kohm bleed resistor across it for the middle node. Compression reads +21.6 dBm at tt and +20.6 dBm at ff_hot (``signoff run``).
     - compression bench, every corner (rows p1db, p1db_stretch), and ``make lowfreq``
   * - B2
     - The isolation budget counted section 2 twice and missed the ground return. A return resistance R shared by the termination and the shunts puts about R / 50 ohm of the input at the output.
     - serious
     - The budget is about 50 dB intrinsic, and the termination returns to its own pin VSST. Isolation reads 47.3 dB at ss_hot with ideal returns. The user's shared return is rated in the README.
     - sparam_off bench, every corner (row isolation), and ``make returns``, doc/review_returns.md
   * - B3
     - A uniform 20 kohm gate resistor gives an off shunt 0.84 ns, under the 1.6 ns that following at 1 GHz needs.
     - minor
     - Each gate resistor is 4.5 Mohm um divided by its device's width. The time_constants bench measures every device's gate and p-well corner frequency in AC. At least 2.6 ns off (ff_cold), at most 7.7 ns on (ss_hot), and p-wells at least 64 ns (ff_cold).
     - rows gate_time_constant_off, gate_time_constant_on and well_time_constant, every corner, and the compression and switching benches
   * - B4
     - A compression sweep that settles each step for 4.6 p-well time constants runs past 100k time points.
     - minor
     - The bench holds each 1 dB step for 160 ns at 25 ps, 160k points per corner.
     - compression bench, ``points`` printed in its log
   * - R1
     - With VSS and VSST sharing 0.1 ohm and 100 pH, the return is 1.9 ohm at 3 GHz, the closed shunts pass the lifted VSS to the output, and isolation falls to about 28 dB while every row still passes on ideal grounds.
     - serious
     - The case holds: 0.1 ohm and 100 pH shared reads 28.8 dB at tt. The shared return is rated at no more than 0.1 ohm and 40 pH, which reads 35.6 dB at ff_hot, and the recorded run adds inductance.
     - row isolation_rated_return, every corner, and ``make returns`` with 0, 40 and 100 pH
   * - R2
     - The plan's keeper turns off once EN is high, so an EN released from high stays high on its own capacitance and the switch stays closed.
     - serious
     - The keeper was built from the start as an always-on pull-down of five nfet_01v8 0.42 / 15 um in series with their gates at VDD, so the plan's switched keeper was never simulated. A released EN with 2 pF on the pin falls below 0.04 V within 13 us at every corner, and the pull-down draws 0.42 to 1.38 uA from the EN driver when EN is high. The chain is now eight devices, which draw at most 0.86 uA (F2).
     - idle bench, released stretch (row released_enable_opens, every corner)

Second round: the drawn core
----------------------------

After the first landing the plan gained the p-well ports, the layout, the model and the datasheet, and it was read again against the specification, the built schematic and the sign-off tool's rules. The cases D1 to D5 are that reading's, and D6 to D9 are its minor findings. Figures here come from the extracted core (capacitance only, no substrate coupling) with the driver and well bias from the schematic, from ``signoff run signoff/mikro_throw.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - The rated-return row had 0.58 dB of margin at ff_hot on the schematic, and 20 fF of layout coupling from RFI to RFA alone takes it under 35 dB.
     - serious
     - The case held. The first drawn core, with 160 um of series device and its straps leaving on opposite sides, had 15.0 fF from RFI to RFA and read 34.75 dB at ss_hot. Finger-by-finger extraction also raises the off series device's capacitance, and removing every extracted capacitor only brought it to 35.35 dB. The series device is now 120 um in 24 fingers, with met1 on half of each finger. RFI to RFA is 11.2 fF, RFI to RFB has no extracted coupling, and the row reads 35.41 dB at ff_hot, the worst of the five corners. The recorded crossing ss_reslow_hot reads 35.11 dB.
     - row isolation_rated_return, every corner, ``make returns`` and ``make crossings`` (doc/review_returns.md, doc/review_crossings.md)
   * - D2
     - The time-constant bench instantiated the leaves, which sign-off no longer supplies once mt_core is drawn, and the low-frequency run probed p-wells by schematic names.
     - serious
     - The case held. The time-constant bench instantiates mt_core and mt_pwell and probes p-wells by their ports. The low-frequency run probes the p-well nets of the top cell. Its gate probes pass through XCORE inside mikro_throw, which sign-off does not rename onto the extracted netlist, so the deck saves both spellings and the measurement fails unless exactly one exists.
     - rows gate_time_constant_off, gate_time_constant_on and well_time_constant, every corner, and ``make lowfreq``
   * - D3
     - Magic extracts 0.12 fF/um2 from each p-well to the deep n-well, so a stand-in holding the whole junction counts that share twice.
     - moderate
     - Each stand-in in mt_pwell carries 0.117 fF/um2 of its drawn p-well's area and 0.265 fF/um of its perimeter. layout/pwells.py reads the areas and perimeters from the GDS.
     - row well_time_constant, and the compression bench's forward-bias power
   * - D4
     - A fixed forward-bias threshold of 0.4 V rates about 0.5 dB high at 85 C, where the kit's junction passes at 0.29 V what it passes at 0.50 V at 27 C.
     - moderate
     - The threshold of each well is the voltage where the kit's pw2dn junction of that well passes 1 uA, from a voltage-driven DC sweep at the corner's temperature in the compression deck. The threshold is 0.570 V at tt and 0.433 V at 85 C. No p-well passes its threshold below +23.0 dBm (ss_cold), above the worst P1dB of +19.2 dBm (ff_hot).
     - compression bench, every corner (forward_threshold_v, forward_bias_dbm)
   * - D5
     - The compression bench held each level for 160 ns, 1.5 p-well time constants at ss_hot, and extraction lengthens the time constant.
     - moderate
     - The case held. The slowest p-well time constant of the extracted core is 156 ns at ss_hot. The bench takes 120 ns at 0 dBm and then 1 dB steps from +12 to +24 dBm of 470 ns each, 6230 ns at 32 ps (195k points), and prints the gain's movement over the last third of each level, 0.0008 dB at most (ss_cold).
     - compression bench, every corner (gain_settle_db, points)
   * - D6
     - The res_high_po generator's default guard ring leaves each resistor on a floating p-well island, which LVS does not see.
     - minor
     - Every resistor is drawn with guard 0 over n-well tied to VDNW, and extracts with VDNW as its body.
     - LVS of mt_core (``signoff run signoff/mt_core.toml``)
   * - D7
     - The estimated GS, GT, VDNW and VPW bus loads cannot stay in the drawn cell's schematic.
     - minor
     - They sit in the top cell, mikro_throw, because the driver and well bias are not drawn.
     - every row of signoff/mikro_throw.toml
   * - D8
     - The on-state gate time-constant row of 10 ns stops making sense once the gate-resistor bypass exists.
     - minor
     - No change now. The row is restated as the bypassed time constant when that mode lands.
     - row gate_time_constant_on
   * - D9
     - The plan budgeted 50 mismatch runs where the tool runs 10.
     - minor
     - The row s11_off_mismatch draws 10 fixed-seed samples at tt. The worst sample reads -26.6 dB.
     - row s11_off_mismatch

Third round: the drawn driver, well bias and macro, and the SPDT variant
-------------------------------------------------------------------------

After the model and the datasheet landed, the plan gained the drawn driver, well bias and macro, the SPDT variant and one configuration for each drawn cell, and it was read again against the specification, the signed-off single throw and the sign-off tool's rules. The cases E1 to E5 are that reading's. E1, E2 and E4 concern the SPDT, whose core and driver are now drawn, and they are covered by rows of signoff/mikro_throw_spdt.toml and signoff/mt_driver_spdt.toml on the extracted cells. The same reading found that the listed miss term_resistor_width stood on a false reason (see E3). Figures come from the extracted cells, from ``signoff run`` of the configuration named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - In the SPDT the on throw's line capacitance returns its current through VSS, and the off throw's shunts hold its output to the same VSS. With 0.1 ohm and 40 pH in a shared VSS the off throw's isolation falls from 50.1 dB to 45.4 dB at 3 GHz and ss_hot, and with 1 ohm and 100 pH to 36.0 dB.
     - serious
     - Each throw's shunts return to a pin of their own, VSS1 and VSS2, and two rows put the rated shared return in the bench. On the extracted cells the off throw reads 45.07 dB at ss_hot with VSS1 and VSS2 sharing it, and both throws open read 35.42 dB at ff_hot with VSS1, VSS2 and VSST sharing it. In the drawn core VSS1 and VSS2 are straps of their own that cross the VSS ring without tapping it.
     - rows isolation_rated_return_on and isolation_rated_return_open of signoff/mikro_throw_spdt.toml, every corner, and the layout fault vss1_on_ring of signoff/mt_core_spdt.toml (LVS)
   * - E2
     - A break-before-make delay of res_high_po and MIM spans a factor of 1.81 from ff_cold to ss_hot, so 12 ns at ss_hot leaves both series devices of the SPDT conducting for about 2.5 ns at ff_cold, and each throw's shunts hide the overlap at its output.
     - serious
     - The closing throw waits for a flag from a replica of the other throw's series gate network (res_high_po into an nfet_01v8 gate), which tracks the real gate. The row is read on the two series gates, from one falling through 0.3 V to the other rising through 0.3 V: 5.81 ns at ff_hot and 9.56 ns at ss_cold on the extracted cells. The driver's own row reads it after the shortest SEL state that the datasheet allows, 50 ns: 4.32 ns at ss_hot.
     - row break_before_make of signoff/mikro_throw_spdt.toml and row driver_break_before_make of signoff/mt_driver_spdt.toml, every corner, and the fault interlock_without_replica, carried into the layout script and caught by the driver's row
   * - E3
     - Once a cell is listed by its layout key, every row simulates its extraction, so a circuit fault patched into its schematic alone moves no figure. term_resistor_width was lost that way when the core was drawn, and gt_from_enb would be lost once the driver is drawn. The listed miss claimed that LVS does not compare resistor bodies, but with the schematic patch alone mt_core's LVS fails on XTERM/XRT1 (W=1.4 against W=22.92).
     - serious
     - Each circuit fault in a drawn cell carries its slip into the cell's layout script in the same patch, built by ``make netlist layout``. term_resistor_width reads S11 off of -2.1 dB at tt and left signoff/pending, and gt_from_enb makes the driver drive GT from ENB in both views.
     - faults check of signoff/mikro_throw.toml: term_resistor_width caught by s11_off, gt_from_enb by insertion_loss
   * - E4
     - A compression run of the SPDT core, with about 400 finger devices, takes about 700 s a corner, and two throws at five corners would push CI past 30 minutes.
     - moderate
     - The SPDT's compression runs throw 1 at every corner, since the arms are mirrored, and throw 2 at tt in a recorded run, which gives the same P1dB. On the drawn cells a compression run took 19 to 23 minutes a corner, so its levels are now 2 dB from +14 to +20 dBm, the switching bench holds each state 300 ns, and the interlock fault runs on the driver alone (doc/design_notes.md, Drawn SPDT).
     - row p1db_throw1 of signoff/mikro_throw_spdt.toml, ``make spdt-throw2`` (SPDT, compression of throw 2) and the time of ``.ci/run`` on a clean clone
   * - E5
     - The planned macro row, isolation with ideal returns, had 11.6 dB of slack and could not catch what the macro's buses, straps and pins break, while the thinnest row, isolation with the rated shared return, never ran on the drawn macro.
     - moderate
     - The macro's row is isolation with VSS and VSST sharing 0.1 ohm and 40 pH, on the flat extracted macro with the inductors, the stand-ins, the source and the load. It reads 35.41 dB at ff_hot, the same as the three cells simulated apart, because the driver and the well bias sit right over the core's pins and the buses add under 0.2 fF each.
     - row macro_isolation_rated_return of signoff/mt_macro.toml, every corner, and its fault macro_vsst_on_ring (LVS)

Fourth round: switching transients, EN current and the macro's LEF
------------------------------------------------------------------

After the single throw was signed off as a hard macro, the plan gained the bound on the EN current, the switching-transient figures and the macro's abstract view, and it was read again against the specification, the built macro and the sign-off tool's lef check. F1 is serious, and F2 and F3 are moderate. Figures come from the extracted cells, from the run named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The macro's LVS schematic has 19 ports and its layout labels all of them, while an integrator joins only seven. The lef check takes the ports from the schematic and their metal from the labels, so a LEF with the seven pins alone fails, and dropping the other twelve ports would take the junction stand-ins off the macro's row.
     - serious
     - ``make lef`` writes build/lef/mt_macro.lef with Magic's ``lef write -hide``, which makes every labelled port a pin on its top metal and covers the rest of each layer. The LEF has 19 pins and is 175.6 by 208.13 um. The README and the datasheet name the seven pins to join and say that VDNW and the eleven p-well pins must be left unconnected.
     - lef check of signoff/mt_macro.toml in every run
   * - F2
     - No row held the EN current, and the five 15 um pull-down devices drew 1.37 uA from EN at ff_cold on the extracted driver, while the schematic said under 1 uA.
     - moderate
     - The chain is eight devices in the schematic and the layout script (the SPDT's EN and SEL chains already were). The idle bench reads 0.86 uA at ff_cold. At ss_hot a released EN falls to 0.23 V in 13 us and the series gate stays at 0 V.
     - rows en_input_current of signoff/mikro_throw.toml and en_input_current and sel_input_current of signoff/mikro_throw_spdt.toml, and released_enable_opens, every corner
   * - F3
     - Moving the records' prose into hand-written text would drop the settling evidence that only generated sentences carried: the low-frequency record's settle drift, the off-state record's isolation settling and time points, and the corners that gave no figures.
     - moderate
     - Each generator writes these as columns: settle drift per case in the low-frequency tables, isolation settling and time points per corner in the off-state record, and for every rating the corners that cover it and the corners that failed. A case without its settle figure or a failed corner fails the generator and shows in its table. The hand-written paragraphs refer to the tables and quote no figures.
     - tests/test_review_run.py (test_simulate_fails_without_the_settle_drift, test_lowfreq_tables_flag_and_fail, test_ratings_show_the_first_miss_and_the_corners_covered), tests/test_review_offpower.py (test_record_of_a_full_run, test_record_of_a_failed_run, test_record_without_a_log) and tests/test_review_crossings.py (test_spdt_missing_corner_shows_in_the_record, test_spdt_failed_run_shows_in_the_record)

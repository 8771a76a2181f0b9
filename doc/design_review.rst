Design review
=============

The plan was reviewed twice by reading, against the specification and its locked limits, before any circuit was built. Each finding below keeps its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The second reading's cases are R1 and R2. Figures are from the schematic, and each names its run.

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
     - The keeper was built from the start as an always-on pull-down of five nfet_01v8 0.42 / 15 um in series with their gates at VDD, so the plan's switched keeper was never simulated. A released EN with 2 pF on the pin falls below 0.04 V within 13 us at every corner, and the pull-down draws 0.42 to 1.38 uA from the EN driver when EN is high.
     - idle bench, released stretch (row released_enable_opens, every corner)

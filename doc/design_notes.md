# Design notes

These notes keep each failure met while building the switch, with its cause and its fix. Figures come from the schematic unless a note says otherwise.

## Series device wider than planned

The plan put 8 ohms at ss_hot in about 120 um of series device. A DC run of nfet_01v8 at L = 0.15 um gives 790 ohm um at tt (1.8 V of gate drive) and 1120 ohm um at ss_hot (1.62 V, 85 C), so 120 um would be 9.3 ohm there. We took 160 um, which is about 5 ohm at tt and 7 ohm at ss_hot. The off capacitance grows with it, but isolation still reads 47.3 dB at ss_hot and the worst loss is 0.79 dB (`signoff run`, schematic).

## False operating point from the p-well junction diode

The first cut placed the kit's sky130_fd_pr__model__parasitic__diode_pw2dn from each p-well to VDNW. With VDNW at VDD, the operating point put every shunt p-well at +0.57 V, with about 1 uA flowing out of nowhere into each well. A transient from power-up settled into the same state, and the compression run stopped with a time step too small.

The cause is the diode's series resistance. The model divides rs (9e-10 in its units) by an area given in um2, so a 60 um2 well gets about 1e-11 ohm in series with its junction. Against a p-well fed through 300 kohm to 1 Mohm, that conductance leaves the matrix short of precision, and ngspice finds a wrong solution or none (a lone diode behind 458 kohm gives a singular matrix). Removing the diodes, or starting from a nodeset at 0 V, gives the right point.

The junction is reverse-biased by VDD in every state, so we stand a fixed capacitor in for it, with the kit's capacitance at 1.8 V of reverse bias: 0.237 fF/um2 and 0.265 fF/um of perimeter at tt. The deep n-well to substrate junction in mt_core is a fixed 0.5 pF for the same reason. Both leave out junction leakage, which is a few pA here, and forward bias, which the wells never reach. The capacitors are plain elements in the leaves, so LVS of the drawn core must treat them as estimated parasitics, as it does the wire loads.

## Enable pull-down at the ss corner

The pull-down on EN was first three nfet_01v8 of 0.42 / 20 um in series. At ss the operating point failed at every corner with that device in the circuit (gmin and source stepping both failed). The 20 um device falls in a model bin whose output-resistance parameter goes negative at ss. We use 15 um, which sits inside the bin, and five in series.

The pull-down draws 0.77 uA from the EN driver at tt and 1.38 uA at ff_cold. It draws nothing from VDD. A released EN with 2 pF on the pin falls below 0.04 V within 13 us at every corner (idle bench). The first idle run measured the released state 5 us after release, which at ss_hot still found EN at 0.61 V and 1.2 uA of inverter current, so the stretch was lengthened to 13 us.

## Compression bench range

The compression bench first stepped from -3 to +12 dBm and found only 0.03 dB of gain drop at tt, so it gave no figure. The gates and p-wells follow the swing at 1 GHz, and the two-high off stacks split it, so compression sets in near +21 dBm. The bench now steps from 0 to +24 dBm in 1 dB steps of 160 ns, about two p-well time constants, which is 160k time points per corner. At those powers the port swing exceeds the devices' 1.8 V rating, so the datasheet rates the maximum input power from gate-oxide stress, not from compression.

## Oxide stress below 100 MHz

The low-frequency run (`make lowfreq`, schematic) shows the plan's concern in full. At 10 MHz the series gate no longer follows, so the on series device sees VDD plus most of the peak swing between gate and channel: 2.23 V at tt and +3 dBm, 2.42 V at ff_cold, and 2.66 V at ff_cold and +7 dBm. In the open state the on termination device reaches 2.05 V at ff_cold. Junction forward bias reaches 0.44 V at +7 dBm. Gain drops by 0.4 dB at most, so compression gives no warning.

This is not fixed here. Longer gate time constants would cure it but break the 50 ns switching limit, so the cure is the gate-resistor bypass during each EN edge, which is a later mode. Until then the input power below 100 MHz is limited by oxide stress, and the README says so.

## Shared ground return

The rated return was first taken from the plan's resistance alone. The recorded run with inductance (`make returns`, tt) shows that 0.5 ohm and 40 pH shared already misses 35 dB at 3 GHz (34.7 dB), and 0.1 ohm with 100 pH gives 28.8 dB. The rating is now 0.1 ohm and 40 pH shared, which a project row holds at every corner (35.6 dB worst, at ff_hot).

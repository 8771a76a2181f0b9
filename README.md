# mikro-throw

mikro-throw is a nonreflective single-pole single-throw RF switch for 10 MHz to 3 GHz on SKY130. It sits between the stimulus source of a dielectric-spectroscopy sensor and its receive path, and opens during calibration. When it is open, its input stays terminated in 50 ohms, so the source sees no reflection. The signal path is a distributed series-shunt switch: a series NMOS behind an input termination, then two shunt NMOS pairs joined by lumped inductors into a two-section 50-ohm artificial line. Every RF device sits in its own p-well inside deep n-well, with res_high_po resistors on its gate and p-well, so gate and body follow the RF swing. Both RF ports are DC-coupled at 0 V.

## Block diagram

```
            VDD   EN                                       VDD
             |     |                                        |
             |  +--------+  GS (series gate drive)      +-----------+
             +--| driver |--------------------+         | well bias |--- VDNW (deep n-wells)
             |  +--------+  GT (shunt, term.) |         +-----------+--- VPW  (p-well return)
             |        |                       |
 RF_IN ---+--|--------|----------[ series ]---+-- RFA --+--[ L1 ]--+-- RFB --+--[ L2 ]--+-- RF_OUT
          |  |        |                          |                 |                    |
       [ term ]       +-------------------[ shunt pair 1 ]   [ shunt pair 2 ]        (load 50 ohm
          |                                      |                 |                  || 150 fF)
         VSST                                   VSS               VSS
   |<------------------------ mt_core ------------------------------->|
```

| Pin | Type | Description |
|---|---|---|
| RF_IN | RF, DC 0 V | input from the stimulus source, 50 ohms in both states |
| RF_OUT | RF, DC 0 V | output to the receive path |
| EN | digital input, 1.8 V | high closes the switch; low, undriven or released opens it |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | shunt returns, driver and well bias |
| VSST | ground | termination return only, joined to VSS off the IP |

VSS and VSST must be joined off the IP through a shared return of at most 0.1 ohm and 40 pH. A larger shared impedance carries the termination current and lifts the shunt return, so isolation falls to about 20 log(50 ohm / |Z|). With 0.1 ohm and 100 pH shared it reads 28.8 dB, and with the pins returned apart it stays above 49 dB for up to 1 ohm and 100 pH each (`make returns`, tt, schematic, doc/review_returns.md).

## Results

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads, hand-written SPICE above them), run by `signoff run signoff/mikro_throw.toml` over the five corners of the specification. Nothing is extracted from a layout yet, and there is no model yet.

| Figure | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| Insertion loss, 10 MHz to 3 GHz | at most 1.8 dB | 0.65 dB | 0.79 dB | ss_hot |
| Isolation, 10 MHz to 3 GHz | at least 35 dB | 53.8 dB | 47.3 dB | ss_hot |
| Isolation at 1 GHz (stretch) | at least 45 dB | 61.3 dB | 55.7 dB | ss_hot |
| S11, on | at most -10 dB | -18.9 dB | -18.0 dB | ff_hot |
| S22, on | at most -10 dB | -20.0 dB | -19.2 dB | ff_hot |
| S11, off | at most -10 dB | -26.0 dB | -17.0 dB | ff_cold |
| S11, off, 10 mismatch samples | at most -10 dB | -25.6 dB (worst sample) | | tt |
| Input 1 dB compression at 1 GHz | at least +3 dBm (stretch +7) | +21.6 dBm | +20.6 dBm | ff_hot |
| Switching time, EN rising | at most 50 ns | 8.2 ns | 9.3 ns | ss_hot |
| Switching time, EN falling | at most 50 ns | 6.2 ns | 6.8 ns | ss_hot |
| Loss at 1 GHz, whole circuit, transient | at most 1.8 dB | 0.60 dB | 0.75 dB | ss_hot |
| Isolation at 1 GHz, whole circuit, transient | at least 35 dB | 61.5 dB | 56.1 dB | ss_hot |
| Static supply current | at most 2 uA | 0.7 nA | | tt only |
| Isolation with the rated shared return | at least 35 dB | 36.1 dB | 35.6 dB | ff_hot |
| IIP3 at 1 GHz (model) | at least +12 dBm | not built | | |
| Model loss against the extracted core | within 0.2 dB | not built | | |

The project's own rows hold what the design review asked of the circuit, in the same run.

| Figure | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| Shortest off-state gate time constant | at least 1.6 ns | 3.0 ns | 2.6 ns | ff_cold |
| Longest on-state gate time constant | at most 10 ns | 6.9 ns | 7.7 ns | ss_hot |
| Shortest p-well time constant | at least 50 ns | 83 ns | 64 ns | ff_cold |
| Series gate 13 us after EN is released from high | at most 0.1 V | 0.0 V | 0.0 V | every corner |

The compression point lies far above the rows because the gates and p-wells follow the swing at 1 GHz. Below 100 MHz they do not. At 10 MHz and +3 dBm the on series device then sees 2.23 V between gate and channel at tt and 2.42 V at ff_cold, against the 1.8 V rating of nfet_01v8, and 2.66 V at +7 dBm (`make lowfreq`, schematic, doc/review_lowfreq.md). Compression stays under 0.4 dB there. Until a gate-resistor bypass mode exists, the input power below 100 MHz is limited by this oxide stress, not by compression. What is not built yet, and every row not yet met, is listed in signoff/pending, which CI prints.

The plots in doc/plots are made by `make plots` from the tt runs of the schematic.

![S-parameters at tt](doc/plots/sparam_tt.png)

![Compression at 1 GHz, tt](doc/plots/compression_tt.png)

![Switching at 1 GHz, tt](doc/plots/switching_tt.png)

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves and runs every bench at tt, printing the results |
| `make test` | the whole check: netlists from source, pytest, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make touchstone` | writes build/touchstone/mikro_throw_on_tt.s2p and _off_tt.s2p |
| `make returns`, `make lowfreq` | the recorded review runs in doc/ |
| `make plots` | the PNG plots in doc/plots from the tt runs |

The project needs the `signoff` command, the sign-off tool installed on this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list. The tools are ngspice, xschem and the SKY130 kit under PDK_ROOT, and the measurement code uses numpy, scipy and scikit-rf.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells, a schematic and a symbol each |
| spice/ | mt_core, mt_inductor and the top cell mikro_throw |
| benches/ | the ngspice decks that the sign-off runs |
| measure/ | S-parameter, compression, switching and two-tone measurements |
| review/ | the recorded review runs |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes, the review table and the review records |
| tests/ | pytest tests, test decks in tests/cases and planted faults in tests/faults |

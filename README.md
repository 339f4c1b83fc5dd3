# pitmix

pitmix is a 2.45 GHz merged LNA and single-balanced mixer hard macro on SKY130 (sky130A) for the receive path of a low-IF Bluetooth radio. An inductively degenerated transistor M1, with an added gate-source capacitance Cadd that sets its noise match, converts the RF voltage into a current and feeds it straight into a current-commutating switch pair. The pair's drains drive fixed resistor loads with a 4-bit DC-free trim shunt between the outputs, which brings every part to one gain at production test. A CMOS LO buffer drives the pair, and a cascoded replica mirror biases M1 and the pair from a 100 uA reference. Lg and Ls are off-chip inductors with a Q of 10.

```
 50 ohm  Lg (Q 10)                                                  VDD
 RF ~---[====]--- RF_IN --| C1 |--+-- G1                        RL     RL
                                   |    |                          |      |
                                 Cadd  M1 -- TAIL --+-- M2 ------ IF_P --[trim shunt]-- IF_N -- 1 pF each
                                   |    |           +-- M3 -------------------------------'
                                   +-- RF_LS --[====]-- VSS      | |            ^
                                           Ls (Q 10)         Cc, Rb (VLO)    TRIM[3:0]
 LO_P, LO_N ~ 50 ohm each --> LO buffer --> LOB_P, LOB_N -------' |
 IREF (100 uA) --> cascoded mirror --> VG (to G1 through R_A), VLO
```

## Results

Release 0.1: every block is on kit transistors, resistors and capacitors, simulated from its schematic with estimated wire loads. Nothing is drawn or extracted yet. Every figure below comes from `signoff run signoff/pitmix.toml` on the schematic, at the corners of the locked limits (tt 1.8 V 27 C; ss with high resistors and capacitors; ff with low ones; conversion rows at 1.62 and 1.98 V and at -20 and 85 C of each). The noise figure and IIP3 rows need the model, which is not built yet.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| conversion_gain_typical | at least 12 dB | 23.0 dB (code 1001) | tt | schematic |
| conversion_gain | at least 12 dB | 21.4 dB lowest | ff, 85 C, 1.62 V | schematic |
| conversion_gain_highest (stretch) | at most 26 dB | 24.1 dB | ff, -20 C, 1.98 V | schematic |
| gain_spread_db | at most 2 dB | 2.70 dB, not met | all corners | schematic |
| conversion_gain_untrimmed (reported) | | 20.9 to 24.7 dB | all corners | schematic |
| s11 | at most -8 dB | -13.2 dB worst | ff | schematic |
| saturation_yield | at least 0.9 | 0.967 | ss, 85 C, 1.62 V, 30 samples | schematic |
| power | at most 14 mW | 10.1 mW | tt | schematic |
| startup | at most 1000 ns | 456 ns worst | ss | schematic |
| noise_figure_dsb | at most 10 dB | not built | | model |
| iip3 | at least -12 dBm | not built | | model |
| model_agreement | at most 1 dB | not built | | model |

The project's own rows for the plan's budgets, from the oppoint bench of the same run at tt (schematic): load drop 0.90 V with the LO running (0.80 to 0.95 V), trim switch gate drive 0.81 V (at least 0.65 V), TAIL margin over Vdsat of M1 0.19 V (at least 0.10 V), LO amplitude at the switch gates 2.8 times V_LO,min of eq. 3.20 (at least 1.5), crossing slope 17.5 V/ns (at least 10 V/ns).

Everything not met or not built is listed in `signoff/pending` with its reason, and CI prints that list.

## Running it

The main job, the typical conversion after trim (trim readings at codes 0000 and 1111, the trim procedure, then the trimmed and default codes at each supply and temperature end of tt):

    make conversion

The tests, which build the netlists, run the unit tests and `signoff run` on every configuration in `signoff/`:

    make check

`.ci/run` installs the Python packages into a venv of its own and calls `make check`.

## What it needs

ngspice, xschem, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make, and Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib.

The sign-off is the `signoff` command, which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics: pitmix_gm, pitmix_pair, pitmix_load, pitmix_bias, pitmix_lobuf |
| `spice/` | the hand-written levels pitmix_core and pitmix, and the estimated wire loads |
| `benches/` | the ngspice benches and their command drivers, the board fixture, and block benches under `benches/blocks/` |
| `pitmix/` | the trim procedure, the measurements and the netlist reader |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | the design review table and the design failure notes |
| `tests/` | unit tests, their cases and the planted faults |

## Block benches

`make block-NAME BLOCKCELLS="cells" PROCESS=ss RES=low CAP=low TEMP=-20 VDD=1.62` runs `benches/blocks/NAME.sp` on one block at one corner outside signoff, for the crossings that signoff does not run (for example `make block-load_tb BLOCKCELLS=pitmix_load`).

# pitmix

pitmix is a 2.45 GHz merged LNA and single-balanced mixer hard macro on SKY130 (sky130A) for the receive path of a low-IF Bluetooth radio. An inductively degenerated transistor M1, with an added gate-source capacitance Cadd that sets its noise match, converts the RF voltage into a current and feeds it straight into a current-commutating switch pair. The pair's drains drive fixed resistor loads with a 4-bit DC-free trim shunt between the outputs, which brings every part to one gain at production test. A CMOS LO buffer drives the pair, and a cascoded replica mirror biases M1 and the pair from a 100 uA reference. Lg and Ls are off-chip inductors with a Q of 10. The core (transconductor, pair, load and bias) is drawn, 206.6 by 207.9 um, and the LO buffer is still a schematic. The datasheet is doc/datasheet.rst.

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

Release 0.4 closes the specification with margin where it could: the model's IIP3 from the third order alone with both products, the load in n-diffusion for the gain spread, a third tester reading that sees the IF pole, a bias that starts on a slow supply, rows for the LO that the cell puts back on RF_IN, and the repairs of the review (doc/design_review.rst). The figures below come from `.ci/run` on a clean clone of this release with an empty HOME (1486 s on 8 cores; SIGNOFF OPEN for pitmix, where only the P2 aim fails, and SIGNOFF PASS for pitmix_core; both faults caught). "Extracted" means the drawn core's extraction with the schematic LO buffer; "model" means pitmix/model.py on block simulations of the schematic cells with the drawn core's wiring.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| conversion_gain_typical | at least 12 dB | 23.08 dB (code 1000) | tt | extracted |
| conversion_gain | at least 12 dB | 22.12 dB lowest | ff, 85 C, 1.62 V | extracted |
| conversion_gain_highest (stretch) | at most 26 dB | 23.66 dB | ff, -20 C, 1.98 V | extracted |
| gain_spread_db | at most 2 dB | 1.54 dB | all corner ends | extracted |
| gain_spread_p2_db (aim) | at most 1.5 dB | 1.54 dB (+0.53, -1.01), not met, in signoff/pending | ff | extracted |
| conversion_gain_untrimmed (reported) | | 21.84 to 23.75 dB | all corner ends | extracted |
| s11 | at most -8 dB | -15.26, -11.54, -18.14 dB | tt, ss, ff | extracted |
| noise_figure_dsb | at most 10 dB | 8.36, 8.54, 8.98 dB; exceeded at ss and ff at 85 C, 1.62 V | tt, ss, ff (the corners of the rows) | model |
| noise_figure_dsb_stretch | at most 8 dB | missed at every corner | tt, ss, ff | model |
| iip3 | at least -12 dBm | -4.25, -5.34, -0.20 dBm | tt, ss, ff | model |
| model_agreement | at most 1 dB | 0.37, 0.37, 0.48 dB | tt, ss, ff | model against extracted |
| power | at most 14 mW | 13.27 mW | tt | extracted core, schematic LO buffer |
| saturation_yield | at least 0.9 | 1.0 (least M1 margin 0.163 V cold, 0.138 V hot) | ss, 1.62 V, -20 and 85 C, 30 samples each, no RF input | extracted |
| startup | at most 1000 ns | 235, 299, 176 ns | tt, ss, ff | extracted |
| s11_core (drawn core alone) | at most -8 dB | -15.13, -11.47, -17.95 dB | tt, ss, ff | extracted |

The trim points (1.8 V, 27 C, the chosen code) read 23.08 dB at tt (1000), 23.12 dB at ss (1000) and 23.13 dB at ff (0110), and code 0000 stands at least 2.04 dB above the 23 dB target at each. The project's own rows, from the same run:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| s11_pad (150 fF at RF_IN, Lg 6.5 nH) | at most -8 dB | -10.75, -10.08, -9.82 dB | tt, ss, ff | extracted |
| saturation_iref_high (IREF 110 uA) | saturated | yes, margins M1 0.195 V, switches 0.141 V | ss, 85 C, 1.62 V, no RF input | extracted |
| ramp_start (20 us supply ramp, LO off) | at most 1.40 V | 1.052, 1.200, 1.043 V | tt, ss, ff | extracted |
| ramp_start_samples | at most 1.40 V | 1.240 V worst of ten | ss, -20 C, 1.62 V | extracted |
| lo_leakage_bare, lo_leakage_pad | at most -47 dBm | -80.39 dBm worst (bare) | ff | extracted |
| lo2_leakage_bare, lo2_leakage_pad | at most -47 dBm | -54.12 dBm worst (pad) | ss | extracted |
| gain_rise_above_trim_point, gain_fall_below_trim_point (stretch) | +1.5, -1.5 dB | +0.53, -1.01 dB | ff | extracted |
| load_drop | 0.80 to 0.95 V | 0.839 V | tt | extracted |
| trim_gate_drive | at least 0.65 V | 0.742 V | tt | extracted |
| tail_margin | at least 0.10 V | 0.214 V | tt | extracted |
| lo_amplitude | at least 1.5 V_LO,min | 3.08 | tt | extracted |
| lo_slope | at least 10 V/ns | 13.4 V/ns | tt | extracted |

The LO rows hold the LO and its second harmonic delivered into the 50 ohm RF source to -47 dBm, the receiver spurious emission limit from 1 to 12.75 GHz of the European standard for 2.4 GHz wideband transmission systems. The IF pins carry 78 to 94 mV of differential LO into the 1 pF loads and under 0.3 mV of common-mode LO (leakage bench, same run, extracted; doc/datasheet.rst).

From the recorded sweeps (extracted, outside CI): the input 1 dB compression point is -15.2 dBm at tt and -19.9 dBm at ss, 85 C, 1.62 V, the worst of five ends (doc/sweeps/compression.txt); two-tone transients give IIP3 -4.40 dBm at tt and -5.87 dBm at ss, -20 C where the third order acts alone, within 0.15 and 0.53 dB of the model, and -9.64 to -9.94 dBm at ss, 85 C, 1.62 V, where the model's -8.35 dBm is 1.3 to 1.6 dB high and the comparison is listed in signoff/pending (doc/sweeps/twotone.txt). The tester's procedure picks the application's code in six of its seven cases (`make tester-trim`, doc/sweeps/tester_trim.txt, extracted).

![Conversion gain at every corner end](doc/gain_corners.png)

The figure shows the conversion gain after trim and at the default code at each supply and temperature end of every corner, from the values of the same signoff run (`make plots`, doc/plots/gain_corners.py), on the extracted core.

Everything not met or not built is listed in `signoff/pending` with its reason, and CI prints that list.

## Pins

| Pin | Direction | Use |
|---|---|---|
| RF_IN | input | RF from the 50 ohm source through Lg. Lg is 8.5 nH for the bare pin and 6.5 nH behind 150 fF of pad and ESD capacitance, with Ls 0.9 nH, both with a Q of 10. DC is blocked inside by C1. |
| RF_LS | inout | source of M1, to VSS through Ls. Carries the core current. |
| LO_P, LO_N | input | antiphase LO sines, 2.43 GHz, each through 50 ohm, 0.4 V peak open-circuit |
| IF_P, IF_N | output | differential IF into 1 pF from each pin to VSS |
| IREF | input | 100 uA into the pin, zero temperature coefficient, within 10 percent. The pin sits at 0.83 V (ff, 85 C, 1.98 V) to 0.90 V (ss, -20 C, 1.62 V) in operation. Until the mirror starts it follows VDD and takes only what the source gives there, and the start-up relies on that rise, so the source must let the pin rise to within 0.2 V of VDD. On a 20 us ramp the pin peaks at 1.15 V at ss (1.19 V on mismatch samples) before the mirror starts, by 1.24 V of supply (ramp bench, extracted). |
| TRIM3..TRIM0 | input | static load code at CMOS levels of VDD; 0111 before trim |
| VDD, VSS | supply | 1.62 to 1.98 V, -20 to 85 C |

## Running it

The main job, the typical conversion after trim on the extracted core (trim readings at codes 0000 and 1111, the trim procedure, the trim point, then the trimmed and default codes at each supply and temperature end of tt):

    make conversion

The tests, which build the netlists and the layout, run the unit tests and `signoff run` on every configuration in `signoff/`:

    make check

`.ci/run` installs the Python packages into a venv of its own and calls `make check`.

## What it needs

ngspice, xschem, Magic, netgen and KLayout, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make, and Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib; the layout plot uses the Python that carries KLayout's module (`$PYTHON_EXE`).

The sign-off is the `signoff` command, which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`. `signoff/pitmix.toml` judges the whole cell on the extracted core, and `signoff/pitmix_core.toml` judges the drawn core alone (DRC, LVS, extraction, s11_core and the layout fault).

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics: pitmix_gm, pitmix_pair, pitmix_load, pitmix_bias, pitmix_lobuf |
| `spice/` | the hand-written levels pitmix_core and pitmix, and the estimated LO routes |
| `layout/` | the Magic scripts of the four core blocks and of the core, which read their sizes from the netlists |
| `benches/` | the ngspice benches and their command drivers (conversion, headroom, start-up, the slow supply ramp, LO leakage, the model and its agreement, the tester and the sweeps), the board fixture, and block benches under `benches/blocks/` |
| `pitmix/` | the model, the trim procedure and the tester's procedure, the measurements and the netlist reader |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | the datasheet, the model, the cells, the drawn core, the design review table, the crossings, the recorded sweeps under `doc/sweeps/` and the design failure notes |
| `tests/` | unit tests, their cases and the planted faults |

## Block benches

`make block-NAME BLOCKCELLS="cells" PROCESS=ss RES=low CAP=low TEMP=-20 VDD=1.62` runs `benches/blocks/NAME.sp` on one block at one corner outside signoff (for example `make block-load_tb BLOCKCELLS=pitmix_load`). `make crossings` runs the shortest bench of every core block at the crossings of the ranges and writes doc/crossings.txt.

## Recorded sweeps

Runs too long for CI are make targets whose tables are committed under doc/sweeps/ with their generator (benches/sweeps.py, benches/leakage.py, benches/tester.py), failed points included: `make sweep-twotone` (two tones 1 MHz apart at typical and at ss, 1.62 V, -20 and 85 C, from -36 dBm a tone, reltol 1e-6), `sweep-compression` (one tone from -40 to -11 dBm at five ends, the input 1 dB compression point), `sweep-codes` (all 16 codes at ff, -20 C, 1.98 V and ss, 85 C, 1.62 V), `sweep-iref` (IREF 90 and 110 uA), `sweep-crossings` (resistors and capacitors against transistors), `sweep-lo` (LO from 0.1 to 0.6 V at every corner end), `sweep-if` (1 to 40 MHz), `make sweeps` for all of these, `make sweep-lophase` (the LO phase error against the LO at RF_IN at every corner, benches/leakage.py, outside `make sweeps`), and `make tester-trim` (the tester's procedure at each corner). They run on the extracted core with the schematic LO buffer, and each table names the LO buffer netlist it read.


# leyline-ramp: 10-bit 100 kS/s CBSC cyclic ADC on SKY130

leyline-ramp is a 10-bit, 100 kS/s cyclic analog-to-digital converter for a wearable ECG and PPG chip,
built at transistor level on the SKY130 PDK. It shares a 1.8 V rail with a radio's digital logic. One
single-ended 1.5-bit comparator-based switched-capacitor (CBSC) stage, ping-ponged between two MIM
capacitor pairs, forms every residue: a threshold-detection comparator and a coarse and a fine current
ramp take the place of the op-amp, so no block needs high gain or closed-loop settling. A SystemVerilog
controller runs alongside the transistors in ngspice through d_cosim and applies the redundant-digit
correction.

```
 vin ──► cbsc_core (pairs A and B, 4 x 100 fF MIM each capacitor) ◄── vrefp vcm vrefn
             │ summing node (xa or xb, via xc)          │ vout
             ▼                                          ├──◄ ramp_coarse (19 uA, on in E1)
 vth ──► tdc_comparator ──► cbsc_logic ──► e1 e2        ├──◄ ramp_fine (0.5 uA, on in E2)
             (62 uA)        │  preset, S, top-plate     ▼
                            │  latches, strobe ──► bit_comparator x2 (vrp, vrn) ──► hi lo
 ibias ──► bias_mirror      ▼                                                        │
                     switch_drivers ◄── cbsc_ctrl (SystemVerilog, d_cosim) ◄─────────┘
                                              ◄── clk rst_n          ──► code[9:0] valid
```

A conversion takes twelve clocks of 1.2 MHz. Pair A tracks vin in clocks 0 and 1 and samples at the
edge that starts clock 2; the first digit is decided at the falling edge in clock 2. Clocks 3 to 11 are
nine charge transfers, alternating between the pairs. In each transfer a 40 ns preset grounds vout,
the coarse ramp charges it until the comparator sees the summing node cross vth, and the fine ramp
brings it back until the second crossing (S), which opens the load pair's top plate. The controller
forms D = 1024 + sum(dk * 2^(10-k)) from the ten digits and presents code = D >> 1 at clock 0 of the
next conversion.

## Results

Every figure comes from the clean-clone run of `.ci/run` that went with this version (`signoff run
signoff/cbsc_adc.toml`, on the bench named). The converter and block benches simulate the extracted
core (capacitance only) with every other block as its schematic; signoff's status column calls such a
run schematic, because not every block is drawn. Rows marked missed are in `signoff/pending`.

| Row | Limit | Result | Bench | Corners |
|---|---|---|---|---|
| Staircase at typical, worst of 8 codes after gain and offset | at most 1.5 LSB | 0 LSB nominal, 0.82 LSB worst of 3 mismatch samples | `staircase` | tt |
| Staircase at every corner | at most 3 LSB | 0 (tt), 0.73 (ss_cold), 0.61 (ff_hot) LSB; inputs 0.4698 to 1.3448 V, codes 70 to 966 at tt | `staircase` | all three |
| Residue linearity over a 1.0 V span, first and later transfers | at most 0.5 mV, extracted core | 0.43 (tt), 0.33 (ss_cold), 0.45 (ff_hot) mV | `residue` | all three |
| Comparator input noise to 100 MHz, an estimate from .noise, driven through the summing node's capacitors and select switch | at most 150 uV rms | 136 (tt), 138 (ss_cold), 147 (ff_hot) uV rms | `comparator_noise` | all three |
| Code change with 20 mVpp, 1 MHz on avdd, 8 phases | at most 1 LSB rms | 0.61 (tt), 0.50 (ss_cold), 0.35 (ff_hot) LSB rms | `supply_ripple` | all three |
| Mean analog supply current | at most 90 uA (stretch 60 uA) | 67.5 uA, over the stretch bound | `supply_current` | tt |
| Model SNDR, model agreement | at least 52 dB, at most 1 LSB | not built | | |
| Controller bench, reset test, routing and slack | | not built | | |
| Later conversions at a different input (own row) | at most 3 LSB | 0.73 LSB worst | `staircase` | all three |
| Margin from S to the next edge (own row) | at least 100 ns | 350 (tt), 178 (ss_cold), 401 (ff_hot) ns | `staircase` | all three |
| Preset start after the C2 reference switch closes (own row) | at least 0 ns | 0.59 ns worst | `staircase` | ff_hot |
| Strobe after the load pair's top plate opens (own row) | at least 0 ns | 0.20 ns worst | `staircase` | ff_hot |
| Lowest summing node of either pair during a preset (own row) | at least 0.1 V | 0.39 V worst | `staircase` | ss_cold |
| Comparator delay in the converter, coarse and fine crossing (own rows) | at most 10 ns and 50 ns | 8.3 and 12.7 ns worst | `staircase` | all three |
| Residue offset at vcm of later transfers (own row) | within 5 mV of zero | -0.23 (tt), 0.28 (ss_cold), -1.50 (ff_hot) mV | `residue` | all three |
| Over-range codes at 0.390, 0.400, 1.400, 1.410 V (own rows) | monotonic, 0 and 1023, no stall | met at every corner | `overrange` | all three |
| C2/C1 of the worse pair, 30 mismatch samples (own row) | within 0.4 % of 1 | 0.24 % worst | `core_ratio` | tt |
| Coarse ramp ceiling on the stage's load (own row) | at least 1.45 V | 1.62 V worst | `block_ramps` | ss_cold |
| Coarse ramp turn-on after e1 (own row) | at most 10 ns | 2.3 ns worst | `block_ramps` | all three |
| Coarse ramp from e1 to 1.45 V (own row) | at most 150 ns | 111 (tt), 129 (ss_cold), 94 (ff_hot) ns | `block_ramps` | all three |
| Fine ramp current spread over 0.4 to 1.4 V (own row) | at most 3 % | 2.7 % worst | `block_ramps` | ss_cold |
| Comparator delay through pair A's capacitors, coarse and fine slope (own rows) | at most 10 ns and 50 ns | 7.9 ns and 12.5 ns worst | `block_tdc_delay` | all three |
| Threshold comparator offset, 30 mismatch samples (own row) | at most 3 mV | 3.23 mV worst (one sample over), missed | `block_tdc_offset` | tt |
| Bit comparator offset, 30 mismatch samples (own row) | at most 40 mV | 25.1 mV worst | `block_bit_comparator` | tt |
| Preset one-shot width (own rows) | 20 to 80 ns | 35.4 to 51.8 ns | `block_preset` | all three |

The drawn core alone (`signoff run signoff/cbsc_core.toml`, extracted) passes DRC, LVS and its own
rows: the load path from vout to a bottom plate is at most 1486 Ohm (ss_cold) against 1500 Ohm, and
C2/C1 departs from 1 by at most 0.16 % (ff_hot) against 0.3 %. The block benches also run at eight
crossed corners outside CI (`make crossed`, record in `doc/crossed_corners.rst`).

The residue's departure from its best-fit line, and one transfer of a conversion, both from the same
sign-off run, are drawn by `make plots` (`doc/plots.py`, which needs matplotlib):

![Residue departure](doc/residue_departure.png)

![One transfer](doc/transfer.png)

## Layout of the core

`cbsc_core` is drawn by `layout/cbsc_core.tcl` from the PDK's device generators (`make layout` writes
`build/layout/cbsc_core.gds`). Its 16 MIM units, four per capacitor, form a common-centroid 4 x 4
array inside a ring of 20 dummy units: pair A takes the outer rows and pair B the inner ones, and
each summing node runs on m5 over its own rows. The switches stand in three columns beside the
array, each between two groups of vertical m3 buses. The cell measures 99.4 x 111.1 um (11,039 um2)
and passes DRC, LVS and extraction in `signoff run signoff/cbsc_core.toml`; the converter benches
simulate its extracted netlist (capacitance only). `klayout -zz -r doc/layout_png.py` draws the
picture below.

![cbsc_core layout](doc/cbsc_core_layout.png)

Open items, with the reasons, are in `signoff/pending`, which CI prints. The Python model, the
controller's own benches and flow, and the model and logic faults are not built yet. The threshold
comparator's offset over 30 mismatch samples misses our own 3 mV row by 0.23 mV, its noise misses the
specification's row at three crossed corners (hot, 1.62 V), and the sign-off costs more CPU than it
should.

## Tools

The project needs the `signoff` command of this machine, which judges every row; its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and Icarus Verilog
(`ivlng`), Icarus Verilog 13 to build the controller, GNU make, and Python 3 with pytest, which
`.ci/run` installs.

| Command | What it does |
|---|---|
| `make convert` | builds the controller and runs the eight-code staircase at tt, eight conversions back to back, printing the codes; the main job |
| `make check` | builds, runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make crossed` | runs the block benches at eight crossed corners (`corners/crossed.toml`, outside CI) and writes the record in `doc/crossed_corners.rst` |

One conversion takes about 204 s of CPU at tt (Gear trtol 0.5 with the KLU solver, extracted core).
The clean-clone run of `.ci/run` took 51 minutes on 8 cores and 364 CPU minutes, far over the 200 we
aim at (a staircase of eight conversions takes about 30 CPU minutes); the design notes (Simulation)
give the profile, and the overrun is in `signoff/pending`.

## Ports

| Port | Direction | Value |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.4 V, driven through 1 kOhm by the benches |
| vrefp, vcm, vrefn | input | 1.4 V, 0.9 V, 0.4 V, through 100 Ohm |
| vth | input | 0.902 V, the crossing threshold, through 100 Ohm |
| vrp, vrn | input | 1.025 V, 0.775 V, through 10 kOhm |
| ibias | input | 2 uA into the pin |
| clk, rst_n | input | 1.2 MHz, 50 % duty, active-low reset, through 50 Ohm with 1 ns edges |
| code[9:0], valid | output | corrected code, valid for one clock at clock 0 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | the deliverable: one SPICE subcircuit a block, the analog macro `cbsc_stage.spice` that wires them, and the controller `cbsc_ctrl.sv` |
| `layout/` | the Magic script that draws `cbsc_core` |
| `corners/` | the crossed-corner configuration of the block benches (outside CI) |
| `benches/` | ngspice decks of the sign-off rows, and the harness they share: `cbsc_adc.spice` (the stage wired to the controller through d_cosim bridges) and the d_cosim wrapper `cbsc_ctrl_cosim.sv` |
| `measure/` | code reading, line fits and waveform timing used by the benches, with tests in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

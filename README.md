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
             ▼                                          ├──◄ ramp_coarse (12 uA, on in E1)
 vth ──► tdc_comparator ──► cbsc_logic ──► e1 e2        ├──◄ ramp_fine (0.5 uA, on in E2)
             (50 uA)        │  preset, S, top-plate     ▼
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

Every figure comes from an ngspice run of the schematic (no block is drawn yet), through the sign-off
command, on the bench named.

RESULTS_TABLE

Open items, with the reasons, are in `signoff/pending`, which CI prints. The layout of `cbsc_core`, the
Python model, the controller's own benches and flow, and the four planted faults are not built yet.

## Tools

The project needs the `signoff` command of this machine, which judges every row; its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and Icarus Verilog
(`ivlng`), Icarus Verilog 13 to build the controller, GNU make, and Python 3 with pytest, which
`.ci/run` installs.

| Command | What it does |
|---|---|
| `make convert` | builds the controller and runs the eight-code staircase at tt, eight conversions back to back, printing the codes; the main job |
| `make check` | builds, runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |

CPU_TIME

## Ports

| Port | Direction | Value |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.4 V, driven through 1 kOhm by the benches |
| vrefp, vcm, vrefn | input | 1.4 V, 0.9 V, 0.4 V, through 100 Ohm |
| vth | input | 0.903 V, the crossing threshold, through 100 Ohm |
| vrp, vrn | input | 1.025 V, 0.775 V, through 10 kOhm |
| ibias | input | 2 uA into the pin |
| clk, rst_n | input | 1.2 MHz, 50 % duty, active-low reset, through 50 Ohm with 1 ns edges |
| code[9:0], valid | output | corrected code, valid for one clock at clock 0 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top netlist `cbsc_adc.spice` that wires them to the controller |
| `rtl/` | the controller `cbsc_ctrl.sv` and the d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off rows |
| `measure/` | code reading, line fits and waveform timing used by the benches, with tests in `tests/` |
| `tools/` | the generator of `ip/switch_drivers.spice` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

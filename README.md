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
             │ summing nodes xa and xb                  │ vout
             ▼                                          ├──◄ ramp_coarse (19 uA, on in E1)
 vth ──► tdc_comparator ──► cbsc_logic ──► e1 e2        ├──◄ ramp_fine (0.5 uA, on in E2)
          (73 uA, on)       │  preset, S, top-plate     ▼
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
next conversion. Discard the first conversion after power-up, because the ramps' bias capacitors are
still charging during its transfers and at the slow corner its code is wrong.

Each summing node drives its own input device of the threshold comparator, and the comparator's
50 uA tail is steered to the pair whose crossing comes next, so no switch sits between a summing node
and the comparator. The tail moves to the load pair at S while that pair's top plate is still on vcm.
The comparator sleeps while it has nothing to decide: from the strobe, which follows the load pair's
top-plate opening, to the next swap, and in clock 0 of every conversion after the first (the
controller's `cmp_on`). Only the tail, second-stage and third-stage currents are switched, so its
bias references stay on. It wakes at the swap that starts each preset and has settled by the preset's
end, and it wakes a whole clock before pair A samples.

## Results

Every figure comes from the clean-clone run of `.ci/run` of the design at 23cf272 (`signoff run
signoff/cbsc_adc.toml`, on the bench named), and the model's long records from that run's measurement
sets (`make model-records`); later commits change documents only. The
converter and block benches simulate the extracted
core (capacitance only) with every other block as its schematic; signoff's status column calls such a
run schematic, because not every block is drawn. Rows marked missed are in `signoff/pending`.

<!-- results: written by doc/datasheet.py (make datasheet) -->
| Row | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Staircase at typical, worst of 8 codes after gain and offset | at most 1.5 LSB | 0.607 LSB, worst of 3 samples (tt) | `staircase` | met on the schematic |
| Staircase at every corner | at most 3 LSB | 0 (tt), 0 (ss_cold), 0.464 (ff_hot) LSB | `staircase` | met on the schematic |
| Residue departure from its line over a 1.0 V span | at most 0.5 mV | 0.1785 (tt), 0.2013 (ss_cold), 0.2577 (ff_hot) mV | `residue` | met on the schematic |
| Comparator input noise to 100 MHz (estimate from .noise) | at most 150 uV rms | 115.1 (tt), 108.8 (ss_cold), 132.4 (ff_hot) uV rms | `comparator_noise` | met on the schematic |
| Code change with 20 mVpp, 1 MHz on avdd | at most 1 LSB rms | 0 (tt), 0 (ss_cold), 0 (ff_hot) LSB rms | `supply_ripple` | met on the schematic |
| Mean analog supply current | at most 90 uA | 54.3 (tt) uA | `supply_current` | met on the schematic |
| Mean analog supply current, stretch | at most 60 uA | 54.3 (tt) uA | `supply_current` | met on the schematic (stretch) |
| Model SNDR near fs/10 | at least 52 dB | 58.95 (tt), 59.17 (ss_cold), 58.12 (ff_hot) dB | `model` | met on the schematic |
| Model SNDR near fs/10, stretch | at least 58 dB | 58.95 (tt), 59.17 (ss_cold), 58.12 (ff_hot) dB | `model` | met on the schematic (stretch) |
| Model against transistors on the staircase | at most 1 LSB | 1 (tt), 0 (ss_cold), 1 (ff_hot) LSB | `agreement` | met on the schematic |
| Controller bench failures | at most 0 | 0 (tt) | `controller_bench` (RTL simulation) | met |
| Controller outputs unknown after reset | at most 0 | 0 (tt) | `controller_reset` (RTL simulation) | met |
| Controller routing violations | at most 0 | 0 (tt) | `controller_flow` (routed gate netlist) | met |
| Controller setup slack | at least 0 ns | 88.93 (tt) ns | `controller_flow` (routed gate netlist) | met |
| Controller hold slack | at least 0 ns | 0.1117 (tt) ns | `controller_flow` (routed gate netlist) | met |
| Later conversions at a different input | at most 3 LSB | 0 (tt), 0 (ss_cold), 0.464 (ff_hot) LSB | `staircase` | met on the schematic |
| Margin from S to the next edge | at least 100 ns | 424.7 (tt), 434.9 (ss_cold), 445.9 (ff_hot) ns | `staircase` | met on the schematic |
| Preset start after the C2 reference switch closes | at least 0 ns | 0.7878 (tt), 1.238 (ss_cold), 0.594 (ff_hot) ns | `staircase` | met on the schematic |
| Strobe after the load pair's top plate opens | at least 0 ns | 0.2755 (tt), 0.4092 (ss_cold), 0.2127 (ff_hot) ns | `staircase` | met on the schematic |
| Lowest summing node during a preset | at least 0.1 V | 0.4018 (tt), 0.3881 (ss_cold), 0.4162 (ff_hot) V | `staircase` | met on the schematic |
| Comparator delay at the coarse crossing, in the converter | at most 10 ns | 7.789 (tt), 8.338 (ss_cold), 7.328 (ff_hot) ns | `staircase` | met on the schematic |
| Comparator delay at the fine crossing, in the converter | at most 50 ns | 12.45 (tt), 12.19 (ss_cold), 13.18 (ff_hot) ns | `staircase` | met on the schematic |
| Residue offset at vcm of later transfers | at least -5, at most 5 mV | -0.088 (tt), 1.627 (ss_cold), -2.144 (ff_hot) mV | `residue` | met on the schematic |
| Over-range codes monotonic (1 when true) | at least 1 | 1 (tt), 1 (ss_cold), 1 (ff_hot) | `overrange` | met on the schematic |
| Code at 0.390 V | at most 0 | 0 (tt), 0 (ss_cold), 0 (ff_hot) | `overrange` | met on the schematic |
| Code at 1.410 V | at least 1023 | 1023 (tt), 1023 (ss_cold), 1023 (ff_hot) | `overrange` | met on the schematic |
| Over-range transfers that stalled | at most 0 | 0 (tt), 0 (ss_cold), 0 (ff_hot) | `overrange` | met on the schematic |
| C2/C1 of the worse pair, mismatch samples | at most 0.4 % | 0.1224 %, worst of 30 samples (tt) | `core_ratio` | met |
| Coarse ramp ceiling on the stage's load | at least 1.45 V | 1.8 (tt), 1.62 (ss_cold), 1.968 (ff_hot) V | `block_ramps` | met on the schematic |
| Coarse ramp turn-on after e1 | at most 10 ns | 1.934 (tt), 2.303 (ss_cold), 1.171 (ff_hot) ns | `block_ramps` | met on the schematic |
| Coarse ramp from e1 to 1.45 V | at most 150 ns | 110.3 (tt), 128.6 (ss_cold), 93.47 (ff_hot) ns | `block_ramps` | met on the schematic |
| Fine ramp current spread over 0.4 to 1.4 V | at most 3 % | 1.726 (tt), 2.718 (ss_cold), 1.275 (ff_hot) % | `block_ramps` | met on the schematic |
| Comparator delay at the coarse slope, block bench | at most 10 ns | 7.234 (tt), 7.577 (ss_cold), 7.206 (ff_hot) ns | `block_tdc_delay` | met on the schematic |
| Comparator delay at the fine slope, block bench | at most 50 ns | 12.03 (tt), 11.71 (ss_cold), 12.93 (ff_hot) ns | `block_tdc_delay` | met on the schematic |
| Threshold comparator offset, mismatch samples | at most 3 mV | 2.225 mV, worst of 30 samples (tt) | `block_tdc_offset` | met on the schematic |
| Bit comparator offset, mismatch samples | at most 40 mV | 25.09 mV, worst of 30 samples (tt) | `block_bit_comparator` | met on the schematic |
| Shorter preset one-shot | at least 20 ns | 39.63 (tt), 51.72 (ss_cold), 36.49 (ff_hot) ns | `block_preset` | met on the schematic |
| Longer preset one-shot | at most 80 ns | 39.64 (tt), 51.78 (ss_cold), 36.52 (ff_hot) ns | `block_preset` | met on the schematic |
| Comparator input noise, own margin (estimate from .noise) | at most 135 uV rms | 115.1 (tt), 108.8 (ss_cold), 132.4 (ff_hot) uV rms | `comparator_noise` | met on the schematic |
| Mean analog supply current, own row | at most 60 uA | 54.3 (tt) uA | `supply_current` | met on the schematic |
| Model SNDR near fs/10, own row at the stretch figure | at least 58 dB | 58.95 (tt), 59.17 (ss_cold), 58.12 (ff_hot) dB | `model` | met on the schematic |
| Comparator input noise at 85 C and 1.62 V (estimate from .noise) | at most 150 uV rms | 139.6 (tt), 142.6 (ss_cold), 136.9 (ff_hot) uV rms | `comparator_noise` | met on the schematic |
| Coarse comparator delay, first transfer from power-up | at most 10 ns | 7.362 (tt), 7.759 (ss_cold), 7.039 (ff_hot) ns | `comparator_wake` | met on the schematic |
| Fine comparator delay, first transfer from power-up | at most 50 ns | 12.29 (tt), 12.13 (ss_cold), 13.07 (ff_hot) ns | `comparator_wake` | met on the schematic |
| Coarse comparator delay after a sleep | at most 10 ns | 7.72 (tt), 8.25 (ss_cold), 7.182 (ff_hot) ns | `comparator_wake` | met on the schematic |
| Fine comparator delay after a sleep | at most 50 ns | 12.39 (tt), 12.07 (ss_cold), 13.14 (ff_hot) ns | `comparator_wake` | met on the schematic |
| Crossings read at the preset end after a wake-up | at most 0 | 0 (tt), 0 (ss_cold), 0 (ff_hot) | `comparator_wake` | met on the schematic |
| Load switch path from vout to a bottom plate | at most 1500 ohm | 627.4 (tt), 1486 (ss_cold), 436.2 (ff_hot) ohm | `core_ron` (cbsc_core) | met |
| C2/C1 of the worse pair, nominal | at most 0.3 % | 0.04 (tt), 0.0352 (ss_cold), 0.046 (ff_hot) % | `core_ratio` (cbsc_core) | met |
| Code density from the model | | INL +0.45 / -0.31 LSB, DNL +0.11 / -0.35 LSB (tt); INL +0.44 / -0.32 LSB, DNL +0.09 / -0.35 LSB (ss_cold); INL +0.46 / -0.38 LSB, DNL +0.11 / -0.33 LSB (ff_hot) | model (`doc/records`) | not judged by sign-off |
| SNDR of the model's long record | | 59.0 dB (tt), 59.1 dB (ss_cold), 58.2 dB (ff_hot) | model (`doc/records`) | not judged by sign-off |
<!-- results: end -->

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
array, each between two groups of vertical m3 buses. The cell covers 10,928 um2 (its
bounding box, from that run) and passes DRC, LVS and extraction in `signoff run signoff/cbsc_core.toml`; the converter benches
simulate its extracted netlist (capacitance only). `klayout -zz -r doc/layout_png.py` draws the
picture below.

![cbsc_core layout](doc/cbsc_core_layout.png)

## Model and controller

The Python model (`model/cbsc_model.py`) follows a conversion transfer by transfer: kT/C of the
sampling pair, the bit comparators with their offsets, and for each transfer the residue line of its
kind (first, B to A, A to B), the fine overshoot with its dependence on vout, comparator noise
referred through the feedback factor, and capacitor mismatch drawn by seed. It takes one measurement
set at each corner from the block decks and a short stage run on the extracted core
(`benches/stage_lines.sp`), gathered by `model/params.py`. Two command benches use that same set:
`model` gives the SNDR of a 2,048-point coherent record near fs/10 at -0.5 dBFS, worst of eight
mismatch seeds, and `agreement` compares the model's codes on the staircase inputs with the
transistor codes one by one, without a fit, printing the model's unrounded code beside each. In a
sign-off run it takes the transistor codes and the set from the `staircase` and `model` runs at its
corner, which used the same netlists, and simulates both itself when it runs alone. `make model-records` writes a 16,384-point spectrum and a code-density record
(INL and DNL of every code) at each corner into `doc/records/` from the last sign-off's sets.

The controller is checked without transistors by three command benches. `controller_bench` runs
`cbsc_ctrl` in Icarus around a behavioural stage whose bit comparators sit up to 100 mV off their
thresholds. It checks more than 1,000 conversions, back to back and across resets, against the ideal
code of the sampled input and against the correction of the stage's own digits, and it covers coarse
timeouts beyond full scale. `controller_reset` resets the controller from power-up and in each of the
twelve clocks, with every value of hi, lo and status, and counts outputs that are unknown afterwards.
`controller_flow` takes `ip/cbsc_ctrl.sv` through the stock OpenROAD flow on sky130hd, repaired at the
kit's slow (1.60 V, -40 C) and fast (1.95 V, 100 C) libraries with a 5 % derate, and reports routing
violations and the worst setup and hold slack, each corner timed alone.

For SoC simulation, `model/cbsc_adc_behavioural.sv` holds a real-valued model of the `cbsc_stage`
macro with its ports, and a top `cbsc_adc_behavioural` that wires it to the real controller; its
self-checking testbench runs in `make test`. The datasheet (`doc/datasheet.md`) is generated by
`make datasheet` from the same sign-off runs and the model's records, and adds ports, timing, power,
area and the figure of merit.

Open items, with the reasons, are in `signoff/pending`, which CI prints: the sign-off's CPU time,
which is well over what it should be, with its recorded attempts.

## Tools

The project needs the `signoff` command of this machine, which judges every row; its last line is the
verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and Icarus Verilog
(`ivlng`), Icarus Verilog 13 to build the controller, OpenROAD, Yosys and the OpenROAD flow scripts
in `$FLOW_HOME` for the controller's flow, Magic for the core, GNU make, and Python 3 with pytest and
numpy, which `.ci/run` installs. `make datasheet` and `make plots` also need matplotlib.

| Command | What it does |
|---|---|
| `make convert VIN=0.75` | builds the controller and the drawn core if they are missing, then converts VIN (0.75 V if not given) once at tt on the extracted core and prints its code beside the ideal converter's D >> 1 (about 3 minutes); the main job |
| `make staircase` | runs the eight-code staircase at tt, eight conversions back to back, printing the codes and their errors (about 30 CPU minutes) |
| `make check` | builds, runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make controller` | runs the controller's two Icarus benches and its OpenROAD flow alone (about 8 CPU minutes) |
| `make model-records` | long model records at each corner from the model benches' measurement sets of the last sign-off run: a 16,384-point spectrum over 8 seeds and a ramp code density with INL and DNL of every code, in `doc/records/`, failures too |
| `make behavioural` | builds the behavioural converter and runs its self-checking testbench |
| `make datasheet` | writes `doc/datasheet.md`, its plots and the results table above from `build/signoff` and `doc/records` |
| `make crossed` | runs the block benches at eight crossed corners (`corners/crossed.toml`, outside CI) and writes the record in `doc/crossed_corners.rst` |

One conversion takes about 60 to 210 s of CPU (Gear trtol 0.5 with the KLU solver, extracted core),
depending on the machine and its load. The clean-clone run of `.ci/run` of 23cf272 took 41 minutes on
8 cores and 239 CPU minutes, against the 200 we aim at: the staircase's six runs of eight conversions
take 93 CPU minutes, the supply-ripple bench 52, the residue bench 25 and the over-range bench 22. A
run of b6edab4 an hour later, with documents changed only, took 19 minutes and 117 CPU minutes.
Earlier runs of the former comparator took 332 and 379 CPU minutes. Its conversions have the same time
points as the present design's and took 79 and 88 s of CPU on this machine, so the difference comes
from the machine's speed and load, not the design. The design notes (Simulation) give the profile and
the CPU by bench, and the overrun is in `signoff/pending`.

## Ports

| Port | Direction | Value |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.4 V, driven through 1 kOhm by the benches |
| vrefp, vcm, vrefn | input | 1.4 V, 0.9 V, 0.4 V, through 100 Ohm |
| vth | input | 0.9004 V, the crossing threshold, through 100 Ohm |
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
| `benches/` | ngspice decks of the sign-off rows, and the harness they share: `cbsc_adc.spice` (the stage wired to the controller through d_cosim bridges) and the d_cosim wrapper `cbsc_ctrl_cosim.sv`; `controller/` holds the controller's Icarus benches and its flow script |
| `model/` | the Python model, its spectrum, the model benches and records, and the behavioural Verilog model |
| `measure/` | code reading, line fits and waveform timing used by the benches, with tests in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generator, design review, design notes, and the model's records |

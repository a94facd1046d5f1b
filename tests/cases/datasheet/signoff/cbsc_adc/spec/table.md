| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst of 8 DC codes on transistors against ideal, after gain and offset are removed | at most 1.5 | 0.821 | LSB | tt sample 1 | 0 | 0.821 | met on the schematic |
| the same staircase at every corner | at most 3 | 0.726 | LSB | ss_cold | 0 | 0.726 | met on the schematic |
| largest departure of the stage residue from its best-fit line across a 1.0 V span, on the extracted core | at most 0.5 | 0.446 | mV | ff_hot | 0.3273 | 0.446 | met on the schematic |
| threshold-detection comparator input noise integrated to 100 MHz, an estimate from .noise because ngspice has no periodic noise analysis | at most 150 | 146.54 | uV rms | ff_hot | 135.78 | 146.54 | met on the schematic |
| 8 conversions at a fixed input, each with 20 mVpp at 1 MHz on avdd starting at its own phase, against the same conversion without ripple | at most 1 | 0.6124 | LSB rms | tt | 0.3536 | 0.6124 | met on the schematic |
| mean analog supply current over a conversion | at most 90 | 67.47 | uA | tt | 67.47 | 67.47 | met on the schematic |
| supply_current_stretch | at most 60 | 67.47 | uA | tt | 67.47 | 67.47 | missed on the schematic (stretch) |
| SNDR from the model fed by block runs at the corner, input near fs/10 at -0.5 dBFS, worst over the mismatch seeds | at least 52 |  | dB |  |  |  | not measured |
| model_sndr_stretch | at least 58 |  | dB |  |  |  | not measured (stretch) |
| largest difference between model and transistor codes on the staircase | at most 1 |  | LSB |  |  |  | not measured |
| failed checks of the self-checking RTL bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations after detailed routing in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 90.43 | ns | tt | 90.43 | 90.43 | met |
| worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst staircase code among conversions that follow another conversion at a different input | at most 3 | 0.726 | LSB | ss_cold | 0 | 0.726 | met on the schematic |
| least time from S to the next clock edge over every transfer | at least 100 | 177.8 | ns | ss_cold | 177.8 | 400.9 | met on the schematic |
| least time from the new C2 reference switch closing to the preset start | at least 0 | 0.5927 | ns | ff_hot | 0.5927 | 1.24 | met on the schematic |
| least time from the load pair's top-plate gate falling to the bit-comparator strobe | at least 0 | 0.1989 | ns | ff_hot | 0.1989 | 0.3842 | met on the schematic |
| lowest voltage of either pair's summing node from the swap to the end of any preset, kept clear of junction forward bias | at least 0.1 | 0.387 | V | ss_cold | 0.387 | 0.4227 | met on the schematic |
| longest comparator delay at the coarse crossing | at most 10 | 8.332 | ns | ff_hot | 7.58 | 8.332 | met on the schematic |
| longest comparator delay at the fine crossing | at most 50 | 12.65 | ns | ff_hot | 11.8 | 12.65 | met on the schematic |
| residue offset at vcm of the later transfers (B to A and A to B, each after a first transfer), the larger in size | at least -5, at most 5 | -1.495 | mV | ff_hot | -1.495 | 0.275 | met on the schematic |
| codes at 0.390, 0.400, 1.400 and 1.410 V never fall as the input rises (1 when true) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| code at the lowest input | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| code at the highest input | at least 1023 | 1023 |  | tt | 1023 | 1023 | met on the schematic |
| transfers whose coarse ramp timed out and that left no digit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| departure of C2/C1 from 1 in the worse pair, over 30 mismatch samples of the extracted core (each MIM unit draws its own) | at most 0.4 | 0.2407 | % | tt sample 6 | 0.0458 | 0.2407 | met |
| highest vout that the coarse ramp reaches on the stage's load | at least 1.45 | 1.62 | V | ss_cold | 1.62 | 1.9685 | met on the schematic |
| time from e1 until the coarse current first reaches 95 % of its value at vout = 0.9 V | at most 10 | 2.2945 | ns | ss_cold | 1.1736 | 2.2945 | met on the schematic |
| time from e1 to vout at 1.45 V after a preset, on the stage's load | at most 150 | 129.27 | ns | ss_cold | 93.59 | 129.27 | met on the schematic |
| spread of the fine ramp's current over vout from 0.4 to 1.4 V, against its mean | at most 3 | 2.6524 | % | ss_cold | 1.2653 | 2.6524 | met on the schematic |
| comparator delay at the coarse slope, driven through pair A's capacitors | at most 10 | 7.9449 | ns | ff_hot | 7.7777 | 7.9449 | met on the schematic |
| comparator delay at the fine slope, driven through pair A's capacitors | at most 50 | 12.469 | ns | ff_hot | 11.3 | 12.469 | met on the schematic |
| static offset of the threshold comparator, every mismatch sample; 3 mV is about 10 mV at vout | at most 3 | 3.225 | mV | tt sample 22 | 0.025 | 3.225 | missed on the schematic |
| larger offset of the two bit comparators, every mismatch sample, well inside the 125 mV of redundancy | at most 40 | 25.087 | mV | tt sample 28 | 2.913 | 25.087 | met on the schematic |
| shorter preset one-shot of the two pairs | at least 20 | 35.4 | ns | ff_hot | 35.4 | 51.723 | met on the schematic |
| longer preset one-shot of the two pairs | at most 80 | 51.777 | ns | ss_cold | 36.52 | 51.777 | met on the schematic |
| comparator input noise at the locked corners with 10 % margin on the specification's 150 uV, an estimate from .noise | at most 135 | 126.6 | uV rms | ff_hot | 103.3 | 126.6 | met on the schematic |
| mean analog supply current over a conversion with the comparator's power-down | at most 60 | 54.7 | uA | tt | 54.7 | 54.7 | met on the schematic |
| SNDR from the model, input near fs/10 at -0.5 dBFS, worst of the mismatch seeds, at the specification's stretch figure | at least 58 | 58.37 | dB | ff_hot | 58.37 | 59.04 | met on the schematic |
| comparator input noise at 85 C and 1.62 V at each process corner, an estimate from .noise | at most 150 | 137.47 | uV rms | ss_cold temp=85 vdd=1.62 | 131.14 | 137.47 | met on the schematic |
| coarse comparator delay of the first transfer after power-up with the comparator's bias nodes at 0 V | at most 10 | 8.882 | ns | ss_cold | 8.61 | 8.882 | met on the schematic |
| fine comparator delay of the first transfer after power-up with the comparator's bias nodes at 0 V | at most 50 | 12.916 | ns | ff_hot | 12.126 | 12.916 | met on the schematic |
| coarse comparator delay of a transfer whose comparator woke at the swap | at most 10 | 9.395 | ns | tt | 8.926 | 9.395 | met on the schematic |
| fine comparator delay of a transfer whose comparator woke at the swap | at most 50 | 12.901 | ns | ff_hot | 12 | 12.901 | met on the schematic |
| comparator output, first-crossing latch or below-ground latch reading crossed at the end of the preset after a wake-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

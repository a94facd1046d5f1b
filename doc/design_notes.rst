Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix. Figures name the
bench and corner that showed them, and whether the core was the schematic or its extraction; the other
blocks are schematics.

Simulation
----------

**A clock edge counted twice.** The first transistor conversion at tt lost a transfer and read 928 for
1.3375 V. The clock bridge reports an input between its two thresholds as unknown, so a rising edge
that the solver happens to sample mid-way reaches the controller as 0 to x and then x to 1, two
positive edges. The co-simulation wrapper now takes an unknown input as 0.

**Latches flipping with the KLU solver.** With ``.options klu`` a conversion ran 1.6 times faster,
but pair B's top-plate latch and the first-crossing latch changed state with no input to set them. The
same flips came with the default solver at trtol 7 (next note), and at trtol 0.5 KLU moves no code, so
the converter benches use it again (KLU at trtol 0.5).

**Latches flipping at the comparator decision.** With the default trapezoidal method, and later with
Gear, a logic latch (first crossing, S, top plate or comparator pointer) settled in its other state
within one time step just before the comparator output rose, with no input to set it. At the default
truncation-error tolerance (trtol 7) the step size was set only by the 10 ns maximum and by
breakpoints, so the solver stepped 1 to 4 ns across the start of the comparator's regeneration and
converged to the latch's other stable state. On the residue bench at tt, S came before the comparator
in all 12 transfers at trtol 7, in 2 of 12 at trtol 1, and none at 0.5 or 0.3; a 20 ns maximum step
brought 7 failures back. Every bench now runs Gear at trtol 0.5 with the 10 ns maximum step. The logic
was also made harder to upset: enable devices sit next to the rail in every latch stack, every latch
node carries about 25 fF, and the logic runs from an RC-filtered copy of avdd (about 480 Ohm at tt
and 10 pF).

**Looser tolerances.** ``chgtol=1e-13`` or ``reltol=3e-3`` (at trtol 7) made a conversion two to
three times faster but moved individual residues by up to 50 mV. ``bypass=1`` saved a fifth of the time
but left 0.7 mV of step-to-step noise on the residue. None of them is used.

**CPU time.** The first complete converter took about 4 minutes a conversion at tt, because the logic
(about 330 devices) and the switch drivers (288) switched in long chains after every edge. The logic
was rewritten with complex gates (about 170 devices) and the drivers with one complex gate and one
inverter a switch group (152), which halved the time. A conversion now takes about 150 to 250 s of
CPU at tt, and a whole sign-off run 39 to 43 minutes on 8 cores.

**Latches decided by the solver, again.** At Gear trtol 1 with KLU, one conversion of 1.3375 V at tt
read 896 instead of 962 (timing bench), because pair B's top-plate latch set itself in one 0.58 ns
step during a preset with S low. The top-plate gates now hold no state of their own: each is a NAND of
the load phase (swap), the late part of the transfer and S, which already hold for the whole
transfer, so nothing can set them in a preset. The residue bench then showed the S latch setting
itself in one 1.07 ns step as the fine crossing began, 10 ns before the comparator output fell, which
moved one residue by 4.3 mV (tt, Gear trtol 1 with KLU). The S and below-ground latch nodes now carry
100 fF and the first-crossing latch 50 fF, as MIM capacitors in place of the 25 fF gate capacitors.
One conversion of 1.3375 V from reset now reads the same code under Gear trtol 0.5 and Gear trtol 1
with KLU at every corner (963 at tt, 960 at ss_cold, 962 at ff_hot), and the timing deck that flipped
before reads 963 and 66 under the looser setting.

**Cost of a conversion.** We measure one conversion of 1.3375 V from reset at tt (13 clocks) with
``rusage all`` after ``run``, on the same machine, with other work running beside it, so the CPU
seconds carry about 20 % of noise and the time points are the firmer figure.

==========================================  ===========  ==========  ========  =======
Run                                         Time points  Rejected    CPU (s)   Code
==========================================  ===========  ==========  ========  =======
first build, Gear trtol 0.5                 10,058       2,784       173       962
first build, Gear trtol 1 with KLU          7,961        2,109       126       962
this build, Gear trtol 0.5                  12,562       3,541       240       963
this build, Gear trtol 1 with KLU           10,234       2,822       174       963
==========================================  ===========  ==========  ========  =======

Device evaluation takes 69 % of the analysis time (matrix load 119 s of 174 s in the first row),
factoring 17 % and solving 5 %, and cbsc_logic and switch_drivers hold 330 of the 474 MOSFETs. In a
transfer the accepted points crowd into three places: about 180 in the 5 ns after the clock edge, where
the switch drivers break and make, about 100 at the coarse crossing, and about 200 around the fine
crossing, S, the top-plate opening and the strobe. The slowed preset and the top-plate opening that
now follows the comparator hand-over add about 140 points a transfer (25 %). ``itl4=40`` and
``maxord=3`` left the point count unchanged. Gear trtol 1 with KLU saves about 25 % and keeps every
code, but it moves later residues by up to 0.4 mV against trtol 0.5 (residue bench, tt) while first
transfers agree within 0.04 mV: the step near the fine crossing sets the comparator's overshoot. So
every bench still runs Gear at trtol 0.5. What is left is the device count of the logic and drivers,
which sets the cost of every point, and the number of separate switching events a transfer.

**KLU at trtol 0.5, and merged one-shot stacks.** Measured again on the same deck with the extracted
core (13 clocks and 30 ns, so that the code is logged), the default solver spent 26 % of the analysis
factoring and solving (79 s of 303 s) and KLU 11 % (28 s of 203 s). KLU leaves the truncation-error
control alone, so the steps stay within 2 % of the default solver's. The comparator-noise bench keeps
the default solver, because KLU breaks ``.noise``, so KLU is set in the converter decks and not in the
sign-off's options.

The four starved one-shots (the two preset one-shots and the two that let the comparator settle on the
load pair) each pulled their timing capacitor down through two long devices in series. The node
between the two floated while the stack was off and followed every edge of its gate by coupling, so
the solver resolved it around the swap and the comparator hand-over. Each stack is now one device of
twice the length, which saves about 20 points a transfer, and the preset lasts 39.63 ns instead of
39.65 ns (block_preset, tt).

==============================================  ===========  ==========  ========  =======
Run (extracted core, tt)                        Time points  Rejected    CPU (s)   Code
==============================================  ===========  ==========  ========  =======
former design, Gear trtol 0.5                   12,913       3,636       282       959
former design, Gear trtol 0.5 with KLU          12,688       3,548       219       959
stacks merged, Gear trtol 0.5                   12,633       3,538       274       959
stacks merged, Gear trtol 0.5 with KLU          12,684       3,557       204       959
stacks merged, Gear trtol 1 with KLU            10,287       2,840       190       959
==============================================  ===========  ==========  ========  =======

The two changes together take a conversion from 282 to 204 s of CPU (1.38 times). The residue bench
took 13.4 minutes of one core against 19.5 before, and the staircase 24 minutes against about 35 at
the former cost of a conversion (both tt, extracted core). Against the former design, no residue of
the residue bench moved by more than 0.03 mV once the change it starts from is taken out (a third
transfer carries four times the change of the first, and held up to 0.12 mV more), and the bench's
figures moved by at most 0.012 mV. The staircase read 70, 966, 198, 838, 326, 710, 454 and 582, all
on one straight line as in the clean-clone run (the former design read the same first six codes in a
run stopped after them), and its timing rows gave 440.9 ns from S to the next
edge, 0.79 ns from the C2 reference switch to the preset, 0.26 ns from the top-plate opening to the
strobe and 0.39 V on the lowest summing node (all tt). One conversion of 1.3375 V reads 959 at tt and ss_cold and 957 at ff_hot under Gear trtol
0.5 with KLU, as the former design did under Gear trtol 0.5, and 959 at tt and ss_cold under Gear
trtol 1 with KLU, as the former design did at tt. The former design reads 957 at ff_hot on the
schematic core as well, so the codes 963, 960 and 962 of the earlier note date from an earlier state
of the design.

This is far short of the 200 CPU minutes a sign-off should take. Scaled by the cost of a conversion,
the clean-clone run would now take about 400 CPU minutes. The points still crowd where they did: about
150 in the 5 ns after the clock edge, 75 at the coarse crossing and 210 from the fine crossing to the
strobe, a transfer. Device evaluation is now three quarters of the analysis, so a further cut has to
come from the logic's and drivers' device count and from the chains of gates that switch one after
another after each event. At S, for example, the crossing latch, S, the fine-ramp enable, the
top-plate gate, the comparator pointer and both comparator select groups each take 5 to 15 points in
turn.

**The comparator pointer flips in one long step at ff_hot.** On the extracted core, one conversion of
1.3375 V reads 957 at ff_hot under Gear trtol 0.5 but 1008 under Gear trtol 1 with KLU (1023 with the
merged stacks), while tt and ss_cold read 959 under both settings with the merged stacks. In the fourth
transfer, as pair A's summing node passes 0.907 V during the coarse ramp, the solver takes 5 ns steps
and the comparator pointer (ptr_a, ptr_b) settles on B within one of them near 172 ns, with neither
top-plate latch set. The comparator then watches pair B, trips on the wrong pair, and S fires 13 ns into
the fine ramp, about 70 mV early. The former design fails in the same transfer, so the merge did not
cause it. With the schematic core both designs read 957 at ff_hot under Gear trtol 1 with KLU, so
the extracted core's parasitics make the difference. The pointer's nodes now carry 100 fF of MIM, as
S does, in place of 25 fF. With the former coarse source and comparator, where the flip was found, the
conversion then reads 957 at ff_hot under Gear trtol 1 with KLU (1023 with 25 fF). With the present
design (16-unit coarse source, comparator with bleed sources, 100 fF on the pointer) it reads 959 at
tt, 960 at ss_cold and 957 at ff_hot under both Gear trtol 0.5 with KLU and Gear trtol 1 with KLU
(extracted core, 3.0 to 3.8 minutes of CPU a run with seven other runs beside it). Note that the
present design without the larger pointer capacitors also read 957 under both settings at ff_hot, so
the faster coarse ramp alone moved the long step away from the pointer's decision; the capacitors keep
it from coming back.

The timing rows now come from the staircase's own waveforms, which saves the two conversions a corner
of the former timing bench. The supply-ripple bench runs its nine conversions as separate ngspice
processes from reset, three at a time, because the controller's co-simulation does not restart; each
pays about 3 s of netlist parsing and one idle clock, so merging them would save under 10 % and change
what the row measures.

**A fine delay that cannot be read.** In the third mismatch sample at tt the threshold comparator's
offset leads the fine ramp by more than the overshoot, so S fires about 2.5 ns before the summing node
reaches vth in every transfer, and no transfer shows a fine crossing followed by the comparator's
output. The staircase's measurement stopped there with an error and took the code figures of that
run with it (clean-clone run, ``staircase`` at tt, sample 3, whose codes were all on the line). The
timing figures are now reported one by one: a figure that no transfer shows is printed as missing, so
its row reads as not measured wherever it is judged, and the code figures of the run stand.

**The bit-comparator bench.** Its 30 mismatch samples took 25 CPU minutes of the last clean-clone run,
because vout stepped 2 mV a strobe across two 80 mV windows with a 1 ns maximum step (14,390 time
points a sample). It now steps 4 mV a strobe with a 5 ns maximum step (6,091 points), which halves the
cost. Three samples at tt read 13.1, 17.1 and 10.9 mV against 14.5, 18.5 and 11.5 mV before
(``block_bit_comparator``), within the 2 mV of either bracket, against a 40 mV row.

**The sign-off's CPU.** The clean-clone run of ``.ci/run`` with the extracted core in every converter
bench took 33,977 s of user CPU (569 minutes) and 77 minutes on 8 cores before KLU and the merged
stacks. With them, and with the halved bit-comparator bench, the clean-clone run of the present design
took 21,671 s of user CPU and 140 s of system (364 minutes) and 51 minutes on 8 cores. Each of the six staircase runs took 27 to 31 minutes, the
residue 15 to 20 and the over-range 19 to 20 minutes a corner, the ripple bench 14 to 17 minutes a
corner and the supply current 11 minutes (wall time of each run with the machine full). That is still far over the 200 CPU minutes we aim at, and the
cut that is left lies in the logic's and drivers' device count and switching chains.

**Where the points of a transfer go.** One conversion of 1.3375 V from reset at tt (extracted core,
Gear trtol 0.5 with KLU, ``rusage all`` after ``run``) took 13,053 time points, 3,736 of them
rejected, and 168 s of CPU; two back-to-back conversions of 1.3448 and 0.5948 V took 25,166 points and
317 s and read 967 and 199. The accepted points of the single conversion, by phase of the clock period
(14 periods), with the same deck at trtol 1 and ``chgtol=1e-13`` beside them:

================================  ===========  =====================
Phase of the period               trtol 0.5    trtol 1, chgtol 1e-13
================================  ===========  =====================
4 ns after the rising edge        135 (20 %)   39 (14 %)
4 ns after the falling edge       11 (2 %)     6 (2 %)
coarse ramp (e1 high)             207 (31 %)   82 (30 %)
fine ramp (e2 high)               82 (12 %)    47 (17 %)
100 ns after the fine ramp ends   169 (25 %)   46 (17 %)
rest, at the 10 ns maximum step   62 (9 %)     52 (19 %)
a period                          665          272
================================  ===========  =====================

Within the coarse ramp the points gather where the preset ends (about 45 a period at 40 to 50 ns) and
at the coarse crossing (about 50 at 100 to 120 ns). The quiet parts of a period, stepped at the 10 ns
maximum, hold under a tenth of the points, so a longer maximum step would gain little. The 100 ns
after the fine ramp hold S, the comparator hand-over, the top-plate opening and the strobe.

**Looser tolerances per bench.** The charge tolerance is the strongest lever. On the single conversion
at tt, ``chgtol=1e-13`` took 6,420 points and 110 s, trtol 1 with ``chgtol=1e-13`` 4,945 points and
90 s, both reading 959, while trtol 1 with ``chgtol=1e-12`` (2,229 points, 44 s) read 960. The two
back-to-back conversions read 967 and 199 at tt and ss_cold and 965 and 197 at ff_hot under trtol 0.5,
under trtol 0.5 with ``chgtol=2.5e-14`` and ``5e-14`` and under trtol 1 with ``chgtol=1e-13``, at 163 to 185 s of CPU
for the loosest against 317 to 382 s. The single 1.3375 V conversion is a poor check at ff_hot: it
read 957 under trtol 0.25, 0.5 and 1 with ``chgtol=1e-13`` but 958 under ``chgtol=5e-14``, because
1.3375 V lies exactly 960 LSB above vrefn, on a code edge, and the last two digit decisions differ.
The staircase's inputs lie mid-code.

The benches' own figures are the finer test, and most moved:

- Staircase (tt): the codes held under every setting tried, but the strobe after the top-plate opening
  fell from 0.258 to 0.017 ns under ``chgtol=5e-14`` and under trtol 1 with ``chgtol=1e-13``. In one
  transfer (in most of them at the looser setting) one step spans the top-plate gate's fall and the
  strobe, so the row reads the interpolation and not the circuit. The fine delay also moved from
  12.00 to 12.39 ns at the looser setting. Under trtol 1 alone the rows held within 0.02 ns except
  the edge-to-S margin (349.7 to 349.2 ns), for 1,067 s of CPU against 1,112 s, which is within the
  noise of a loaded machine. The staircase keeps the sign-off's setting.
- Over-range (ff_hot): under trtol 1 with ``chgtol=1e-13`` a transfer at 1.400 V that timed out
  with its status set before stalled without it, so the stalled count went from 0 to 1. At tt the
  same setting kept every figure at 361 s of CPU against 643 s. The bench keeps the sign-off's
  setting.
- Supply ripple (tt): under trtol 1 with ``chgtol=1e-13`` the 135 degree run read 307 instead of
  306, and the rms change went from 0.6124 to 0.5 LSB. That run reads 306 under trtol 0.25, under
  trtol 0.5 and under ``chgtol=5e-14`` (114 s of CPU against 200 s at trtol 0.25). With
  ``chgtol=5e-14`` the bench read the same codes at tt as before (0.6124 LSB, 1,163 s of CPU against
  1,653 s) and 0.5 LSB at ss_cold, as the clean-clone run did, but 0 at ff_hot against 0.3536,
  because the 90 degree run read 305 where the tight setting reads 304 (``supply_ripple`` at ff_hot,
  first five runs). The bench keeps the sign-off's setting. Its figure is made of single-code steps
  of conversions that sit near a code edge, so it moves with any change of step.

The supply-current bench reads a mean current and the residue bench residues, so both keep the tight
setting.

**The supply-ripple bench's pool.** The bench ran its nine decks three at a time inside signoff's own
parallel jobs, so the load reached 15 on 8 cores. It now runs them one after another: 1,653 s of CPU
and 28.6 minutes at tt with a load of about 9, within the bench's hour.

**CPU by bench.** The table estimates a whole sign-off's CPU from single runs at tt times the
number of runs a sign-off makes (three corners, plus three mismatch samples for the staircase,
and tt alone for the supply current, whose rows are set at tt). The
runs were made beside up to nine other processes on 8 cores, so their CPU seconds carry 20 to 30 % of
noise. Benches not run here are marked.

======================  ====  ==========================================  ==========
Bench                   Runs  CPU a run, tt (user and system)             Sign-off
======================  ====  ==========================================  ==========
staircase               6     1,112 s (``staircase``)                     111 min
supply_ripple           3     1,653 s (``supply_ripple``, one at a time)  83 min
overrange               3     643 s (``overrange``)                       32 min
supply_current          1     324 s (``supply_current``, tt alone)        5 min
residue                 3     not run; 13.4 min (note above)              40 min
agreement               3     not run; taken as one staircase run         56 min
sum of these                                                              327 min
======================  ====  ==========================================  ==========

No bench's setting changed, so the table stands before and after this round. Under the looser
settings tried, the same runs took 527 s (staircase, trtol 1 with ``chgtol=1e-13``), 361 s
(over-range) and 1,163 s (supply ripple, ``chgtol=5e-14``), which would have brought these benches
to about 230 CPU minutes. The clean-clone run's 415 to 503 CPU minutes hold, besides them, the
model's stage runs, the block benches, the core-ratio samples and the planted faults.

This is still far over the 200 CPU minutes we aim at. The cut that is left is the one the notes
above name: the device count of the logic and drivers, which sets the cost of every point, and the
separate switching events after each clock edge and from the fine crossing to the strobe. No change
to the switch drivers has been tried yet.

**CPU by bench of the clean-clone run with the steered comparator.** The clean-clone ``.ci/run`` of
a79cb6c (empty HOME, 8 cores, under ``/usr/bin/time -v``) took 27,260 s of user and 167 s of system
time, 457 CPU minutes, in 72 minutes of wall time, and signed off both configurations. The CPU of
each bench below is the sum over its processes, sampled every 3 s from ``/proc`` during that run, so
processes shorter than that and the controller flow's tools outside the clone are missed (450 of the
457 minutes are accounted for). The before column is the estimate above, made on the former
comparator from single runs at tt.

======================  ====  ==============  ==================
Bench                   Runs  Before (est.)   Clean-clone run
======================  ====  ==============  ==================
staircase               6     111 min         141 min
agreement               3     56 min          90 min
supply_ripple           3     83 min          83 min
residue                 3     40 min          38 min
overrange               3     32 min          33 min
model                   3     not estimated   17 min
fault_circuit_model     3     not estimated   18 min
block_tdc_offset        31    not estimated   7.5 min
supply_current          1     5 min           6.2 min
controller_flow         1     not estimated   5.6 min
block_bit_comparator    31    not estimated   5.3 min
comparator_wake         3     new             2.4 min
every other bench                             under 3 min
======================  ====  ==============  ==================

The staircase and the agreement bench, which runs the same staircase again, take half of the whole.
The agreement bench now runs its staircase and then its block runs, one ngspice at a time, so its
three runs took about 35 minutes each of wall time and set the run's length with the supply-ripple
bench. The comparator's power-down added 1.5 to 7.5 % of time points to a conversion (Comparators),
so the sign-off costs about what it did before.

**The agreement bench without its own staircase.** The agreement bench simulated the staircase deck and
the model's block and stage runs again at each corner, on the same netlists and models as the
staircase and model benches of the same sign-off run. In the clean-clone run of a79cb6c its transistor
codes equal the staircase bench's at all three corners (71 to 584 at tt, 73 to 585 at ss_cold, 70 to
582 at ff_hot), and its measurement sets equal the model bench's byte for byte. The bench now takes
both from those runs: it finds the staircase and model runs at its own corner in the sign-off's run
folder, uses them only if their netlists hold the same subcircuits and their headers the same models
and options, waits a bounded number of polls for them to finish (160 for the staircase, 60 for the
model, 15 s apart), and simulates them itself if either is missing, differs or never finishes, as
when it runs alone. signoff empties its run folder before each run, so no run of an earlier design
can be taken. Running ``staircase``, ``model`` and ``agreement`` together at tt (``signoff sim``, three
jobs, extracted core) took 1,621 s of CPU in 22 minutes, and the agreement bench printed the codes of
the staircase run and 1 LSB, as the clean-clone run did. That removes about 90 of the 457 CPU
minutes.

**Fewer devices in the logic and drivers.** The comparator's tail is steered in its drain, where no
plate is shared, so its select needs no break-before-make: the twelve-device group of the drivers,
two chained events at every pointer move, is now two inverters from ptr_a (gcmp_b, then gcmp_a), and
the unused gcmp_a_p and gcmp_b_p are gone. The coarse enable e1 is now the output of its NOR gate,
without the two inverters that only buffered it. cbsc_logic has 178 MOSFETs instead of 180 and
switch_drivers 144 instead of 152, 487 in the stage against 497 (both bit comparators counted).

One conversion of 1.3448 V from reset at tt (extracted core, Gear trtol 0.5 with KLU, ``rusage all``
after ``run``) and one of 0.8448 V at each corner, before (2857daf) and after:

===============================  ===========  ==========  ==========  ========  ====
Run                              Time points  Rejected    Iterations  CPU (s)   Code
===============================  ===========  ==========  ==========  ========  ====
1.3448 V, tt, before             13,615       3,878       51,134      214       968
1.3448 V, tt, after              13,613       3,926       51,101      156       968
0.8448 V, tt, before             13,283       3,755       49,432      168       456
0.8448 V, tt, after              13,386       3,824       50,558      140       456
0.8448 V, ss_cold, before        13,272       3,742       49,723      185       457
0.8448 V, ss_cold, after         13,199       3,759       49,495      155       457
0.8448 V, ff_hot, before         12,294       3,474       45,885      174       454
0.8448 V, ff_hot, after          12,319       3,502       45,719      158       454
===============================  ===========  ==========  ==========  ========  ====

The CPU column is the analysis time of each run on a shared machine and carries the load of the
other runs beside it. Run side by side three times, the 1.3448 V conversion took 164 and 176 s,
241 and 238 s, and 232 and 232 s of analysis (before and after, tt), so no change shows above the
noise of the machine. The time points did not fall, so what is saved is the cost of a point, about
2 % by the device count; where the steps of the removed events went was not examined. Under Gear
trtol 0.25 with KLU the after design reads 456, 457 and 454 at 0.8448 V (tt, ss_cold, ff_hot;
16,748, 16,823 and 15,370 time points).

On the residue bench at tt the figures moved by at most 0.04 mV against the clean-clone run: offset
at vcm 0.311 against 0.322 mV, later offset 0.389 against 0.349 mV, deviation 0.166 against
0.164 mV (``residue``, extracted core). The first transfers moved by at most 0.031 mV; once the
change it starts from is taken out, each second transfer (pair B to pair A) moved by 0.03 to
0.06 mV and each third by at most 0.03 mV, about the same shift in every sample. The tail select
alone, with the coarse enable as before, gives the same (later offset 0.394 mV, offset at vcm
0.306 mV), so the shift comes from the hand-over, where the tail now reaches the new pair one gate
delay after leaving the old one instead of after the former slow make.

The staircase at tt reads 71, 968, 199, 840, 327, 712, 456 and 584 as the clean-clone run did, with
417.2 ns from S to the next edge (416.5 before), 0.787 ns from the C2 reference switch to the preset
(0.788), 0.275 ns from the top-plate opening to the strobe (0.276), 0.411 V on the lowest summing
node (0.411), a coarse delay of 9.56 ns (9.56) and a fine delay of 12.36 ns (12.38) (``staircase``,
extracted core, 1,353 s of user CPU). The preset lasts 39.63 and 39.64 ns for pairs A and B at tt
against 39.41 and 39.64 ns before, and within 0.05 ns of before at ss_cold and ff_hot
(``block_preset``, schematic). The wake-up bench at tt reads coarse delays of 8.74 and 9.38 ns and
fine delays of 12.27 and 12.28 ns (first transfer and after a sleep) against 8.74, 9.40, 12.28 and
12.26 ns, with no false crossing (``comparator_wake``, extracted core).

Two changes were tried and taken out:

- The fine enable e2 as one NOR of run_b, c1_b and s in place of a NAND and an inverter. It saved
  280 time points of the 1.3448 V conversion (13,246 against 13,526), but s, with its 100 fF, rises
  later than e2_b did, so the fine ramp stopped later: the residue bench's offset at vcm went from
  0.322 to -0.045 mV and its later offset from 0.349 to -0.151 mV, and 1.3448 V read 967 instead of
  968 (tt, extracted core, with the changes above and the 150 fF MIM capacitors below).
- The preset one-shots' timing capacitors as MIM. With 150 fF the preset lasted 47.7 ns at tt
  against 39.4 to 39.6 ns; with 120 fF it lasted 39.7 ns at tt but 58.2 ns at ss_cold and 32.4 ns
  at ff_hot, against 51.8 and 36.5 ns with the MOS capacitors (``block_preset``, schematic). The
  MOS gate's capacitance follows the process with the starved device's current and keeps the spread
  narrow, so the one-shots keep their MOS capacitors.

**CPU by bench after these changes.** The clean-clone ``.ci/run`` of 6ae9111 (empty HOME, 8 cores,
under ``/usr/bin/time -v``), with the agreement bench on the staircase and model runs, the
fewer-device drivers and the 2 pF on pbleed (Comparators), took 19,786 s of user and 146 s of system
time, 332 CPU minutes, in 55 minutes of wall time, and signed off both configurations. The CPU of each
bench is summed over its processes, sampled every 3 s from ``/proc`` as before (326 of the 332 minutes
accounted for). The agreement bench's Python ran in the clone's root folder, where all Python
processes together took 1.2 minutes. A second clean-clone run of the same design with documents
changed only (c9bf837) gave the same datasheet and figures but took 22,607 s of user and 160 s of
system time, 379 CPU minutes, in 64 minutes, with every bench 10 to 20 % dearer (staircase 151,
supply ripple 82, residue 39, over-range 33, the planted model fault 22 and model 18 minutes), so
the machine's speed moves the CPU figure by about that much from run to run.

======================  ====  ======================  ======================  ======================
Bench                   Runs  a79cb6c (clean clone)   6ae9111 (clean clone)   23cf272 (clean clone)
======================  ====  ======================  ======================  ======================
staircase               6     141 min                 131 min                 93 min
agreement               3     90 min                  under 1.2 min           under 1.0 min
supply_ripple           3     83 min                  71 min                  52 min
residue                 3     38 min                  36 min                  25 min
overrange               3     33 min                  29 min                  22 min
fault_circuit_model     3     18 min                  18 min                  13 min
model                   3     17 min                  15 min                  11 min
block_tdc_offset        31    7.5 min                 6.3 min                 3.3 min
supply_current          1     6.2 min                 5.5 min                 4.3 min
controller_flow         1     5.6 min                 5.0 min                 3.2 min
block_bit_comparator    31    5.3 min                 4.9 min                 2.7 min
comparator_wake         3     2.4 min                 2.0 min                 1.0 min
every other bench             under 3 min             under 1 min             under 1 min
whole run                     457 min, 72 min wall    332 min, 55 min wall    239 min, 41 min wall
======================  ====  ======================  ======================  ======================

Apart from the agreement bench, each bench took 5 to 15 % less CPU, which is within the load's noise
on the cost of a conversion (above); the time points a conversion did not fall. The same conversions
and records make up the rest: about 117 conversions' worth of locked runs (the staircase's 48, the
supply ripple's 27, the over-range bench's 12 and the residue bench's 13 or so, the supply current's 2
and the model's stage runs) at 140 to 210 s of CPU each hold about 270 to 400 CPU minutes at the
present cost of a conversion. 200 minutes needs about 100 s a conversion, that is half the points
or half the cost of a point. Neither lever tried gives that without moving a figure: looser
tolerances moved a timing row, a stall and a supply-ripple code (above), and the cuts in the logic
and drivers that kept the plate order, the latch hardening and the residue saved about 2 % by the
device count; no further such cut was found.
What is left is a different sequencing circuit with fewer separate switching events a transfer,
which is a redesign of the logic and not a change of sizes.

The clean-clone run of 23cf272, with the comparator's 14 uA bleeds and stage1 clamps (Comparators),
took 14,188 s of user and 130 s of system time, 239 CPU minutes, in 41 minutes on 8 cores, and signed
off both configurations (column above, 235 of the 239 minutes accounted for by the same sampling). The
design did not make it cheaper. One conversion each of 0.8448 V and 1.3448 V at tt took 13,298 and
13,614 time points with the clamped comparator and 13,310 and 13,496 with the former one, and 84.0 and
83.7 s against 87.7 and 79.3 s of analysis, run side by side on this machine after the sign-off
(``signoff sim`` of the one-conversion deck with ``rusage all``, extracted core). The same
conversions took 140 to 214 s of analysis in *Fewer devices in the logic and drivers* (above), with
about as many time points, so the fall from 332 minutes is the machine's speed and load. A clean-clone
run of b6edab4 (documents changed only) an hour later on the same machine took 6,931 s of user and 78 s
of system time, 117 CPU minutes, in 19 minutes: staircase 48, supply ripple 22, residue 13, over-range
9, the planted model fault 6 and model 4 minutes. The same design thus costs 117 to 239 CPU minutes.

Stage
-----

**Residue offset from the threshold.** With vth at vcm + 10 mV every residue at tt came out 22 mV
high. The plan assumed a 50 ns fine delay; the comparator has about 12 ns, so the fine overshoot at
vout is only about 5 mV, and the comparator input sees the summing node through about 0.5 pF of its
own capacitance. vth was set to 0.903 V, which left the residue of the first transfer at vcm within
1 mV at tt (residue bench) and the codes 1 to 3 LSB above ideal over the corners (staircase bench).

**Residue offset of later transfers.** The residue bench ran only a first transfer, whose comparator
input comes fresh from tracking at vcm, and the later transfers sat 3 to 6 mV higher. The comparator
input (about 0.5 pF with its Miller gain) used to join the new pair only as that pair's top plate
opened, so it brought the old pair's voltage along. It now joins the load pair right after S while
that pair's top plate is still on vcm, and the top plate opens once the comparator has been on the pair
for about 35 ns at tt, so its charge is part of what the pair samples, as it is in tracking. The
residue bench now runs 13 inputs, each through a first transfer (A to B, vcm) and two later ones (B to
A and A to B, with refp or refn where the residue needs them). With vth at 0.903 V it gave 2.71 mV at
vcm for the first transfer and 2.75 and 2.73 mV for the later ones, with departures of 0.17, 0.14 and
0.15 mV (tt, schematic), so vth is now 0.902 V. The offsets are then -0.45, -0.41 and -0.42 mV at
tt and -0.63, -0.33 and -0.34 mV at ss_cold, with departures up to 0.18 and 0.05 mV (residue bench,
schematic; the tt run still had the first preset RC of 150 kOhm). Note that the bench reads each residue just before
the load pair's top plate opens. Read at the end of the clock, after the bit comparators' strobe has
kicked vout by about 8 mV, a later transfer seems 3 to 5 mV off, because the floating summing node
keeps its charge but not its voltage.

**Summing node of the new load pair in the preset.** The preset and the closing of the new load pair's
top plate started on the same swap edge. vout fell in about 1 ns, far faster than the top switch can
follow, and the pair's summing node went down with it to 0.12 V at tt and 0.02 to 0.04 V at ss_cold.
The preset now also waits for that pair's top-plate gate, and the preset gate rises through about
50 kOhm and 200 fF in the drivers, so vout falls over several nanoseconds while the top switch holds
the node. A first try with 150 kOhm held the node at 0.41 V (tt) and 0.40 V (ss_cold), but at ss_cold
vout fell so late that the comparator, driven high at the start of the transfer, was still recovering
when the preset ended. The transfer then took its target as below ground and fired S at once, and
three of the eight staircase codes read 71 low (768 for 1.2198 V against 839 at tt).

**Dyadic staircase inputs.** The eight staircase inputs were odd multiples of 62.5 mV from vcm, so
every residue was exactly vcm by the third or fourth transfer. They now sit 7.3 mV higher (0.4698 to
1.3448 V, 125 mV apart), so every transfer carries a residue.

**Regular-Vt transmission gates at the slow corner.** A 1/1 um gate measured 250 kOhm near 0.85 V at
ss_cold. The switches are low-Vt, with the pfet carrying the middle of the range.

**Top-plate charge injection.** The first top-plate switch (nfet 0.5, pfet 2) gave a -1.66 mV residue
offset. Resized to nfet 1.5 and pfet 3 it gives about -0.5 mV.

**Switch groups holding themselves on.** A driver group that held its own state had a stable point at
mid-supply (0.68 V, 44 uA in ``.op``). Groups now only wait for their neighbours to open.

**Transfer switch ratio.** Counting the charge each path carries gave 0.54 of one plate's load switch;
simulation balances the drops at 0.58.

**Reference glitch at a transfer boundary.** The new reference select reached the ending pair before
its transfer enable fell, and A's vrefn switch closed for 0.27 ns. The select gates now assert late
and the transfer enables close slowly.

**Summing nodes as core ports.** With the select switch gone, the core hands both summing nodes (xa,
xb) to the comparator as ports in place of xc, and the stage has a new input, cmp_on, from the
controller (bridged from the spare output bit). The transfer timing now reads each transfer's crossings
on the transferring pair's own summing node. Probes of xa and xb name them at the stage level
(``xadc.xstage.xa``), because a port of the extracted core has no inner name.

Comparators
-----------

**Noise margin.** Each input device makes about 1.1e-23 A2/Hz at 20 uA and 85 C, so the pair alone
gives about 108 uV at ff_hot. The input devices were widened and shortened (42 um2 kept) and the tail
runs at 40 uA. Read at the second stage's output, which also counts that stage's noise above the
preamp's pole, the comparator gave 128 uV at ff_hot (comparator_noise bench): inside the 150 uV
row, above the 120 uV we had budgeted. The bench now reads the third stage's output, which counts
every stage (*Third-stage noise at 85 C and 1.62 V*, below); the noise figures of the entries before
that one were read at the second stage.

**Offset from the output inverter.** An inverter threshold gave up to 1.3 mV of offset at ff_hot. A
copy of the mirror device with a 2 uA pull-down now trips at the balance point.

**Slow recovery.** A cross-coupled second stage took 3 ns to recover, its nodes swinging to the rails.
Long diode loads replaced it.

**Miller peaking at the floating input.** Driven through the summing node's capacitors and the select
switch, the comparator read 209 uV (tt), 343 uV (ss_cold) and 147 uV (ff_hot) (``comparator_noise``,
schematic). A per-device split of the .noise run at tt put 206 uV of the 209 uV between 30 and 100 MHz,
with the input pair (111 and 89 uV) and the select switch (86 and 62 uV for its two halves) on top. The
gain from the reference to the comparator input peaked at 1.9 near 56 MHz. The cause was the
cross-coupled half of the first-stage load: its positive feedback raised the gain at the drains, so
xm1's gate-drain capacitance came back to the input through a lagging gain, and the input of a pair
driven from one side looked inductive into the capacitive source. Removing the cross-coupled pair alone
took tt to 155 uV, while an ideal 1.0 V on the gates of an added cascode did much less. The first stage
now has plain diode loads (w=10, l=2) and a regular-Vt input pair of the same area, which reads 161 uV
(tt), 174 uV (ss_cold) and 169 uV (ff_hot), with the peak at 0.5 to 0.6. The row is still missed. At
ss_cold the PMOS half of the select switch alone gives 83 uV, about the kT/C of its loop, because its
resistance puts the loop's corner well below 100 MHz. Widening the switch copy in an exploratory run
(not committed, with the loads changed as above on the old low-Vt pair) gave 144 uV at ss_cold at twice
the width and 132 uV at three times, so the remaining step is a wider select switch in the core and its
layout, weighed against the charge it injects at the hand-over.

**Offset and speed.** The offset row is still missed at 4.4 mV (sample 16 of 30, sigma 1.6 mV,
``block_tdc_offset``, schematic). With the cross-coupled pair gone the first stage gains only about 4,
so the later stages count for more. A sensitivity run (a 5 mV source in each gate, times the kit's
sigma for that device) gives 0.94 mV each for xm7 and xm8, 0.56 for xm3 and xm4, 0.49 and 0.55 for xm13
and xm14 and 0.52 for xm1 and xm2. A version that cascoded the input pair, biased the cascodes from a
diode on the tail node and enlarged xm3, xm4, xm7 to xm15 met the row (2.8 mV worst, sigma 0.94 mV) but
slowed the comparator to 18 ns coarse and up to 58 ns fine (``block_tdc_delay``), so it was not kept.
The second and third stages run at 3 and 2 uA a side, and larger gates on their nodes set the delay:
restoring xm11 to xm15 alone brought the coarse delay back to 8.0 ns at tt. The offset fix therefore
needs more gain ahead of those stages rather than larger devices in them.

**Select switch noise.** The comparator select switch in the core (0.5 um NMOS, 1 um PMOS) was the
largest noise source outside the comparator, 83 uV of 174 uV at ss_cold. Widening the bench's copy of
it, with the comparator of the entry above, gave the following (``comparator_noise``, schematic):

=======================  ======  =======  ======
Select switch width      tt      ss_cold  ff_hot
=======================  ======  =======  ======
1x (0.5 um and 1 um)     161     174      169
2x                       152     155      165
4x                       148     144      164
6x                       147     141      163
=======================  ======  =======  ======

The switch hardly moved ff_hot: there the split gave 86 and 74 uV for the input pair and 95 uV for
the second stage (xm7 to xm10) together, because the first stage gains only 4.

**Select switch and the other pair's plates.** With the select switches drawn at four times the
width, the taller rows of column 1 raised the summing-node buses under the other pair's bottom-plate
tracks: xa to b2b went from 0.16 to 0.26 fF, xb to b2a from 0.16 to 0.24 fF and xc to b1b from 0.12
to 0.29 fF. The residue departure grew from 0.40 to 0.64 mV at tt with the old comparator and to
0.67 mV (tt) and 0.51 mV (ss_cold) with the new one (``residue``, extracted core), mostly in the first
transfer and in A to B, as in *Memory between the pairs* (Layout). Twice the bit selects' width, with 1 um NMOS
and a two-finger 2 um PMOS whose rows are barely taller than before (the PMOS of pair A with xa on
its middle strip, so its stub stays below the b2b track), gave xa to b2b 0.17 fF, xb to b2a 0.23 fF
and xc to b1b 0.20 fF, and passed DRC, LVS and the core's own rows (``signoff run`` on the core
alone: load path 1486 Ohm at ss_cold, C2/C1 within 0.15 %).

**First-stage gain and the shared bias.** Raising the first stage's gain made the input peak again.
With bleed sources taking 12 of the 20 uA from narrower diodes, the gain from the reference to the
comparator input rose to 0.55 near 56 MHz and tt read 748 uV; with 8 uA it read 156, 142 and 162 uV
(tt, ss_cold, ff_hot). Cascoding the input pair, with its gates on a diode above the tail, left the
peak where it was (151, 150 and 168 uV). A wider xm7 and xm8 (w=32) or a larger third-stage mirror
(xm13 to xm15 at w=2, l=1) each put a new peak of 0.9 to 1.0 near 28 MHz, so these nodes are coupled
to the input through something other than the first stage. Every tail mirrors ib, and a swing on ib
moves all three stages together. A 1 pF MIM capacitor on ib brought the ff_hot figure from 152 to
146 uV (second stage at 6 uA), lowered the peak, and made the bleed sources usable. The comparator
now has regular-Vt bleed sources (xm5 and xm6, 10 uA each, 160 um2) beside low-Vt diodes of w=5,
l=2, which take the first stage's gain from about 4 to about 8 at the same 40 uA tail. With the
select switch at twice the width (two-finger PMOS, below) it read 134 uV (tt), 134 uV (ss_cold) and
148 uV (ff_hot), and with the switch as before 140, 143 and 151 uV (``comparator_noise``,
schematic). The second stage now runs at 6 uA a side (xmb4 at 12 units, xm9 and xm10 twice as wide
at the same density), which with the former select switch gives 136 uV (tt), 138 uV (ss_cold) and
147 uV (ff_hot). The second stage costs 6 uA of supply current and the bleed reference 1 uA. The
coarse delay is 7.8 ns (tt), 7.8 ns (ss_cold) and 7.9 ns (ff_hot) and the fine delay 11.6, 11.3 and
12.5 ns (``block_tdc_delay``, extracted core).

**Residue departure with the wider switch.** With the two-finger switch at twice the width, the
residue departure was 0.79 mV at tt and 0.54 mV at ff_hot, against 0.5 mV (``residue``, extracted
core), with the first transfer the worst and the offsets of later transfers at -0.36 and -1.69 mV.
The lower coupling to the other pair did not bring it back, so the cause is not found; the departure
has moved by up to 0.4 mV with the solver's settings before (Simulation), and a schematic-core run
at tt would separate the drawn coupling from the switch itself. The core therefore keeps its former
select switch, and the noise row is met by the comparator alone.

**Offset after the gain change.** A 5 mV source in one gate moved the offset at the input by 1.2 mV
for xm3 and for xm7, and 0.15 to 0.4 mV for xm9, xm11, xm13 and xm14, before the change. With the
bleed sources these fall to 0.55 mV for xm3 and 0.65 mV for xm7, and 0.1 mV for xm13 and xm14
(``block_tdc_offset``, schematic). A 5 mV source in the bleed source's gate moves it by 1.05 mV, but
the bleed source's threshold sigma is only about 0.5 mV. Over 30 mismatch samples at tt the sigma
is 1.12 mV and the worst is 3.18 mV (sample 22, the only one over 3 mV) (``block_tdc_offset``, schematic), against 4.4 mV
before, with the second stage still at 3 uA a side; the version with the second stage at 6 uA has
the same sensitivities and was not sampled. The row is still missed by 0.18 mV. An intermediate version with xm7 and xm8 at l=0.45 was
worse (sigma 1.97 mV, 4.73 mV worst): the kit's low-Vt PMOS bin from 0.35 to 0.5 um has a smaller
threshold term but a four times larger oxide-thickness term. The next step is a lower diode current
for more gain, now that the bias no longer peaks, or a second stage of regular-Vt or NMOS devices.

**A wider input pair.** With xm1 and xm2 at w=200 instead of 140 (60 um2 a device), the worst of
the same 30 samples fell from 3.23 to 2.87 mV and the sigma from 1.12 to 1.03 mV (``block_tdc_offset``,
tt, schematic), so the input pair gives only about 0.8 mV of the sigma and the diodes, bleed sources
and second stage the rest. The larger gates slowed the coarse delay to 8.9 ns (tt), 9.6 ns (ss_cold)
and 9.0 ns (ff_hot) against 10 ns, and the noise read 136, 135 and 148 uV (``block_tdc_delay``,
``comparator_noise``, extracted core and schematic). That trades a 0.2 mV miss on our own offset row for
margins of 0.4 ns and 2 uV on two others, one of them the specification's, so the pair stays at w=140
and the offset row stays open.

**Edge-to-S margin after the gain change.** With the comparator's bleed sources and 6 uA second stage
the staircase's fine phase (from the coarse decision to S) takes up to 347 ns at tt and 489 ns at
ss_cold, against 297 and 369 ns with the former comparator and the same coarse source, so the margin
from S to the next edge fell to 350 ns (tt) and 178 ns (ss_cold) against 100 ns (clean-clone run,
``staircase``, extracted core). The converter's coarse delay rose from 6.2 to 7.6 ns at ss_cold,
which at about 12 V/us accounts for some 17 mV more overshoot at vout, or 45 ns of fine ramp; the rest
of the longer fine phase is not accounted for yet.

**Select switch out of the signal path.** The core's select switch between a summing node and the
comparator gave about a quarter of the noise power at the hot corners, and its share did not fall
with the comparator's current. Each pair's summing node is now the gate of its own input device
(xm1a for xa, xm1b for xb), each against its own copy of the vth device. The two pairs' drains are in
parallel on the first-stage loads, and the tail current is steered between them by switches in the
tail's drain (xsel_a, xsel_b), driven by the comparator pointer (gcmp_a, gcmp_b). The pair without
tail current is off. A switch in series with an input device's source would add its own thermal noise,
so the steering stays in the drain. The pointer still moves to the load pair at S while that pair's top
plate is on vcm, so its device is on and settled when the top plate opens, and the core no longer has
the xc port or its four switches.

**Noise of the steered comparator.** With a 50 uA tail, bleed sources of 11 uA a side and four-finger
input devices, the comparator reads 110, 103 and 127 uV (tt, ss_cold, ff_hot), 134, 137 and 131 uV
at 85 C and 1.62 V (tt, ss and ff transistors), and 100 to 146 uV at the eight crossed corners, worst
at fs_hot (``comparator_noise``, schematic). A split by device at ff_hot put 25 % of the noise power
in the bias (ib's diode, the bias mirror and the tail mirror): the tail's noise moves the pair's
source, the floating summing node follows it through xm1a's gate capacitance and the vth side does
not. Twice the capacitance on ib (2 pF) took ff_hot from 136.6 to 132.7 uV; 3 pF gave 130.9 uV and a
0.5 pF capacitor on pbleed nothing. With bleeds of 10 uA a side fs_hot read 150.8 uV, because the
lower first-stage gain lets the second stage count for more (xm7 to xm10, 28 % at fs_hot), so the
bleeds carry 11 uA. A second stage at 8 uA instead made fs_hot worse (170 uV).

**Coarse delay with four input devices.** The first steered version (bleeds at 15 uA a side, one-finger
input devices) had a coarse delay of 11.6 to 12.9 ns against 10 ns (``block_tdc_delay``, extracted
core), because four input devices' drains and larger bleed sources loaded stage1. Four fingers halve
the input devices' drain junctions, and the bleeds carry 11 uA, which gives 8.4 to 8.9 ns coarse and
11.7 to 12.8 ns fine at the three corners. Bleeds of 12 and 13 uA gave 8.7 and 9.4 ns at ss_cold with
the bleed reference at 1 uA. One run had xm6 left at 15 units beside xm5 at 10, a 5 uA offset on
stage1 that read as a fine delay of 55 to 86 ns, since at the fine slope 1 mV of offset is about 7 ns.

**Power-down.** The comparator sleeps while no summing node that it reads can sample or be decided.
The logic's output awake is cmp_on from the controller and the inverse of the strobe. The strobe
already holds from the load pair's top plate opening (after S) until the swap that ends the run, and
in the second half of clock 2 after the first-digit strobe, so no separate sleep latch is needed.
cmp_on is low in clock 0 of every conversion after the first (reset value 1), so the comparator is on
from reset release to the first sample and wakes a whole clock before the clock-2 edge. The switches
sit in the drains of the tail, second-stage and third-stage mirrors (xon1, xon2, xon3), the reference
legs (ib with its 2 pF, pbias, pbleed) stay on, and a small device (xhold) holds stage3 high while
down, so the output reads not crossed and the level leg carries no current. At a swap the comparator
wakes with the preset, and a crossed reading of the new pair's held residue in the preset is harmless
because the run has not started. The ``comparator_wake`` bench starts the stage from power-up with ib,
pbias and pbleed at 0 V, runs a first transfer and then a transfer after a sleep. It reads no crossing
latch set at the preset end, a coarse delay of 8.5 to 8.6 ns for the first transfer and 8.3 to 8.6 ns
after the wake-up (tt, ss_cold, ff_hot; schematic comparator, extracted core), with 35.7 ns from the
wake-up to the preset end at ff_hot and 27.2 ns at ff, 1.98 V and 0 C, the shortest preset of the
crossed corners, where both delays read 8.5 ns (crossed corners, schematic).

**Converter with the power-down.** The staircase at tt reads 71, 968, 199, 840, 327, 712, 456 and 584,
worst 0.46 LSB after gain and offset, with 416 ns from S to the next edge, a lowest summing node of
0.41 V and the converter's longest coarse delay 9.56 ns against 10 ns (``staircase``, extracted core,
1408 s of CPU). One conversion of 0.7198 V from reset takes 13,240 time points at tt against 12,312
with the former comparator, 13,173 against 12,984 at ss_cold and 12,371 against 11,828 at ff_hot
(codes 327, 329 and 326 against 327, 327 and 325).

**Bleed sources kicked at the wake-up.** While the comparator sleeps, stage1 rises to avdd and the
bleed sources enter triode. Their channel charge moved pbleed by about 50 mV at the wake-up, and with
a 1 uA reference diode pbleed took some hundreds of ns to recover, so the coarse delay after a
wake-up read 10.1 ns at ss_cold, 1.8 ns more than in the first transfer (``comparator_wake``). Two
fixes were run. Keeping 26 uA of the tail on the pointed pair while down, a little more than the
22 uA of the bleeds, kept them saturated and gave 7.8 ns after a wake-up, but cost about 10 uA of mean
supply current (below). The bleed reference now runs at 4 uA (xmb6 and xmb7 at four units) with the
whole tail switched, which gave 8.9 to 9.4 ns after a wake-up and 8.6 to 8.9 ns in the first
transfer at the three corners, for 3 uA of supply current.

**Wake-up at ss_cold_low_rc.** With the 4 uA bleed reference this crossed corner read 10.19 ns after a
wake-up against our own 10 ns, and 9.63 ns in the first transfer (``comparator_wake``, schematic). Its
waveform shows pbleed kicked twice: 55 mV down when stage1 leaves avdd at the wake-up, and another 24 mV
at the crossing. The preset leaves the new pair's input 0.23 V below vth, so that side's stage1 sits at
avdd again with its bleed source in triode, and the crossing pulls it out. First attempt: a MIM
capacitor from pbleed to avdd (xcpb) holds the bleed sources' gate-source voltage. It slows the
recovery, but the kick shrinks more: 0.5, 1 and 2 pF read 9.95, 9.74 and 9.38 ns after the wake-up and
9.55, 9.51 and 9.47 ns in the first transfer there, with the kick at the wake-up down to 30 mV at 2 pF.
A bleed reference of 8 uA instead read 9.62 ns after the wake-up but 9.90 ns in the first transfer, for
4 uA more supply current. The comparator has the 2 pF. Every crossed corner then meets the row, 7.67 to
9.38 ns after the wake-up and 7.59 to 9.47 ns in the first transfer, with the noise at fs_hot 146.4 uV
against 146.2 uV (crossed corners, schematic). At tt, ss_cold and ff_hot (schematic comparator,
extracted core) the coarse delay reads 7.8 to 8.2 ns against 8.4 to 8.9 ns (``block_tdc_delay``), the
fine delay is within 0.02 ns and the noise within 0.3 uV of before (``comparator_noise``, 137.6 uV at
85 C and 1.62 V), and the supply current at tt reads 54.98 uA against 54.72 uA. With the capacitor and
the fewer-device logic and drivers (Simulation) together, one conversion of 0.8448 V from reset reads
455, 457 and 454 (tt, ss_cold, ff_hot) under both Gear trtol 0.5 and 0.25 with KLU (``signoff sim`` of
the one-conversion deck, extracted core); tt read 456 before the capacitor.

**Residue offset of the steered comparator.** With vth at 0.902 V the residue bench read offsets of
4.71 mV at vcm for the first transfer and 4.78 and 4.81 mV for the later ones (tt, extracted core, with
26 uA of the tail left on while down), against the row's 5 mV. Every transfer carries the same offset,
as the review of the hand-over expected: at S the released input device turns off and its gate charge
moves its floating summing node and vout, which the load pair samples. About 3.2 mV of residue a mV of
vth, so vth is now 0.9004 V. With the final comparator the offsets are 0.32, 0.35 and 0.22 mV at tt,
1.78, 1.90 and 1.79 mV at ss_cold and -0.62, -1.33 and -1.55 mV at ff_hot, with departures up to
0.16, 0.19 and 0.29 mV (``residue``, extracted core). With 2 pF on pbleed they read 0.32, 0.12 and
0.15 mV at tt, 1.76, 1.67 and 1.70 mV at ss_cold and -0.63, -1.68 and -1.66 mV at ff_hot, with
departures up to 0.19, 0.19 and 0.29 mV: the later transfers move by -0.07 to -0.35 mV and the first
by 0.02 mV at most. The first residues move by up to 0.08 mV, the second and third by up to 0.43
and 0.97 mV, since each transfer doubles the shift of the one before.

**Supply current.** The comparator draws about 73 uA while on and 7 uA while down (its references,
with the bleed reference at 4 uA). The ``supply_current`` bench takes the larger of two conversions,
and the first after reset keeps the comparator on in its clock 0, so it reads 55.0 uA at tt (50.7 uA
for the second conversion, with 2 pF on pbleed), against 67.5 uA before and our own 60 uA. On the way
there, with the bleed reference at 1 uA, the whole tail switched read 51.4 and 47.8 uA but missed the
coarse delay after a wake-up (above), 26 uA of tail left on read 61.2 and 59.0 uA, and 24 uA left on
read 60.7 and 58.2 uA with only about 1 uA a side for the diodes while down. The 45 uA we aimed at needs
the comparator on for less of each transfer, since it is on from the swap to the strobe, about 60 % of
a conversion.

**Offset of the steered comparator.** Over 30 mismatch samples at tt the worst offset is 2.53 mV
(sample 9) and the sigma 1.16 mV (``block_tdc_offset``, schematic), inside our own 3 mV, against
3.23 mV before. The bleeds carry 11 uA of 25 uA a side rather than 10 of 20, with the same diodes.
The capacitor on pbleed draws its own mismatch value ahead of the devices below it, so the samples are
a new draw: the worst is 2.68 mV (sample 26) and the sigma 1.15 mV. A capacitor leaves the DC sweep
unchanged.

**Third-stage noise at 85 C and 1.62 V.** The noise bench read the second stage's differential output
and so left out the third stage (xm11 to xm14), which is linear at the balance point. Read at stage3,
the comparator gave 152.1 uV (tt) and 160.7 uV (ss) at 85 C and 1.62 V against 150 uV, and 214 uV at
fs_hot (``comparator_noise``, schematic). A split by device at ss, 1.62 V and 85 C put 27 % of the
noise power in the third stage and 19 % in the second. The cause was the second stage's headroom. At
1.62 V the path from avdd through the tail mirror, xm7 and the diode xm9 (about 1.0 V at 0.6 V of
overdrive) left xm7 and xm8 only 0.08 to 0.14 V at 85 C (tt, ss, ff and fs_hot), at or past the edge
of triode, with an intrinsic gain of 1 to 4. The second stage then gained 1.8 (ss) instead of 3.1 (tt
at 27 C), and the third stage's noise, divided by a gain that also falls above 30 MHz, counted.

Four changes were tried with the ``comparator_noise`` deck run by ngspice directly at the six points
and at fs_hot (schematic comparator; the direct runs read within 0.4 uV of ``signoff sim``):

======================================================  ======  ======  =======  ===========
Comparator                                              tt      ff_hot  ss, 85C  fs_hot
======================================================  ======  ======  =======  ===========
as built, read at stage3                                114.7   132.1   160.6    214.2
third stage at 4 uA a side (xmb5 at 4 units, xm16 at 2)  119.9   136.1   154.0    not run
the same with xm15 halved instead of xm16 doubled       112.7   130.1   154.1    192.7
second-stage bleeds of 2 uA from ib, diodes w=0.84 l=4  119.0   136.1   151.2    not run
bleeds at 14 uA, diodes at 11 uA (w=4.77, l=1.5)        114.9   132.1   142.0    146.3
======================================================  ======  ======  =======  ===========

A third stage at 4 uA lifted tt, because xm16's gate sits on ib and its drain on the level node, which
swings with the comparator's whole gain, so twice its device fed twice as much of that node back into
the tail. The second-stage bleeds restored the stage's gain (3.6 at ss, 85 C) but added their own
noise. Moving current from the first-stage diodes to the bleeds, with the diodes' W/L raised to keep
their gm, lowers the diodes' overdrive and lifts stage1 by about 0.1 V, enough for xm7 and xm8 to stay
saturated (intrinsic gain 11 at ss, 85 C), and the second stage then gains 3.0 there. It slowed the
coarse delay to 10.0 ns at ss_cold (``block_tdc_delay``, extracted core), however: the preset cuts off
one side of the pair, its bleed pulled that stage1 node to avdd, and the node had to slew back down
before the crossing, which took 4.9 ns of the 8.3 ns delay at ss_cold even before the change. Diodes of
the former W/L at l=1 (w=2.5) gave 144.8 uV at ss, 85 C with the bleeds at 11 uA, but the offset over
30 samples reached 3.375 mV against 3 mV (``block_tdc_offset``, schematic).

The comparator now has the 14 uA bleeds with diodes of w=4.8, l=1.5, and two anti-parallel low-Vt PMOS
diodes (w=2, l=0.5) between stage1_p and stage1_m. They hold the two nodes within 0.6 to 0.9 V of each
other, so the cut-off side stays 0.2 V below avdd, and carry no current at the balance point. An NMOS
pair in their place clamped weakly at ff_hot, where its source sits near 1.1 V. The comparator reads
115.1, 108.8 and 132.4 uV (tt, ss_cold, ff_hot) and 139.6, 142.6 and 137.0 uV at 85 C and 1.62 V (tt,
ss, ff) (``comparator_noise``, schematic). The coarse delay is 7.2, 7.6 and 7.2 ns against 8.0, 8.2 and
7.8 ns before, and the fine delay 12.0, 11.7 and 12.9 ns (``block_tdc_delay``, extracted core). After a
wake-up the coarse delay is at most 8.25 ns (``comparator_wake``, ss_cold). The clamps draw their own
mismatch values ahead of the later devices, so the offset samples are a new draw: the worst is 2.225 mV
(sample 24) and the sigma 0.93 mV (``block_tdc_offset``, schematic). Bleeds of 15 and 16 uA with clamps
read 144.5 and 144.0 uV at fs_hot, but 15 uA took the coarse delay after a sleep to 9.70 ns at sf_cold
(crossed corners) and 16 uA the block coarse delay to 8.58 ns at ss_cold, so the bleeds stay at 14 uA.
One conversion of 0.8448 V from reset reads 455, 457 and 453 (tt, ss_cold, ff_hot) under both Gear
trtol 0.5 and 0.25 with KLU (``signoff sim`` of the one-conversion deck, extracted core), against 455,
457 and 454 before. At the eight crossed corners the noise reads 103.7 to 146.9 uV, worst at fs_hot,
and the coarse delay after a sleep at most 8.72 ns (ss_cold_low_rc) against 9.39 ns before, with every
block row met (``make crossed``, schematic). In the clean-clone sign-off run of 23cf272 the converter's
coarse delay reads 7.79, 8.34 and 7.33 ns (``staircase``, extracted core) against 8.83, 8.69 and 8.62
ns before, the residue departs from its line by at most 0.26 mV, and every row is met.

**Bit comparator kickback.** A fast tail kicked about 3 fC into the 10 kOhm reference and decided
wrongly by tens of mV; a weak tail fixed it. An SR latch whose NAND gates loaded the latch nodes
unequally made the offset depend on the previous decision; equal inverters in front of a NOR latch
fixed it.

Ramps
-----

**Threshold of the standard PMOS.** A low-Vt coarse cascode leaked 0.2 uA when off at ff_hot. The
cascode and its replica are standard Vt, the triode chain and diode low Vt.

**Coarse bias headroom.** The bias node fell to -0.03 V at ss_cold. Each chain device and the diode
now sit in a well tied to their own source, and the diode is wider.

**Mirror ratio.** The coarse source gave 9.5 uA for 12 uA, because replicas of different width pick
up the narrow-width threshold term. Every mirror is built from identical units with ``m`` and
``mult``.

**Coarse turn-on.** The cascode gate charge dumped into the bias node and kept the current 15 % low
for over 100 ns. Both bias nodes have 2 pF to avdd, and a capacitor to the inverted enable, sized to
the cascode's gate charge (32 fF for 16 units), cancels the kick.

**Fine output resistance.** With 55 mV across the main device the fine current varied 3 to 11 % over
0.4 to 1.4 V. The cascode's W/L is now eight times the main device's, and the variation is 0.9 %.

Layout
------

The core is drawn by ``layout/cbsc_core.tcl`` (``make layout``). The notes below are from its DRC,
LVS and extraction runs; residue figures are from the residue bench on the extracted core.

**Ideal wire loads in the core netlist.** LVS refused the schematic for its four estimated wire
capacitors (cw_vout, cw_xa, cw_xb, cw_xc), which cannot be drawn. They were removed, and the
extraction now supplies the wiring.

**Long buses coupling the summing nodes.** The first extraction gave 11.8 fF between xa and xb,
9.6 fF between bc and xb and 11.4 fF between vin and vout, from m3 buses that ran side by side over
the full 111 um height. Each bus now runs only between its lowest and highest via, and vin no longer
runs beside vout. xa to xb fell to 2.1 fF.

**Bus groups touching.** The script placed the first bus of a group half a pitch after the last bus
of the group before it, so the two 0.5 um m3 lines touched. While both were avdd nothing showed;
reordering the buses turned it into a short that LVS reported as "ports vin and avss are shorted
(that net is the substrate's)". Groups now sit one and a half pitches apart.

**Memory between the pairs.** With 0.77 fF from xa to b2b and 2.1 fF from xa to xb, the charge
sampled on pair A picked up the previous residue still held on pair B. On the residue bench at tt the
first point, which follows the operating point's 1.0 V on vout instead of a residue, sat 1.9 mV off
the line through the others, and the departure was 1.40 mV. Putting the extraction's capacitors
into the schematic reproduced it and the extracted devices alone did not, so the coupling was the
cause. An avss line on m4 now runs between the two bottom-plate tracks wherever an A row meets a B
row (row pitch 9.6 to 10.0 um), which brings xa to b2b down to 0.16 fF and xa to xb to 0.23 fF. The
departure is 0.42 mV at tt, and the first point still sits highest.

**Shield ends against the tracks.** The shield's first version ended in a via3 pad on the right
ring, 0.25 um from the tracks that cross the ring there (m4.2, met4.2). It now connects on the left
ring only.

Block benches
-------------

**Comparator sweeps through the logic.** A DC sweep of the threshold comparator with ``cbsc_logic``
as its load needed gmin stepping at every point and ran for six minutes at tt. The offset bench
(``block_tdc_offset``) sweeps the comparator alone, because the logic's gates draw no static
current, and the noise bench finds the balance point by secant and bisection steps on single
operating points, about 40 of them in 7 s.

**A crossing at the sampling instant.** In ``block_tdc_delay`` at ff_hot the coarse delay was read
from a crossing at 6 ns, where the charge injected as A's top plate opens lifts the summing node a
few mV past vth (the summing-node slope read 0.03 V/us instead of 3 V/us). The crossings are now
searched from the start of the coarse slope.

**Fine slope and fine current.** On the stage's vout load the fine sink's current varies by 1.9 %
(tt), 2.8 % (ss_cold) and 1.4 % (ff_hot) from 0.4 to 1.4 V, but the slope varies by 5.7, 4.4 and
4.5 %: the capacitance on vout falls as vout drops, mostly because the PMOS halves of the load
switches turn off below about 0.6 V (``block_ramps``, schematic, with A's top plate on vcm to stand
for a balanced summing node). The row of our own is therefore set on the current. The slope's
spread comes from the core's switches and is open.

**Coarse rise time.** The coarse ramp took 175 ns (tt), 204 ns (ss_cold) and 149 ns (ff_hot) from
e1 to 1.45 V (``block_ramps``, extracted core), against the 150 ns of our own row. Its current was
11.8, 11.1 and 12.6 uA at vout = 0.9 V, but the load it charges is larger than we had planned: from
0.4 to 1.45 V the current into vout gives 1.45 pF at tt and 1.60 pF at ss_cold, against 1.15 and
1.31 pF in the budget. We looked at the load side first. The extraction puts 68 fF of wiring on vout
and 17 to 28 fF from each of the three bottom plates on vout to the rails, and the rest is the load
pair's 800 fF, the transferring pair with its summing node and the load-path switches. The pairs are
set by kT/C and the switches by the 1.5 kOhm load path (1486 Ohm at ss_cold), so no cheap cut lies
there.

The current is the cheaper lever, because the coarse source's average current is the charge it puts
on vout and only its bias leg runs all the time. The output devices went from 10 to 16 units while the
1.2 uA bias leg stayed as it was, so each unit carries the same current and keeps its 80 mV of
headroom. A first run with the old 20 fF kick capacitor gave 115, 134 and 97 ns, with the current at
0.9 V only 17.9 uA at tt instead of the expected 18.9 uA, because the larger cascode gate's charge was
no longer cancelled. With the capacitor scaled to 32 fF the current is 18.8, 17.6 and 20.2 uA at
0.9 V and the rise takes 110, 128 and 93 ns (``block_ramps``, extracted core). The turn-on is 1.9, 2.3
and 1.2 ns, the ceiling stays at 1.80, 1.62 and 1.97 V, and the fine current varies by 1.7, 2.7 and
1.3 %. The six extra drains on vout slow the fine slope by about 1 % (crossed corners, schematic).
Eighteen units (36 fF) gave 98 ns (tt) and 114 ns (ss_cold), but every extra microampere adds to the
coarse overshoot that the fine ramp must walk back, so we kept 16.

The larger overshoot costs fine-ramp time. In the staircase's waveforms the summing node now overshoots
vth by up to 38 mV (tt) and 48 mV (ss_cold), and the fine phase takes up to 297 and 369 ns from the
comparator's coarse decision to S. The least margin from S to the next edge is 405 ns (tt) and 310 ns
(ss_cold), against 441 and 365 ns before. The eight codes still read 70 to 966 at tt and 71 to 967 at
ss_cold with no error after gain and offset, the coarse delay is 5.9 and 6.2 ns, and the lowest summing
node 0.39 and 0.38 V (``staircase``, extracted core). The residue departs from its line by 0.41 mV
(tt), 0.31 mV (ss_cold) and 0.44 mV (ff_hot), and the later transfers' offset is -0.85, -0.15 and
-2.26 mV (``residue``, extracted core). The mean supply current at tt rises from 60.55 to 61.08 uA
(``supply_current``), more than the extra overshoot charge alone, about 0.1 uA, would explain; we have
not split it further.

**Comparator noise from a capacitive source.** Driven through the summing node's capacitors instead
of an ideal source, the comparator's input met a resonance near 45 MHz, where the gain from the
reference behind C2 to the comparator input rose from 0.31 to 6.3. The input pair works as a source
follower into the tail node, and its input looks inductive into a purely capacitive source. The
select switch's resistance damps this, so the noise bench carries a copy of the closed select switch.
With it the comparator reads 209 uV (tt), 343 uV (ss_cold) and 147 uV (ff_hot) at its input, against
108, 100 and 128 uV from an ideal source. At tt, a noiseless 5 kOhm in place of the switch gives
170 uV and a noisy one 201 uV, so the switch's thermal noise and the comparator's response to a
capacitive source each account for part of the rise; the switch is weakest at ss_cold. The
first-stage change in *Miller peaking at the floating input* (Comparators) brings this to 161, 174
and 169 uV. The wider select switch and the gain change in *Select switch noise* and *First-stage
gain and the shared bias* (Comparators) bring it to 136, 138 and 147 uV with the former select
switch.

**Threshold comparator offset.** Over 30 mismatch samples at tt the static offset has a sigma of
1.8 mV and reaches 4.4 mV (``block_tdc_offset``), which is about 14 mV at vout. That is most of the
20 mV of residue offset that once cost 20 codes. From the device areas we estimate about 1 mV from the
input pair (42 um2 a device) and most of the rest from the 2.5 um2 PMOS diode loads. A simulated
split for the present first stage is in *Offset and speed* (Comparators). With the bleed sources the
worst sample is 3.18 mV (*Offset after the gain change*); not fixed.

**Coarse turn-on at 1.62 V and 85 C.** At fs_hot (1.62 V, 85 C) the coarse source took 101 ns to reach
95 % of its current and 231 ns to reach 1.45 V (``block_ramps`` at the crossed corners). Its cascode gate
was pulled from avdd to vb (about 0.87 V) through one NMOS, whose drive ran out with its source near
0.9 V and its body at ground, so the gate crept down over 120 ns. A PMOS driven by the inverted enable
now sits beside it, which makes the turn-on 0.8 to 1.7 ns at every corner run, and the time to
1.45 V 152 ns at fs_hot. The turn-on is now a row of our own at 10 ns.

**Fine turn-on at fs_hot.** With the clamped comparator, the crossed run read a fine turn-on of
-494.8 ns at fs_hot (``block_ramps``, schematic). There the coarse ramp stops at 1.602 V and A's top
plate closing onto vcm leaves vout just above 1.4 V, which it crossed 2 ns after the fine enable, so
the turn-on target, 98 % of the current at that crossing, was about zero and the first point of the
run met it. The target is now the current at the 1.3 V crossing, searched from the enable. The bench's
rows do not use this figure.

**Mismatch draws.** signoff runs each mismatch sample with the kit's ``MC_MM_SWITCH`` on and the
sample's number as the seed. The kit draws one threshold shift for each device instance, scaled by
one over the root of ``l * w * mult``, so an instance with ``m`` and ``mult`` stands for its units in
aggregate and two devices that must mismatch independently must be two instances. Every matched
pair in the comparators is drawn that way, and the two bit comparators are separate instances, so
each sample gives them different offsets. Over 30 samples at tt their offsets are 1.9 +- 9.7 mV (the
vrn comparator) and 3.9 +- 11.0 mV (the vrp comparator), at most 30.6 mV (``block_bit_comparator``).

Model
-----

**Thresholds without redundancy.** The model was first tried on a hand-written measurement set with
vrp and vrn at vcm plus and minus 0.25 V, and with bit-comparator offsets drawn at the measured spread
its SNDR fell to 38.8 dB (tt, 8 seeds): a residue a few mV past 0.5 V then grows at every later
transfer instead of being corrected. The benches' thresholds are vcm plus and minus 0.125 V, and the
model now refuses a set whose thresholds lie more than 0.2 V from vcm.

**The tenth digit has no redundancy.** Bit-comparator offsets inside 125 mV change D by at most its last
unit, but the tenth digit moves each code edge that it decides by its offset over 0.5 V an LSB (the
ninth residue's slope). On an ideal model 100 mV offsets cost 0.2 to 0.9 dB of SNDR and 30 mV less than
0.1 dB, so the drawn offsets cost nothing measurable.

**Overshoot counted once.** The residue lines of the stage run already hold the fine overshoot at the
residues they were taken at, about 3.6 mV at tt. The model fits a line to its own overshoot over that
span and takes it out of the measured gain and intercepts, so it returns the measured lines within
2 uV and adds only the overshoot's curvature with the fine slope. The slope falls as vout rises in
``block_ramps`` (0.316 V/us at 0.45 V to 0.301 V/us at 0.95 V, tt), and the measurement set carries
that profile.

**Model against transistors.** With one measurement set a corner, the model's staircase matches the
transistors' on 7 of 8 codes at tt and at ss_cold and on 5 of 8 at ff_hot, and no code is more than one
apart (``agreement`` at the three corners, extracted core). The bench now prints the model's D/2 before
rounding beside each code. The tenth digit rounds D, so code m covers D/2 from m - 1/4 to m + 3/4, and
the staircase inputs, at D/2 = m + 0.48 on an exact converter, sit 0.27 LSB below one edge and 0.73 LSB
above the other. Every miss is a model D/2 within 0.31 LSB of an edge:

=========  ========  ===========  ==========  ==========
Corner     Input     Transistors  Model D/2   Model code
=========  ========  ===========  ==========  ==========
tt         1.3448 V  967          966.63      966
ss_cold    1.2198 V  840          839.44      839
ff_hot     1.3448 V  965          965.95      966
ff_hot     0.8448 V  453          453.85      454
ff_hot     0.9698 V  581          581.93      582
=========  ========  ===========  ==========  ==========

The figures come from ``agreement`` at each corner. At ss_cold the bench stopped after its decks had run,
on a reader of a stage-run version that was tried and dropped, and the model read that run's logs
afterwards. At tt and ss_cold the model reads low on inputs whose first digit is +1, and at ff_hot it
reads high by 0.10 to 0.20 LSB more than the edge allows.

**Leakage over the first hold.** In a conversion pair A holds its sample for a whole clock before the
first transfer, while the stage run held it for 50 ns. A stage run with a clock of holding (ff_hot,
extracted core) moved the summing node's charge by at most 2.5 uV over that clock on its five inputs,
and the first line's offset by 21 uV (0.01 LSB), so leakage at 85 C is not the missing term and the
model has no droop term.

**The sampling instant.** The stage run ended tracking 50 ns before the clock edge, with the bit
comparators' select falling at the same time, while a conversion ends it at the edge and keeps the
select on vin for the next clock. The top plate's opening lifts the summing node by 0.615 mV in a
conversion of 1.3448 V at ff_hot (0.310 mV at tt), and by 0.36 to 0.58 mV in the stage run (1.15 to
0.65 V, ff_hot). A stage run with the conversion's timing moved the first line's offset by -0.66 mV at
ff_hot and -0.21 mV at tt. With it the model matches 6 of 8 codes at ff_hot (the three above become
exact), but 6 of 8 at tt and still 7 of 8 at ss_cold, and the stage run takes 26 clocks instead of 21.
The stage run keeps its timing.

**The first transfer with a reference.** The stage run measures the first transfer only with vcm on C2,
and the model takes its steps for digits +1 and -1 from the A-to-B transfers. We traced the residues of
one conversion of 1.3448 V from reset (first digit +1): against the model fed with the transistor's own
previous residue, the first residue was 0.43 mV high at tt and 1.87 mV low at ff_hot, while every later
transfer was within 0.4 mV (tt) and 0.93 mV (ff_hot). For 0.8448 V (first digit 0) at ff_hot the first
residue was 0.98 mV low, of which the sampling instant above accounts for 0.66 mV. That conversion read
511 under the sign-off's Gear trtol 0.5 (first digit -1, then every transfer timed out) and 453 under
trtol 0.25, so its residues are from the second run; a latch decided by the solver again, not looked into
further here. A stage run with two more first transfers, 0.65 V with vrefn and 1.15 V with vrefp, gave
first-transfer steps that differ from the A-to-B steps by +0.44 mV (+1) and +0.18 mV (-1) at tt, and by
+0.11 mV and +1.76 mV at ff_hot. With those steps the model matches all 8 codes at tt but only 2 of 8 at
ff_hot, where it then reads the three inputs below vrn one code high. So the first transfer with a
reference behaves differently in the stage run and in a conversion, by up to about 2 mV at ff_hot, and
this is where the remaining difference lies; its cause has not been found. The model keeps the A-to-B
steps and the row keeps its one code.

**Cost of the model benches.** The two model benches each started their own pool of ngspice runs
beside the sign-off's parallel jobs, and the load reached 15 on 8 cores. Their decks now run one after
another. At tt ``model`` takes 312 s of CPU in 5.2 minutes, 268 s of it in the stage run, and
``agreement`` 1,733 s in 29 minutes (ff_hot 1,575 s, ss_cold 1,754 s), almost all in the staircase.
Dropping one of the stage run's five inputs would save a fifth of the stage run, but each one moves a
figure: the third or fifth moves the SNDR by 0.2 to 1.1 dB, the first or second leaves a digit
unmeasured, and the fourth moves the SNDR by 0.07 dB (tt) and 0.04 dB (ff_hot) but one tt code from
966 to 967 (the same stage runs read again without it). The stage run keeps its five inputs.

**A planted fault through the model.** A C1 unit of pair A left unconnected in the drawn core (its
bottom plate on no track) makes C2/C1 of pair A 1.339 and the stage gain of A's transfers 2.33, and the
model reads 21.8 dB at tt (``model``, extracted core with the fault applied by hand). It is the planted
fault ``fault_circuit_model``. In the first clean-clone run the fault was not counted as caught: at
ss_cold the stage run's A-to-B gain (2.21) was more than 0.05 from 1 + C2/C1 (2.34), which was not
looked into further, and the model refused the set, so the bench gave no figure there and the row was an
error rather than a miss. The model now notes such a gain and takes the measured lines, and the faulty
core reads 21.8, 23.8 and 21.0 dB at tt, ss_cold and ff_hot (the model on that run's measurement sets).
The same slip in the schematic of the core would not reach any bench, because every bench simulates the
extraction.

Controller
----------

**Hold repair stopped the controller's flow.** The first run of the stock OpenROAD flow on
``cbsc_ctrl`` (slow and fast libraries, 5 % derate) stopped in clock-tree synthesis with RSZ-0060
after 101 hold buffers. 84 endpoints were still short of hold by up to 2.07 ns, the worst at the reset
pin of the ``xfer_b`` register. The constraints applied the 1 ns clock uncertainty to hold as well as
setup, and the analog inputs and reset may change right at the edge (a minimum input delay of 0), so
every input path needed more than a nanosecond of added delay. The uncertainty is now 1 ns for setup
and 0.1 ns for hold. The clock-tree step then adds 3 hold buffers, and the routed block has 0.12 ns of
hold slack at the fast library (``controller_flow``, 1.95 V and 100 C).

**A sample taken during reset.** The controller's registers start unknown, and reset takes track from
x to 0. A process waiting on ``negedge track`` sees that as a falling edge, so the behavioural stage
sampled vin once during reset. The first behavioural testbench counted that sample, paired every code
with the input before it, and read 14 failures. It now counts samples only while rst_n is high.

Crossed corners
---------------

``make crossed`` runs every block bench once at eight corners beyond the three of the specification
(slow transistors with low R and C at 0 C and 1.62 V, fast transistors at 1.62 V and 85 C and at 1.98 V
and 0 C, sf and fs at 1.62 V and at 0 C and 85 C, fast transistors with high R and C) and writes the
record *Crossed corners* beside these notes. The coarse turn-on failure above was found there. On the
last run, with the 16-unit coarse source and the comparator with bleed sources, the coarse rise takes
81 to 109 ns (worst at sf_cold, 171 ns with 10 units) and the turn-on at most 4.5 ns (fs_cold). The
comparator noise misses its row at the three hot corners with the low supply: 165 uV at sf_hot,
162 uV at fs_hot and 154 uV at ff_hot_low_vdd, against 120 to 144 uV at the other five. At the
specification's corners it is met (136 to 147 uV), so these three cases stand in the pending list
as a row of our own. Every other row is met. That run took 438 s of CPU (4 minutes on two workers).

**Comparator noise at the hot corners with the low supply.** We split the noise by device with the
``comparator_noise`` deck at each corner (``noise ... 1`` and the integrated contributions of the
``noise2`` plot, schematic comparator, the core's select switch as in the deck). At sf_hot the input
pair gives 44 % of the noise power, the select switch between the summing node and the comparator
input 23 % (its NMOS half 13 %, because slow NMOS at 1.62 V leaves the switch little overdrive at
0.9 V), the bleed sources 7 %, the second stage 12 % and the tails the rest. From tt (136 uV) to
sf_hot (165 uV) the pair's share rises 1.37 times in power, as a weak-inversion pair does between 27
and 85 C (gm falls with kT while its noise rises with it), and the switch's 1.67 times. At fs_hot the
PMOS half of the switch carries the same 22 %. Four changes of the comparator were tried on that deck
at tt, ff_hot and the three failing corners (input noise in uV):

======================================================  ======  =======  =======  =======  ==============
Comparator                                              tt      ff_hot   sf_hot   fs_hot   ff_hot_low_vdd
======================================================  ======  =======  =======  =======  ==============
as built (40 uA tail, bleeds 10 uA a side)              136     147      165      162      154
tail 50 uA, bleeds 15 uA (supply +10 uA)                129     137      159      149      144
tail 56 uA, bleeds 18 uA (supply +16 uA)                127     133      157      144      139
bleed sources twice as long (l = 8)                     135     146      164      161      153
bleeds 6 uA a side (first stage gain about 5)           133     144      160      171      154
======================================================  ======  =======  =======  =======  ==============

None meets 150 uV at sf_hot. Even a 56 uA tail, which would take the supply current to about 84 uA
at tt against the 90 uA row, leaves 157 uV, because the select switch's share does not move with
the comparator. Halving that share needs a wider select switch in the drawn core, which moved the
residue departure to 0.64 to 0.79 mV when it was tried (Comparators, above). So the comparator stays
as built, and ``crossed_comparator_noise`` stays in the pending list with these attempts.

**The steered comparator at the crossed corners.** With the select switch out of the path, the 50 uA
steered tail and the power-down (Comparators, above), ``make crossed`` reads a comparator noise of 100
to 146 uV at the eight corners, worst at fs_hot, so every corner meets 150 uV and the pending row is
gone. The run now also holds ``comparator_wake``. Its first transfer after power-up, with the
comparator's reference nodes at 0 V, meets every row at every corner (coarse delay at most 9.63 ns,
at ss_cold_low_rc), and no crossing latch is set by a wake-up, also at ff_cold, whose preset of 27.4 ns
is the shortest. The coarse delay of a transfer after a sleep reads 10.19 ns at ss_cold_low_rc against
our own 10 ns, 0.56 ns longer than its first transfer, while the other seven corners read 8.5 to
9.5 ns. Every other block row is met at every crossed corner. With 2 pF on pbleed (Comparators,
"Wake-up at ss_cold_low_rc") and the fewer-device drivers (Simulation), the full ``make crossed`` run
of the design at 6ae9111 meets every row at every corner: 7.67 to 9.39 ns after a sleep and 7.60 to
9.47 ns in the first transfer, worst at ss_cold_low_rc, with the noise at most 146.4 uV at fs_hot
(read at the second stage). The record beside these notes is from the full run of the comparator with
the 14 uA bleeds and the stage1 clamps (*Third-stage noise at 85 C and 1.62 V*, Comparators), with the
noise read at the third stage (schematic core and blocks).

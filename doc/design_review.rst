Design review
=============

The plan of the converter was reviewed twice before and during the first transistor build, by reading
and hand calculation only. Each failing case below was worked through the plan step by step. The table
keeps the case in our terms, how severe it is, what was changed, and which bench or row covers it.
Severity is *blocks* (the converter does not work), *margin* (a limit is at risk) or *minor*.

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - Failing case
     - Severity
     - Fix, or the reason there is none
     - Covered by
   * - The preset one-shot started on the raw clock, ahead of the pair swap, so a just-sampled pair
       was reclosed, its C2 was still on vout and its summing node fell to about -0.5 V.
     - blocks
     - The one-shot starts from ``swap_a`` or ``swap_b``, which the switch drivers raise only once the
       new pair's C2 sits on its reference. The load pair's top-plate gate is a plain gate of the load
       phase, the transfer's late part and S, so nothing opens or recloses it in a preset. The
       comparator input moves to the load pair at S.
     - staircase timing rows ``preset_after_swap`` and ``summing_node_low``; staircase rows
   * - The fine overshoot left every residue about 22 mV low, so the residue loop ran away at the range
       ends, and a below-ground target or a missing coarse crossing stalled the transfer.
     - blocks
     - vth is set from the measured residue offset of every transfer (0.902 V at tt). A comparator
       already past vth when the preset ends fires S at once, so the residue clips low. A coarse ramp
       that never crosses is reported on the status line, which the controller samples at the falling
       edge and turns into +1.
     - ``overrange`` rows; staircase rows
   * - The comparator noise row could not be met at 30 uA.
     - blocks
     - 50 uA for the comparator, 40 uA of it in an input pair of 42 um2 a device.
     - ``comparator_noise``; ``supply_current``
   * - The bit-comparator strobes came from the same signal as the sampling switches, so their kickback
       was stored on the sampled value.
     - margin
     - The strobe follows the load pair's top-plate gate node after it has fallen; the first digit is
       strobed at the falling edge of clock 2.
     - staircase timing row ``strobe_after_open``
   * - Twelve clocks are exactly ten periods of the 1 MHz ripple, so every conversion of the ripple
       bench saw one phase.
     - margin
     - Nine runs, each one conversion from reset, eight with the ripple starting at 0 to 315 degrees
       and one without.
     - ``supply_ripple``
   * - The transfer time at the slow corner depended on a coarse delay bounded only at tt.
     - margin
     - The coarse delay and the margin from S to the next edge are measured at every corner.
     - staircase timing rows ``coarse_delay`` and ``edge_to_s_margin``
   * - The load-switch drop could change by 0.42 mV over the residue range while meeting its resistance
       bound.
     - margin
     - The transferring C1's vout switch is scaled for equal R times C with the load path (0.58 of one
       plate's load switch, found by simulation).
     - ``residue`` (pending until the core is drawn)
   * - The residue bench read vout after S, while it was still moving.
     - minor
     - The bench reads what the load pair holds, bottom plate minus top plate, before the next edge.
     - ``residue``
   * - A second conversion after reset failed: pair A's top-plate latch from the previous conversion
       kept A open while it tracked, and the comparator stayed on pair B.
     - blocks
     - Tracking closes A's top plate whatever its latch holds, a latch is cleared whenever its pair is
       not loading, and tracking moves the comparator to A.
     - ``staircase`` runs eight conversions back to back at different inputs; row
       ``staircase_consecutive`` at every corner
   * - The model that sets the SNDR row would see only random capacitor mismatch, while the agreement
       bench gives its model the stage gain and offset, so a systematic gain error of about 1 % (4 fF on
       each C1) would pass both.
     - margin
     - Both model benches build one measurement set at the corner from the same block decks and a
       short stage run on the extracted core (``stage_lines``, five inputs through a first transfer and
       both later kinds), so the stage gain and the offset of each transfer kind are the transistors'.
       The mismatch seeds are drawn on top of that set. A C1 unit left unconnected in the drawn core
       reads 21.8 dB (``model`` at tt, with the planted fault applied by hand).
     - ``model_sndr``, ``model_agreement`` and ``fault_circuit_model``

Review of the first transistor build
------------------------------------

The first build was read netlist by netlist, and each case below was run on the stage alone or worked
through an ideal model of the converter. None broke a row at the time.

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - Failing case
     - Severity
     - Fix, or the reason there is none
     - Covered by
   * - Later transfers carried about +6 mV of residue offset and the first under 1 mV, because the
       comparator input (about 0.5 pF with its Miller gain) brought the old pair's voltage to the new
       pair's floating summing node.
     - margin
     - The comparator joins the load pair right after S while that pair's top plate is still on vcm,
       and the top plate opens about 35 ns later (tt), so every transfer samples the comparator's
       charge as tracking does. vth is 0.902 V, centred on first and later transfers together.
     - ``residue`` runs a first transfer and a later one in each direction; own row
       ``residue_later_offset`` (within 5 mV) at every corner
   * - The new load pair's summing node fell to 0.02 to 0.15 V in every preset, because the preset
       and the closing of that pair's top plate started on the same edge.
     - margin
     - The preset also waits for the new load pair's top-plate gate, and its gate rises through about
       10 ns of RC in the drivers, so the top switch holds the node while vout falls.
     - ``summing_node_low`` on both pairs' summing nodes, from the staircase at every corner
   * - The staircase inputs were dyadic, so later transfers saw only vcm.
     - minor
     - The eight inputs sit 7.3 mV above the dyadic points, 125 mV apart (0.4698 to 1.3448 V).
     - ``staircase`` rows as before
   * - The noise budget left out the feedback factor of the summing node.
     - minor
     - The model refers comparator noise, offset and overshoot to the residue through 1/beta at each
       transfer. beta is the summing node's slope over vout's slope in ``block_tdc_delay`` (0.324 at
       tt). With it the model reads 58.5, 58.5 and 57.7 dB at tt, ss_cold and ff_hot (``model``,
       worst of 8 seeds).
     - ``model_sndr``
   * - One conversion cost 160 s of CPU and a sign-off 285 to 359 CPU minutes, and a top-plate latch
       flipped in one 0.58 ns step under Gear trtol 1 with KLU (962 against 896).
     - blocks CI on two cores
     - The top-plate latches are plain gates with no state, and the S and crossing latch nodes carry 50
       to 100 fF of MIM. One conversion of 1.3375 V reads the same code under Gear trtol 0.5 and under
       Gear trtol 1 with KLU at tt, ss_cold and ff_hot (959, 960, 957), after the comparator pointer
       got 100 fF too. KLU and merged one-shot stacks took a conversion from 282 to 204 s of CPU, and a
       clean-clone CI run from 569 to 364 CPU minutes, still over the 200 aimed at (design notes,
       Simulation).
     - one conversion under two step settings (design notes); the CPU of the sign-off run (pending)
   * - The comparator noise bench drove the comparator from an ideal source and loaded it with an ideal
       10 fF.
     - margin
     - The bench drives the comparator through the pair's own MIM capacitors and the core's select
       switch, and loads it with ``cbsc_logic``.
     - ``comparator_noise``


Review of the model build and of the comparator levers
------------------------------------------------------

The landed model build was read netlist by netlist and run again from a clean clone, and the levers
proposed for the comparator were then worked through the stage by hand before any design work.

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - Failing case
     - Severity
     - Fix, or the reason there is none
     - Covered by
   * - A whole sign-off cost 415 to 503 CPU minutes (66 to 80 minutes on 8 cores), about four hours on
       a two-core machine. The model, agreement and supply-ripple benches started their own pools of
       ngspice runs beside the sign-off's parallel jobs.
     - blocks CI on two cores
     - The command benches now run their decks one after another. Looser truncation and charge
       tolerances were tried bench by bench and each moved a figure of its bench (staircase
       ``strobe_after_open``, over-range stalls at ff_hot, one supply-ripple code), so every bench keeps
       the sign-off's setting. The agreement bench takes the staircase and model runs of the same
       sign-off instead of simulating them again, which brought the clean-clone run to 332 CPU minutes
       (55 minutes on 8 cores). Ten fewer devices in the logic and drivers left the time points
       unchanged. The 200 minutes need half the points or half the cost of a point, which calls for a
       sequencing circuit with fewer switching events a transfer (design notes, Simulation).
     - CPU by bench of the clean-clone run (design notes, Simulation); ``signoff_cpu_budget`` in the
       pending list
   * - The comparator's noise missed 150 uV at three crossed corners (165 uV at sf_hot), and the
       locked corners had 2 % of margin at ff_hot.
     - margin
     - The select switch is out of the signal path: each summing node drives its own input device,
       and a 50 uA tail is steered between the two pairs in the tail's drain. The comparator reads
       110, 103 and 127 uV at tt, ss_cold and ff_hot, and at most 146 uV over the eight crossed
       corners (fs_hot).
     - ``comparator_noise``; own rows ``comparator_noise_margin`` (135 uV at the locked corners) and
       ``comparator_noise_hot_low_supply`` (85 C and 1.62 V at each process corner); ``make crossed``
   * - The comparator drew 62 uA all the time while it decides only between a preset and S.
     - margin (stretch row)
     - The comparator sleeps from the strobe to the next swap and in clock 0 of every conversion after
       the first. The mean supply current is 54.7 uA at tt, against 67.5 uA before.
     - ``supply_current``; own row ``supply_current_own`` (60 uA)
   * - The model agreed with the transistors with no margin: 5 of 24 staircase codes differed by one.
     - margin
     - The agreement bench prints the model's unrounded code beside each transistor code; each miss
       lies within 0.31 LSB of a code edge. Leakage over the first hold was measured and ruled out
       (0.01 LSB at ff_hot). The sampling instant and the first transfer with a reference account for
       up to about 2 mV at ff_hot, and the cause of the latter is not found, so the row keeps its one
       code (design notes, Model).
     - ``agreement`` with the unrounded codes
   * - A comparator that is off when a pair's top plate opens puts 60 to 90 mV on the residue.
     - blocks
     - The comparator is on whenever a top plate opens or a crossing is decided. It sleeps only while
       the strobe is high, which follows the load pair's top-plate opening, and in clock 0, a whole
       clock before pair A samples. The pointer still moves to the load pair at S, so that pair's input
       device is on and settled when its top plate opens.
     - ``residue`` with the power-down in place, first and later transfers in both directions;
       ``residue_later_offset``
   * - A bias held on a capacitor starts empty after reset, so the first crossings would be missed.
     - blocks
     - The reference legs (ib with its 2 pF, pbias and pbleed) stay on; only the tail, second-stage
       and third-stage currents are switched, in the mirrors' drains. The comparator stays on from
       reset release to the first sample.
     - ``comparator_wake`` from power-up with ib, pbias and pbleed at 0 V (``.ic``): rows
       ``wake_first_coarse_delay``, ``wake_first_fine_delay``, ``wake_coarse_delay``,
       ``wake_fine_delay`` and ``wake_false_crossings`` at every corner
   * - A band limit after the preamp cannot lower the noise row, because every source ahead of the
       pole is referred through the same pole.
     - blocks, if relied on
     - No band limit was added; the noise came down through the input path and the tail.
     - ``comparator_noise``
   * - The select switch out of the path alone would leave ff_hot near 141 uV.
     - margin
     - A 50 uA tail, 2 pF on ib (the tail's noise moves the pair's source and the floating summing
       node follows it) and bleed sources at 14 uA a side, paid for by the power-down.
     - ``comparator_noise``, ``supply_current``
   * - At S the released input device takes charge from its floating summing node and moves vout,
       which the load pair samples.
     - minor
     - The offset is the same on every transfer (4.7 to 4.8 mV with vth at 0.902 V), so vth is
       re-centred to 0.9004 V. The residue offsets are then within 1.9 mV at every corner.
     - ``residue`` in both directions; ``residue_later_offset``
   * - The noise bench read the second stage and missed the third, which gave 161 uV at ss, 85 C and
       1.62 V.
     - margin
     - Bleeds of 14 uA keep the second stage saturated, and clamps on stage1 keep the delay.
     - ``comparator_noise`` read at stage3

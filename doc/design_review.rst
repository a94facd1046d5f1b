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
       new pair's C2 sits on its reference. S sets a latch that holds the load pair's top plate open
       until that pair's next load phase. The comparator input moves to the new pair at S.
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
     - Not built yet. Both model benches must take one parameter set, including the stage gain and
       offset measured on the extracted stage at the corner, with the mismatch seeds applied on top.
     - ``model_sndr`` and ``model_agreement`` (pending)

.. ---------------------------------------------------------------------------
.. design_review.rst  review findings on the dhatu-drive plan
.. ---------------------------------------------------------------------------

===========================
dhatu-drive design review
===========================

1. Findings
===========

The plan was reviewed before any design work by readers who had only the
specification, the plan and the locked limits, and who worked concrete cases
through it. Every finding below was folded into the plan before the circuits
were drawn. The table gives each finding with its failing case, severity, fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The kit gives every npn13G2 instance an area sigma of 10 % whatever
       its Nx, so a small replica against the quad spreads by about 12 %
       (1 sigma) and the worst of 30 samples by about 30 %.
     - high
     - Replica of 4 unit devices, quad and replica from one unit. The
       iq_trim row is measured with the kit's model as it is and stays
       pending with a reason starting 'tool:' where it misses for this
       cause.
     - iq_trim row, 30 samples at every corner; ``make npn-spread``
       (Nx 1 against Nx 8 over 30 seeds)
   * - R2
     - The models configuration has no DRC, LVS or extraction, so a layout
       fault is refused there and a core without its layout key is simulated
       from its schematic without notice.
     - high
     - A separate configuration of kind analog for the drawn core, and the
       core's layout key in the models configuration.
     - Waits for the drawn core; listed in ``signoff/pending``
   * - R3
     - A reference closed through the follower divides any climb of VB to
       microvolts, and a follower on a common node sees no fundamental, so
       vb_climb fails and the adaptive bias does nothing.
     - high
     - Open-loop reference (two stacked diodes fed by the DAC, rsil and
       cap_cmim into the follower bases). One follower a side, each feeding
       its own base through its own ballast, so each follower junction sees
       its side's swing.
     - vb_climb row at every corner (system bench); VB against drive in the
       pout bench
   * - R4
     - The StrongARM kicks charge into vsense (62.5 ohm) and vref (3 kohm),
       which recover at different rates, so vref reads low at the decision
       and Iq ends 4 % or more high.
     - high
     - Equal source impedance on both comparator inputs and at least 2 pF
       of cap_cmim on each.
     - Comparator bench (+1 mV and -1 mV from the real source impedances);
       iq_trim nominal runs
   * - R5
     - The kit's thermal resistance scales with Nx, so an Nx 8 output device
       runs hotter than an Nx 1 replica and Iq reads 3 to 6 % high after a
       perfect trim.
     - medium
     - Quad and replica built from the same Nx 1 unit.
     - iq_trim nominal runs at every corner, self-heating on
   * - R6
     - With single-instance reference diodes the needed DAC correction
       spreads by 14 % (sigma), beyond the 0.70 to 1.32 range in about one
       sample in six.
     - medium
     - Each reference diode is 8 unit instances; the cal bench prints the
       final code.
     - iq_untrimmed row; final code in the cal bench log
   * - R7
     - Centre taps on T1's primary and T3's secondary put vcc and VB on the
       RF ports, which draw about 96 mA into a ground-referenced source.
     - medium
     - T1's primary and T3's secondary centre taps are open; no secondary
       carries bias current.
     - sp and system benches with floating and ground-referenced
       terminations
   * - R8
     - The planned CPU time exceeds the 30-minute aim.
     - medium
     - Bias tau at most 1 ns, cal runs end 100 ns after done, the model at
       8 minutes a corner, the long sweeps as make targets.
     - Each bench prints its run time; ``.ci/run`` prints them
   * - R9
     - The OP1dB target was stated at the collectors, not at rf_out.
     - low
     - Targets restated at rf_out (8.3, 6.5 and 6.0 dBm).
     - pout bench at the slow corner
   * - R10
     - The cascode device rests at 1.74 V Vce at 2.7 V, above the model's
       1.6 V range.
     - low
     - The cascode base divider (0.82 vcc) keeps CB Vce at rest at or below
       1.5 V at the fast corner.
     - System bench prints ``cb_vce_max`` at every corner

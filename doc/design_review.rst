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
and the test or run that covers it, with that run's result on the first-cut
schematics where it has one.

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
     - iq_trim row, 30 samples at every corner: misses under the kit's
       model (worst 10.9 %), pending with a 'tool:' reason; the row
       iq_trim_nominal stands in (at most 2.0 %). ``make npn-spread``:
       9.96 % sigma at Nx 1 and 10.21 % at Nx 8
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
     - vb_climb row at every corner (system bench, climb positive at every
       corner); VB against drive in the pout bench log
   * - R4
     - The StrongARM kicks charge into vsense (62.5 ohm) and vref (3 kohm),
       which recover at different rates, so vref reads low at the decision
       and Iq ends 4 % or more high.
     - high
     - Equal source impedance on both comparator inputs and at least 2 pF
       of cap_cmim on each.
     - Comparator bench (+1 mV and -1 mV from the real source impedances)
       at every corner, with kickback at most 0.13 mV; iq_trim_nominal row
   * - R5
     - The kit's thermal resistance scales with Nx, so an Nx 8 output device
       runs hotter than an Nx 1 replica and Iq reads 3 to 6 % high after a
       perfect trim.
     - medium
     - Quad and replica built from the same Nx 1 unit.
     - iq_trim_nominal row at every corner, self-heating on
   * - R6
     - With single-instance reference diodes the needed DAC correction
       spreads by 14 % (sigma), beyond the 0.70 to 1.32 range in about one
       sample in six.
     - medium
     - Each reference diode is 8 unit instances; the cal bench prints the
       final code.
     - iq_untrimmed row (stretch, reported); final code in the cal bench
       log, 9 to 22 at the four corners without mismatch
   * - R7
     - Centre taps on T1's primary and T3's secondary put vcc and VB on the
       RF ports, which draw about 96 mA into a ground-referenced source.
     - medium
     - T1's primary and T3's secondary centre taps are open; no secondary
       carries bias current.
     - sp and system benches with floating and ground-referenced
       terminations, which agree within 0.001 dB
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
     - pout bench at the slow corner: gain drop 0.96 dB at 5 dBm, OP1dB
       5.1 dBm
   * - R10
     - The cascode device rests at 1.74 V Vce at 2.7 V, above the model's
       1.6 V range.
     - low
     - The cascode base divider (0.87 vcc) keeps CB Vce at rest at or below
       1.5 V at the fast corner.
     - System bench prints ``cb_vce_max`` at every corner: 1.25 V at fast

2. Changes after the review
===========================

Two changes to the plan were made while the first cut was built, and each is
explained in the design notes. The adaptive bias uses one follower a side
instead of one follower for both bases, because a shared emitter sees no
fundamental and its voltage fell under drive. The driver stage has 6 unit
devices a side instead of 4, because with the 200 ohm output load line the
driver had to swing more signal current than 4.8 mA a side can carry. Both
changes keep to the review's fixes (open-loop reference, own ballast for
each base, one unit device throughout).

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
     - iq_trim row, 120 samples: a design miss, not a fault of the sign-off
       command (finding D7). Listed in ``signoff/pending`` with its best
       figure. ``make npn-spread``: 9.96 % sigma at Nx 1 and 10.21 % at Nx 8
   * - R2
     - The models configuration has no DRC, LVS or extraction, so a layout
       fault is refused there and a core without its layout key is simulated
       from its schematic without notice.
     - high
     - A separate configuration of kind analog for the drawn core, and the
       core's layout key in the models configuration.
     - ``signoff run signoff/output_core.toml``: DRC clean, LVS matched,
       replica_unit caught by lvs; the models configuration simulates the
       core from its extraction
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
     - Each reference diode is several unit instances (2 upper, 16 lower);
       the cal bench prints the final code.
     - iq_untrimmed row (stretch, reported); final code in the cal bench
       log, 7 to 11 at the four corners without mismatch and 4 to 13 over
       the 120 samples (CI at 19cf57f)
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
     - Each bench prints its run time; ``.ci/run`` prints them with the
       faults' reruns and the total: 137.6, 146.0, 137.2 and 160.3
       CPU-minutes in four clean-clone CI runs (9e5f98d to 148b48e), and
       123.1, 148.4 and 151.8 CPU-minutes after the cuts of design notes
       section 7.8 (clean-clone CI runs at 190bec1, cac47c3 and f47e714,
       19 to 26 minutes on 8 cores); not yet within 150 from run to run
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
     - The cascode base divider (0.80 vcc since the second pass) keeps CB
       Vce at rest at or below 1.5 V at the fast corner.
     - System benches print the resting Vce of every HBT class at every
       corner (``vce_rest_max_v``)

2. Review of the first cut
==========================

The first cut was reviewed from its netlists and its sign-off run. Each
finding below is given with the test or run that now covers it. Figures
marked *extracted* come from ``signoff sim`` runs on the drawn core's
extraction on 2026-12-21, and the others from scratch runs named in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Compression was read against the lowest drive step, whose window
       opened before the output settled, and as a signed figure, so gain
       expansion of any size passed.
     - high
     - Small-signal S21 from an AC point in the same deck, transducer gain
       at every step, windows that wait for the bias node and the output
       amplitude, and ``gain_drop_db`` as a magnitude.
     - pout at every corner; tests with an expanding curve and a late
       output. Clean-clone CI run at ded5415, slow: 0.59 dB, OP1dB
       6.23 dBm (0.29 dB at slow_cold)
   * - D2
     - ``code_moves`` was read over 10 ns with a 50 ns clock, so it could
       not fail.
     - high
     - RF runs at two rising clock edges after done.
     - ``make keep-searching`` (test patch that keeps the search running):
       code_moves 2 with the two RF bursts (extracted core, typical)
   * - D3
     - System gain was a pin voltage ratio.
     - medium
     - Transducer gain from the source's open-circuit amplitude.
     - system benches: 22.763 dB against S21 of 22.751 dB (typical, first
       cut netlists); 22.35 against 22.28 dB at typical and within 0.33 dB
       of S21 at every corner (extracted core, trtol 2, CI run at 9e5f98d)
   * - D4
     - No wire loads, compression with no margin, mu 1.020.
     - high
     - Wire loads on every RF node of the schematic blocks, 70 / 93 ohm
       ballasts, coils refitted with a 205 ohm output load line.
     - pout and sp at every corner. mu stayed near 1.02, which is 1/\|S22\|
       of the passive output network at 150 GHz; a 4 ohm rsil across a 6 pH
       strap in series with each T3 tuning capacitor lifts it above 1.1
       (design notes 6.9)
   * - D5
     - The adaptive bias barely moved (4 mV at 8.6 dBm).
     - high
     - Smaller ballast so that the follower sees the base swing, and a
       follower sink set by the DAC.
     - Scratch pout runs at slow, bias adaptive against held: OP1dB 6.66
       against 5.51 dBm, a lift of 1.15 dB, and 1.34 dB after the T3 change
       (target 1.5 dB, not met). A degenerated follower sink (1.86 dB) and
       a 47 ohm ballast (1.89 dB) reach it, but the first moves the trim
       code out of range at fast and the second leaves pout's top step
       unsettled at fast, so neither is kept. The drawn vbp net first
       shorted the swing (3.1 mV climb) and was redrawn (design notes 6.5)
   * - D6
     - Common mode was never excited, and every supply and ground was ideal.
     - high
     - even_mode bench with estimated leads and a kick into each centre
       tap; centre-tapped windings as coupled halves; damped decoupling.
     - even_mode at every corner: 0.087, 0.137, 0.079 and 0.105 at typical,
       slow, slow_cold and fast (CI run at ccf090f);
       ``tests/faults/even_mode_bypass.sh`` reads 1 (typical, commit 756bd23)
   * - D7
     - iq_trim carried a 'tool:' reason for a design limit.
     - medium
     - The row is a design miss with its attempts recorded.
     - ``signoff/pending`` row with the best figure; design notes 6.6
   * - D8
     - Overdrive stopped the fast transient, and peak Vce was not reported.
     - medium
     - pout prints the peak CE and CB Vce at the 5 dBm step.
     - CI run at ccf090f, slow, 5 dBm: 1.02 V (CE) and 1.97 V (CB).
       ``make overdrive`` at 3 dB compression: output CB peak 3.01 V at
       fast and 2.45 V at slow; ``make survival`` at -2 dBm available,
       fast: collector-base peak 3.28 V (vbc_max 5.1 V), quiescent current
       back 200 ns after the drive (design notes 6.8)
   * - D9
     - Leaf schematics are grids of labelled devices.
     - low
     - Draw each leaf as a circuit.
     - Not done; listed
   * - E1
     - OP1dB by current alone costs about 170 mW.
     - high
     - Adaptive-bias lift and the load line first.
     - pdc 132.1 mW at typical with the 8-unit replica (CI run at
       ccf090f)
   * - E2
     - A 1 pF cap_rfcmim bypass is inductive above 35 GHz.
     - high
     - Six 10.5 um rfcmim units a side on a shared return, coil tuning in
       rfcmim, mu frequency printed.
     - sp ``mu_min_ghz`` (150 GHz at every corner); even_mode bench;
       the planted undersized bypass (fault bypass_units_base) caught by
       the cascode_base_ground row, which mu does not catch
   * - E3
     - A fixed drive table overdrives the fast corner.
     - high
     - Drive steps from the deck's own S21.
     - pout at every corner
   * - E4
     - Four clock edges under RF cost 22 minutes a corner.
     - medium
     - Two edges, terminations as two benches. On the extracted core the
       -12 dBm tone held between the edges still cost 46 to 76 minutes a
       corner, so RF now runs in two bursts, one at each edge under the
       small tone, with 5 ns of large tone after the first edge and no RF
       between the bursts. The review asked for the large tone through
       both edges; a code step under it stops the transient (design notes,
       section 7.2).
     - system benches 6 to 11 minutes a corner at trtol 2 (CI run at
       9e5f98d; design notes, sections 7.4 and 7.7); system_ground runs at
       typical only
   * - E5
     - Follower resting Vce 1.75 V at fast, not printed.
     - low
     - 1.5 kohm in each follower collector; every HBT class printed.
     - system benches ``vce_rest_max_v``

3. Cases from the second review of the plan
===========================================

These cases were worked from the plan alone. Each is given with what the
design now does and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One follower on both antiphase bases sits at a virtual ground and
       does not climb.
     - high
     - Already one follower a side in the first cut; its emitter now sees
       the base swing through 70 ohm.
     - vb_climb row at every corner, read at the followers' emitters
   * - 2
     - Iq follows sqrt(beta) after the freeze, so it drifts as the die
       warms.
     - high
     - A sink unit on the lower reference diode in each follower emitter.
     - Rows iq_drift_warm and iq_drift_cool (drift bench, typical, slow and
       fast at 2.3 V, trimmed at either end and read at the other): 4.38 %
       worst on the extracted core (CI at 19cf57f); a scratch run of the old
       pull-down gave +8.0 %
   * - 3
     - sp, pout and the model run at a fixed code.
     - medium
     - Each deck runs the same operating-point trim search as the logic and
       prints its code; benches share no results, so the cal code itself
       cannot be loaded.
     - sp and pout print ``trim_code``
   * - 4
     - Gain expansion passed the signed compression figure.
     - high
     - ``gain_drop_db`` is a magnitude.
     - Test with an expanding gain curve
   * - 5
     - OP1dB at slow_cold rests on the model alone.
     - high
     - pout runs at every corner with project rows at the same limit.
     - compression_corners row (typical, slow_cold, fast)

4. Review of the corners pass
=============================

The corners pass, its drawn core and its model were reviewed from a clean
clone at commit 80c8bc1, with the core's GDS probed and its tracks'
resistance and inductance simulated. Findings F1 to F5, F10 and F12 concern
the drawn core and are answered by the redrawn core. F6 to F9 and F11
concern the model and the drive steps, and are answered by the revised model
bench and step analysis. The figures are those of the runs named, of the
sign-off run at commit 3699141 for F1 to F5, F10 and F12 unless another is
given.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The quad's and replica's 28.8 mA returned to gnd through one Metal3
       track 0.4 um wide (33 ohm, 190 pH); at slow the trim had no balance
       point, and the netlist's ground lead was not drawn.
     - critical
     - A ground plate of Metal3 to TopMetal1 over both common-emitter
       rows, tied to the substrate, leaving through two ground columns
       and two centre straps to a ground bar; every strap sized for its
       current. The ground lead in the level above is the drawn one
       (0.022 ohm, 5 pH).
     - core_dc_trim row (signoff/output_core.toml): trim shift 0.55, 0.45
       and 0.71 % at typical, slow and fast, limit 1 %; with the old
       track values 18.0 and 19.1 % and no balance at slow
   * - F2
     - Rs was fed and sensed over 7.6 ohm of track, and the trim landed
       18 % low at slow.
     - high
     - Each replica collector runs straight to its own Rs unit; Rs's upper
       ends are sensed on a strap that carries no current, and Rs and Rr
       are fed from one TopMetal1 via at the supply strap's centre.
     - core_dc_trim row, as F1
   * - F3
     - The emitter strap's gradient put the replica 10 mV above the quad's
       mean emitter.
     - high
     - Replica under the quad's inner columns on the same plate; centre
       straps under it; the plate full height on all four metals.
     - core_dc_trim row, as F1 (0.2 mV of plate gradient left, design
       notes section 9.3)
   * - F4
     - The replica parted the halves by 150 um, and the base strap, the
       emitter strap and the lanes as R and L cost 1.9 dB of S21 at slow
       and 3.6 dB at fast.
     - high
     - Halves adjacent; bases on Metal1 and Metal2 tapped at each half's
       centre by a 49-cut stack; lanes on TopMetal2 carried as leads with
       their R and L.
     - ``make straps`` (design notes section 9.5): S21 moves by -0.05 dB at slow and -0.07 dB at fast, the gain at 5 dBm output by -0.11 dB at slow (commit 3699141); S21 with the
       leads 17.37 dB at slow (sp row)
   * - F5
     - Each follower sink was one instance, and the p/n half-current ratio
       spread with sigma 8.9 %.
     - medium
     - Sinks of two units each. In the amplifier T2's secondary joins the
       two halves' bases, so the split is the quad's own units' (design
       notes sections 1.3 and 9.6).
     - ``make half-ratio``: mean 1.016, sigma 0.059 over 30 seeds at slow, worst 1.181 (seed 21); pout at slow on seed 21 0.410 dB and 6.39 dBm
   * - F6
     - model_gain compared model and chain at a fitted step, so it could
       not fail.
     - high
     - The model's gain at 5 dBm output, read along its sweep, against the
       chain's, interpolated between the two adaptive steps that bracket
       5 dBm, which the fit leaves out (design notes section 12.1).
     - Model bench at every corner in CI (row model_gain); known-answer
       test of the interpolation in ``tests/test_model.py``; clean-clone CI run at 148ed17: 0.083, 0.036, 0.009 and 0.134 dB at typical, slow, slow_cold and fast, limit 0.7 dB
   * - F7
     - The model's band-pass was fitted off centre, and temperature was
       not read.
     - high
     - A staggered resonator pair fitted from 50 to 70 GHz, its worst error
       a project row (model_band, at most 0.7 dB); gain and held limit carry
       coefficients fitted from the corner and the other end of the
       temperature range, read through ``$temperature``.
     - Rows model_band and the temperature coefficients in CI;
       ``make sweep`` (doc/model_sweeps.rst); known-answer tests of the
       band fit and of both coefficients in ``tests/test_model.py``;
       clean-clone CI run at 148ed17: worst band error 0.407 dB (slow); gain_tc -0.028 to -0.031 dB/K at the four corners
   * - F8
     - ab_lift read 0 dB at the fit's bound.
     - medium
     - A held chain beside the adaptive one, each follower output held
       through 3 nH to 1 uF, its S21 within 0.05 dB of the adaptive chain's;
       limit and knee fitted on it, the lift alone on the adaptive chain,
       the lifted limit bounded.
     - Model bench in CI; known-answer test of the fits; stretch row
       ab_lift printed: 0.64, 0.36, 0.39 and 1.73 dB at typical, slow, slow_cold and fast (clean-clone CI run at 148ed17), against its 1.5 dB
   * - F9
     - 1.5 ns drive steps were read before the HBTs' self-heating settled.
     - high
     - Each step read over its last 3 ns, with both stages' bias nodes and
       the output judged on their slopes carried over three thermal time
       constants (14.7 ns); steps of 4 to 12 ns; a long-step record at slow
       and slow_cold (design notes section 13).
     - ``tests/test_drive.py`` (a 4.9 ns tail refused 1 ns after its step);
       ``make long-steps``: gain drop at 5 dBm 0.871 and 0.384 dB at slow and slow_cold against CI's 0.880 and 0.391 dB (design notes section 13.3)
   * - F10
     - The iq_trim reason ruled out a larger replica by power, while a
       replica used only in calibration can be powered down.
     - medium
     - The lock marks the row out of reach with its three attempts; the
       reason and design notes section 5 state the analysis (the quad's 16
       units spread 2.5 %, 30 draws, 3 % trim step).
     - iq_trim row, printed unmet: 14.50 % worst of 120 samples (typical,
       sample 23; clean-clone CI run at 19cf57f)
   * - F11
     - CPU totals were counted while other simulations shared the machine.
     - medium
     - CI's total is measured with nothing else running, and the model
       bench and its fault run in CI at every corner.
     - Clean-clone CI run at f18b182 with nothing else running: 200.4
       CPU-minutes of ngspice in 3029 s, over the 180 allowed (162.1 at
       19cf57f and 193.3 at 148ed17, design notes section 12.2, failure 8)
   * - F12
     - The layout script assigned every net to 0.4 um channel tracks by a
       left-edge router.
     - high
     - No router: each net an explicit strap whose width follows its
       current, written beside it.
     - Reading ``layout/output_core.tcl``; DRC clean and LVS matched
       (signoff/output_core.toml); replica_unit caught

5. Findings after the corners pass
==================================

The table gives the findings made after the corners pass, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The DAC notes said its outputs settle within 50 ns of en rising, and
       no document said when rst_n may follow the supply ramp.
     - low
     - Claim withdrawn. The README holds rst_n low until the supplies and
       iref have settled.
     - None, documents only
   * - P2
     - Code held across -40 to 105 C: +13.0 % and -13.8 % at fast.
     - high
     - Reference diodes at the quad's and followers' densities, with base
       resistors for the ballast and rsil drops.
     - Rows iq_drift_warm and iq_drift_cool: 4.38 % worst (CI at 19cf57f)
   * - P3
     - A quad collector link 1.8 um wide, 0.23 um above its unit's 1.85 um
       emitter pad, breaks the kit's M2.e (0.24 um beside a line wider than
       0.39 um), and the kit's deck, which the sign-off runs, reports no
       space between two wide lines.
     - medium
     - The links start 0.24 um above the pads. ``layout/wide_space.py``
       measures M1.e, M1.f, Mn.e and Mn.f between any two lines (design
       notes section 9.8).
     - ``tests/test_layout.py``: none short on the drawn core; 16 M2.e
       spaces in the copy with ``tests/faults/link_space.patch``

6. Changes after the review
===========================

Two changes to the plan were made while the first cut was built, and each is
explained in the design notes. The adaptive bias uses one follower a side
instead of one follower for both bases, because a shared emitter sees no
fundamental and its voltage fell under drive. The driver stage has 6 unit
devices a side instead of 4, because with the 200 ohm output load line the
driver had to swing more signal current than 4.8 mA a side can carry. Both
changes keep to the review's fixes (open-loop reference, own ballast for
each base, one unit device throughout).

.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
dhatu-drive design notes
=========================

Each entry below is a failure met while the first cut was built, with its
cause, its fix and the run that showed it. Runs marked *scratch* were hand
runs of ngspice on the leaves' netlists at the stated corner and are not kept
in the repository; the others are benches or make targets of the project.

1. Adaptive bias
================

1.1 One follower on a common node fed no climb
----------------------------------------------

A single emitter follower feeding both RF bases through their ballasts left
the bias node 4 mV *lower* at a 2.8 V peak-to-peak output swing than at rest
(scratch transient of the output stage, typical corner, ideal 60 GHz drive of
0.001 to 0.4 V into the bases). The two bases swing in antiphase, so the
fundamental cancels at the shared emitter, and the rising rectified base
current only adds a drop across the ballasts. The vb_climb row would have
failed and the adaptive bias would have done nothing.

The fix is one follower a side (4 units each) on the common follower base,
which stays held by rsil and cap_cmim. Each follower junction then sees its
own side's swing through its ballast, and its average emitter voltage rises
with drive. The same scratch run gave +56 mV at the largest drive. In the
final design the system bench gives +4.9 mV at typical and +0.88 mV at the
slow corner under a -12 dBm tone (clean-clone CI run of 2026-12-20).

1.2 First bias ratio left the quad starved
------------------------------------------

With the reference stack at 2.4 mA and one follower unit a side, the quad ran
at 0.96 mA a unit (scratch operating point, typical), 20 % short of its
1.2 mA target, and the replica drop was 60 mV short of the reference drop.
The followers were raised to 4 units a side with 4 kohm pull-downs, and the
nominal DAC current was set to 3.0 mA for both bias cells. An
operating-point trim search then lands on codes 9 to 22 across the four
corners (sp bench), inside the 0 to 31 range. Under the kit's mismatch model
the codes of the cal bench span 8 to 30 over its 120 samples (clean-clone CI
run of 2026-12-20), so the top of the range is close at slow_cold.

2. Coupling coils
=================

The first coil set was fitted to the stages' Y-parameters at the typical
corner alone. After trim it gave S21 of 18.0 dB at typical but 11.3 dB at the
slow corner, 1.3 dB from the limit (scratch sp runs with a trim search). The
slow corner loses gain to lower fT at 105 C and to the 10 % larger cap_cmim,
which tunes the coils down. The coils were refitted to the stages measured at
all four corners, maximising the least S21 at 60 GHz under a 26 dB ceiling at
any frequency and a return-loss floor of 10 dB. The result is T1 214/374 pH,
T2 344/675 pH and T3 458/585 pH with the smallest cap_cmim on each node. The
sp bench now gives 21.2, 14.3, 19.0 and 27.2 dB at typical, slow, slow_cold
and fast.

2.1 Gain match starved the output stage of load
-----------------------------------------------

The coils of section 2 were fitted for gain and return loss only. In the
first sign-off run the pout bench at the slow corner gave a gain drop of
3.29 dB at 5 dBm output and an OP1dB of 1.5 dBm. The coils presented
58 - j59 ohm (differential) to the output collectors, so a 5 dBm output needed
more signal current than the 9.6 mA a side of bias. A scratch transient of
the whole chain also showed the common-emitter devices saturating at the
current peaks, with their collectors pulled to 0.64 V while the cascode bases
sagged by 0.2 V under the common-base base current (105 C, low beta, 1.3 kohm
of divider and feed).

Two changes followed. The coils were refitted with a load-line term that
holds the impedance seen by the output collectors near 200 ohm differential
and the driver's near 300 ohm, at the typical and slow corners. The cascode
divider became 300 ohm over 2 kohm (0.87 vcc, 0.26 kohm source) with 200 ohm
feeds (400 ohm in the driver and the replica), which lifts the cascode bases
at the slow corner and lowers CB Vce at the fast corner. The pout bench at the
slow corner then gave a gain drop of 1.18 dB and an OP1dB of 4.6 dBm (hand run
of ``benches/pout.sp``). A scratch transient at 4 to 8 dBm output showed the
driver compressing as much as the output stage, because its load stayed near
200 ohm, where its 4.8 mA a side cannot swing the voltage that stage 2 needs.

2.2 Driver widened for its swing
--------------------------------

Refits that weighted a 300 to 400 ohm driver load harder did not lift it above
about 210 ohm without pushing the gain at the fast corner past 29 dB, so the
driver was widened from 4 to 6 unit devices a side instead. At the same bias
voltage it carries 7.2 mA a side, 1.5 times the current swing, with its
ballasts and cascode feeds scaled to keep the same drops. The coils were
refitted once more to the new stage (T1 294/276 pH, T2 327/900 pH, T3 886/424
pH). The pout bench at the slow corner then gave a gain drop of 0.96 dB at
5 dBm output and an OP1dB of 5.1 dBm (hand run of ``benches/pout.sp``),
which meets the compression row with little margin. The sp bench gave S21 of
22.8, 15.9, 20.4 and 28.5 dB at typical, slow, slow_cold and fast.

The compression row took three recorded attempts: the gain-matched coils
(3.29 dB), the 200 ohm output load line with the stiffer cascode bias
(1.18 dB), and the wider driver (0.96 dB).

3. Current DAC
==============

Once the output devices were widened for the 3.0 mA nominal current, the DAC
bench read a DNL of 1.56 LSB at the step from code 15 to code 16. The
reference diode, carrying 300 uA, slewed the enlarged gate lines of bit 4 too
slowly to settle within the 200 ns step. The reference current was raised to
1.5 mA (MN3 15 units, MPR 125 units) at the same current density, and the DNL
fell to 0.0004 LSB at typical and 0.002 LSB at slow_cold (DAC bench, hand
runs of ``benches/dac.sp``).

4. Benches and tools
====================

4.1 xschem lost the leaves' own symbols
---------------------------------------

With ``PDK=sky130A`` in the environment the kit's xschemrc stops early, and a
hierarchical leaf (output_core, current_dac) was netlisted with its children
replaced by ``IS MISSING`` comments, while xschem still exited 0 for some
leaves and 10 for others. The Makefile now runs xschem from the schematic
folder with ``PDK=ihp-sg13g2`` and fails on any ``IS MISSING`` line.

4.2 Stepped drive in one B-source
---------------------------------

A B-source of the form ``pwl(time, ...) * sin(...)`` was refused with
"internal check of parse tree failed" whenever a ``.spiceinit`` was loaded,
as it is under signoff. The drive envelope is now a PWL voltage source, and
the B-source multiplies ``v(envelope)`` by the carrier.

4.3 Drive steps polluted by the next edge
-----------------------------------------

The first pout deck ramped to the next amplitude in the last 100 ps of each
step, so the settled tail of a step held the next step's edge and the
analysis found no settled window at the slow corner. Each step now opens with
its ramp.

4.4 Overdrive at the fast corner
--------------------------------

With a -5 dBm tone (available power) the system bench stopped at the fast
corner with "timestep too small" in a common-base device of the quad, 0.6 ns
into the tone, where the stage is driven far into saturation at 28 dB of
gain (first sign-off runs). The large tone of the system bench is -12 dBm,
which drives every corner into compression and completes. Survival of a
heavier overdrive is not shown by any bench yet.

5. Replica matching under the kit's mismatch model
===================================================

``make npn-spread`` runs one npn13G2 at Nx 1 and one at Nx 8 at the same
VBE over the same 30 seeds of the kit's mismatch model. It printed a
collector-current sigma of 9.96 % at Nx 1 and 10.21 % at Nx 8, with worst
deviations of 19.6 % and 23.8 %. The kit draws one area factor for each
instance whatever its size, so a larger device is no better matched. The
replica is 4 unit instances against the quad's 16, so its ratio to the quad
spreads by about 5.6 % (1 sigma) under this model, about 12 % at the worst of
30 samples.

The iq_trim row was measured with the kit's model as it is. The clean-clone
CI run of 2026-12-20 gave a worst error of 10.94 % (fast corner, 2.3 V,
sample 7) with 12 of the 120 samples above the 8 % limit. A given seed gives
nearly the same error at every corner (sample 7 is the worst at all four),
which marks the replica-to-quad area draw as the cause rather than the
corner. Without mismatch the same bench trims to within 1.98 % at every
corner at 2.3 V (row iq_trim_nominal). The row stays in ``signoff/pending``
with a reason starting 'tool:'. Sensing the quad's own current is kept as a
later calibration mode.

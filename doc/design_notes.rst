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
operating-point trim search then landed on codes 9 to 22 across the four
corners (sp bench), inside the 0 to 31 range. Under the kit's mismatch model
the codes of the cal bench spanned 8 to 30 over its 120 samples (clean-clone
CI run of 2026-12-20), so the top of the range was close at slow_cold.
Section 14 gives the reference stack that replaced this one.

1.3 Follower sinks of two units
-------------------------------

Each follower sink was one unit on the lower reference diode, so one area
draw of the kit's mismatch model set that side's follower current, and the
trim, which reads the sum of both halves, cannot correct a split between
them (design review, finding F5). Each sink is now two units. The stacks
were resized so that a sink still carries 1/8 of the DAC current and a quad
unit still runs at I_DAC / N_upper x N_follower / N_sink, the DAC current to
first order. The following table gives the bias cell before and after, each
unit its own instance.

=====================  ======  =====  =====================
Group                  Before  After  Current a unit, after
=====================  ======  =====  =====================
Upper reference diode  8       5      I_DAC / 5
Lower reference diode  8       16     I_DAC / 16
Follower, a side       8       10     I_DAC / 80
Sink, a side           1       2      I_DAC / 16
All units              34      45
=====================  ======  =====  =====================

Four upper units with eight followers a side keep the same ratio, because
Vbe at I/4 plus Vbe at I/16 is ideally twice Vbe at I/8. The ohmic drop of
the upper units at twice the density raised fb by 4.6 mV at a fixed 2.56 mA,
however, and lowered the DAC current at the replica's balance by 9.3 %,
10.6 % and 8.4 % at typical, slow and fast (scratch runs of the core bench).
That is three to four trim codes towards the bottom of the range, where fast
already needs code 7. With five upper units the stacks' densities add up
(1/5 + 1/16) nearly as those of 8 + 8 do, and ten followers a side keep the
ratio. Six upper units with twelve followers a side, which would split
evenly between the halves of the drawing, moved the DAC current by +2.9 %
at typical.

The runs that follow are ``signoff sim`` with ``--schematic`` on the
working tree at commit 0b703be with its uncommitted changes. The previous
cell was put into a scratch copy of the netlists. The following table
compares the two cells in the core bench and the cal bench.

=====================================  ======  ======
Figure                                 Before  After
=====================================  ======  ======
DAC current at balance, typical, mA    2.563   2.500
DAC current at balance, slow, mA       3.245   3.149
DAC current at balance, fast, mA       2.192   2.144
Replica balance error, typical, %      0.106   0.106
Replica balance error, slow, %         0.154   0.154
Replica balance error, fast, %         0.096   0.096
Trim code, typical, 2.5 V              11      11
Trim code, typical, 2.3 V              13      12
Iq after trim, 2.5 V, mA               18.84   19.17
Iq error after trim, 2.3 V, %          0.03    0.60
DC power, 2.5 V, mW                    132.2   134.0
DC power, 2.3 V, mW                    124.0   122.9
=====================================  ======  ======

The DAC current at balance fell by 2.2 to 3.0 %, less than one 3 % code
step. Both cells trim to code 11 at 2.5 V, where the new one gives 1.7 %
more current, and the power differs only by where the trimmed current falls
within a code step.

``make half-ratio`` records the quad's p/n half-current ratio at the slow
corner over the 30 fixed seeds. Its bench (``benches/half_ratio.sp``) runs
the trim search of the other benches and one operating point, and reads
each half's current in its output lead, in about 8 s a seed. Its
half_ratio row names the seed farthest from 1 as the worst. The same bench
with the previous cell, and both cells on a second draw (``--seed 1``, seeds
10001 to 10030), gave the following.

================  ============  ============  =============  =============
Figure            Before, 1-30  After, 1-30   Before, 10001  After, 10001
================  ============  ============  =============  =============
Mean              0.998         1.016         0.995          0.995
Sigma             0.040         0.059         0.050          0.039
Least (seed)      0.909 (26)    0.921 (12)    0.875 (10030)  0.905 (10013)
Greatest (seed)   1.059 (25)    1.181 (21)    1.090 (10017)  1.084 (10016)
================  ============  ============  =============  =============

The split did not narrow, because in the amplifier the sinks hardly set
it. The secondary of T2 (11.1 ohm) joins the quad bases at DC, so both
halves run at one Vbe and share their current by area. One sink unit at
1.1 times its area (m = 1.1, no mismatch, slow, after trim) moved the ratio
by 0.15 % with the previous cell and 0.07 % with the new one, while one quad
unit moved it by 1.23 % (scratch operating points). The spread is thus the
quad's own, about 4 x 1.23 = 4.9 % for its 16 units, and the four columns
agree with that within the sampling error of 30 seeds. On seed 21 the p
half's eight units drew 8.594 in area and the n half's 7.264, a ratio of
1.183 against the 1.181 measured. Note that a seed draws other values once
the bias cell has more units, because the cell comes before the quad in the
netlist, so the before and after columns of one draw are not the same
samples. On the core bench alone, whose quad bases are not joined, one sink
unit moved the ratio by 3.6 % with the previous cell and 1.8 % with the new
one, against 1.14 % for a quad unit (at a fixed 2.5 mA from the DAC).

Seed 21 is the worst of the record. ``signoff sim`` draws seeds 1 to N for
N samples and cannot run one seed alone, so pout ran at slow with
``--samples 21`` beside its run without mismatch. Each of the 21 seeds found
the same trim code in pout as in the half_ratio bench. The following table
gives pout at slow for both cells without mismatch and for the new cell on
seed 21.

========================  ======  =====  ==============
Figure                    Before  After  After, seed 21
========================  ======  =====  ==============
Trim code                 19      18     18
S21, dB                   18.56   18.39  18.63
Gain drop at 5 dBm, dB    0.352   0.379  0.410
OP1dB, dBm                7.30    7.19   6.39
Bias climb, mV            12.4    11.2   11.6
========================  ======  =====  ==============

Over seeds 1 to 21 the gain drop ran from 0.368 to 0.531 dB and the OP1dB
from 6.03 to 7.27 dBm, both worst at seed 10 (ratio 1.099), so the split is
not the only draw that moves compression. The new cell costs 0.17 dB of S21,
0.03 dB of gain drop and 0.11 dB of OP1dB at slow, from the two further
followers and the second sink unit on each bias node. Four upper units with
eight followers a side read 18.51 dB, 0.350 dB and 7.31 dBm at code 15
(scratch copy of the netlists).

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
first cut's replica was 4 unit instances against the quad's 16, so its ratio to the quad
spreads by about 5.6 % (1 sigma) under this model, about 12 % at the worst of
30 samples.

The iq_trim row was measured with the kit's model as it is. A given seed
gives nearly the same error at every corner, which marks the replica-to-quad
area draw as the cause, so the 120 samples of the row are 30 draws. The
quad's own 16 units spread 2.5 % (1 sigma) before any replica is counted,
and with the trim's 3 % step a replica of any size, even one powered only
during calibration, leaves the worst of 30 draws above 8 % about half the
time. Three attempts are recorded (section 6.6): a 4-unit replica on the
first cut (worst 10.94 %, 12 of 120 above 8 %), the same on the extracted
core at typical (14.38 %, 6 of 30), and an 8-unit replica on the extracted
core (10.66 %, 11 of 120). The row is therefore marked out of reach in the
locked limits and stays printed as unmet. Reaching it needs the quad split
into more units at lower current density, a redesign of the RF output stage
kept for a later pass, as is sensing the quad's own current. On the redrawn
core the row read 11.82 % with 11 of 120 samples above 8 % (sign-off run
at commit 3699141), and without mismatch 1.44 % at worst. With the present
reference stack it reads 14.50 % with 15 of 120 above 8 %, and 2.52 %
without mismatch (section 14.7).

6. Second design pass
=====================

The first cut met the compression row with no margin, and only against the
lowest drive step. The second pass added estimated wire loads, split the
cascode bypasses into cap_rfcmim units, and worked towards the schematic
targets of the plan before the core was drawn. Runs marked *scratch* were
hand runs of the leaves' netlists with the kit's corner models; the pout
figures are from the project's pout deck (transducer gain against the
deck's own S21) unless they say otherwise.

6.1 Compression came from the ballast, not from headroom
---------------------------------------------------------

Lowering the cascode bases from 0.87 to 0.76 vcc moved the gain at the 5 dBm
step by only 0.1 dB at slow (scratch stepped-drive runs at a 1 ps step, gain
read against the lowest step). A break-down of the gain by stage showed the
driver compressing as much as the output stage (0.47 and 0.40 dB at 5 dBm),
with neither common-base device below 0.45 V Vce. The cause was the ballast.
The rectified base current of each stage flows through its ballast (250 ohm
a side in the quad, 333 ohm in the driver), so the DC base voltage falls as
the drive rises, and the follower sees too little of the base swing to climb
(2 mV at the top step).

Ballasts of 100 / 133 ohm and 40 / 53 ohm (quad / driver) were tried
(scratch, slow). The gain at 5 dBm against the lowest step went from -0.93 dB
to -0.37 and -0.05 dB, and the bias node climbed 15 mV. At slow_cold and fast
the smallest ballast expanded the gain by up to 0.63 dB, because the junction
gain rises more steeply when cold. 70 / 93 ohm balances the two (-0.09 dB at
slow, +0.12 dB at slow_cold, scratch) and was kept. The quad ballast is four
280 ohm rppd units in parallel, and the replica's is one such unit a side,
so the replica keeps the quad's current density through the same unit. The
cascode bases were set to 0.80 vcc, which keeps the resting common-base Vce
at or below 1.5 V at 2.7 V.

6.2 Wire loads detuned the coils
--------------------------------

With the estimated wire loads (10 fF on the bases, 15 fF on the collectors,
17 fF on the emitter midpoints and 18 fF on the cascode bases, taken from the
first extraction of the drawn core) and the split rfcmim bypasses, S21 at
slow fell from 14.8 to 11.8 dB (scratch sp run). The coils were refitted by a
scratch script that drives ngspice in pipe mode at all four corners at once,
altering the inductances (each series R follows its L for Q 15, and the
centre-tapped halves carry their share of the winding's loss) and reading S21
and the return loss from 20 to 100 GHz.

The first refit maximised the least S21 at 60 GHz and left the output
collectors a load of 325 to 338 ohm (differential, T3 with its 100 ohm load,
60 GHz). The pout deck on those coils gave a gain drop of 1.75 dB and an
OP1dB of 3.9 dBm at slow (scratch netlists). A load-line term was then added:
at 238 ohm the drop was 0.57 dB and the OP1dB 6.29 dBm, and the final refit
holds 205 to 215 ohm at every corner with S21 of 22.1, 15.7, 19.8 and 27.7 dB
(fit figures). The coils are T1 254 / 190 pH, T2 279 pH across its primary
(two 98 pH halves, k 0.42) / 443 pH, and T3 903 pH across its primary (two
299 pH halves, k 0.51) / 435 pH.

6.3 Quiescent current after the freeze
--------------------------------------

The follower's only load in the first cut was a 4 kohm pull-down, so the
quad current followed VB / R and the base current. A scratch run trimmed at
-40 C (slow process, 2.3 V), held the code and warmed the die: the quad
current rose from 18.9 mA to 20.5 mA at 105 C, +8.0 % of the 19.2 mA target.
Each follower was given a sink unit on the lower reference diode (one unit,
one eighth of the DAC current, about five times the base current), so that
the loop set Iq = 8 x I_DAC x N_follower / N_upper-diode a side to first order.
With 6, 7 and 8 follower units a side the drift from -40 to 105 C was +0.8,
+2.4 and +3.8 % (scratch), the rest coming from the base current still in the
follower. Eight units were kept, because they put the needed code near the
middle of the range at slow_cold. The drift bench held the case as the row
iq_drift, at the slow process alone: on the extracted core with the 8-unit
replica it read 0.73 % (signoff sim at slow, trimmed at -40 C, read at
105 C). That row missed the other processes and the other direction, where
the held code left its window by up to 13.8 % (section 14). The followers'
collectors sit behind 1.5 kohm, which holds their resting Vce under 1.6 V at
2.7 V.

6.4 Trim range against the HBT corner
-------------------------------------

With the sink the quad current is linear in the DAC current, and the code
that the trim needs moved from 1 (fast) to 21 (slow_cold) of the 0.70 to 1.32
range (scratch operating-point trim search). Swapping only the HBT corner at
fast moved it from 1 to 15, so the HBT corner and not the supply or the
temperature sets the spread. The DAC was widened to 60 uA x (25 + 1.5 code),
0.53 to 1.51 of its code-15 current in 3 % steps. The needed codes became 7,
11, 18 and 20 at fast, typical, slow and slow_cold (scratch), with the DAC
bench at slow_cold giving a DNL of 0.004 LSB.

6.5 Bias climb lost to the drawn bias net
-----------------------------------------

On the extracted core the pout deck at slow read a bias climb of 3.1 mV at
the top step, against 19 mV on the schematic with estimated wire loads. The
first drawn core carried 132 fF on vbp and 83 fF on vbn, which is about 20 ohm
at 60 GHz and shorts the swing at the follower emitters, so they barely
rectify. The compression figure hardly moved (0.61 against 0.57 dB), because
the climb at 5 dBm output is small in both. The followers were redrawn
beside the ballasts, and vbp and vbn fell to 19 fF each in the extraction. The pout
bench on the new extraction read a climb of 9.8 mV at slow (clean-clone CI
run at ccf090f).

The lift that the adaptive bias gives was measured on the schematic
netlists with the estimated wire loads at slow, with the pout deck run twice
on the same code (19): once as designed, and once with 10 uF added on vbp
and vbn in a scratch copy of the bias cell, which holds the bias node at its
quiescent value. Adaptive, the gain drop at 5 dBm was 0.49 dB, the OP1dB
6.66 dBm and the climb 14.5 mV at the top step. Held, they were 0.84 dB,
5.51 dBm and 0 mV. The lift is 1.15 dB, short of the 1.5 dB target.

After the T3 tuning loss of 6.9 the same pair of runs (``signoff sim`` of
pout at slow with ``--schematic`` in scratch copies, default solver) read
7.57 dBm adaptive and 6.23 dBm held, a lift of 1.34 dB, with a gain drop of
0.36 dB adaptive. The hold also lowers S21 (16.39 against 15.23 dB), because
the 10 uF puts the ballast to AC ground at the quad bases. Three sizing
attempts followed, each in the stage-2 bias cell or the quad of the scratch
netlists, each a pair of runs at slow:

1. The follower sinks degenerated by one 280 ohm rppd unit, which cuts
   their current to about a third: 8.08 against 6.21 dBm, a lift of
   1.86 dB, climb 17.2 mV. The lower follower current raised vbp, so the
   trim code fell from 19 to 6 at slow; at fast, whose code is 7 now, it
   would fall below 0. Not kept: the bias ratio would have to be redrawn to
   bring the code back into range.
2. The quad ballast cut from four to six 280 ohm units a side (47 ohm), and
   the replica's from two to three, which keeps its current density: 8.06
   against 6.16 dBm, a lift of 1.89 dB, gain drop 0.25 dB, climb 19.6 mV.
   At slow_cold the drop was 0.11 dB (0.21 dB with 70 ohm) and at typical
   0.09 dB. At fast the top step (+6 dB, 1.57 V peak out) did not settle:
   its amplitude wandered between 1.5625 and 1.5783 V over the last 1.5 ns,
   0.09 dB, where the 70 ohm ballast held it within 0.03 dB, so the pout
   post stopped with "does not settle within 0.05 dB". Not kept: an
   envelope mode of the bias loop is less damped with the smaller ballast,
   and pout would fail at fast.
3. The follower sinks removed: the trim code fell to 0 at slow, out of
   range (7.77 against 6.53 dBm, 1.24 dB). Not kept.

The target is reachable by attempts 1 and 2, but each needs a further
change (the bias ratio, or damping of the bias loop's envelope mode) and a
redraw of the core, which this pass does not make. The drawn core keeps
70 ohm and the full sink.

6.6 Replica size
----------------

With 4 replica units against 16 quad units the iq_trim row missed on the
extracted core at typical with the kit's mismatch: worst 14.4 % (sample 9),
6 of 30 samples above 8 % (signoff sim of the cal bench, 30 samples). An
8-unit replica (Rs of 8 units, 140 ohm ballast a side) was run on the
schematic at typical with the same 30 seeds: worst 11.10 % (sample 23), 3 of
30 above 8 %, quiescent power 132.2 mW (signoff sim of the cal bench). It is
the better of the two and was kept, at 11.5 mW more than the 4-unit replica.
The spread follows 10 % x sqrt(1/16 + 1/N_replica). A larger replica costs
no quiescent power once it is powered down after done, but the quad's own
2.5 % leaves the worst of 30 draws above 8 % about half the time whatever
the replica (section 5).

6.7 A planted bypass that mu does not catch
-------------------------------------------

The planned circuit fault shrinks the driver's cascode-base bypass 100 times
(each rfcmim unit 1.05 um square). On scratch netlists the sp bench still
gave mu of 1.025 at fast and 1.021 at slow_cold, and the even-mode bench read
0.081 at typical, because the 270 ohm cascode feed and its divider leave the
bases well damped. The fault stays planted against mu and is listed as a miss.

What the small bypass does change is the cascode base's swing. An AC point
at 60 GHz with the input port driven (scratch runs of the sp deck, typical,
extracted core) read the driver's base at -37.8 dB of its collector swing
with the drawn bypass and at -7.4 dB with the planted one, and the output
stage's base at -36.7 dB. The sp bench now prints the worse stage's ratio,
the project row cascode_base_ground holds it at -20 dB or less, and the
same patch is planted a second time against that row (fault
bypass_units_base).

6.8 Overdrive
-------------

The pout deck was run 8 dB harder (steps from 22 dB below to 14 dB above the
5 dBm drive) on the schematic netlists with estimated wire loads, printing
the peak collector-emitter voltage of each device class at every step
(scratch runs). At slow the gain fell 3.2 dB at -3.8 dBm available power
(8.8 dBm output), where the peaks were 1.03 V (driver common emitter), 1.87 V
(driver common base), 1.01 V (output common emitter) and 2.48 V (output
common base). The run went on to +3.2 dBm available, 9.5 dBm out and 9.5 dB
of compression, with the output common base peaking at 2.70 V. The kit's
model states vce_max 1.6 V and vbc_max 5.1 V for npn13G2. The common-base
devices exceed vce_max under drive, while their collector-base voltage stays
near 1.9 V, far below vbc_max, and their bases are held at RF ground by the
bypass.

``make overdrive`` now records the same run on the extracted core at fast
and slow, and ``make survival`` drives -2 dBm available at fast for 5 ns.
The peaks at 3 dB compression are given in the following table
(``signoff sim``, commit 44933c0, transient at a 1 ps step, settling band
0.2 dB because the top steps' amplitude wanders deep in compression).

=================================  ===========  ===========
Figure                             fast         slow
=================================  ===========  ===========
3 dB compression, output           10.60 dBm    8.28 dBm
Available power there              -14.21 dBm   -4.72 dBm
Driver common emitter peak Vce     1.28 V       1.02 V
Driver common base peak Vce        1.78 V       1.82 V
Output common emitter peak Vce     1.49 V       1.05 V
Output common base peak Vce        3.01 V       2.45 V
=================================  ===========  ===========

The survival run (records configuration, commit 44933c0, fast, Gear
integration) gave 8.70 dBm out, a peak Vce of 4.25 V and a peak
collector-base voltage of 3.28 V on the output common-base devices (2.31 V
on the driver's), below the kit's vbc_max of 5.1 V. The output stage's
supply current was 4.1 % above its quiescent value 25 ns after the drive
stopped and within 0.001 % of it 200 ns after, so the row survival is met.
Both records were run again at commit f800cbe, with the default solver and
the shared trim search of 7.7: the overdrive figures above were the same,
and survival read 8.70 dBm out, peaks of 4.25 V (Vce) and 3.27 V
(collector-base), +4.14 % at 25 ns and 0.0002 % at 200 ns.
They were run a third time at commit 190bec1, with the ten pout steps and
the trim search's options of 7.8. Fast gave the figures of the table. Slow
reached 3 dB compression at 8.24 dBm out (-4.75 dBm available), with peaks
of 1.03, 1.82, 1.06 and 2.43 V. With the drive 8 dB harder no step now lies
between 22 dB below and 3 dB above the 5 dBm drive, so this record's own
OP1dB and gain-drop prints at slow (0.86 dBm, 1.23 dB) interpolate across
that gap and are not figures of the amplifier. The pout bench of CI keeps
its steps around OP1dB. Survival read 8.72 dBm out, peaks of 4.26 V and 3.27 V, +4.15 % at
25 ns and 0.0003 % at 200 ns.
No kit limit judges the common-base devices' Vce of 3 to 4 V with their
bases at RF ground.

6.9 Stability margin at 150 GHz
-------------------------------

The least mu sat at the top of the sweep (1.0218 at slow, 150 GHz), where it
is about 1/\|S22\| of the nearly lossless output network (design review,
finding D4). Loss at 150 GHz was added in series with each output tuning
capacitor of T3. Three attempts were run, each with S21, mu and, where the
margin allowed, the pout compression at slow.

1. An ideal series resistor (scratch sp runs, typical): 3 ohm gave mu 1.175
   for 0.26 dB of S21, and 6 and 10 ohm gave 1.246, now least at 1 GHz.
2. A 3 ohm rsil (10 x 3 um) in the schematic (``signoff sim`` at every
   corner): mu 1.130 to 1.221, but S21 fell 0.53 dB at slow, the gain drop
   at 5 dBm rose from 0.52 to 0.76 dB and OP1dB fell from 6.59 to
   5.57 dBm, below the 6.0 dBm target. The resistor carries the tuning
   capacitor's whole 60 GHz current.
3. A resistor across a short strap inductor, which passes most of the 60 GHz
   current and leaves the resistor to load the capacitor at 150 GHz. With
   6 ohm across 8 pH (``signoff sim`` at every corner) mu was 1.17 to 1.19
   and S21 fell 0.21 to 0.25 dB, but the gain drop at slow was 0.608 dB,
   just over the 0.6 dB target (OP1dB 6.14 dBm). With 4 ohm across 6 pH
   (scratch runs) mu was 1.134 at fast and 1.136 at slow_cold, and at slow
   S21 was 15.99 dB, the gain drop 0.586 dB and OP1dB 6.23 dBm.

The last is kept: a 4 ohm rsil (7.5 x 3 um) across a 6 pH TopMetal1 strap,
1.0 ohm at 60 GHz and 2.7 ohm at 150 GHz. The README gives its figures from
the sign-off run.

7. Benches
==========

7.1 Frequency warping of a fixed-step transient
-----------------------------------------------

The trapezoidal rule at a fixed step h answers a tone at f as the circuit
answers tan(pi f h) / (pi h). At 1 ps and 60 GHz this is 60.72 GHz, so the
lowest pout step read 0.33 dB under S21 at slow and 0.20 dB over it at fast,
and step limits of 2 and 5 ps read 0.40 and 0.63 dB low at typical. The pout
deck holds the step at 1 ps and drives the tone at 59.3042 GHz, which the
rule maps to 60 GHz. The lowest step then agrees with S21 within 0.006 dB.

7.2 Code steps under the large tone
-----------------------------------

With the keep-searching test patch, the code step at the first edge after
done stopped the system transient at typical ("timestep too small" in a quad
device). The bench therefore holds each clock edge under the small tone and
runs the -12 dBm tone between them. The patched run then completes and reads
code_moves 2 (``make keep-searching`` at commit 44933c0, RF in two bursts
as in 7.4, extracted core).

7.3 Inner nets of the extracted core
------------------------------------

The first pout run on the extracted core stopped with a singular matrix at
xquad.mp. The extraction is flat and names that net xquad_mp, so the probe
made a new floating node. The benches now probe the core's inner nets by
their extracted names.

7.4 Run time
------------

On the extracted core with the rfcmim networks one calibration run took 75 s
of analysis (3516 time points, 11,000 iterations), against 17 s for the first
cut. Factoring took 26 s of it. With KLU the same run took 45 s and gave the
same code and error, so the configuration selects KLU. A profile (perf) of
a scratch system run at typical put 27 % of the samples in the PSP model of
the DAC and comparator devices, which carry no signal under RF but are
evaluated at every step.

The clean-clone CI run at commit 8cd2db5 spent 389.5 CPU-minutes in ngspice
and 94 minutes in all. The system bench took 46 to 76 minutes a corner. Split
runs at typical showed where the time went. The calibration up to done took
51 s (3679 time points). Under the -30 dBm tone the step control took 0.7 ps
steps, about 17 s a nanosecond. Under the -12 dBm tone, which drives the
output past its 1 dB point at typical and fast, it took 0.23 ps steps with
27 % of the steps rejected, about 58 s a nanosecond. The 38 ns of large tone
between the two edges cost more than half of each run.

Three changes followed. The system bench now runs RF in two bursts, each
holding one rising edge after done under the small tone, and the large tone
for 5 ns after the first edge (the bias node settles within 0.11 ns of a
drive step in pout). The calibration runs with a 5 ns step limit in place of
1 ns, which gave the same code, current and power at typical and took 38 s
against 51 s. The pout steps above -5 dB are 2 ns long in place of 3 ns
(1.5 ns since 7.7). A
smooth clock source without breakpoints took 35 % fewer time points, but the
step control then placed no points on the clock edges, so the logic saw each
edge up to a step late, and the pulse source was kept.

With these changes (``signoff sim``, one run folder each, six to eight runs
side by side) the system bench took 737 s at typical, 464 s at slow, 554 s at
slow_cold and 628 s for system_ground at typical, with the same figures as
before within 0.4 mV and 0.01 dB. At fast it took 892 s and read 28.10 dB,
code_moves 0 and a 35.2 mV climb. pout took 440 s at slow and 561 s at fast.

7.5 Operating points at the crossed corners
-------------------------------------------

The sp bench stopped with slow transistors and fast passives (ss, hbt wcs,
res and cap bcs, 2.3 V, 105 C). The trim search's operating point failed in
gmin stepping, source stepping and the transient fallback, with singular
matrices at comparator and bias nodes and a NaN in an HBT's self-heating
limit. More gmin and source steps (50 each) did not help. A 1 Tohm shunt
from every node to ground (``rshunt=1e12``) let that run converge, with code
17, S21 16.40 dB and mu 1.0256, but the same shunt made the first operating
point fail at the slow corner, in sp and pout, so the code read 31 there
(clean-clone CI run at commit 9938ba8, stopped). Scratch runs of the trim
search alone showed no pattern. Shunts of 1 Gohm and 100 Gohm converged at
both corners, while 10 Gohm and no shunt failed at the crossed corner. Three
of the 120 calibration samples of the clean-clone CI runs at commits ccf090f
and d54d034 also ended without an operating point.

After the T3 tuning loss of 6.9 the even_mode bench at slow and one
calibration sample (slow, sample 30) lost their first operating point
without a shunt (clean-clone CI run at commit c797ae3). Scratch runs of the
operating points alone, on the decks of the six runs that had failed in the
last two CI runs, converged in every case with a 100 Gohm shunt, while
1 Gohm lost one calibration sample. Both configurations now carry the
100 Gohm shunt (25 pA at 2.5 V). Convergence stays sensitive to changes this
small, so only a whole CI run shows that every operating point was found.
In the clean-clone CI run at commit ded5415 every bench found its operating
points except one calibration sample (slow, sample 17).

7.6 A bench that logged no time
-------------------------------

The core bench of the drawn core's configuration had no ``rusage`` line, so
``tools/bench_times.py`` listed its three runs as "no time logged" and exited
1, as it must for a run it cannot account for. Every CI run since the bench
was added therefore ended with exit status 1, also when both sign-off runs
ended PASS or OPEN. The deck now logs its time.

7.7 CPU time of a CI run
------------------------

The clean-clone CI run at commit ded5415 spent 174.6 CPU-minutes in the
benches that ``tools/bench_times.py`` listed, and a further 12.2 in the sp
reruns of the two planted faults, which the tool did not list: 186.8 in all,
against the 150 that CI may take. It now lists the faults' runs too. Scratch
runs of the decks that ``signoff sim`` wrote (one ngspice run each, typical
unless named) showed three causes and their mends.

1. Mixed-signal decks ran with trtol 1. ngspice cuts the truncation-error
   tolerance from 7 to 1 when a deck holds XSPICE devices, as the logic's
   co-simulation is, and ``set xtrtol`` overrides it. One calibration run
   took 27.8 s at 1 and 22.9 s at 7 (2187 against 1662 time points) with the
   same code (14), trimmed error (1.703 %) and power (126.61 mW), so the cal
   bench ran at 7, until the redrawn reference stack stopped it at fast at 7
   and it went back to 1 (section 14.6). The system bench's small tone is sensitive to it: its
   transducer gain at typical read 22.345 dB at 1 (CI run at ded5415),
   22.349 dB at 2 (384 s), 22.300 dB at 3 (332 s) and 21.911 dB at 7
   (260 s), against 603 s at 1 in CI and S21 22.277 dB. The system benches
   run at 2.
2. Each operating point took a gmin stepping of about 2000 iterations with
   KLU, and a trim search takes six of them: about 110 of the 127 s of an
   sp run at typical went to its nine operating points. The default solver
   (Sparse 1.3) found the same points in about 600 iterations (1.8 s against
   5.1 s for one point of a calibration run), and the sp run then took 53 s at
   typical, 39 s at slow_cold and 44 s at fast with the same figures. Over
   long transients KLU stays faster: even_mode took 46 s with KLU and 85 s
   without, pout 340 and 366 s, the system bench 384 and 492 s, and a
   calibration run 22.9 and 23.2 s. KLU also failed where the default
   solver did not: the calibration sample without an operating point in
   the CI run at ded5415 (slow, sample 17) converged with the default
   solver and trimmed to 1.46 %, and a scratch pout run at slow on the
   core's schematic lost the trim search's third operating point with KLU.
   The configuration therefore uses the default solver, and only the system
   benches, one operating point and a long transient, choose KLU in their
   deck. With the default solver all 120 calibration samples found their
   operating points (``signoff sim`` of the cal bench at each corner, worst
   trimmed error 10.66 %, 11 samples above 8 %, as in CI).
3. A search on one DC sweep of the code, each point starting from the last,
   took 66 s at typical against 127 s, but at -40 C the continuation failed
   at every point, even between two sweep values of the same code, and each
   point fell back to a full gmin stepping: sp took 303 s at slow_cold and
   drift 156 s against 51 s. The search stays on separate operating points,
   one for each trial code, now in one include (``benches/trim.inc``) that
   sp, pout, even_mode, drift and survival share, with the code set through
   one source (``benches/analog.inc``).

The clean-clone CI run at commit 9e5f98d took 21 minutes and 137.6
CPU-minutes, the faults' reruns included: cal 45.7, system and
system_ground 39.1, pout 28.7, the faults' sp reruns 8.2, even_mode 6.0,
comparator and dac 6.7, sp 3.1 and drift 0.2; the drawn core's own
configuration took 0.2 more. Every row's figure was unchanged but the
system gain, whose small tone now reads within 0.07 dB of S21 at typical
and within 0.33 dB at the other corners (15.66 against 15.99 dB at slow),
where trtol 1 held it within 0.16 dB. All 120 calibration samples found
their operating points.

That run's total was 137.6 CPU-minutes, and a second clean-clone run of the
same decks (commit 26383ac) took 146.0, the calibration bench alone 57.0
against 45.7: its 128 runs time differently as they share the cores with
the long benches. Two cuts were tried for margin (commit 5784aba):

- The pout drive steps are all 1.5 ns long, in place of 2 ns above -5 dB,
  which leaves at least 46 periods after the output settles. The gain drop
  at 5 dBm moved by at most 0.007 dB: 0.593 against 0.586 dB at slow (OP1dB
  6.21 against 6.23 dBm), 0.295 against 0.293 dB at slow_cold, 0.097
  against 0.091 dB at typical and 0.027 against 0.034 dB at fast, and every
  step passed the post's settling test (clean-clone CI run at 5784aba). pout
  took 21.7 CPU-minutes there, against 29.0. This cut is kept.
- The reset before calibration was cut from 210 to 60 ns, with the system
  bench's RF bursts moved 150 ns earlier. At slow the calibration gave the
  same code, error and power, and the system bench the same figures at
  typical and fast (``signoff sim``), but in the clean-clone CI run at
  5784aba one calibration sample (fast, sample 4) stopped at 1.73 us with
  "timestep too small" in the driver, where the runs at ded5415, 9e5f98d
  and 26383ac had found every sample, and the calibration bench took 56.5
  CPU-minutes against 57.0. The 210 ns reset was restored.

The clean-clone CI run at commit 148b48e, with the 210 ns reset and the
1.5 ns pout steps, found every calibration sample and gave the figures of
the run at 9e5f98d, but for pout's, above. It took 24 minutes and 160.3
CPU-minutes: cal 65.9, system and system_ground 40.1, pout 26.4, the
faults' sp reruns 9.4, even_mode 6.6, comparator and dac 7.0, sp 4.7 and
drift 0.3. The four clean-clone runs of these decks therefore took 137.6,
146.0, 137.2 and 160.3 CPU-minutes, and the calibration bench's 128 runs
45.7 to 65.9, with the same time points in each. ngspice counts processor
time, which grows with the load on this machine's cores: the same
calibration run took 23.2 s in one scratch run and 29.4 s in another,
started beside two other runs. The total is therefore
within 150 in three of the four runs and not in the last, and the margin
that the aim asks for is not there yet. The next step is the calibration
bench's own cost; a 10 ns step limit in place of 5 ns changed its code
(11 against 14, scratch run at typical) and was not taken.

7.8 Bench cost, and solver settings that lose runs
--------------------------------------------------

Scratch runs on the decks that ``signoff sim`` wrote at commit 31d9799 (one
ngspice run each, typical unless named) showed where the time of each bench
goes.

- A calibration run placed 1604 time points, 1100 of them within 4 ns after
  a clock edge: each edge is a breakpoint at both ends of its 1 ns ramp, and
  after each the step doubles six times from 0.08 ns back to 5 ns. Its
  operating point took 2.6 of 38 s. A profile (perf) put 19 % of the time in
  the PSP model of the DAC and comparator devices and 10 % in the maths
  library.
- An sp run spent about 80 % of its time in its seven operating points. Each
  fails its plain Newton attempt, which does not converge even in 1000
  iterations, and then takes a gmin stepping of 630 to 770 iterations.
- The comparator bench's 20 ps print step also set its step limit, so it
  placed 50,354 time points over 1 us.

Changes kept (commit 190bec1):

1. The trim search's operating points skip the plain Newton attempt
   (``noopiter``) and start gmin stepping at a factor of 100 in place of 10.
   The seven operating points of an sp run took 4149 iterations in place of
   4987, and the run 38 s in place of 59 s beside it, with the same code and
   figures. Factors of 30 and 300 took 686 and 663 iterations for one
   operating point against 450 at 100. Source stepping alone took 35,653.
   The options sit in ``benches/trim.inc``, so they apply to sp, pout,
   even_mode, drift and survival and not to the calibration and system
   benches (item 4 below).
2. sp no longer runs an operating point of its own before the S-parameter
   sweep, which computes the same point again.
3. The comparator bench takes a 200 ps step limit: 5784 time points and
   5.8 s in place of 56 s, decision time 1.5585 against 1.5583 ns and
   kickback 0.0800 against 0.0799 mV. The DAC bench takes 5 ns in place of
   the 1 ns that its print step set: 28 s in place of 54 s, DNL 0.00042 LSB
   either way and the other figures the same to five digits (20 ns read a
   DNL of 0.00072 LSB and was not taken).
4. pout drops its -15 and -8 dB steps, which no figure reads, and ends at
   15.6 ns in place of 18.6 ns. In a sign-off run in the working tree the
   gain drop at slow read 0.5936 dB against 0.5929 dB.
5. The calibration reads its current 20 to 50 ns after done in place of 20
   to 100 ns and ends at 2.30 us in place of 2.35 us. ``signoff sim`` at the
   four corners without mismatch gave the same trimmed error, code and
   power as the CI run at 148b48e (1.0245 %, code 19 and 127.1 mW at slow).

Tried and not kept:

- **KLU with the same operating-point options.** One operating point took
  380 iterations and 3.0 s in place of 9.8 s. A sign-off run in the
  working tree with KLU in every bench took 123.5 CPU-minutes, but pout at
  slow lost its trim search's fourth operating point in every fallback
  (gmin, true gmin and source stepping, transient), and one calibration
  sample (fast, sample 4) stopped with "timestep too small" at 1.879 us.
- **The operating-point options in every bench.** In a second sign-off run
  in the working tree every bench ran, but calibration sample 16 at fast
  stopped with "timestep too small" at 2.128 us, the rising edge of the
  comparator strobe for bit 0, where no node of the analog circuit moved.
  With the default operating point it runs through, as in every CI run. The
  stops seen so far (fast sample 4 at 1.879 us with KLU and at 1.73 us with
  the 60 ns reset of 7.7, fast sample 16 at 2.128 us) all fall on a strobe
  edge or on the comparator's answer that follows it, the times at which
  the logic's co-simulation exchanges events with the circuit. The gear
  method and a 2 ns step limit each ran sample 16 through; gear took about
  9 % longer than the trapezoidal rule over eight calibration runs side by
  side. The calibration and system benches therefore keep ngspice's
  defaults, under which all 128 calibration runs completed in the CI runs
  at 9e5f98d, 26383ac and 148b48e.
- **A second transient with gear when the first stops.** It gave sample 4
  its code (10) and error (0.462 %), but the sign-off voids every run whose
  log holds an ngspice error, so a run saved that way would still count as
  lost.
- **Truncation-error tolerance 3 in the system benches.** The small-tone
  gain read 22.300, 15.448, 19.574 and 28.131 dB at typical, slow,
  slow_cold and fast against S21 of 22.277, 15.993, 19.920 and 27.810 dB:
  0.55 dB low at slow, where 2 reads 0.33 dB low. The benches stay at 2.

The clean-clone CI run at commit 190bec1 took 19 minutes and 123.1
CPU-minutes, the faults' reruns included, against 160.3 at 148b48e: cal
54.3 (65.9), system and system_ground 33.4 (40.1), pout 19.1 (26.4), the
faults' sp reruns 6.3 (9.4), even_mode 4.3 (6.6), sp 3.4 (4.7), comparator
and dac 2.0 (7.0) and drift 0.4 (0.3). All 128 calibration runs completed.
Every figure was that of the run at 148b48e but for these: the gain drop
at slow read 0.5936 against 0.5929 dB, the comparator's decision time and
kickback moved by at most 0.002 ns and 0.002 mV, the DAC's DNL by at most
0.0008 LSB, and four of the 120 trimmed errors by at most 0.0002 %, each
with the same code.

ngspice's count of processor time depends on the machine's load. One
calibration deck took 14.9 s alone and 19.4 to 20.8 s with eight runs side
by side; another took 38 s alone at 13:20 and 24.9 s alone at 15:05 on the
same day. The cal and system benches, whose decks did not change but for
the calibration's shorter tail, took 18 % and 17 % less than at 148b48e.
Totals of the same decks therefore differ from one CI run to the next: the
four runs before the cuts read 137.2 to 160.3. The cuts above remove about a
tenth of the work (about a quarter of sp's and the faults' reruns', a fifth
of pout's, seven tenths of the comparator and DAC benches' and 2 % of the
calibration's), so on the slowest of those days these decks would
read about 144 CPU-minutes, still within 150 but with little margin.

Two later clean-clone CI runs of the same analog decks, with the logic
benches and the stock flow beside them (commits cac47c3 and f47e714), read
148.4 and 151.8 CPU-minutes, every figure unchanged. The first shared the
machine with scratch runs of the model bench; in the second the
calibration bench alone took 64.5 against 54.3 at 190bec1. The total is
therefore not held within 150 from run to run.

8. Even mode
============

The T2 and T3 primaries are modelled as two halves coupled 0.42 and 0.51, from
a Neumann estimate of two-turn symmetric spirals, so their even-mode
inductance is 34 and 72 pH. Each centre tap carries four 10 um rfcmim units
and four 20 um units behind 40 ohm of rsil, each with a Metal1 return lead of
0.64 ohm and 12 pH. An undamped bank of 6 and 8 units rang with the 120 pH
supply lead at about 10 GHz and read a decay ratio of 0.76 / 0.81 (typical),
so the damped units were added. The even-mode bench kicks each tap with 2 mA
for 5 ps through estimated supply and ground leads, and reads the second
same-sign peak over the first. With one 1 pF bypass a side on a 0.4 ohm /
30 pH return (``tests/faults/even_mode_bypass.sh``) the output stage
oscillated before its kick and the bench read 1, above its 0.3 limit. The
IP carries no decoupling on vcc yet, because the coil cells that hold the
centre-tap decoupling have no vcc pin.

9. Drawn core
=============

9.1 Floorplan and straps
------------------------

The output core is drawn by one Magic Tcl script (``layout/output_core.tcl``)
from the kit's PCells, and every net is an explicit strap whose width follows
its current. The current and width of each strap that carries more than
1 mA stand beside it in the script, within the kit's densities (SG13G2
Process Specification, section 2.15). The drawing is 192 um by 108 um.

The quad's halves stand side by side, mirrored about the symmetry line, with
the common-base row above the common-emitter row. Each emitter rises through
twelve cuts on each of Via2 to Via4 into one ground plate of Metal3 to
TopMetal1 (0.011 ohm a square, stacked) that covers both common-emitter
rows. The plate leaves at both ends into ground columns 6.5 um wide and,
under the replica, into two centre straps 12 um wide, all four landing on the
ground bar at the bottom edge. Each half's bases sit on a Metal1 and Metal2
bus, tapped at its centre by the input lane through a stack of 49 cuts a
level. The collectors rise to a TopMetal2 bus, and the output lanes leave
between the two blocks of bypass capacitors, 12 um apart.

The replica's cascode hangs below the quad, flipped, one unit under each of
the quad's four inner columns a side, so that its emitters share the plate
and its centroid is the quad's. Each replica collector runs straight down to
its own Rs unit, so that no current crosses the Metal3 strap that joins
their upper ends, from which vsense is taken on its own track. Rs's lower
ends join a supply strap fed at its centre from one TopMetal1 via, where
Rr's upper end lands as well (Kelvin). Followers, sinks and reference diodes
stand in blocks beyond the ground columns, and the ballasts, the cascode
divider and the filter under the quad's outer units.

9.2 Leads of the core
---------------------

C-only extraction gives the drawn core no series resistance or inductance,
so ``spice/dhatu_analog.spice`` carries the core's leads, computed from the
drawing. The lanes take their 60 GHz resistance (the 0.37 um skin depth
doubles TopMetal2's 0.011 ohm a square) and the partial self-inductance of a
flat bar, with the mutual of each pair. The following table gives them.

==============  ===========================================  =======  ======
Lead            Drawn                                        R, ohm   L, pH
==============  ===========================================  =======  ======
Input lane      TopMetal2 3 by 47.5 um, k 0.21 to its pair   0.35     31
Output lane     TopMetal2 3 by 50.3 um, k 0.41 to its pair   0.36     34
Ground          two columns and two centre straps in         0.022    5
                parallel
Supply          TopMetal1 3 by 26.6 um, Rs's feed            0.16     15
==============  ===========================================  =======  ======

9.3 Trim against the drawn straps
---------------------------------

The core_dc bench (``benches/core_dc.sp``) simulates the core as a flat
netlist (``benches/core_straps.inc``) with the schematic's devices and every
DC strap of the drawing as a resistor, its layer, width, length and squares
beside it, at the typical sheet and cut resistance of the kit's Magic
extraction deck (Metal2 to Metal5 0.088 ohm a square, Via1 to Via4 9 ohm a
cut). It trims as the calibration does, sweeping the DAC current to the
replica's balance, once with the straps and once with them scaled to 1e-4.
A copy of the extracted core must agree with the flat netlist within 0.01 %,
in the quad current and in the DAC current at balance, the second because
the replica sets the first whatever the bias cell. The flat netlist follows
the drawing by hand. Its row holds the
trimmed quad current within 1 % of the value without straps.

The first drawing missed the row by 1.4 to 2.5 % (typical, slow, fast), and
four causes were found and mended, each shown by runs with groups of straps
scaled down.

1. Metal3 and Metal4 had been cleared over the base buses to cut the input
   capacitance, which left them islands under the replica: its current
   climbed two more via levels and its emitters sat 1.0 mV above the quad's.
   The full plate came back, because the input capacitance costs almost
   nothing (section 9.4).
2. The quad's current flowing out to the columns lifted the plate's centre,
   where the replica sits, by about 0.2 mV (0.9 % at fast). The centre
   straps take part of it straight down.
3. The filter took its reference from the idac track, 13 mV above the
   upper diodes through the track and its vias, and the DAC current at
   balance fell by 27 to 35 %, to code 0 at fast. The filter was moved to
   the upper diodes' bases, which then carried no current.
4. Three upper diodes on the p side against two on the n side drove
   0.1 of the DAC current across the mid track and split the halves by 5 %.
   The lower stack was split nine and seven units, the mid track widened to
   3 um of Metal4 and Metal5, and the drops and lines widened.

Section 14 describes the side blocks as they are now drawn.

``signoff sim`` of the core_dc bench on the extraction at commit 3699141
gave the following.

===========================================  =======  ======  ======
Figure                                       typical  slow    fast
===========================================  =======  ======  ======
Trimmed quad current, with straps, mA        19.33    19.32   19.35
Trimmed quad current, without, mA            19.22    19.23   19.22
Trim shift, %                                0.55     0.45    0.71
DAC current at balance, with / without, mA   2.45 /   3.10 /  2.09 /
                                             2.50     3.15    2.14
Half-current ratio p/n, with straps          0.979    0.979   0.976
===========================================  =======  ======  ======

The review's old values (33 ohm in the ground path and 7.6 ohm in series
with Rs), put into a copy of the flat netlist, gave 18.0 % at typical and
19.1 % at fast, and no balance point at slow, so the row can fail.

9.4 Capacitance of the drawing and compression
----------------------------------------------

The first extraction with the leads gave 1.08 dB of compression at slow
(limit 1 dB), against 0.38 dB for the same netlist with the core from its
schematic. Scratch ``signoff sim`` runs of pout at slow, on the drawings
between commits 0b703be and 152670a with the extraction edited so that
groups of its capacitors were removed (the cell's ``extracted`` key in a
scratch configuration), placed the cause at the outputs.

==============================================  =========  ======
Extraction at slow                              Gain drop  OP1dB
==============================================  =========  ======
As drawn (outp 19.6 fF, 4.7 fF of it to the     0.91 dB    5.19
midpoint)
Without the outputs' capacitors                 0.44 dB    6.89
Without outp and outn to ground only            0.48 dB    6.52
Without their couplings only                    0.74 dB    5.68
Without the inputs' capacitors (24.9 fF)        0.90 dB    5.21
Without the midpoints' capacitors               0.80 dB    5.48
==============================================  =========  ======

The output lanes, first 2 um apart, were moved 9 um apart (outp to outn
from 3.1 to 0.2 fF), and the collector stacks, the midpoint links and the
collector bus were thinned to the widths their currents need. That took the
gain drop at slow from 1.08 to 0.91 dB. The output capacitance of the old
drawing was 16.7 fF. Lowering T3's primary half from 299 pH to 275, 260 and
245 pH (scratch runs) gave 0.82, 0.77 and 0.73 dB, too little for a
redesign of the coil, which was not kept. Removing the output leads gave
0.75 dB and the input leads 0.87 dB with 1.9 dB less S21.

9.5 Straps inside the core as R and L
-------------------------------------

``make straps`` runs sp and pout at slow and fast on the core's schematic
with the quad's straps as R-L ladders (``spice/output_quad_straps.spice``)
and without them. Resistance comes from the kit's sheet and cut resistance
and the cut counts of the drawn GDS, inductance from the partial
self-inductance of a flat bar, and for the base bus from a strap over the
plate with the plate as its return. The lanes and the ground columns are
left out, because the leads carry them.

The first run, on the drawing at commit 152670a, lost 1.86 dB of S21 at
slow and 1.48 dB at fast, nearly all in the input stacks, whose single
TopVia1 and TopVia2 cuts and four cuts a level put 10 ohm in series with each
half's bases. The stacks now hold 49 cuts a level, nine TopVia1 and four
TopVia2 (1.07 ohm). The run on the final drawing gave the following.

===================================  ======  ========  ======  ========
Figure                               Slow    Slow,     Fast    Fast,
                                             ladders           ladders
===================================  ======  ========  ======  ========
S21 at 60 GHz, dB                    18.52   18.47     30.60   30.53
Least mu                             1.142   1.141     1.135   1.134
Gain drop at 5 dBm output, dB        0.38    0.44      0.01    no value
Gain at 5 dBm output, dB             18.14   18.03     30.61   no value
OP1dB, dBm                           7.19    6.71      8.99    no value
===================================  ======  ========  ======  ========

These are the figures of ``make straps`` at commit 3699141, the core from its
schematic. S21 moves by -0.05 dB at slow and -0.07 dB at fast, and the gain
at 5 dBm output by -0.11 dB at slow, within the 0.5 dB that the straps may
cost while they stay out of the simulated netlist. OP1dB at slow falls by
0.48 dB. At fast the top step of the ladder run, 6 dB above the drive for
5 dBm, drifts by more than 0.5 dB in its 1.5 ns, so the pout post gives no
figure there. The replica's emitter stacks are not in the ladders, so the
quad runs a little below its trimmed current in this run and its figures
err low.

9.6 Half-current split
----------------------

``make half-ratio`` records the quad's p/n half-current ratio at slow over
the 30 seeds, with the trim search of the other benches and the current in
each output lead. T2's secondary ties the two halves' bases at DC, so both
run at one Vbe and share their current by area, and the split is the quad's
own (section 1.3).

The run at commit 3699141 gave a mean ratio of 1.016 with sigma 0.059,
from 0.921 (seed 12) to 1.181 (seed 21), the same draws as before the
redrawing. Pout at slow on seed 21, run with ``--samples 21`` at commit
0b703be (the core's schematic, the leads of that commit) because
``signoff sim`` cannot run one seed alone, gave a gain drop of 0.410 dB and
an OP1dB of 6.39 dBm, against 0.379 dB and 7.19 dBm without mismatch. Seed
10 was the worst of seeds 1 to 21 for compression (0.531 dB, 6.03 dBm) at a
ratio of 1.099, so the split is not the only draw that moves compression.

9.7 Calibration at fast
-----------------------

With the leads' inductance in the netlist the calibration transient stopped
at fast ('timestep too small' in the driver at 1.83 us, and at 1.53 us in
one mismatch sample at 2.3 V), at a DAC step. Removing either the supply
lead's inductance or the lanes' let it run, and so did a 2 ns step limit or
gear integration, each with the same code and currents to 0.0001 %. The cal
bench now integrates with gear.

With gear and the 5 ns step limit, the nominal run at fast and 2.3 V on the
present extraction of the core stops at a DAC step at 1.528 us ('timestep
too small' at the driver's Q1), while the extraction before it, whose
only change is 0.01 um of Metal2 at each quad collector link (section 9.8),
ran through. Scratch copies of the failing run gave, with a 2 ns or a 1 ns
step limit under gear and with a 2 ns limit under the trapezoidal rule, code
10, 0.7776 % and 121.643 mW, as the earlier extraction gave with 5 ns
(``signoff sim`` of cal at fast and 2.3 V, commit c3eefdc). The bench takes
a 2 ns limit under gear. Its 128 runs (``signoff sim`` of cal at every
corner on the present extraction) give in each of the other 127 the code
of the 5 ns run of the clean-clone CI run at 7ff4234, with the trimmed
error within 0.0001 % and the power within 0.0001 mW: iq_trim 14.504 %
(typical, sample 23, 15 of 120 above 8 %), pdc 131.87 mW and
iq_trim_nominal 2.52 %, in 34.9 CPU-minutes against 33.1 for the 5 ns runs.

9.8 Space beside wide lines
---------------------------

The kit's rules M1.e and Mn.e ask 0.22 um of Metal1 and 0.24 um of Metal2
to Metal5 beside a line wider than 0.3 or 0.39 um, over a parallel run of
more than 1 um (M1.f and Mn.f: 0.6 um beside a line wider than 10 um). The
kit's KLayout deck, which the sign-off runs, takes the metal's wide parts
and checks their separation from the whole metal. On cases of each metal
run through the kit's ``run_drc.py`` (tables metal1 and metaln), that
reports a 0.25 um line 0.21 um (Metal1) or 0.23 um (Metal2 to Metal5) from
a wide line, and passes two wide lines as close, two 1.85 by 1.55 um and
1.85 by 0.4 um Metal2 shapes 0.23 um apart, and two 12 um Metal3 lines
0.5 um apart (M3.f). So the sign-off does not show a short space between
two wide lines. ``layout/wide_space.py`` finds every one of these cases.

The quad's collector links are 1.8 um wide at their foot and sit beside
each common-emitter unit's 1.85 um emitter pad, whose top is fixed by the
PCell at 0.77 um. Their foot starts at 1.01 um, 0.24 um above it.
``layout/wide_space.py`` measures all four rules on every metal from the
space between any two edges where one of them bounds a wide part, with the
values read from the kit's rule table, and ``make test`` runs it on the
drawn core: none is short. The test patch ``tests/faults/link_space.patch``
starts the links at 1.0 um, and in the test the check finds 16 M2.e spaces
of 0.23 um at y = 0.885 um, one for each common-emitter unit.


10. Crossed corners
===================

Each block's shortest bench was run once at three crossed corners
(``make crossings`` at commit 44933c0, configuration
``signoff/records.toml`` with the 100 Gohm node shunt of 7.5, extracted
output core, the other blocks on schematics with wire loads). Every figure
met its limit, as the following table gives. A second run at commit
f800cbe, with the default solver and the shared trim search of 7.7, gave
the same figures, and so did a third at commit 190bec1, with the cuts of
7.8, but for the comparator decision at slow_fast_passives (2.59 ns).

=====================  =============  ===================  ===================
Figure                 fast_hot_low   slow_fast_passives   fast_slow_passives
=====================  =============  ===================  ===================
Transistors            ff             ss                   ff
Passives               bcs            bcs                  wcs
RF supply, V / temp    2.3 / 105 C    2.3 / 105 C          2.7 / -40 C
Trim code (sp / cal)   6 / 6          17 / 17              7 / 7
S21, dB                23.58          16.30                27.64
mu_min                 1.155          1.155                1.137
Bandwidth, GHz         49.7           49.0                 19.9
Cascode base, dB       -36.1          -34.3                -39.0
Iq error after trim    0.40 %         1.58 %               2.01 %
Untrimmed Iq error     29.2 %         3.5 %                22.8 %
Comparator decision    1.82 ns        2.60 ns              1.00 ns
DAC range (lo / hi)    0.527 / 1.505  0.527 / 1.505        0.526 / 1.505
=====================  =============  ===================  ===================

The trim code reaches 6 at fast_hot_low, 6 codes from the bottom of the
range, because fast HBTs at 2.3 V need the least DAC current. With fast
transistors and slow passives the 3 dB bandwidth narrows to 19.9 GHz. The
bandwidth row is stated at typical only, and this case was not studied
further.

11. Logic sign-off
==================

The logic testbench (``benches/logic_bench.sv``, Icarus) wraps sar_cal in
a model of the analog loop. The replica current follows the DAC's line from
0.527 to 1.505 of its code-15 value with a 30 ns time constant, and the
comparator answers each strobe 3 ns later and goes unknown 2 ns after the
strobe falls, so that a read at any edge but the decision edge spoils the
code. The bench checks the following, 660 checks in all:

- the final code against the ideal for every target code from below code 0
  to above code 31, with a comparator offset of -0.3 and +0.3 LSB;
- done at the 41st rising edge after reset release in every search;
- code, done and the strobe frozen for 60 cycles after done while the
  comparator toggles;
- no restart when en falls after done;
- a restart when en falls before done, at every cycle from 1 to 38, with
  the right code 41 edges after en rises (en falling after edge 38 is seen
  only after done), and a late en after reset release;
- reset asserted in every cycle from 0 to 45, with the reset values at once
  and a whole search after it.

It reads 0 failures. With the decision's polarity inverted (the planted
fault decision_polarity) it reads 152, and with a 300 ns time constant,
too slow for the five-cycle wait, 112. The reset test
(``benches/logic_reset.sv``) starts with every input unknown, asserts reset
before the clock runs, and samples every output after every edge for 4
cycles under reset and 120 after it; it reads 0 unknown outputs, and 5 with
the reset of the code removed.

``flow/logic_flow.sh`` takes sar_cal through the platform's stock flow at
20 MHz (Yosys with the slang front end, then OpenROAD to detailed route, one
thread) and times the routed design with its extracted parasitics at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate.
It ended with 0 route violations, 92 cells after synthesis and 1903 um2 of
core at 22 %
utilisation, a worst setup slack of 39.21 ns (slow, at the outputs with
their 10 ns output delay) and a worst hold slack of 0.11 ns (fast, between
the synchroniser stages), in ``signoff sim`` before commit dcd7f07 and
again in the clean-clone CI run at f47e714.


12. Behavioural model
=====================

``model/dhatu_drive.va`` is a differential two-port with 100 ohm input and
output resistance. Its gain follows a staggered pair of second-order
resonators (centre1_hz, q1, centre2_hz, q2), scaled so that the pair passes
gain_db at 60 GHz. The open-circuit output is limited smoothly (a Rapp curve
of sharpness knee) at held_limit. While the bias adapts, the limit climbs
with the envelope of the linear output, held by a first-order filter of
time constant bias_tau, as held_limit (1 + bias_lift tanh(envelope /
held_limit)), so the lifted limit is bounded by (1 + bias_lift) held_limit.
With adaptive set to 0 the limit stays at held_limit, the same stages at
their trimmed current. Gain (gain_tc, dB/K) and held limit (limit_tc, dB/K)
move with the simulator's temperature about tnom, the corner's own.

12.1 Model bench
----------------

The model bench (``python3 -m dhatu.model``, a command bench in
``signoff/dhatu_drive.toml``) fits the model at every corner to the
transistor chain, simulated from the corner's cells (extracted output core)
at the code of the trim search:

1. A probe run holds a drive 8 dB above the one for 5 dBm at S21 for 1.5 ns
   and reads the chain's saturated output, its 60 GHz power over the last
   0.5 ns. The 0 dB step of the stepped runs gives 5 dBm at S21, or 2 dB
   less than that saturated output where that is lower.
2. The same probe at the other end of the temperature range (-40 C for a
   corner above 32.5 C, else 105 C), same process and supply, with its own
   trim code and S21. For slow and slow_cold the pair is the other corner
   of the pair, and the typical and fast corners, which fit their own
   pairs, check the coefficients that slow and slow_cold give.
3. The adaptive chain: S21 from 40 to 80 GHz, then steps at -0.5, +1.5 and
   +4 dB, 12, 12 and 10 ns long. The first two bracket 5 dBm output at every
   corner.
4. The held chain: the same netlist with each follower output tied through
   3 nH to 1 uF, which holds its trimmed voltage through the run, is
   1.1 kohm at 60 GHz, and is open at DC, so the operating point and the
   code are the adaptive chain's. Its S21 must be within 0.05 dB of the
   adaptive chain's. Steps at +1.5 and +4 dB, 12 ns each.
5. The fit. The resonator pair is fitted to the adaptive chain's S21 from
   50 to 70 GHz through S21 at 60 GHz, and its worst error there is the
   figure band_err_db (row model_band, at most 0.7 dB). held_limit and knee
   are fitted on the held steps' compression against the held S21, the lift
   alone on the adaptive step that does not bracket 5 dBm output. gain_tc
   follows from S21 at the two temperatures, and limit_tc from the two
   probes' saturated outputs.
6. The compiled model is swept at 60 GHz, adaptive and held, from -20 to
   +8 dB in 0.5 dB steps. op1db_dbm is the adaptive model's, op1db_lift_db
   the adaptive less the held. gain_err_db is the model's gain at 5 dBm
   output, read along its sweep, against the chain's, interpolated between
   the two adaptive steps that bracket 5 dBm and that the fit left out.

Each drive step passes the settling tests of section 13. A step that fails
them is left out of the fit and counted in refused_steps, whose row
(model_settled) holds it at 0. The fits need both held steps and one
adaptive step outside the bracket, or the bench fails. The runs go one
after another, one ngspice each.

12.2 Failures met
-----------------

1. **A fitted step could not fail.** The first bench compared model and
   chain at a fitted step, which at slow lay at 4.48 dBm output. The
   comparison is now at 5 dBm by interpolation, on steps outside the fit.
   Its test (``tests/test_model.py``) reads a chain and a model 0.3 dB
   apart against their own dense curves.
2. **A band-pass fitted off centre.** One resonator fitted from 45 to
   75 GHz sat at 55.2 GHz with Q 5.7 while the chain is flat from 40 to
   60 GHz, 2.7 dB out at 55 GHz. The staggered pair fitted from 50 to
   70 GHz reads 0.41, 0.20 and 0.09 dB at slow, typical and fast (scratch
   runs of the bench, working tree after commit 43173f7).
3. **No lift at the fit's bound.** Five adaptive steps did not separate the
   bias's climb from the limit's shape. The held chain now fixes limit and
   knee. The lift that remains is small: 0.35 dB at slow, 0.67 dB at
   typical and 0.78 dB at fast in those scratch runs, against the stretch
   row's 1.5 dB. The 1.34 dB of the transistor pair of section 6.5 came from
   a hold (10 uF on the follower outputs) that also lowered S21 by 1.16 dB.
4. **A hold switched by a resistor lost the operating point.** Held and
   adaptive runs first shared one deck, the hold legs' 1 Tohm dropped to
   1 mohm between them. The held run's operating point then failed in gmin
   stepping at slow ("The temperature limiting function received NaN") and
   ngspice stopped with a segmentation fault. The held chain is now its own
   run, with the hold in its netlist from the start.
5. **A second transient after the probe.** With the probe and the stepped
   transient in one ngspice session, the second stopped at its initial time
   point with "timestep too small" in the driver. The probe is its own run.
6. **The coupling fault drove the chain deep into saturation.** With T3's
   couplings typed as 0.4, S21 falls to 8.41 dB at slow and the chain
   saturates near -0.4 dBm, so steps placed for 5 dBm at S21 sat 6 to 10 dB
   into compression, where the amplitude wanders by 0.05 dB and the runs
   took twice as long. No step settled at three corners in the clean-clone
   CI run at 2d1bd24. The steps now follow the probe. At slow the fault
   then reads an OP1dB of -4.30 dBm with every step settled (scratch run of
   the patched copy). The probe first took the peak of the differential
   output, which under the fault at fast read 7.04 dBm while the held steps
   gave 1.8 to 2.2 dBm, and the steps were placed for 5 dBm again. It now
   reads the 60 GHz component over its last 0.5 ns (0.93 dBm there, and
   8.05 and 9.79 dBm at slow and fast without the fault). In that run a
   held step at the other temperature also stopped with "timestep too
   small" in the driver. A failed run at the other temperature no longer
   stops the bench: its coefficients are then left out, and the row
   model_temperature, which holds the figure temperature_fit at 1, fails.
   The fault was also tried with only one half's coupling typed as 0.4: the two halves then see different loads, the
   held steps drifted by up to 1.28 dB over the horizon, and at slow_cold
   too few steps settled to fit. Typing the halves' mutual coupling as 0.4
   in place of 0.51 raised the OP1dB to 5.64 dBm at slow, which no limit
   of the specification catches.
7. **The model's own steps refused.** The model heats nothing, and its
   sweep's 1.2 ns steps carry a trace of their start that a slope carried
   over 14.7 ns reads as 0.08 dB. The model's sweep is judged over three of
   its own slowest time constants, the bias filter's.
8. **The bench overran CI's time.** With four adaptive steps, three and
   then two held steps, a held step of 16 ns at the other temperature and
   the three stepped runs in parallel, the clean-clone CI run at commit
   3981a94 passed (coupling_typo caught at every corner) but counted
   271.1 CPU-minutes of ngspice, against the 180 that CI may take. The model
   bench took 1288 to 1672 s a corner and 830 to 1236 s under its fault,
   with three ngspice runs sharing each of signoff's job slots. The bench
   now runs one ngspice at a time, reads the limit's temperature
   coefficient from the two probes in place of a held step at the other
   temperature, and steps the adaptive chain three times (a held step at
   +3 dB and adaptive steps at -1 and +5 dB were dropped). In scratch refits
   of earlier runs, dropping the held step moved fast's OP1dB by 0.07 dB.
   A held step from +1.5 to +4.5 dB of 10 ns then carried 0.060 dB at fast
   over the 3 ns window (0.034 dB over the last 2 ns, because the tail is
   steeper further back), so both held steps are 12 ns and the top one is at
   +4 dB. The clean-clone CI run at commit 148ed17 then counted 193.3
   CPU-minutes (the model bench 46.6 and 55.2 under its fault, pout 36.5),
   still over 180. The run at 19cf57f, with the present reference stack,
   counted 162.1 (section 14.7). The run at f18b182 counted 200.4, over
   180 again: the model bench 48.1 and 54.4 under its fault with its 16 ns
   top step (section 13.2), the cal bench 38.7 with its 2 ns step limit
   (section 9.7), and pout, whose decks are unchanged, 32.9 against 27.6.

12.4 Figures of the CI run
--------------------------

The clean-clone CI run at commit 148ed17 ran the bench at every corner. The
following table gives its figures, with the pout bench's OP1dB beside them.
Every step settled, and the coupling fault was caught at every corner.

=============================  =======  =======  =========  =======
Figure                         typical  slow     slow_cold  fast
=============================  =======  =======  =========  =======
OP1dB, model, dBm              7.32     5.09     6.40       9.79
OP1dB, pout bench, dBm         7.36     5.27     6.50       8.75
OP1dB, model held, dBm         6.68     4.74     6.01       8.07
Lift (ab_lift), dB             0.64     0.36     0.39       1.73
Gain error at 5 dBm, dB        0.083    0.036    0.009      0.134
Band error, 50 to 70 GHz, dB   0.195    0.407    0.313      0.086
gain_tc, dB/K                  -0.0307  -0.0284  -0.0284    -0.0310
limit_tc, dB/K                 -0.0004  -0.0011  -0.0011    0.0007
=============================  =======  =======  =========  =======

The op1db row is met at slow by 0.09 dB, and the model reads 0.18 dB under
the pout bench there. At fast the model's OP1dB lies 1.04 dB above the pout
bench's: the lift is fitted on the one adaptive step outside the bracket
(+4 dB), and the adaptive limit beyond it is extrapolated. In the previous
revision, with steps at +3 and +5 dB, the gap at fast was 0.33 dB (scratch
run). No row holds the model's OP1dB against the transistors', and this gap
stays open. The temperature coefficients of typical and fast agree with
those of slow and slow_cold within 0.003 dB/K for the gain and 0.002 dB/K
for the limit.

12.3 Sweeps over band and temperature
-------------------------------------

``make sweep`` runs the model bench at slow (``signoff/records.toml``) and
sweeps its card from 50 to 70 GHz at -40, 27 and 105 C, adaptive and held
(``tools/model_sweep.py``, results in ``doc/model_sweeps.rst`` and
``doc/plots/model_sweeps.png``). The run at commit d156f49 gave the
following figures at 60 GHz, with no sweep failed.

=================  ============  ==========  ===========
Temperature        S21           OP1dB       OP1dB held
=================  ============  ==========  ===========
-40 C              21.50 dB      6.16 dBm    5.81 dBm
27 C               19.59 dB      5.66 dBm    5.31 dBm
105 C              17.36 dB      5.08 dBm    4.73 dBm
=================  ============  ==========  ===========

At -40 C the card's gain meets the slow_cold corner's S21 (21.48 dB), as
its coefficient was fitted there, but its OP1dB lies 0.33 dB under the
6.49 dBm that the slow_cold corner's own fit gave in a scratch run. In that
revision of the bench the limit's coefficient came from one held step at
-40 C with the knee of 105 C (-0.0075 dB/K), and the lift carries no
coefficient. The bench now takes it from the two probes' saturated outputs
(failure 8 of section 12.2), which at slow gives -0.0011 dB/K, so a card
of the present bench would place the OP1dB at -40 C lower still. The sweep
was not repeated with the present bench. The model limits its output after
the band, so its OP1dB is the same across the band. The chain's own OP1dB
away from 60 GHz was not simulated.

13. Settled drive steps
=======================

13.1 The settling test
----------------------

An npn13G2 Nx 1 unit heats itself with a time constant of about 4.9 ns
(rth 11.3 kK/W, cth 0.43 pJ/K in the kit's model). The pout steps of 1.5 ns
were accepted while the gain still crept by 0.009 to 0.037 dB/ns, because
each step was judged against its own last ten periods, and only the output
stage's bias node was watched.

The step analysis (``dhatu/drive.py``) now reads each step over its last
3 ns. Both stages' bias nodes (vb1 of the driver, vb of the output stage)
and the output amplitude must first lie within their bands (0.5 mV,
0.05 dB) of their levels at the step's end, as before. Then the slope of
each over the window, carried over three thermal time constants (14.7 ns),
must stay within the same bands. A synthetic 10 mV climb on a 4.9 ns tail
is refused 1 ns after its step, and accepted eight time constants on
(``tests/test_drive.py``).

The window is 3 ns because deep in compression the one-period amplitude
wanders by about 0.02 dB, which over 2 ns left 0.05 dB of noise in the
carried slope. A step shorter than the window is read from its electrical
settling, whose own fast tail the carried slope reads as drift: the 2 ns
small-signal step at fast read -0.04 dB, so the shortest step is now 4 ns.

13.2 Thermal tails
------------------

On the 1.5 ns steps of the earlier pout deck (scratch ``signoff sim`` at
slow, working tree after commit 43173f7) the carried slopes were 1.1 to
5.0 mV at the output stage's bias node and 0.10 to 0.85 dB at the output,
and the post refused the second step. With every step 25 ns long
(``make long-steps``) the gain creeps by about 0.014 dB a step at slow and
0.02 dB at fast, flat for about 1.5 ns and then on a tail of about 10 ns,
longer than a single unit's. In a ladder of short steps these tails add.
The model bench's 6 ns steps after an 8 ns first step carried 0.04 to
0.07 dB at fast and were refused. With 10 ns steps after a first of 12 ns
every step passed at fast but carried up to 0.046 dB, so the second
adaptive step is 12 ns too.

The top adaptive step, deep in compression at fast, carries a wander of
about 0.005 dB rms in its one-period amplitude (over its last 6 ns, after a
quadratic fit), against 0.0002 dB on the step below, and the carried slope
over the 3 ns window moves by about 0.02 dB with it. At 10 ns that step
read 0.036 dB on one extraction of the core and 0.059 dB, refused, on the
next, which differs by 0.01 um of Metal2 at the quad collector links
(section 9.8; ``signoff sim`` of model at fast, commits c3eefdc and
7ff4234). On the second, at 12, 14 and 16 ns it read 0.016, 0.038 and
0.013 dB (scratch ``signoff sim`` at fast), so the wander, not the tail,
sets the reading there. The step is 16 ns, where the tail's share is
least; the bench's runs at fast took 715 s against 687 s with 10 ns, and
the fitted OP1dB at fast rose from 10.03 to 10.12 dBm.

The pout deck now holds eight steps (-30, -4, -1, 0, +1, +2, +4 and +6 dB
against the drive for 5 dBm at S21), 4, 10, 8, 6, 6, 6, 8 and 8 ns long. The
steps at -5, -3 and -2 dB, which no figure read, were dropped to hold its
cost. Its carried slopes are at most 0.016 dB and 0.22 mV at slow and
0.039 dB and 0.033 mV at fast (scratch ``signoff sim``, same working tree).

13.3 Long steps against CI's steps
----------------------------------

``make long-steps`` runs pout at slow and slow_cold with every step 25 ns
long, five thermal time constants. The following table compares it with
the pout bench.

=======================  ========  ==========  ==========
Figure                   Steps     slow        slow_cold
=======================  ========  ==========  ==========
Gain drop at 5 dBm, dB   25 ns     0.871       0.384
Gain drop at 5 dBm, dB   CI        0.880       0.391
OP1dB, dBm               25 ns     5.29        6.53
OP1dB, dBm               CI        5.27        6.50
=======================  ========  ==========  ==========

The long steps were run with the pout deck and step analysis of commit
d156f49, and the CI figures are those of the clean-clone CI run at commit
148ed17. They agree within 0.01 dB of gain drop and 0.03 dB of OP1dB, so
CI's steps were kept.

The earlier 1.5 ns steps read 0.90 and 0.40 dB of gain drop at slow and
slow_cold (clean-clone CI run at 9213b8c), against 0.871 and 0.384 dB with
25 ns steps of the earlier ten-step ladder (scratch runs of the long-step
record, working tree after commit 43173f7): the short steps read
conservatively, by 0.03 and 0.02 dB. The same long run at fast read
0.012 dB against 0.06 dB.

14. Quiescent current with the code held over temperature
=========================================================

14.1 The failure
----------------

The trim sets the code once at power-up, and the die may then move across
the whole temperature range with that code held. The drift row ran at the
slow process alone, trimmed at -40 C and read at 105 C, where the quad
current moved by 0.4 %. The drift bench, run both ways at the typical, slow
and fast processes at 2.3 V on the extracted core (``signoff sim`` at
commit 3a20791), gave the following.

=======  ==========  ====  =======  ========
Process  Trimmed at  Code  Read at  Iq error
=======  ==========  ====  =======  ========
fast     -40 C       10    105 C    +13.0 %
fast     105 C       5     -40 C    -13.8 %
typical  -40 C       14    105 C    +7.3 %
typical  105 C       10    -40 C    -11.1 %
slow     -40 C       19    105 C    +0.4 %
slow     105 C       18    -40 C    -3.2 %
=======  ==========  ====  =======  ========

The DAC current and the replica held. The ratio of the quad current to the
DAC current, which the adaptive-bias cell sets, did not. The drift bench
now carries both directions at the three processes as the rows
iq_drift_warm and iq_drift_cool.

14.2 Cause
----------

Scratch operating points of the output core's schematic alone, with an
ideal 2.4 mA into idac, the quad's collectors at 2.3 V and T2's secondary
as 11.1 ohm between the quad's bases, gave the ratio from -40 to 105 C as
8.01 to 9.06 at fast (+13.2 %), 7.14 to 7.84 at typical (+9.8 %) and 6.47
to 6.70 at slow (+3.5 %). The following table gives the swing at fast with
one term of the loop removed at a time, in scratch copies of the kit's
model and of the netlist.

============================================  ============
Term removed                                  Swing, fast
============================================  ============
none                                          +13.2 %
self-heating (selft 0 on every HBT)           +11.1 %
emitter resistance, scaled by 1e-3            -19.2 %
base resistance, scaled by 1e-3               +13.3 %
collector resistance, scaled by 1e-3          +13.2 %
rsil filter shorted                           +14.8 %
ballasts shorted                              +14.3 %
============================================  ============

The emitter resistance dominates. The loop holds Vbe(upper) + Vbe(lower)
equal to Vbe(follower) + Vbe(quad), but a quad unit ran at 1.2 mA against
the upper diode's 0.48 mA, and a follower at 0.03 mA against the lower
diode's 0.15 mA. A unit's emitter resistance (28.5 ohm at Nx 1) therefore
dropped about 20 mV more in the quad than in the stack, and that drop,
which falls with temperature while Vt rises, moved the ratio by about 30 %,
partly offset by the terms below it. The largest of those is the quad's base
current, which the followers carry on top of their sinks. An npn13G2 unit
at 1.2 mA has a beta of 623, 330 and 209 at -40, 27 and 105 C at slow, and
2049, 1093 and 695 at fast (scratch DC sweeps).

14.3 Matched densities
----------------------

The stack now matches the output path pair by pair: the upper diodes run
at a quad unit's current and the lower diodes at a follower's. Emitter
resistance, knee current and self-heating then cancel between the upper
diode and the quad, and between the lower diode and the follower, and the
ratio is 16 / N_upper to first order. The following table gives the cell
before and after.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 36

   * - Group
     - Before
     - After
     - Current a unit, after
   * - Upper reference diode
     - 5
     - 2, one a side
     - I_DAC / 2, 1.2 mA at balance
   * - Lower reference diode
     - 16
     - 16, eight a side
     - I_DAC / 16
   * - Follower, a side
     - 10
     - 2
     - I_DAC / 16 and the quad's base current
   * - Sink, a side
     - 2
     - 2
     - I_DAC / 16
   * - Upper diodes' base resistor
     - none
     - rppd, three ballast lengths
     - base current only
   * - Lower diodes' base resistor
     - none
     - rsil 28.8 um
     - base current only

The two base resistors stand for the drops of the output path that the
diodes lacked. The lower one, a fifth of the filter's rsil, carries the
base current of the 16 lower diodes and 4 sinks, five times the followers'
base current that crosses the filter. On the upper one, one ballast length
drops what a quad base's ballast drops, and two more stand for the quad's
base current in the followers, which raises their Vbe by about 6 Vt over
the sink current (about 520 ohm at 0.3 mA). The sink current stays at 1/8
of the DAC current a side, so the followers keep the current that the bias
climb needs.

What is left is the quad's self-heating against the upper diode's, which
the densities do not cancel: the quad unit's Vce (its midpoint) rises from
0.90 to 1.00 V from -40 to 105 C while the diode's (its own Vbe) falls, so
the quad unit runs 12.0 to 13.6 K above the die and the diode 12.6 to
11.1 K (scratch, fast). This adds +1.8 % to +3.8 % of swing, slow to fast,
and only a cascoded reference would remove it.

14.4 Attempts
-------------

Each variant was run as scratch operating points of the core alone (swing
of the ratio from -40 to 105 C), then in the project's benches on the
schematic cores (``signoff sim --schematic`` of the drift bench, and sp and
pout through ``signoff/straps_record.toml`` on the cores with the quad
inlined). The old cell read a gain drop of 0.362 dB, an OP1dB of 7.31 dBm
and a bias climb of 11.6 mV in pout at slow on the same footing.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 39

   * - Variant
     - fast
     - typical
     - slow
     - Benches
   * - 1. Matched densities, no base resistors
     - -0.9 %
     - -5.6 %
     - -12.1 %
     -
   * - 2. As 1, one ballast length and the fifth of the filter
     - +1.4 %
     - -1.5 %
     - -5.3 %
     -
   * - 3. Four followers and four sinks a side, a third of the filter
     - +3.0 %
     - +0.6 %
     - -2.6 %
     - drift worst 4.9 %, pout at slow 0.441 dB, 6.98 dBm and climb 7.9 mV
   * - 4. As 2, three ballast lengths
     - +2.7 %
     - +0.8 %
     - -1.7 %
     - drift worst 4.4 %, pout at slow 0.333 dB, 7.43 dBm and climb 11.6 mV

Variant 3 doubled the follower current, which stiffened the bias node and
cost 0.33 dB of OP1dB at slow, where the model's OP1dB had 0.1 dB of margin,
so it was not kept. Variant 4 was kept. Its swing stays within 2.8 % at 2.5
and 2.7 V as well, and its S21 at slow in sp is 19.33 dB against the old
cell's 18.52 dB, because the fewer followers and sinks load the bias nodes
less.

14.5 Side blocks
----------------

The side blocks were redrawn in four rows a side: eight lower diodes in the
top and third rows, the sinks and followers in the second, and the upper
diode alone in the bottom row. lb, ub, mid and idac each have their own
Metal3 line, and all but idac's run down to tracks of Metal4 and Metal5
between the blocks. The upper diodes' base resistor stands below the p
block. Its upper head is the loop's reference, which the filter takes on
its own Metal2 strap and where the idac line joins, so the drop along the
idac line stays out of the loop. The lower diodes' base resistor stands
below the n block, folded in four segments between the lb and mid lines.
With one upper diode and eight lower diodes a side, each side's diodes
carry the same current and mid carries only their mismatch. The drawing
keeps its outline (20,698 um²), and the extraction carries 17 fF on each
bias net against 25 fF before.

The flat netlist of the core_dc bench follows the new blocks, with both
rsil resistors drawn segment by segment. Its copy check also compares the
DAC current at balance now: with the old cell left in the flat netlist,
the quad current at balance still matched the extraction within 0.0005 %,
because the replica sets it, while the DAC current differed by 0.064 %.
The core_dc bench on the extraction (``signoff sim`` on the working tree
that became commit 19cf57f) gave a trim shift of 0.55, 0.45 and 0.70 % at
typical, slow and fast, and a DAC current at balance of 2.313, 2.475 and
2.167 mA with the straps against 2.341, 2.492 and 2.203 mA without.

14.6 Solver settings that the new operating point exposed
---------------------------------------------------------

1. The calibration at fast stopped with 'timestep too small' at 2.128 us,
   the comparator's last strobe, with trtol at 7, and so did three of the
   30 samples at fast. With ngspice's own trtol of 1 for co-simulated decks
   the same run trimmed to code 7 in 17.7 s, as it did with reltol 1e-4
   (20.0 s) or a 1 ns step limit (20.7 s). The cal bench now keeps trtol 1.
2. The model bench's probe, 8 dB into compression for 1.5 ns, stopped at
   typical and 105 C ('timestep too small' in a driver unit) at the default
   reltol of 1e-3. At slow the probe's saturated output (differential rms)
   read 0.786 V at 1e-3, 0.795 V at 5e-4, 0.819 V at 2e-4, 0.827 V at 1e-4
   and 0.830 V at 5e-5 (scratch runs of the bench's deck). Gear integration
   also let the failing probe finish, but read 0.761 V at slow. The probe
   now runs at 1e-4, within 0.03 dB of 5e-5. Its saturated output only
   places the steps where it falls under 7 dBm, which it does at no corner,
   and gives the limit's temperature coefficient as a ratio of two probes.

14.7 Figures of the CI run
--------------------------

The clean-clone CI run at commit 19cf57f (40 minutes on 8 cores, nothing
else running) gave the drift rows as follows, every figure on the
extracted core at 2.3 V.

=======  ==========  ====  =======  =======  ========
Process  Trimmed at  Code  Read at  Iq, mA   Iq error
=======  ==========  ====  =======  =======  ========
fast     -40 C       10    105 C    19.64    +2.27 %
fast     105 C       9     -40 C    18.36    -4.38 %
typical  -40 C       10    105 C    19.08    -0.60 %
typical  105 C       10    -40 C    18.87    -1.71 %
slow     -40 C       10    105 C    18.47    -3.80 %
slow     105 C       11    -40 C    19.40    +1.05 %
=======  ==========  ====  =======  =======  ========

Each worst case adds a trim that lands 1.5 to 2.5 % low, within one DAC
step (3.7 % at code 10), to a swing of 1.3 to 2.9 % in the same direction. The following table compares the
rows that the new stack moved with the clean-clone CI run at 148ed17.

=============================================  ========  ========
Figure, worst corner                           148ed17   19cf57f
=============================================  ========  ========
S21 at 60 GHz, slow, dB                        17.37     18.18
Gain drop at 5 dBm output, slow, dB            0.88      0.82
OP1dB, pout bench, slow, dBm                   5.27      5.42
OP1dB, model, slow, dBm                        5.09      5.20
Lift (ab_lift), slow, dB                       0.36      0.42
Bias climb under a -12 dBm tone, slow, mV      2.87      4.06
Least mu                                       1.132     1.132
Quiescent power, typical, mW                   133.9     131.9
3-dB bandwidth, typical, GHz                   21.9      19.2
Iq error after trim, no mismatch, %            1.44      2.52
Iq error after trim, 120 samples, %            11.82     14.50
ngspice CPU time of the run, CPU-minutes       193.3     162.1
=============================================  ========  ========

The trim codes are now 9, 11, 10 and 7 at typical, slow, slow_cold and
fast, where slow needed 18 before (section 1.3), because the ratio no
longer moves with the HBT corner, and the 120 samples need 4 to 13. At
code 6 a DAC step is 4.4 % of the current, against 2.8 % at code 19, so the
trim lands further below the target, and the nominal row rose to 2.52 %
at slow_cold.

The iq_trim row draws the kit's mismatch for seeds 1 to 30, and a seed's
draws fall on other devices whenever the netlist holds other devices. Its
worst, sample 23, is a quad-against-replica draw of about -11 % and a trim
that lands a step low at code 6 (scratch operating-point trim of that
sample: Iq 16.42 mA, vsense 12 mV above vref, vbp and vbn 1.7 mV apart).
Two further seed sets at typical (``signoff sim`` of the cal bench with
``--seed 1`` and ``--seed 2``, the previous stack from commit 3a20791) gave
the following.

=================  ===============  ===============
Seeds              Previous stack   Present stack
=================  ===============  ===============
10001 to 10030     11.99 %, 4 > 8   11.61 %, 1 > 8
20001 to 20030     10.60 %, 4 > 8   10.25 %, 3 > 8
=================  ===============  ===============

The part of a sample's error that no trim can remove is the mean area draw
of the quad's sixteen common-emitter units over that of the replica's
eight. It was read for every sample of the three seed sets on both stacks
(scratch: the cal bench's own netlist of each sample at typical, with
ngspice printing the area parameter of every npn13G2 in the extracted
core). The previous stack's seeds 1 to 30 come from a scratch cal run at
commit 3a20791, whose iq_trim figure at typical was 11.24 %. The worst draw
(with its sample) and the sigma over 30 seeds, in %, are given below.

=================  ==================  =====  ==================  =====
Seeds              Previous, worst     Sigma  Present, worst      Sigma
=================  ==================  =====  ==================  =====
1 to 30            -9.74 % (20)        4.48   -11.00 % (23)       4.63
10001 to 10030     +15.17 % (10024)    4.96   +15.20 % (10023)    4.44
20001 to 20030     +13.08 % (20030)    5.09   -7.53 % (20002)     4.31
=================  ==================  =====  ==================  =====

The spread is the 4.33 % that 10 % x sqrt(1/16 + 1/8) predicts, and the
worst draw moves between 7.5 and 15.2 % from one deal to the next. Sample
10023 draws +0.31 % on the previous stack and +15.20 % on the present one.
In sample 23 the replica's units drew +8.1 % and the quad's -3.8 %, so that
sample stays near 11 % after any trim.

Two changes that act on the trim's step alone were run on the present
stack (scratch, cal bench at typical on the three seed sets) and were not
kept:

1. A DAC of 60 uA x (25 + code), whose step is 2.2 to 3.2 % over the codes
   now needed, read 12.05 %, 14.39 % and 9.08 %.
2. The same DAC with seven Rr units in parallel in the reference line,
   which lift the reference drop by half a step so that the search rounds
   instead of truncating, read 12.26 %, 14.52 % and 7.41 %.

A finer step lets a sample land nearer its own draw, which helps sample 23
and harms sample 10023, so neither change lowers the worst case over the
three deals. Lowering the draw itself needs a larger replica. Twelve units
would cut the spread to 3.82 % for about 12 mW more at 2.5 V, which takes
the typical quiescent power past the plan's 140 mW target and needs the
core redrawn. A larger replica powered down after done would need a new
power-down function. Neither was made.

The fewer units in the bias cells shortened every transient run: pout took
27.6 CPU-minutes against 36.5, and the model bench 37.6 and 42.1 under its
fault against 46.6 and 55.2, while the calibration rose from 26.8 to 31.8
with trtol back at 1.


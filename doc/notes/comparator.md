# Comparator

## 1. Design

The comparator decides once per strobe whether the replica's drop exceeds the reference drop. `vsense` reaches the circuit through RS1 to RS15 and C1, and `vref` goes directly to C2. A resistively loaded sg13_hv NMOS preamplifier (MA1, MA2) drives an NMOS-input StrongARM. A NOR latch holds the result and two `vddl` inverters drive `cmp`. The strobe is shifted from `vddl` to `vcc` by a cross-coupled level shifter.

Both inputs see 12 rppd units of 250 ohm from `vcc`. The sense resistor is 0.25 unit, and RS1 to RS15 add 11.75 units (eleven in series, then one unit across three in series). Every piece is the same unit, so the two source impedances stay equal at every corner and temperature. C1 and C2 are 2.4 pF of cap_cmim each, with the MINUS plate on `vcc`. Both inputs are drops below `vcc`, so a supply step moves both plates alike and needs no settling, and the bottom plate's substrate parasitic is kept off the inputs.

The preamplifier is needed because the inputs sit 0.3 V below `vcc`. With body effect, the source of an input pair driven there sits near 1.4 V, while the StrongARM's NMOS latch pair turns on when the drains have fallen to about 1.4 V. A StrongARM driven straight from the inputs therefore integrates with its pair out of saturation. In a first trial its gain ahead of the latch was about 1, and four mismatch samples gave offsets up to 7.7 mV. The preamplifier has a gain of 9 to 12 and drops its outputs to about 1.7 V, where the StrongARM pair stays saturated. It also isolates the inputs from the StrongARM's charge kick. C3 and C4 (0.6 pF each) on the preamplifier outputs absorb the kick of the StrongARM, which MA1 and MA2 would otherwise pass back to the inputs through their drain-gate capacitance (1 to 1.7 mV at the fast corner without them).

While `cmp_clk` is low, MR1 to MR4 hold the StrongARM nodes at `vcc` and MT is off. Then `set` and `rst` are low and the NOR latch holds. The rising strobe turns MT on, the side with the higher preamplifier output discharges first, and the latch regenerates. `o_s` falls when `vsense` is below `vref`, which raises `set` and `cmp`. The level shifter takes `clk_h` from `ls_a`, the node that ML1 pulls down, so the rising edge passes one pull-down and one inverter. The `vddl` inverters MO1 and MO2 are sg13_hv as well, because their gates see `q` at the `vcc` level. Before the first strobe after power-up, `cmp` is undefined.

## 2. Ports

The subcircuit ports are listed below in netlist order.

| Port | Direction | Level | Description |
|---|---|---|---|
| vsense | in | vcc - 0.3 V | replica collector, 62.5 ohm source |
| vref | in | vcc - 0.3 V | reference node, 3 kohm source |
| cmp_clk | in | vddl | strobe, high for one 50 ns cycle per decision |
| cmp | out | vddl | high when vsense < vref, held until the next strobe |
| vcc | supply | 2.3 to 2.7 V | input filter, preamplifier, StrongARM, latch, shifter high side |
| vddl | supply | 1.08 to 1.32 V | strobe inverter and output inverters |
| gnd | ground | | |

## 3. Devices

The sizes and their reasons are given below. Every MOS is sg13_hv with L at or above the kit minimum, and the schematic repeats the reasons beside the devices. The kit's symbols pass no source or drain areas, so the model computes them from W and ng. Matched devices are separate instances.

| Device | Size (um) | ng | Reason |
|---|---|---|---|
| RS1 to RS15 | rppd 2 x 1.665 | | 250 ohm unit, 11.75 units to match 12 units on vref |
| C1, C2 | cap_cmim 40 x 40 | | 2.4 pF (2.16 pF at bcs), input pole 7.3 to 9.9 ns |
| MA1, MA2 | 120 / 1 | 12 | 0.9 mV offset sigma, near weak inversion at 40 to 70 uA a side |
| RL1, RL2 | rppd 2 x 120 | | 15.6 kohm, 0.8 V drop, 0.1% mismatch sigma |
| RT | rppd 1 x 45 | | 11.7 kohm tail, 80 to 135 uA |
| C3, C4 | cap_cmim 20 x 20 | | 0.6 pF kick absorber, preamplifier pole 7.9 to 12.6 ns |
| MI1, MI2 | 24 / 1 | 4 | long L for small length mismatch, offset divided by the preamplifier |
| MN1, MN2 | 4 / 0.45 | 1 | latch, minimum L for fast regeneration |
| MP1, MP2 | 4 / 0.4 | 1 | latch, minimum L |
| MR1 to MR4 | 1 / 0.4 | 1 | reset complete 1.7 to 4.0 ns after the strobe falls |
| MT | 4 / 0.45 | 1 | tail switch |
| MV1, MV2 | N 1 / 0.45, P 0.5 / 0.4 | 1 | light equal loads, threshold below the 1.3 V dip of the losing node |
| MQ, MQB (NOR latch) | N 1 / 0.45, P 2 / 0.4 | 1 | holds the result during reset |
| MO1 | N 1 / 0.45, P 2 / 0.4 | 1 | shift down to vddl |
| MO2 | N 2 / 0.45, P 4 / 0.4 | 1 | cmp driver |
| MC1 | N 1 / 0.45, P 2 / 0.4 | 1 | strobe complement on vddl |
| ML1, ML2 | 4 / 0.45 | 2 | overpower ML3, ML4 with a 1.08 V gate at slow_cold |
| ML3, ML4 | 0.5 / 1 | 1 | weak cross-coupled loads |
| MD1 | N 2 / 0.45, P 4 / 0.4 | 1 | clk_h driver |

The block draws 77 to 137 uA from `vcc` between strobes, almost all of it in the preamplifier, and no static current from `vddl`.

## 4. Verification

The testbench `benches/comparator.sp` feeds `vsense` through 4 parallel rppd units with a 4.8 mA sink and `vref` through 12 series units with a 100 uA sink. After the operating point, the control section balances the replica current so that `vsense` equals `vref`, and sets a trim current of 1 mV over the measured sense resistance. The trim gives +1 mV, then -1 mV from 200 ns, +1 mV from 500 ns and -1 mV from 800 ns. Strobes at 125, 425 and 725 ns decide on them, with 100 ps edges through 100 ohm, each launched 0.2 ns after an edge of the 20 MHz clock. `cmp` carries 10 fF. A decision is correct when `cmp` is right at the clock edge that ends its strobe and still right after the next reset, with the opposite input applied. The second and third decisions both change `cmp`. The decision time runs from the strobe at half `vddl` to `cmp` at half `vddl`. The kick is the change of the differential input, taken at the internal node `in_s` and at `vref`, from the rising strobe to the instant the StrongARM outputs `o_s` and `o_r` are half of `vcc` apart.

The netlist from xschem was simulated at the four corners with one ngspice thread, with these results.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| correct_pos | 1 | 1 | 1 | 1 |
| correct_neg | 1 | 1 | 1 | 1 |
| t_decide_ns | 1.56 | 2.59 | 2.22 | 1.00 |
| kick_mv | 0.080 | 0.057 | 0.040 | 0.131 |
| input before the strobe, mV | +1.000, -1.000 | +1.000, -1.000 | +1.000, -1.000 | +1.000, -1.000 |
| strobe to clk_h, ns | 0.23 | 0.42 | 0.32 | 0.14 |
| preamplifier gain | 11.1 | 9.1 | 11.3 | 12.3 |
| input pole, both inputs, ns | 8.5 | 9.8 | 9.9 | 7.3 |
| preamplifier pole, ns | 10.2 | 12.6 | 12.2 | 7.9 |
| vcc current between strobes, uA | 105 | 81 | 77 | 137 |

A longer run at every corner repeated each decision and added steps of plus and minus 100 mV with strobes every 100 ns. Every decision followed the sign of the input at the strobe, a repeated decision left `cmp` without a glitch, and the losing StrongARM node never fell below 1.32 V. Just before it rises, `cmp` undershoots by about 12% of `vddl` through the drain-gate capacitance of MO2. A 200 mV input step settles to within 7 mV in 40 ns, so the 250 ns that the calibration waits per bit is ample.

The offset was found by bisection on the same source impedances. Each of 10 steps from plus and minus 10 mV is a single strobe from the operating point, which resolves 0.02 mV. The kit's mismatch sections for MOS (`mos_tt_mismatch` and its corner versions) and for resistors were loaded with fixed seeds, with the results below.

| Corner | Seeds | Mean (mV) | Sigma (mV) | Worst (mV) |
|---|---|---|---|---|
| typical | 1 to 60 | -0.12 | 1.19 | 3.12 |
| slow | 1 to 10 | -0.15 | 1.33 | 2.00 |
| slow_cold | 1 to 10 | -0.17 | 1.31 | 2.02 |
| fast | 1 to 10 | -0.10 | 1.38 | 2.12 |

The 3-sigma offset at the typical corner is 3.6 mV. A given seed gives nearly the same offset at every corner, so the corner runs show the corner dependence and add no independent samples. Single-device shifts at the typical corner give the contributions below, whose sum in quadrature is 1.0 mV.

| Source | Sigma (mV) |
|---|---|
| MA1, MA2 threshold | 0.90 |
| MA1, MA2 length | 0.26 |
| MI1, MI2 threshold | 0.19 |
| MI1, MI2 length | 0.18 |
| MN1, MN2 threshold | 0.18 |
| MN1, MN2 length | 0.18 |
| RL1, RL2 | 0.08 |

The testbench reads the inner nets `xcmp.in_s`, `xcmp.o_s` and `xcmp.o_r`, which must keep their names in an extracted netlist.

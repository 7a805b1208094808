# Current DAC

## 1. Design

The current DAC sets the reference current of both adaptive-bias cells. The bench reference current enters `iref` and lands on MN1, a diode-connected sg13_hv NMOS. MN2 copies it 1:1 under the cascode MN2C and sinks it from `irefcopy`, the foot of the reference resistor. MN3, three units of MN1, pulls 300 uA out of MPR, a diode of 25 PMOS units, which sets the gate line `vbp` for every output device. The unit PMOS carries 12 uA, one LSB of stage 1.

Each output is built from separately drawn groups of the unit. Stage 1 has 35 units for the fixed 0.70 of nominal and 1, 2, 4, 8 and 16 units for code bits 0 to 4. Stage 2 uses twice as many units in every group. The output current is therefore I1 = 12 uA x (35 + code) and I2 = 2 x I1, which gives 0.70 to 1.32 of nominal in steps of 2%, with nominal at code 15.

The bits switch the gates of their units, not the output path. Every bit owns one gate line, which its switch MSk connects to `vbp` when the bit is set and MUk pulls to `vcc` when it is clear. A series switch would take part of the 0.35 V of headroom left at slow_cold and would add a code-dependent drop, whereas with gate switching the output devices keep the whole headroom and no switch carries output current. The cost is a charge step on `vbp` each time a line moves, which settles to 0.1 LSB within 140 ns at slow_cold, inside the 250 ns that the calibration waits per bit.

The code and enable are shifted from `vddl` to `vcc` by six copies of `current_dac_shifter`, a cross-coupled shifter with weak PMOS loads and a `vddl` inverter for the complement. A shifter draws no current once it has switched. With `en` low, MNG1 opens the drain of MN3, MPG lifts `vbp` to `vcc` and MNG3 grounds the cascode bias `vbnc`, so both outputs and `irefcopy` stop. The gates of MN1 to MN3 stay charged by `iref` meanwhile, so the outputs return within 50 ns of `en` rising.

The cascode bias comes from MPB, two PMOS units (24 uA), into the stacked diodes MNBC and MNB. MN3 has no cascode, so the bias loop has no zero-current state and needs no start-up circuit.

## 2. Ports

The subcircuit ports are listed below in netlist order.

| Port | Direction | Level | Description |
|---|---|---|---|
| iref | in | analog | 100 uA into the pin, on the diode MN1 (about 1.0 to 1.1 V) |
| en | in | vddl | low stops both outputs and irefcopy |
| code4 to code0 | in | vddl | trim code, code4 the MSB |
| idac1 | out | analog | I1 = 0.6 mA x (0.70 + 0.02 x code), sourced from vcc |
| idac2 | out | analog | I2 = 1.2 mA x (0.70 + 0.02 x code), sourced from vcc |
| irefcopy | out | analog | cascoded 1:1 copy of iref, sunk to gnd, within 0.1% from 1.0 V to vcc |
| vcc | supply | 2.3 to 2.7 V | mirrors, outputs and shifter high side |
| vddl | supply | 1.08 to 1.32 V | shifter inverters |
| gnd | ground | | |

## 3. Devices

The sizes and their reasons are given below. Every device is sg13_hv, and the schematic repeats the reasons beside the devices. Source and drain areas are left at zero, because the kit's symbols do not pass them, so the model computes them from W and ng.

| Device | W / L (um) | ng x m | Current | Reason |
|---|---|---|---|---|
| MN1, MN2 | 100 / 10 | 10 x 1 | 100 uA | Vov about 0.4 V and 1000 um² hold the copy to 0.13% sigma |
| MN3 | 100 / 10 | 10 x 3 | 300 uA | three MN1 units feed 25 PMOS units at 12 uA |
| MN2C | 100 / 1 | 10 x 1 | 100 uA | cascode of the copy |
| MNBC | 24 / 1 | 2 x 1 | 24 uA | MN2C current density |
| MNB | 24 / 5 | 2 x 1 | 24 uA | twice the MN1 density, so MPB keeps 0.25 V Vsd at slow_cold |
| Unit PMOS | 16 / 2 | 2 x 1 | 12 uA | Vov about 0.35 V, 1% droop at 0.3 V Vsd, slow_cold |
| MPR | 16 / 2 | 2 x 25 | 300 uA | diode that sets vbp |
| MPB | 16 / 2 | 2 x 2 | 24 uA | cascode bias current |
| MS0 to MS4, MU0 to MU4 | 1 to 16 / 0.4 | 1 to 4 | none | width follows the gate load of 3 to 48 units |
| MNG1 | 20 / 0.45 | 2 x 1 | 300 uA | enable switch, 0.2 to 0.3 V drop that MN3 can spare |
| MPG, MNG3 | 2 / 0.4, 1 / 0.45 | 1 x 1 | none | enable pull-up of vbp, pull-down of vbnc |
| Shifter MNA, MNB | 4 / 0.45 | 2 x 1 | none static | a 1.08 V gate at slow_cold overpowers the load |
| Shifter MPA, MPB | 0.5 / 1 | 1 x 1 | none static | weak cross-coupled load |
| Shifter MIP, MIN | 2 / 0.4, 1 / 0.45 | 1 x 1 | none static | vddl inverter for the complement |

Copies made with `m` share one mismatch draw. The kit scales the threshold and mobility draw with the total area of an instance, but its length and width draws are not scaled with `m`, so a large `m` overstates the error of a group. No output instance therefore holds more than 8 units. The fixed part of stage 1 is 5 instances of m 7, that of stage 2 is 10 instances of m 7, and bits of 16 and 32 units are split into instances of 8. MPR (m 25) and MN3 (m 3) are single instances, because their error moves both outputs alike and the trim absorbs it. The PMOS side holds 225 units (7200 um² of gate) and the NMOS mirror about 5300 um², about 0.013 mm² of gate in all.

## 4. Verification

The testbench `benches/dac.sp` loads each output with a stack of two diode-connected npn13G2 (4 unit instances a diode on stage 1, 8 on stage 2) and `irefcopy` with 12 rppd units of 250 ohm from vcc. A 100 uA source from vcc drives `iref`. The code counts from 0 to 31 every 200 ns with 1 ns edges, and `en` falls for the last 400 ns. Each code is sampled 5 ns before it changes. DNL is taken against the end-point LSB of each output, and the ratio error is the worst over all codes with its sign. The copy error has its sign too, while DNL, compliance and the off current are worst cases.

The netlist from xschem was simulated at the four corners with one ngspice thread, with these results.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| i1_nom_ua | 600.5 | 599.2 | 597.4 | 602.1 |
| i2_nom_ua | 1201.1 | 1198.4 | 1194.8 | 1204.2 |
| ratio_err_pct | 0.000 | 0.000 | 0.000 | 0.000 |
| dnl_lsb | 0.0004 | 0.0010 | 0.0074 | 0.0002 |
| range_lo | 0.7001 | 0.7001 | 0.7002 | 0.7001 |
| range_hi | 1.3198 | 1.3198 | 1.3197 | 1.3199 |
| copy_err_pct | -0.091 | -0.098 | -0.087 | -0.088 |
| compliance_v | 0.878 | 0.803 | 0.544 | 0.972 |
| i_off_ua | 0.100 | 0.140 | 0.085 | 0.073 |

Ten fixed seeds (1 to 10) were run at the typical corner with the kit's `mos_tt_mismatch` section, with the results below.

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| copy_err_pct | -0.070 | 0.130 | -0.349 |
| ratio_err_pct | -0.028 | 0.187 | 0.328 |
| dnl_lsb | 0.039 | 0.018 | 0.073 |
| i1_nom_ua | 601.0 | 1.6 | 598.0 to 603.4 |
| range_lo, range_hi | 0.7001, 1.3203 | 0.0004, 0.0005 | 0.6995, 1.3212 |

The copy error is therefore about -0.07% plus or minus 0.39% at 3 sigma, against the 1% budget. Ten samples give only a rough sigma.

The bias stacks of the testbench sit at 1.50 to 1.76 V, lower than the 1.95 V that the design allows for at slow_cold, so the testbench shows more headroom than the design was sized for. A separate run at slow_cold forced the outputs to fixed headroom at code 15, with these results.

| Headroom (V) | 1.0 | 0.6 | 0.4 | 0.35 | 0.30 | 0.25 |
|---|---|---|---|---|---|---|
| I1 (uA) | 599.5 | 597.7 | 595.9 | 595.1 | 593.7 | 590.4 |
| Change from 1.0 V | | -0.3% | -0.6% | -0.7% | -1.0% | -1.5% |

Further runs at the four corners gave the static and timing figures below.

| Check | Result |
|---|---|
| Output current, en low, static | 5 pA (typical), 1.8 nA (slow) |
| vddl current, static | below 50 pA |
| vcc current besides outputs, iref and irefcopy, en high | 324 uA (MPR 300 uA, MPB 24 uA) |
| en rising to I1 within 0.5% | 38 to 48 ns |
| Code 15 to 16, I1 within 0.1 LSB | 88 ns (typical), 133 ns (slow_cold) |

Note that `i_off_ua` in the testbench is the discharge of the output node into the stack 395 ns after `en` falls. It decays with time and is not the static leakage.

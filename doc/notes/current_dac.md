# Current DAC

## 1. Design

The current DAC sets the reference current of both adaptive-bias cells. The bench reference current enters `iref` and lands on MN1, a diode-connected sg13_hv NMOS. MN2 copies it 1:1 under the cascode MN2C and sinks it from `irefcopy`, the foot of the reference resistor. MN3, fifteen units of MN1, pulls 1.5 mA out of MPR, a diode of 125 PMOS units (W 16 um, L 2 um, 12 uA each), which sets the gate line `vbp` for every output device. The output devices keep the density of that unit: a stage-1 device is W 80 um (60 uA) and a stage-2 device W 40 um (30 uA).

Each output is built from separately drawn groups of its device. Stage 1 has 25 devices of W 80 um for the fixed part, and 3, 6, 12, 24 and 48 devices of W 40 um (30 uA) for code bits 0 to 4. Stage 2 uses twice as many W 40 um devices for the fixed part and the same bit devices. Both outputs therefore give I = 60 uA x (25 + 1.5 x code), from 1.5 mA to 4.29 mA in steps of 90 uA. The span (0.53 to 1.51 of the code-15 current) covers the corners, which need codes 7 to 11, and the kit's mismatch, whose 120 calibration samples need codes 4 to 13 (design notes, section 14.7).

The bits switch the gates of their units, not the output path. Every bit owns one gate line, which its switch MSk connects to `vbp` when the bit is set and MUk pulls to `vcc` when it is clear. A series switch would take part of the 0.35 V of headroom left at slow_cold and would add a code-dependent drop, whereas with gate switching the output devices keep the whole headroom and no switch carries output current. The cost is a charge step on `vbp` each time a line moves. The 1.5 mA in MPR slews the wide gate lines back within the 200 ns code step of the testbench (section 4), inside the 250 ns that the calibration waits per bit.

The code and enable are shifted from `vddl` to `vcc` by six copies of `current_dac_shifter`, a cross-coupled shifter with weak PMOS loads and a `vddl` inverter for the complement. A shifter draws no current once it has switched. With `en` low, MNG1 opens the drain of MN3, MPG lifts `vbp` to `vcc` and MNG3 grounds the cascode bias `vbnc`, so both outputs and `irefcopy` stop. The gates of MN1 to MN3 stay charged by `iref` meanwhile, but when `en` rises both outputs overshoot and do not settle within 50 ns.

The cascode bias comes from MPB, two PMOS units (24 uA), into the stacked diodes MNBC and MNB. MN3 has no cascode, so the bias loop has no zero-current state and needs no start-up circuit.

## 2. Ports

The subcircuit ports are listed below in netlist order.

| Port | Direction | Level | Description |
|---|---|---|---|
| iref | in | analog | 100 uA into the pin, on the diode MN1 (about 1.0 to 1.1 V) |
| en | in | vddl | low stops both outputs and irefcopy |
| code4 to code0 | in | vddl | trim code, code4 the MSB |
| idac1 | out | analog | I1 = 60 uA x (25 + 1.5 x code), sourced from vcc |
| idac2 | out | analog | I2 = 60 uA x (25 + 1.5 x code), sourced from vcc |
| irefcopy | out | analog | cascoded 1:1 copy of iref, sunk to gnd, within 0.1% from 1.0 V to vcc |
| vcc | supply | 2.3 to 2.7 V | mirrors, outputs and shifter high side |
| vddl | supply | 1.08 to 1.32 V | shifter inverters |
| gnd | ground | | |

## 3. Devices

The sizes and their reasons are given below. Every device is sg13_hv, and the schematic repeats the reasons beside the devices. Source and drain areas are left at zero, because the kit's symbols do not pass them, so the model computes them from W and ng.

| Device | W / L (um) | ng x m | Current | Reason |
|---|---|---|---|---|
| MN1, MN2 | 100 / 10 | 10 x 1 | 100 uA | Vov about 0.4 V and 1000 um² hold the copy to 0.13% sigma |
| MN3 | 100 / 10 | 10 x 15 | 1.5 mA | fifteen MN1 units feed 125 PMOS units at 12 uA |
| MN2C | 100 / 1 | 10 x 1 | 100 uA | cascode of the copy |
| MNBC | 24 / 1 | 2 x 1 | 24 uA | MN2C current density |
| MNB | 24 / 5 | 2 x 1 | 24 uA | twice the MN1 density, so MPB keeps 0.25 V Vsd at slow_cold |
| Unit PMOS | 16 / 2 | 2 x 1 | 12 uA | Vov about 0.35 V, 1% droop at 0.3 V Vsd, slow_cold |
| Stage-1 output device | 80 / 2 | 10 x 1 to 8 | 60 uA | five units' width, same density |
| Stage-2 output device | 40 / 2 | 5 x 1 to 8 | 30 uA | half the stage-1 width, twice the count |
| MPR | 16 / 2 | 2 x 125 | 1.5 mA | diode that sets vbp, slews the gate lines |
| MPB | 16 / 2 | 2 x 2 | 24 uA | cascode bias current |
| MS0 to MS4, MU0 to MU4 | 6 to 96 / 0.4 | 1 to 24 | none | width follows the gate load of the bit devices |
| MNG1 | 100 / 0.45 | 10 x 1 | 1.5 mA | enable switch, 0.2 to 0.3 V drop that MN3 can spare |
| MPG, MNG3 | 2 / 0.4, 1 / 0.45 | 1 x 1 | none | enable pull-up of vbp, pull-down of vbnc |
| Shifter MNA, MNB | 4 / 0.45 | 2 x 1 | none static | a 1.08 V gate at slow_cold overpowers the load |
| Shifter MPA, MPB | 0.5 / 1 | 1 x 1 | none static | weak cross-coupled load |
| Shifter MIP, MIN | 2 / 0.4, 1 / 0.45 | 1 x 1 | none static | vddl inverter for the complement |

Copies made with `m` share one mismatch draw. The kit scales the threshold and mobility draw with the total area of an instance, but its length and width draws are not scaled with `m`, so a large `m` overstates the error of a group. No output instance therefore holds more than 8 units. The fixed part of stage 1 is 5 instances of m 5, that of stage 2 is 10 instances of m 5, and bits of 12 and more devices are split into instances of at most 8. MPR (m 125) and MN3 (m 15) are single instances, because their error moves both outputs alike and the trim absorbs it. The PMOS side holds 225 units (7200 um² of gate) and the NMOS mirror about 5300 um², about 0.013 mm² of gate in all.

## 4. Verification

The testbench `benches/dac.sp` loads each output with an adaptive_bias cell, the block that it feeds, and `irefcopy` with 12 rppd units of 250 ohm from vcc. A 100 uA source from vcc drives `iref`. The code counts from 0 to 31 every 200 ns with 1 ns edges, and `en` falls for the last 400 ns. Each code is sampled 5 ns before it changes. DNL is taken against the end-point LSB of each output, and the ratio error (I2 / I1 - 1) is the worst over all codes with its sign. The copy error has its sign too, while DNL, compliance and the off current are worst cases.

The testbench runs in the sign-off at the four corners, where the rows dac_dnl, dac_copy, dac_range_low and dac_range_high hold it to the plan's budgets. Its figures in the sign-off run quoted in the README are given there.

The first cut of this block had 0.6 mA and 1.2 mA outputs (12 uA devices in both stages, MN3 of 3 units and MPR of 25). Its mismatch was checked with ten fixed seeds (1 to 10) at the typical corner with the kit's `mos_tt_mismatch` section. The copy error came out at -0.07% mean and 0.13% sigma (worst -0.35%), the ratio error at worst 0.33% and the DNL at worst 0.073 LSB. The mismatch run was not repeated after the outputs were widened to 3.0 mA. The copy path (MN1, MN2, MN2C) is unchanged, and the wider output devices have smaller threshold mismatch, but the figures above belong to the first cut.

Note that `i_off_ua` in the testbench is the discharge of the output node into its load 395 ns after `en` falls. It decays with time and is not the static leakage.

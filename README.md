<!-- ---------------------------------------------------------------------------
  README.md  dhatu-drive overview, results and commands
--------------------------------------------------------------------------- -->

# dhatu-drive

dhatu-drive is a 60 GHz differential driver amplifier IP on IHP SG13G2. Two
npn13G2 cascode stages are coupled by lumped transformers, and each stage is
biased by its own emitter-follower adaptive-bias cell, whose base voltage
climbs with drive. At power-up a SystemVerilog successive-approximation loop
sets a 5-bit current DAC so that a scaled replica of the output stage carries
its share of the bench reference current. The code is then frozen until the
next reset.

```
 rf_inp/n --[T1]-- driver_stage --[T2]-- output_core --[T3]-- rf_outp/n     100 ohm differential
                        |                quad + adaptive_bias + replica
                  adaptive_bias (1)          | vsense          | vref
                        +-- current_dac <--code-- sar_cal <--cmp-- comparator
 iref --> iref mirror --> current_dac unit, reference resistor Rr (vref)
 clk, rst_n, en --> sar_cal --> done, code[4:0]
```

This is the first cut: every analog block is drawn as transistors in xschem
and simulated from its schematic. The core is not drawn yet, and the model,
the logic's own testbench and its OpenROAD flow are still to come. Every item
that is not met or not built is listed in `signoff/pending`.

## 1. Results

The figures below come from a run of `.ci/run` in a clean clone of commit
affe315 on 2026-12-20 (sign-off verdict SIGNOFF OPEN, 14 minutes on 8 cores).
A second clean-clone run at commit 858b68e gave the same table.
Every figure is from the schematics with the kit's models, and each is the
worst over the corners that its row names. The core is not drawn yet, so no
figure is from an extracted layout.

| Row | Limit | Result | Corner of the worst | Status |
|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 15.9 dB | slow | met |
| Gain drop at 5 dBm output, 60 GHz | at most 1 dB | 0.96 dB | slow | met |
| Least mu, 1 to 150 GHz | at least 1 | 1.020 | slow_cold | met |
| Iq error after trim, 30 mismatch samples at 2.3 V | at most 8 % | 10.9 % | fast, sample 7 | missed, pending (kit's HBT mismatch model) |
| Iq error after trim, no mismatch, 2.3 V | at most 8 % | 2.0 % | typical | met (stand-in row) |
| Calibration cycles from reset release | at most 64 | 41 | every corner | met |
| Quiescent power after calibration | at most 150 mW | 121 mW | typical | met |
| Gain of the whole circuit after its calibration | at least 10 dB | 15.8 dB | slow | met |
| Code changes while RF runs | 0 | 0 | every corner | met |
| Output-stage bias climb under a -12 dBm tone | at least 0 mV | 0.88 mV | slow | met |
| OP1dB (model), model against transistors | | | | model not built yet |
| Logic testbench, reset test and flow | | | | not built yet |
| Iq error before trim (reported) | no limit | up to 20.9 % | | reported |
| 3-dB bandwidth (stretch) | at least 10 GHz | 23.8 GHz | typical | met |

The main curves of the same run are below: S21 and mu at the four corners,
and the gain against output power at the slow corner. Both were drawn from
that run's raw files by `tools/plots.py`.

![S21 and mu](doc/plots/sp_corners.png)
![Gain against output power](doc/plots/gain_slow.png)

## 2. Commands

The whole circuit at the typical corner (calibration with the logic
co-simulated, then a small and a large 60 GHz tone), printing its figures:

```
make typical
```

The tests and the sign-off, as CI runs them:

```
make check
```

`make check` needs the sign-off command `signoff`, which this machine
provides. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list. The tools
used besides it are ngspice 45, xschem, Verilator (through ngspice's
vlnggen), Python 3 with numpy, scipy, scikit-rf and pytest, and the IHP SG13G2
kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make check`.

## 3. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschem set-up |
| spice/ | the levels above the leaves, ending in the top cell `dhatu_drive` |
| rtl/ | `sar_cal.sv`, its d_cosim wrapper and the make rules that build it |
| benches/ | ngspice testbenches run by the sign-off |
| dhatu/ | Python measurement: raw reader, S-parameter reduction, stepped drive |
| tests/ | pytest cases and their inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, block notes |
| tools/ | schematic drafting and report helpers |

The leaf schematics were first laid out by `tools/sch_draft.py` from draft
device lists, and are kept and edited as xschem schematics.

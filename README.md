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

The table below gives the figures of the specification's rows from the
sign-off run named under it, on schematics with the kit's models. Each figure
is the worst over the corners that the row names.

RESULTS_TABLE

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

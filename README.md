<!-- ---------------------------------------------------------------------------
  README.md  dhatu-drive overview, results and commands
--------------------------------------------------------------------------- -->

# dhatu-drive

dhatu-drive is a 60 GHz differential driver amplifier IP on IHP SG13G2. Two
npn13G2 cascode stages are coupled by lumped transformers, and each stage is
biased by its own emitter-follower adaptive-bias cell, whose output climbs
with drive. At power-up a SystemVerilog successive-approximation loop sets a
5-bit current DAC so that a scaled replica of the output stage carries its
share of the bench reference current. The code is then frozen until the next
reset. `rst_n` must stay low until `vcc`, `vcc_drv`, `vcc_out`, `vddl` and
`iref` have settled within their ranges, because a calibration started
earlier can end on a wrong code. A new reset pulse repeats the calibration.

```
 rf_inp/n --[T1]-- driver_stage --[T2]-- output_core --[T3]-- rf_outp/n     100 ohm differential
                        |                quad + adaptive_bias + replica (drawn)
                  adaptive_bias (1)          | vsense          | vref
                        +-- current_dac <--code-- sar_cal <--cmp-- comparator
 iref --> iref mirror --> current_dac unit, reference resistor Rr (vref)
 clk, rst_n, en --> sar_cal --> done, code[4:0]
```

The output core (the output quad, its adaptive-bias cell and the replica) is
drawn in Magic, every net a strap sized for its current, and every bench
simulates it from its extraction, with the resistance and inductance of its
leads carried in the level above. The other
analog blocks are xschem schematics with estimated wire loads. A Verilog-A
model is fitted to the transistor chain at each corner by a bench that runs
in CI, and the logic is checked in Icarus and taken through the stock
OpenROAD flow. Every item that is not met or not built is listed in
`signoff/pending`.

## 1. Results

The figures below come from a run of `.ci/run` in a clean clone of commit
f18b182 on 2026-12-24 with an empty HOME and nothing else running on the
machine, unless a row names another run. It ended SIGNOFF OPEN (everything
that failed is on the pending list) with exit status 0, after 50
minutes on 8 cores. The output core is simulated from its extraction, with the
resistance and inductance of its leads (lanes, ground and supply) in the
level above, and the other blocks from their schematics with estimated wire
loads. Each figure is the worst over the corners that its row names.

| Row | Limit | Result | Corner of the worst | Status |
|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 18.18 dB | slow | met (24.84, 22.14 and 30.20 dB at typical, slow_cold and fast) |
| Gain at 5 dBm output against S21, 60 GHz | within 1 dB | 0.82 dB | slow | met |
| Same, other corners (project row) | within 1 dB | 0.33 dB | slow_cold | met (0.17 dB at typical, 0.01 dB at fast) |
| OP1dB against S21, pout bench | reported | 5.42 dBm | slow | 6.63 dBm at slow_cold, 7.47 dBm at typical, 8.80 dBm at fast |
| Least mu, 1 to 150 GHz | above 1 | 1.132 | fast | met |
| Cascode base swing over collector swing, 60 GHz (project row) | at most -20 dB | -36.6 dB | slow | met |
| Iq error after trim, 30 samples a corner at 2.3 V | at most 8 % | 14.50 % | typical, sample 23 | missed, out of reach by analysis and pending (15 of 120 above 8 %) |
| Iq error after trim, no mismatch, 2.3 V (project row) | at most 8 % | 2.52 % | slow_cold | met |
| Iq with the trim code held from one end of -40 to 105 C to the other, typical, slow and fast at 2.3 V (project rows) | at most 8 % | 4.38 % | fast, trimmed at 105 C and read at -40 C | met (3.80 % at slow, trimmed at -40 C and read at 105 C) |
| Calibration cycles from reset release | at most 64 | 41 | every corner | met |
| Quiescent power after calibration | at most 150 mW | 131.9 mW | typical | met |
| Even-mode ringing, second peak over first (project row) | at most 0.3 | 0.137 | slow | met |
| System transducer gain after its own calibration | at least 10 dB | 17.73 dB | slow | met (24.77, 21.79 and 30.40 dB at typical, slow_cold and fast) |
| Same, grounded ports (project row) | at least 10 dB | 24.77 dB | typical | met |
| Code changes while RF runs, two clock edges | 0 | 0 | every corner | met |
| Bias climb at the followers under a -12 dBm tone | at least 0 mV | 4.06 mV | slow | met (62.3 mV at fast) |
| Largest resting Vce of any HBT, system bench | reported | 1.45 V | fast | within the kit's 1.6 V |
| Comparator and DAC block rows (project rows) | | all met | every corner | met |
| OP1dB, Verilog-A model fitted at each corner | at least 5 dBm | 5.20 dBm | slow | met (6.50, 7.43 and 10.12 dBm at slow_cold, typical and fast) |
| Model against transistors, gain at 5 dBm output | within 0.7 dB | 0.142 dB | fast | met (0.106, 0.050 and 0.052 dB at typical, slow and slow_cold) |
| Model band against the chain's S21, 50 to 70 GHz (project row) | within 0.7 dB | 0.412 dB | slow | met |
| Model drive steps refused as unsettled (project row) | 0 | 0 | every corner | met |
| Model temperature coefficients fitted (project row) | 1 | 1 | every corner | met |
| OP1dB lift of the adaptive bias, model (stretch) | at least 1.5 dB | 0.42 dB | slow | missed, printed (0.51, 0.77 and 2.12 dB at slow_cold, typical and fast) |
| Logic testbench failures (Icarus, 660 checks) | 0 | 0 | no corner | met |
| Unknown logic outputs after reset (Icarus) | 0 | 0 | no corner | met |
| Route violations of the logic, stock OpenROAD flow | 0 | 0 | no corner | met |
| Logic setup slack, 20 MHz, 5 % derate | at least 0 ns | 39.21 ns | slow | met |
| Logic hold slack, 5 % derate | at least 0 ns | 0.11 ns | fast | met |
| Iq error before trim | reported | up to 48.7 % | | reported |
| 3-dB bandwidth (stretch) | at least 10 GHz | 19.2 GHz | typical | met |

The trim codes are 9, 11, 10 and 7 at typical, slow, slow_cold and fast,
and 4 to 13 over the 120 mismatch samples at 2.3 V. The iq_trim row's
samples are the kit's mismatch draws for seeds 1 to 30, which fall on other
devices whenever the netlist holds other devices. With the present
reference stack the worst of them is sample 23 (a quad-against-replica
draw of about -11 % and a trim that lands a step low at code 6), against
11.82 % (fast, sample 20) with the previous stack. On seeds 10001 to 10030
at typical the previous stack read 11.99 % (4 of 30 above 8 %) and the
present one 11.61 % (1 of 30), and on seeds 20001 to 20030 10.60 % (4 of
30) and 10.25 % (3 of 30) (design notes, section 14.7).

Of the four planted faults in this configuration, decision_polarity
(sar_cal keeping a bit when cmp is high) is caught by the logic testbench,
bypass_units_base (the driver's cascode-base bypass typed 100 times too
small) is caught by the cascode-base row, and coupling_typo (T3's couplings
typed as 0.4) is caught by the model's OP1dB. The same patch planted against mu
is not caught, and stays listed. The iq_trim row ends in an error rather
than unmet, because the sign-off reads each of the locked row's three
out-of-reach attempts as the path of a record file, and the lock gives them
as sentences. The pending list says so.

The drawn core passes its own sign-off (`signoff/output_core.toml`, SIGNOFF
PASS in the same run): the kit's KLayout DRC deck clean, LVS matched, the
replica_unit fault caught by LVS, and the core_dc row, which holds the trimmed quad
current with every drawn strap's resistance within 1 % of its value without
them (0.55, 0.45 and 0.70 % at typical, slow and fast). Its area is
20,698 um², and its extraction carries 32 fF on each input, 20 fF on each
output and 17 fF on each bias net.

The kit's deck reports no space between two Metal1 to Metal5 lines that
are both wider than its rules M1.e and Mn.e name, so the sign-off does not
show those spaces. `layout/wide_space.py` measures M1.e, M1.f, Mn.e and
Mn.f on the drawn core in `make test`, and finds none short. A planted
copy, whose quad collector links sit 0.23 um from the emitter pads, gives 16
M2.e spaces (`tests/test_layout.py`). Known issues, kit rules that the
drawing breaks and the sign-off does not show: none.

The run spent 200.4 CPU-minutes in ngspice, the faults' reruns and the
drawn core's own configuration (0.5) included, with nothing else running on
the machine: over the 180 CPU-minutes that the project sets for CI. The
model bench took 48.1 of them and 54.4 more under its planted fault, the
calibration bench (120 samples for the iq_trim row and two nominal runs a
corner) 38.7, pout 32.9, the system benches 16.9 and the rest 9.4. The pout
decks are those of the run at 19cf57f, which counted 27.6 for them and
162.1 in all. The model bench's longer top step and the calibration
bench's 2 ns step limit added about 4 and 5 % to those benches (design
notes, sections 9.7 and 13.2). The logic benches and the flow run no
ngspice.

The system benches run with ngspice's truncation-error tolerance at 2 in
place of the 1 that co-simulation sets, the calibration bench with gear
integration, and the model bench's overdrive probe at a relative tolerance
of 1e-4 (design notes, sections 7.7, 9.7 and 14.6).

Runs recorded outside CI gave the figures in the following table. Each
names its make target and commit, and the design notes give the rest. The
overdrive, survival, crossings and keep-searching runs were made on the
previous drawing of the core, and none of the runs below was repeated with
the present reference stack (design notes, section 14).

| Run | Result |
|---|---|
| `make straps`, commit 3699141 | the quad's straps as R and L ladders on the core's schematic: S21 -0.05 dB at slow and -0.07 dB at fast, gain at 5 dBm output -0.11 dB at slow, OP1dB at slow -0.48 dB; at fast the top drive step did not settle, so pout gives no figure there (design notes, section 9.5) |
| `make long-steps`, run on the working tree that became commit d156f49 (its pout deck and step analysis) | pout with every step 25 ns long: gain drop at 5 dBm 0.871 dB at slow and 0.384 dB at slow_cold, OP1dB 5.29 and 6.53 dBm; CI's pout agrees within 0.1 dB (design notes, section 13.3) |
| `make sweep`, commit d156f49 | the model card fitted at slow, swept from 50 to 70 GHz at -40, 27 and 105 C: OP1dB at 60 GHz 6.16, 5.66 and 5.08 dBm, flat across the band; no sweep failed (`doc/model_sweeps.rst`; that revision of the bench took the limit's temperature coefficient from a held step, design notes section 12.3) |
| `make half-ratio`, commit 3699141 | the quad's p/n current ratio at slow over 30 seeds: mean 1.016, sigma 0.059, worst 1.181 (seed 21); pout at slow on seed 21 (commit 0b703be) 0.41 dB gain drop, 6.39 dBm OP1dB |
| `make overdrive`, commit 190bec1 (previous core) | 3 dB compression at 10.60 dBm out (fast) and 8.24 dBm (slow); output common-base peak Vce 3.01 V and 2.43 V there |
| `make survival`, commit 190bec1 (previous core) | -2 dBm available at fast: collector-base peak 3.28 V against the kit's 5.1 V; quiescent current back 200 ns after; met |
| `make crossings`, commit 190bec1 (previous core) | every block row met at fast transistors hot at 2.3 V and with the passives against the transistors |
| `make keep-searching`, commit f800cbe (previous core) | code_moves 2 with the test patch |

The main curves of the CI run are below: S21 and mu at the four corners,
the gain against output power at the slow corner, the Iq error of the 120
mismatch samples before and after trim, and the drawn core. The first three
were drawn from that run's files by `tools/plots.py`, and the fourth from
the layout of commit 19cf57f by `layout/plot.py`.

![S21 and mu](doc/plots/sp_corners.png)
![Gain against output power](doc/plots/gain_slow.png)
![Iq error of the mismatch samples](doc/plots/iq_samples.png)
![Drawn output core](doc/plots/output_core.png)

## 2. Commands

The whole circuit at the typical corner (calibration with the logic
co-simulated, then a small and a large 60 GHz tone), printing its figures:

```
make typical
```

The tests and both sign-off configurations, as CI runs them:

```
make check
```

`make check` builds the netlists, the co-simulation library and the drawn
core, runs the pytest cases (the core's wide-line spaces among them), then `signoff run signoff/output_core.toml`
(DRC, LVS and extraction of the core, its own bench and the replica_unit
fault) and `signoff run signoff/dhatu_drive.toml` (every row of the
specification, with the core simulated from its extraction). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list. The tools used besides
`signoff` are ngspice 45, xschem, Magic, KLayout's Python module (through
`$PYTHON_EXE`), Verilator (through ngspice's vlnggen), Icarus Verilog, Yosys
and OpenROAD through the OpenROAD flow scripts under `$FLOW_HOME`, Python 3
with numpy, scipy, scikit-rf and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Python packages and runs `make check`.

Recorded runs, outside CI:

| Command | What it shows |
|---|---|
| `make keep-searching` | a test patch keeps the search running after done; the system bench then reads code_moves 2 |
| `tests/faults/even_mode_bypass.sh` | one 1 pF bypass a side on a doubled return; the even-mode bench reads 1, above its limit |
| `make npn-spread` | current spread of one npn13G2 at Nx 1 and Nx 8 under the kit's mismatch |
| `make crossings` | each block's shortest bench at fast transistors hot at 2.3 V, and with the passives against the transistors (`signoff/records.toml`) |
| `make overdrive` | pout driven 8 dB harder at fast and slow, with the peak collector-emitter voltages at 3 dB compression |
| `make sweep` | the model bench at slow (`signoff/records.toml`), then its fitted card swept from 50 to 70 GHz at -40, 27 and 105 C, adaptive and held, written to `doc/model_sweeps.rst` and `doc/plots/model_sweeps.png` by `tools/model_sweep.py` |
| `make long-steps` | pout at slow and slow_cold with every drive step 25 ns long, five thermal time constants, to compare with CI's pout |
| `make survival` | -2 dBm available at fast for 5 ns, the peak collector-base voltage against the kit's 5.1 V, and the quiescent current 25 and 200 ns later |
| `make straps` | sp and pout at slow and fast on the core's schematic with the quad's straps as R and L ladders, against the same without them (`signoff/straps_record.toml`) |
| `make half-ratio` | the quad's p/n half-current ratio at slow over the 30 fixed seeds (`signoff/records.toml`) |
| `make doc/plots/output_core.png` | the plot of the drawn core |
| `PYTHONPATH=. python3 tools/plots.py build/signoff/dhatu_drive doc/plots LABEL` | S21, mu and the gain curve from a finished sign-off run (needs matplotlib) |

## 3. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschem set-up |
| spice/ | the levels above the leaves, ending in the top cell `dhatu_drive` |
| layout/ | `output_core.tcl` (Magic), the kit PCell writer, the wide-line space check and the plot script |
| rtl/ | `sar_cal.sv`, its d_cosim wrapper and the make rules that build it |
| model/ | `dhatu_drive.va`, the behavioural model (staggered resonator pair, output limit raised by the adaptive bias's envelope, temperature coefficients), fitted at each corner by the model bench (`dhatu/model.py`) |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow, the script that runs it and times the result |
| benches/ | ngspice testbenches and the logic's Icarus benches, run by the sign-off |
| dhatu/ | Python measurement: raw reader, S-parameter reduction, stepped drive, ringing decay |
| tests/ | pytest cases, their inputs, and the planted faults and test patches |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes, block notes, plots |
| tools/ | schematic drafting, bench times, plot helpers and the model's sweeps |

The leaf schematics were first laid out by `tools/sch_draft.py` from draft
device lists, and are kept and edited as xschem schematics.

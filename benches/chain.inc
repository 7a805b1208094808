* ---------------------------------------------------------------------------
* chain.inc  netlists of the analog chain, for every bench of the whole IP
* ---------------------------------------------------------------------------

.include ../build/xschem/coil_t1.spice
.include ../build/xschem/coil_t2.spice
.include ../build/xschem/coil_t3.spice
.include ../build/xschem/driver_stage.spice
.include ../build/xschem/adaptive_bias.spice
.include ../build/xschem/output_core.spice
.include ../build/xschem/current_dac.spice
.include ../build/xschem/comparator.spice
.include ../spice/dhatu_analog.spice

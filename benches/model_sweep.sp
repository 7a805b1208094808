dhatu-drive behavioural model, stepped 60 GHz drive
* ---------------------------------------------------------------------------
* model_sweep.sp  the fitted model's gain against drive
* ---------------------------------------------------------------------------
* dhatu.model writes this deck into the run folder, with model_params.inc
* holding the temperature, the fitted model card, the tone, the 0 dB drive,
* the stop time and the step envelope.

.include model_params.inc

.param tstep=1p
.param ftone={atan(3.141592653589793*freq*tstep)/(3.141592653589793*tstep)}
.csparam tstep={tstep} stop={stop}

bdrive  drive    0 v = {drive_0db} * v(envelope)
btone_p src_p 0 v = 0.5 * v(drive) * sin(2*pi*ftone*time)
btone_n src_n 0 v = -0.5 * v(drive) * sin(2*pi*ftone*time)
rsrc_p  src_p in_p 50
rsrc_n  src_n in_n 50

namp in_p in_n out_p out_n amp

rload_p out_p 0 50
rload_n out_n 0 50

* no bias node in the model; the envelope filter stands in
bvb vb 0 v = 0

.control
set num_threads=1
pre_osdi dhatu_drive.osdi
tran 0.1p $&stop 0 $&tstep
write model_sweep.raw v(src_p) v(src_n) v(out_p) v(out_n) v(drive) v(vb)
rusage time
.endc

.end

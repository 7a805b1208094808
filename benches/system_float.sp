dhatu-drive whole circuit, floating ports: calibration, then 60 GHz tones
* ---------------------------------------------------------------------------
* system_float.sp  calibrated gain, code hold and bias climb, floating ports
* ---------------------------------------------------------------------------

* source and load midpoints left floating through 1 Gohm
.param mid_r=1g

.include system_common.inc

.end

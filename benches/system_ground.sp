dhatu-drive whole circuit, grounded ports: calibration, then 60 GHz tones
* ---------------------------------------------------------------------------
* system_ground.sp  calibrated gain, code hold and bias climb, 2 x 50 ohm
* ---------------------------------------------------------------------------

* source and load midpoints tied to ground through 1 mohm
.param mid_r=1m

.include system_common.inc

.end

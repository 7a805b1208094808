bandpass_2port
* ---------------------------------------------------------------------------
* bandpass_2port.sp  balanced 60 GHz band-pass, two 100 ohm ports
* ---------------------------------------------------------------------------

* Floating ports across each pair
vin   inp   inn   dc 0 ac 1 portnum 1 z0 100
vout  outp  outn  dc 0 ac 1 portnum 2 z0 100

.include bandpass_core.inc

.control
set num_threads=1
sp lin 150 1e9 150e9
write bandpass_2port.raw frequency s_2_2 s_2_1 s_1_2 s_1_1
.endc

.end

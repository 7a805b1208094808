diff_pad
* ---------------------------------------------------------------------------
* diff_pad.sp  resistive differential pad, four 50 ohm ports
* ---------------------------------------------------------------------------

* Port order as on the amplifier: rf_inp, rf_inn, rf_outp, rf_outn
vinp   inp   0  dc 0 ac 1 portnum 1 z0 50
vinn   inn   0  dc 0 ac 1 portnum 2 z0 50
voutp  outp  0  dc 0 ac 1 portnum 3 z0 50
voutn  outn  0  dc 0 ac 1 portnum 4 z0 50

* Series arms and a shunt across the output pair only
rp     inp   outp  50
rn     inn   outn  50
rdiff  outp  outn  100

.control
set num_threads=1
sp lin 4 1e9 150e9
write diff_pad.raw frequency
+ s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4
+ s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc

.end

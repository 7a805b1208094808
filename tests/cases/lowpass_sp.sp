lowpass_sp
* ---------------------------------------------------------------------------
* lowpass_sp.sp  RC low-pass 2-port for raw file tests
* ---------------------------------------------------------------------------

v1  a   0  dc 0 ac 1 portnum 1 z0 50
r1  a   b  20
c1  b   0  0.1p
v2  b2  0  dc 0 ac 1 portnum 2 z0 50
e1  b2x 0  b 0 1
r2  b2x b2 1

.control
set num_threads=1
sp lin 11 1e9 150e9
write lowpass_sp_binary.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
set filetype=ascii
write lowpass_sp_ascii.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end

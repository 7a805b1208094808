behavioural model, output amplitude under a 60 GHz tone
.include params.inc
vs   src  0 dc 0 sin(0 {drive} 60e9)
rs   src  inp 100
namp inp 0 outp 0 amp
rl   outp 0 100

.control
pre_osdi dhatu_drive.osdi
tran 0.2p 3n 0 0.2p
meas tran out_peak max v(outp) from=2.5n to=3n
meas tran envelope_end find v(namp#envelope) at=3n
.endc
.end

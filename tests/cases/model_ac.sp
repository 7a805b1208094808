behavioural model, transducer gain against frequency
.include params.inc
vs   src  0 dc 0 ac 1
rs   src  inp 100
namp inp 0 outp 0 amp
rl   outp 0 100

.control
pre_osdi dhatu_drive.osdi
ac lin 401 40e9 80e9
let s21_db = db(2 * v(outp) / v(src))
wrdata model_ac.txt s21_db
.endc
.end

# ---------------------------------------------------------------------------
# timing.tcl  routed sar_cal slack at one corner
# ---------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef

# 5 % on every cell and net delay, clock paths included
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -group_path_count 3
exit

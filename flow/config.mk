# ---------------------------------------------------------------------------
# config.mk  sar_cal through the stock ihp-sg13g2 flow
# ---------------------------------------------------------------------------

export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# one thread, as every other bench of the sign-off run
export NUM_CORES = 1

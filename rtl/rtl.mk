# ---------------------------------------------------------------------------
# rtl.mk  d_cosim library for sar_cal
# ---------------------------------------------------------------------------

# Keep the including Makefile's default goal
rtl_saved_goal := $(.DEFAULT_GOAL)

NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/sar_cal_cosim.so
COSIM_SOURCES := rtl/sar_cal_cosim.v rtl/sar_cal.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v file and writes into the
# current folder, so it runs inside $(COSIM_DIR) with absolute source paths.
# It leaves stray headers behind after a failure and refuses to start next
# time, so the folder is emptied first. ngspice exits 0 even when the build
# fails, so the library's presence is the check.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- -Wall --build-jobs 2 \
	    $(abspath $(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)

.DEFAULT_GOAL := $(rtl_saved_goal)

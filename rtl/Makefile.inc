# rtl/Makefile.inc: the calibration logic compiled for ngspice's d_cosim
# (Icarus, simulation="ivlng"). Include it from the top Makefile. Benches name
# the result through signoff's $ROOT (a path without it is not linked into
# the run folder):
#   .model ... d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cf_cal_cosim.vvp"]
CF_CAL_COSIM_VVP := build/rtl/cf_cal_cosim.vvp
COSIM_VVP        := $(CF_CAL_COSIM_VVP)
CF_CAL_SV        := rtl/cf_cal.sv rtl/cf_cal_cosim.sv

$(CF_CAL_COSIM_VVP): $(CF_CAL_SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s cf_cal_cosim -o $@ $(CF_CAL_SV)

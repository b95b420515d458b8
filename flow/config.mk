# Trim logic on sky130hd, for the stock OpenROAD-flow-scripts Makefile
RIDCAV_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ridcav_trim
export DESIGN_NICKNAME = ridcav_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(RIDCAV_FLOW)/../rtl/ridcav_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RIDCAV_FLOW)/constraint.sdc

# Repair at both ends of the kit's Liberty, which lie outside the converter's 1.62 to 1.98 V
# and -20 to 85 C except for the fast supply: the kit's fast Liberty stops at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 60 cells after synthesis. The core must still hold one met4 and one met5 strap
# of the stock grid (27 um pitch), and its corners lie on the site grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4

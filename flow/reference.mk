# Synthesis of the DPCSN and its adder reference

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Take the top from the make command, newdip_dpcsn or newdip_dpcsn_adder
export DESIGN_NAME ?= newdip_dpcsn
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/newdip_dpcsn.sv \
                       $(PROJECT_DIR)/rtl/newdip_dac_select.sv \
                       $(PROJECT_DIR)/tests/cases/flow/newdip_dpcsn_adder.sv
export SDC_FILE = $(FLOW_DIR)/reference.sdc

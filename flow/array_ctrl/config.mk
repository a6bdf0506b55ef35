# array_ctrl in the stock flow

BLETA_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME   = array_ctrl
export VERILOG_FILES = $(BLETA_ROOT)/rtl/array_ctrl.sv

include $(BLETA_ROOT)/flow/common.mk

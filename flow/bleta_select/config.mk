# bleta_select in the stock flow

BLETA_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME   = bleta_select
export VERILOG_FILES = $(BLETA_ROOT)/rtl/bleta_select.sv

include $(BLETA_ROOT)/flow/common.mk

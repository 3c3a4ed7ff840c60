export PWM_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = agave_pwm
export DESIGN_NICKNAME = pwm
export PLATFORM = agave
export PLATFORM_DIR = $(abspath $(PWM_BLOCK_DIR)/../../build/platform/agave)

export VERILOG_FILES = $(PWM_BLOCK_DIR)/pwm.v
export SDC_FILE = $(PWM_BLOCK_DIR)/pwm.sdc

# The core origin lies on whole sites and rows.
export DIE_AREA = 0 0 80.64 81.40
export CORE_AREA = 4.80 4.07 75.84 77.33

export PRE_FLOORPLAN_TCL = $(PWM_BLOCK_DIR)/dont_touch.tcl

# No buffer may stand between an output driver and its port.
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1

# HOLSA phase generator flow

HOLSA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = holsa_phase_gen
export DESIGN_NICKNAME = holsa_phase_gen
export PLATFORM = sky130hd
export VERILOG_FILES = $(HOLSA_ROOT)/rtl/holsa_phase_gen.sv
export SDC_FILE = $(HOLSA_ROOT)/flow/holsa_phase_gen.sdc

# Place the project's own gate netlist
# The flow skips its synthesis and takes the netlist that the transistor
# benches simulate, with its break-before-make gates and sized line drivers.
# make logic writes it.
export SYNTH_NETLIST_FILES = $(HOLSA_ROOT)/build/logic/holsa_phase_gen.v

# Leave the ports unbuffered
# Every switch line must leave from its own line driver. A port buffer would
# sit after the net that the break-before-make gates watch, so the closing
# switch would no longer wait for the line of the opening one.
export DONT_BUFFER_PORTS = 1

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan on the unithd grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52

# One thread, fixed router seed
export NUM_CORES = 1
export OR_SEED = 1

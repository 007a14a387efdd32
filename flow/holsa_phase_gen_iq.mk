# HOLSA-IQ phase generator flow

HOLSA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = holsa_phase_gen_iq
export DESIGN_NICKNAME = holsa_phase_gen_iq
export PLATFORM = sky130hd
export VERILOG_FILES = $(HOLSA_ROOT)/rtl/holsa_phase_gen.sv $(HOLSA_ROOT)/rtl/holsa_phase_gen_iq.sv
export SDC_FILE = $(HOLSA_ROOT)/flow/holsa_phase_gen_iq.sdc

# Place the project's own gate netlist
# As for the single path, the flow takes the netlist that the transistor
# benches simulate, and the ports stay unbuffered so that every switch line
# leaves from the driver whose output its interlock senses.
export SYNTH_NETLIST_FILES = $(HOLSA_ROOT)/build/logic/holsa_phase_gen_iq.v
export DONT_BUFFER_PORTS = 1

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan on the unithd grid
# Twice the single path's cell area on a core of about the same utilisation.
export DIE_AREA = 0 0 65 65
export CORE_AREA = 5.06 5.44 59.8 59.84

# One thread, fixed router seed
export NUM_CORES = 1
export OR_SEED = 1

# HOLSA-IQ phase generator flow

# Take the single path's settings
include $(dir $(DESIGN_CONFIG))config.mk

# Design
export DESIGN_NAME = holsa_phase_gen_iq
export DESIGN_NICKNAME = holsa_phase_gen_iq
export VERILOG_FILES = $(HOLSA_ROOT)/rtl/holsa_phase_gen.sv $(HOLSA_ROOT)/rtl/holsa_phase_gen_iq.sv
export SDC_FILE = $(HOLSA_ROOT)/flow/holsa_phase_gen_iq.sdc
export SYNTH_NETLIST_FILES = $(HOLSA_ROOT)/build/logic/holsa_phase_gen_iq.v

# Floorplan on the unithd grid
# Twice the single path's cell area on a core of about the same utilisation.
export DIE_AREA = 0 0 65 65
export CORE_AREA = 5.06 5.44 59.8 59.84

* HOLSA top level

.subckt holsa vdd vss rfp rfn lo pd outp outn sclk

* bias, amplifier and its trim loop
xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd vss holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd vss holsa_ta

* LO path and phase generator
xlo lo pd lo_p lo_n clk vdd vss holsa_lo_buffer
xphase clk pd sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
+ sclk vdd vss holsa_phase_gen

* switched-capacitor core and output followers
xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n vss holsa_sc_core
xsf cb_p cb_n outp outn vbp vdd vss holsa_sf_buffer

* inter-block wires, 0.1 fF/um of metal 2 at the estimated run lengths
cw_ta_p ta_p vss 10f
cw_ta_n ta_n vss 10f
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_clk clk vss 15f
cw_sa sa vss 20f
cw_sa_b sa_b vss 20f
cw_sb sb vss 20f
cw_sb_b sb_b vss 20f
cw_dump_a dump_a vss 20f
cw_dump_a_b dump_a_b vss 20f
cw_dump_b dump_b vss 20f
cw_dump_b_b dump_b_b vss 20f
cw_res_a res_a vss 20f
cw_res_a_b res_a_b vss 20f
cw_res_b res_b vss 20f
cw_res_b_b res_b_b vss 20f
cw_cb_p cb_p vss 10f
cw_cb_n cb_n vss 10f
cw_vcm vcm vss 30f
cw_vref vref vss 20f
cw_vbp vbp vss 30f
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends holsa

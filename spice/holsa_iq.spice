* HOLSA-IQ top level

.subckt holsa_iq vdd vss rfp rfn lo2x pd outp_i outn_i outp_q outn_q sclk

* bias, amplifier and its trim loop
xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd vss holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd vss holsa_ta

* quadrature LO and phase generator
xlo lo2x pd lo_0 lo_90 lo_180 lo_270 clk_i clk_q vdd vss holsa_lo_quad
xphase clk_i clk_q pd sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
+ sa_q sa_q_b sb_q sb_q_b dump_a_q dump_a_q_b dump_b_q dump_b_q_b res_a_q res_a_q_b res_b_q res_b_q_b
+ sclk vdd vss holsa_phase_gen_iq

* I core and its followers
xcore_i ta_p ta_n lo_0 lo_180 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_i cb_n_i vss holsa_sc_core
xsf_i cb_p_i cb_n_i outp_i outn_i vbp vdd vss holsa_sf_buffer

* Q core and its followers
xcore_q ta_p ta_n lo_90 lo_270 sa_q sa_q_b sb_q sb_q_b dump_a_q dump_a_q_b dump_b_q dump_b_q_b
+ res_a_q res_a_q_b res_b_q res_b_q_b vcm cb_p_q cb_n_q vss holsa_sc_core
xsf_q cb_p_q cb_n_q outp_q outn_q vbp vdd vss holsa_sf_buffer

* inter-block wires, 0.1 fF/um of metal 2 at the estimated run lengths
* The amplifier (145 um wide) sits between the cores, so ta_p and ta_n run about 30 um to
* the near core and 220 um around the amplifier to the far one.
cw_ta_p ta_p vss 25f
cw_ta_n ta_n vss 25f
cw_lo_0 lo_0 vss 8f
cw_lo_90 lo_90 vss 8f
cw_lo_180 lo_180 vss 8f
cw_lo_270 lo_270 vss 8f
cw_clk_i clk_i vss 15f
cw_clk_q clk_q vss 15f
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
cw_sa_q sa_q vss 20f
cw_sa_q_b sa_q_b vss 20f
cw_sb_q sb_q vss 20f
cw_sb_q_b sb_q_b vss 20f
cw_dump_a_q dump_a_q vss 20f
cw_dump_a_q_b dump_a_q_b vss 20f
cw_dump_b_q dump_b_q vss 20f
cw_dump_b_q_b dump_b_q_b vss 20f
cw_res_a_q res_a_q vss 20f
cw_res_a_q_b res_a_q_b vss 20f
cw_res_b_q res_b_q vss 20f
cw_res_b_q_b res_b_q_b vss 20f
cw_cb_p_i cb_p_i vss 10f
cw_cb_n_i cb_n_i vss 10f
cw_cb_p_q cb_p_q vss 10f
cw_cb_n_q cb_n_q vss 10f
cw_vcm vcm vss 50f
cw_vref vref vss 20f
cw_vbp vbp vss 40f
cw_outp_i outp_i vss 20f
cw_outn_i outn_i vss 20f
cw_outp_q outp_q vss 20f
cw_outn_q outn_q vss 20f

.ends holsa_iq

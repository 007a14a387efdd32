HOLSA amplifier and replica operating point, loop closed, LO static
* Probe deck for the corner crossings: device currents and margins of one amplifier
* half, its replica in the bias block and the common-mode loop. Needs --schematic.

vdd vdd 0 {vdd}
vpd pd 0 0

* RF pins at rest through the source
rsp rfp 0 25
rsn rfn 0 25

xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta

* core with the LO static and bank A on X
vlop lo_p 0 {vdd}
vlon lo_n 0 0
vsa sa 0 {vdd}
vsab sa_b 0 0
vsb sb 0 0
vsbb sb_b 0 {vdd}
vda dump_a 0 0
vdab dump_a_b 0 {vdd}
vdb dump_b 0 0
vdbb dump_b_b 0 {vdd}
vra res_a 0 0
vrab res_a_b 0 {vdd}
vrb res_b 0 0
vrbb res_b_b 0 {vdd}
xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
xsf cb_p cb_n outp outn vbp vdd 0 holsa_sf_buffer
cadcp outp 0 1p
cadcn outn 0 1p

.control
set num_threads=1
op

* nodes
let ta_cm_v = (v(ta_p) + v(ta_n))/2
let cm_error_mv = 1e3*(ta_cm_v - v(vref))
echo "ta_cm_v = $&ta_cm_v"
echo "cm_error_mv = $&cm_error_mv"
echo "vref_v = $&v(vref)"
echo "vcm_v = $&v(vcm)"
echo "vtrim_v = $&v(vtrim)"
echo "vtr_v = $&v(xbias.vtr)"
echo "vbp_in_v = $&v(vbp_in)"
echo "vbn_in_v = $&v(vbn_in)"
echo "vbp_cas_v = $&v(vbp_cas)"
echo "vbn_cas_v = $&v(vbn_cas)"
echo "pc_p_v = $&v(xta.pc_p)"
echo "nc_p_v = $&v(xta.nc_p)"
echo "rpc_v = $&v(xbias.rpc)"
echo "rnc_v = $&v(xbias.rnc)"
echo "cb_cm_v = $&v(cb_p)"

* devices
let ta_mpp_id_ua = 1e6*abs(@m.xta.xmpp.msky130_fd_pr__pfet_01v8[id])
let ta_mpp_vds_v = abs(@m.xta.xmpp.msky130_fd_pr__pfet_01v8[vds])
let ta_mpp_vdsat_v = abs(@m.xta.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
let ta_mpp_gds_us = 1e6*@m.xta.xmpp.msky130_fd_pr__pfet_01v8[gds]
echo "ta_mpp: id $&ta_mpp_id_ua uA, vds $&ta_mpp_vds_v V, vdsat $&ta_mpp_vdsat_v V, gds $&ta_mpp_gds_us uS"
let ta_mpcp_id_ua = 1e6*abs(@m.xta.xmpcp.msky130_fd_pr__pfet_01v8_lvt[id])
let ta_mpcp_vds_v = abs(@m.xta.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds])
let ta_mpcp_vdsat_v = abs(@m.xta.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ta_mpcp_gds_us = 1e6*@m.xta.xmpcp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "ta_mpcp: id $&ta_mpcp_id_ua uA, vds $&ta_mpcp_vds_v V, vdsat $&ta_mpcp_vdsat_v V, gds $&ta_mpcp_gds_us uS"
let ta_mncp_id_ua = 1e6*abs(@m.xta.xmncp.msky130_fd_pr__nfet_01v8[id])
let ta_mncp_vds_v = abs(@m.xta.xmncp.msky130_fd_pr__nfet_01v8[vds])
let ta_mncp_vdsat_v = abs(@m.xta.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let ta_mncp_gds_us = 1e6*@m.xta.xmncp.msky130_fd_pr__nfet_01v8[gds]
echo "ta_mncp: id $&ta_mncp_id_ua uA, vds $&ta_mncp_vds_v V, vdsat $&ta_mncp_vdsat_v V, gds $&ta_mncp_gds_us uS"
let ta_mnp_id_ua = 1e6*abs(@m.xta.xmnp.msky130_fd_pr__nfet_01v8[id])
let ta_mnp_vds_v = abs(@m.xta.xmnp.msky130_fd_pr__nfet_01v8[vds])
let ta_mnp_vdsat_v = abs(@m.xta.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let ta_mnp_gds_us = 1e6*@m.xta.xmnp.msky130_fd_pr__nfet_01v8[gds]
echo "ta_mnp: id $&ta_mnp_id_ua uA, vds $&ta_mnp_vds_v V, vdsat $&ta_mnp_vdsat_v V, gds $&ta_mnp_gds_us uS"
let ta_mtp_id_ua = 1e6*abs(@m.xta.xmtp.msky130_fd_pr__nfet_01v8[id])
let ta_mtp_vds_v = abs(@m.xta.xmtp.msky130_fd_pr__nfet_01v8[vds])
let ta_mtp_vdsat_v = abs(@m.xta.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
let ta_mtp_gds_us = 1e6*@m.xta.xmtp.msky130_fd_pr__nfet_01v8[gds]
echo "ta_mtp: id $&ta_mtp_id_ua uA, vds $&ta_mtp_vds_v V, vdsat $&ta_mtp_vdsat_v V, gds $&ta_mtp_gds_us uS"
let ta_mr_id_ua = 1e6*abs(@m.xta.xmr.msky130_fd_pr__pfet_01v8_lvt[id])
let ta_mr_vds_v = abs(@m.xta.xmr.msky130_fd_pr__pfet_01v8_lvt[vds])
let ta_mr_vdsat_v = abs(@m.xta.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ta_mr_gds_us = 1e6*@m.xta.xmr.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "ta_mr: id $&ta_mr_id_ua uA, vds $&ta_mr_vds_v V, vdsat $&ta_mr_vdsat_v V, gds $&ta_mr_gds_us uS"
let ta_msp_id_ua = 1e6*abs(@m.xta.xmsp.msky130_fd_pr__pfet_01v8_lvt[id])
let ta_msp_vds_v = abs(@m.xta.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds])
let ta_msp_vdsat_v = abs(@m.xta.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ta_msp_gds_us = 1e6*@m.xta.xmsp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "ta_msp: id $&ta_msp_id_ua uA, vds $&ta_msp_vds_v V, vdsat $&ta_msp_vdsat_v V, gds $&ta_msp_gds_us uS"
let ta_mtl_id_ua = 1e6*abs(@m.xta.xmtl.msky130_fd_pr__pfet_01v8[id])
let ta_mtl_vds_v = abs(@m.xta.xmtl.msky130_fd_pr__pfet_01v8[vds])
let ta_mtl_vdsat_v = abs(@m.xta.xmtl.msky130_fd_pr__pfet_01v8[vdsat])
let ta_mtl_gds_us = 1e6*@m.xta.xmtl.msky130_fd_pr__pfet_01v8[gds]
echo "ta_mtl: id $&ta_mtl_id_ua uA, vds $&ta_mtl_vds_v V, vdsat $&ta_mtl_vdsat_v V, gds $&ta_mtl_gds_us uS"
let bias_mrp_id_ua = 1e6*abs(@m.xbias.xmrp.msky130_fd_pr__pfet_01v8[id])
let bias_mrp_vds_v = abs(@m.xbias.xmrp.msky130_fd_pr__pfet_01v8[vds])
let bias_mrp_vdsat_v = abs(@m.xbias.xmrp.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mrp_gds_us = 1e6*@m.xbias.xmrp.msky130_fd_pr__pfet_01v8[gds]
echo "bias_mrp: id $&bias_mrp_id_ua uA, vds $&bias_mrp_vds_v V, vdsat $&bias_mrp_vdsat_v V, gds $&bias_mrp_gds_us uS"
let bias_mrpc_id_ua = 1e6*abs(@m.xbias.xmrpc.msky130_fd_pr__pfet_01v8_lvt[id])
let bias_mrpc_vds_v = abs(@m.xbias.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vds])
let bias_mrpc_vdsat_v = abs(@m.xbias.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_mrpc_gds_us = 1e6*@m.xbias.xmrpc.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "bias_mrpc: id $&bias_mrpc_id_ua uA, vds $&bias_mrpc_vds_v V, vdsat $&bias_mrpc_vdsat_v V, gds $&bias_mrpc_gds_us uS"
let bias_mrnc_id_ua = 1e6*abs(@m.xbias.xmrnc.msky130_fd_pr__nfet_01v8[id])
let bias_mrnc_vds_v = abs(@m.xbias.xmrnc.msky130_fd_pr__nfet_01v8[vds])
let bias_mrnc_vdsat_v = abs(@m.xbias.xmrnc.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mrnc_gds_us = 1e6*@m.xbias.xmrnc.msky130_fd_pr__nfet_01v8[gds]
echo "bias_mrnc: id $&bias_mrnc_id_ua uA, vds $&bias_mrnc_vds_v V, vdsat $&bias_mrnc_vdsat_v V, gds $&bias_mrnc_gds_us uS"
let bias_mrn_id_ua = 1e6*abs(@m.xbias.xmrn.msky130_fd_pr__nfet_01v8[id])
let bias_mrn_vds_v = abs(@m.xbias.xmrn.msky130_fd_pr__nfet_01v8[vds])
let bias_mrn_vdsat_v = abs(@m.xbias.xmrn.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mrn_gds_us = 1e6*@m.xbias.xmrn.msky130_fd_pr__nfet_01v8[gds]
echo "bias_mrn: id $&bias_mrn_id_ua uA, vds $&bias_mrn_vds_v V, vdsat $&bias_mrn_vdsat_v V, gds $&bias_mrn_gds_us uS"
let bias_mrt_id_ua = 1e6*abs(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[id])
let bias_mrt_vds_v = abs(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vds])
let bias_mrt_vdsat_v = abs(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mrt_gds_us = 1e6*@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[gds]
echo "bias_mrt: id $&bias_mrt_id_ua uA, vds $&bias_mrt_vds_v V, vdsat $&bias_mrt_vdsat_v V, gds $&bias_mrt_gds_us uS"
let bias_m3_id_ua = 1e6*abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])
let bias_m3_vds_v = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vds])
let bias_m3_vdsat_v = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let bias_m3_gds_us = 1e6*@m.xbias.xm3.msky130_fd_pr__pfet_01v8[gds]
echo "bias_m3: id $&bias_m3_id_ua uA, vds $&bias_m3_vds_v V, vdsat $&bias_m3_vdsat_v V, gds $&bias_m3_gds_us uS"

* trim against its nominal, the replica's trim scaled to the amplifier
let trim_ratio = ta_mtp_id_ua/(8*bias_mrt_id_ua)
echo "trim_ratio = $&trim_ratio"
echo "mr_share = $&ta_mr_id_ua"
.endc
.end

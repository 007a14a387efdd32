HOLSA-IQ common-mode feedback loop, broken at the trim gates, both cores as the load
* The loop closes at DC through lbreak and is driven at AC through cinject, so
* T = -v(trim_d)/v(trim_g). The LO is held static, once with each of its four
* phases high, and the smallest margin is printed.
.include $ROOT/build/xschem/holsa_ta.spice
.include $ROOT/build/xschem/holsa_bias.spice
.include $ROOT/build/xschem/holsa_sf_buffer.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* RF pins at rest through the source
rsp rfp 0 25
rsn rfn 0 25

xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref trim_d trim_g vdd 0 holsa_ta
cw_ta_p ta_p 0 25f
cw_ta_n ta_n 0 25f

* loop break
lbreak trim_d trim_g 1
cinject trim_g inj 1
vinj inj 0 dc 0 ac 1

* LO phases, lo_0 high first
vlo0 lo_0 0 {vdd}
vlo90 lo_90 0 0
vlo180 lo_180 0 0
vlo270 lo_270 0 0

* bank A of each core on X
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

* cores and followers
xcore_i ta_p ta_n lo_0 lo_180 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_i cb_n_i 0 holsa_sc_core
xcore_q ta_p ta_n lo_90 lo_270 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_q cb_n_q 0 holsa_sc_core
xsf_i cb_p_i cb_n_i outp_i outn_i vbp vdd 0 holsa_sf_buffer
xsf_q cb_p_q cb_n_q outp_q outn_q vbp vdd 0 holsa_sf_buffer
cadcpi outp_i 0 1p
cadcni outn_i 0 1p
cadcpq outp_q 0 1p
cadcnq outn_q 0 1p

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
set worst = 360

* measure the margin with each phase high in turn
foreach phase 0 90 180 270
  alter vlo0 dc=0
  alter vlo90 dc=0
  alter vlo180 dc=0
  alter vlo270 dc=0
  alter vlo$phase dc=$vsup
  op
  echo "ta_cm_v_lo$phase = $&v(ta_p)"
  ac dec 40 1e3 1e10
  let loopgain = -v(trim_d)/v(trim_g)
  let loopdb = db(loopgain)
  let loopph = 180*cph(loopgain)/pi
  let crossing = 0
  let phase = -180
  meas ac crossing when loopdb=0 fall=1
  meas ac phase find loopph at=crossing
  let margin = 180 + phase
  echo "margin_deg_lo$phase = $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end

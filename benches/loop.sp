HOLSA common-mode feedback loop, broken at the trim gates
* The loop closes at DC through lbreak and is driven at AC through cinject, so
* T = -v(trim_d)/v(trim_g). The LO is held static, once in each state.

vdd vdd 0 {vdd}
vpd pd 0 0

* RF pins at rest through the source
rsp rfp 0 25
rsn rfn 0 25

xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref trim_d trim_g vdd 0 holsa_ta

* loop break
lbreak trim_d trim_g 1
cinject trim_g inj 1
vinj inj 0 dc 0 ac 1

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

* lo_p high
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
echo "ta_cm_lo_p_v = $&v(ta_p)"
ac dec 40 1e3 1e10
let loopgain = -v(trim_d)/v(trim_g)
let loopdb = db(loopgain)
let loopph = 180*cph(loopgain)/pi
meas ac crossing_p when loopdb=0 fall=1
meas ac phase_p find loopph at=crossing_p
meas ac dcgain_p find loopdb at=1e3
let margin_p = 180 + phase_p
set margin_high = "$&margin_p"
echo "margin_lo_p_deg = $&margin_p"

* lo_n high
alter vlop dc=0
alter vlon dc=$vsup
op
echo "ta_cm_lo_n_v = $&v(ta_p)"
ac dec 40 1e3 1e10
let loopgain = -v(trim_d)/v(trim_g)
let loopdb = db(loopgain)
let loopph = 180*cph(loopgain)/pi
meas ac crossing_n when loopdb=0 fall=1
meas ac phase_n find loopph at=crossing_n
meas ac dcgain_n find loopdb at=1e3
let margin_n = 180 + phase_n
echo "margin_lo_n_deg = $&margin_n"

let phase_margin_deg = $margin_high
if margin_n < phase_margin_deg
  let phase_margin_deg = margin_n
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

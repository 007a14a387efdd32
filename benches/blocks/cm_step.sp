HOLSA common-mode loop, transient step with the LO running
* A 3% current step (30 uA) into both amplifier outputs at 400 ns. The phases
* come from pulse sources here, so that the loop's own response is seen alone.

.param flo=400e6 tl=2.5n t0=30.3n istep=30u

vdd vdd 0 {vdd}
rsp rfp 0 25
rsn rfn 0 25
vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.5/flo-100p} {1/flo})
rlo slo lo 50
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta
xlo lo pd lo_p lo_n clk vdd 0 holsa_lo_buffer
xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
xsf cb_p cb_n outp outn vbp vdd 0 holsa_sf_buffer
cadcp outp 0 1p
cadcn outn 0 1p

* phases of the plan's table, 100 ps edges
vsa sa 0 pulse(0 {vdd} {t0} 100p 100p {4*tl-100p} {8*tl})
vsab sa_b 0 pulse({vdd} 0 {t0} 100p 100p {4*tl-100p} {8*tl})
vsb sb 0 pulse(0 {vdd} {t0+4*tl} 100p 100p {4*tl-100p} {8*tl})
vsbb sb_b 0 pulse({vdd} 0 {t0+4*tl} 100p 100p {4*tl-100p} {8*tl})
vdb dump_b 0 pulse(0 {vdd} {t0+tl} 100p 100p {tl-100p} {8*tl})
vdbb dump_b_b 0 pulse({vdd} 0 {t0+tl} 100p 100p {tl-100p} {8*tl})
vrb res_b 0 pulse(0 {vdd} {t0+2*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vrbb res_b_b 0 pulse({vdd} 0 {t0+2*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vda dump_a 0 pulse(0 {vdd} {t0+5*tl} 100p 100p {tl-100p} {8*tl})
vdab dump_a_b 0 pulse({vdd} 0 {t0+5*tl} 100p 100p {tl-100p} {8*tl})
vra res_a 0 pulse(0 {vdd} {t0+6*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vrab res_a_b 0 pulse({vdd} 0 {t0+6*tl+0.2n} 100p 100p {tl-300p} {8*tl})

* the step
istp 0 ta_p pwl(0 0 400n 0 400.1n {istep})
istn 0 ta_n pwl(0 0 400n 0 400.1n {istep})

.control
set num_threads=1
save ta_p ta_n vref
tran 100p 700n 0 200p
let cm = (v(ta_p) + v(ta_n))/2 - v(vref)
meas tran before avg cm from=350n to=400n
meas tran peak max cm from=400n to=500n
meas tran after avg cm from=650n to=700n
let overshoot = peak - after
let cm_before_mv = before*1e3
let cm_after_mv = after*1e3
let cm_step_mv = (after - before)*1e3
let cm_peak_mv = overshoot*1e3
echo "cm_error_before_mv = $&cm_before_mv"
echo "cm_error_after_mv = $&cm_after_mv"
echo "cm_step_shift_mv = $&cm_step_mv"
echo "cm_step_peak_mv = $&cm_peak_mv"
meas tran early avg cm from=405n to=415n
meas tran middle avg cm from=440n to=460n
let cm_settled_10ns = (early - before)/(after - before)
let cm_settled_50ns = (middle - before)/(after - before)
echo "cm_settled_10ns = $&cm_settled_10ns"
echo "cm_settled_50ns = $&cm_settled_50ns"
.endc
.end

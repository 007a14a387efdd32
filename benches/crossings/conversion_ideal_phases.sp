HOLSA conversion gain with ideal phases, for the corner crossings
* The whole macro of the conversion bench, except that the phases and sclk come from
* pulse sources with 100 ps edges (the timing of the cm_step bench) instead of the
* phase generator. It separates the analog blocks' part of the gain from the logic's.
* The blocks sit in a subcircuit named like the macro, so the settling post finds
* the same nodes.

.param flo=400e6 frf=403.125e6 vin=1m tl=2.5n t0=30.3n

.subckt holsa_ideal_phases vdd vss rfp rfn lo pd outp outn sclk
xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd vss holsa_bias
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd vss holsa_ta
xlo lo pd lo_p lo_n clk vdd vss holsa_lo_buffer
xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n vss holsa_sc_core
xsf cb_p cb_n outp outn vbp vdd vss holsa_sf_buffer

* wire loads of the top level
cw_ta_p ta_p vss 10f
cw_ta_n ta_n vss 10f
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_clk clk vss 15f
cw_cb_p cb_p vss 10f
cw_cb_n cb_n vss 10f
cw_vcm vcm vss 30f
cw_vref vref vss 20f
cw_vbp vbp vss 30f
cw_outp outp vss 20f
cw_outn outn vss 20f

* phases of the plan's table and sclk at t = 0 and 4
vsa sa vss pulse(0 {vdd} {t0} 100p 100p {4*tl-100p} {8*tl})
vsab sa_b vss pulse({vdd} 0 {t0} 100p 100p {4*tl-100p} {8*tl})
vsb sb vss pulse(0 {vdd} {t0+4*tl} 100p 100p {4*tl-100p} {8*tl})
vsbb sb_b vss pulse({vdd} 0 {t0+4*tl} 100p 100p {4*tl-100p} {8*tl})
vdb dump_b vss pulse(0 {vdd} {t0+tl} 100p 100p {tl-100p} {8*tl})
vdbb dump_b_b vss pulse({vdd} 0 {t0+tl} 100p 100p {tl-100p} {8*tl})
vrb res_b vss pulse(0 {vdd} {t0+2*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vrbb res_b_b vss pulse({vdd} 0 {t0+2*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vda dump_a vss pulse(0 {vdd} {t0+5*tl} 100p 100p {tl-100p} {8*tl})
vdab dump_a_b vss pulse({vdd} 0 {t0+5*tl} 100p 100p {tl-100p} {8*tl})
vra res_a vss pulse(0 {vdd} {t0+6*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vrab res_a_b vss pulse({vdd} 0 {t0+6*tl+0.2n} 100p 100p {tl-300p} {8*tl})
vsclk sclk vss pulse(0 {vdd} {t0} 100p 100p {2*tl-100p} {4*tl})
.ends holsa_ideal_phases

* supply
vdd vdd 0 {vdd}

* RF: 1 mV differential from 50 ohm
vrfp srcp 0 sin(0 {vin/2} {frf})
vrfn srcn 0 sin(0 {-vin/2} {frf})
rsp srcp rfp 25
rsn srcn rfn 25

* LO through 50 ohm, 100 ps edges
vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.5/flo-100p} {1/flo})
rlo slo lo 50

vpd pd 0 0

xmacro vdd 0 rfp rfn lo pd outp outn sclk holsa_ideal_phases

* ADC load
cadcp outp 0 1p
cadcn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save outp outn sclk xmacro.vcm xmacro.vref xmacro.ta_p xmacro.ta_n xmacro.vtrim xmacro.cb_p xmacro.cb_n
tran 100p 790n 0 200p
wrdata conversion.dat outp outn sclk xmacro.vcm xmacro.vref xmacro.ta_p xmacro.ta_n xmacro.vtrim xmacro.cb_p xmacro.cb_n
.endc
.end

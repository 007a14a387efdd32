HOLSA-IQ wake-up from power-down with lo2x running
.include $ROOT/spice/holsa_iq.spice
.include $ROOT/build/logic/holsa_phase_gen_iq.spice

.param flo2x=800e6

vdd vdd 0 {vdd}

* RF source at rest
rsp rfp 0 25
rsn rfn 0 25

vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.5/flo2x-100p} {1/flo2x})
rlo slo lo2x 50

vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xmacro vdd 0 rfp rfn lo2x pd outp_i outn_i outp_q outn_q sclk holsa_iq
cadcpi outp_i 0 1p
cadcni outn_i 0 1p
cadcpq outp_q 0 1p
cadcnq outn_q 0 1p
cadck sclk 0 20f

.control
set num_threads=1

* Solve with KLU, which is about a fifth faster than Sparse on this
* transient and gives the same figures; noise decks keep Sparse
option klu
set wr_singlescale
set wr_vecnames
* Print sixteen digits, because two time points next to a lo2x edge can fall closer
* than ten digits resolve, and the record reader stops on them.
option numdgt=15

* save the input devices' drain currents and the outputs
* These are the schematic's device names, which the merged extraction of the drawn
* amplifier keeps. A netlist that renames them fails the run for want of the vectors.
save outp_i outn_i outp_q outn_q @m.xmacro.xta.xmpp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xta.xmpn.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xta.xmnp.msky130_fd_pr__nfet_01v8[id] @m.xmacro.xta.xmnn.msky130_fd_pr__nfet_01v8[id]
* stop 500 ns after release, so that the post's 100 ns final window begins 400 ns
* after it; a wake-up longer than that fails the post rather than passing
tran 100p 520n 0 200p
linearize outp_i outn_i outp_q outn_q @m.xmacro.xta.xmpp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xta.xmpn.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xta.xmnp.msky130_fd_pr__nfet_01v8[id] @m.xmacro.xta.xmnn.msky130_fd_pr__nfet_01v8[id]
let mp_in_p = @m.xmacro.xta.xmpp.msky130_fd_pr__pfet_01v8[id]
let mp_in_n = @m.xmacro.xta.xmpn.msky130_fd_pr__pfet_01v8[id]
let mn_in_p = @m.xmacro.xta.xmnp.msky130_fd_pr__nfet_01v8[id]
let mn_in_n = @m.xmacro.xta.xmnn.msky130_fd_pr__nfet_01v8[id]
let out_p_i = outp_i
let out_n_i = outn_i
let out_p_q = outp_q
let out_n_q = outn_q
wrdata wakeup.dat mp_in_p mp_in_n mn_in_p mn_in_n out_p_i out_n_i out_p_q out_n_q
.endc
.end

HOLSA wake-up from power-down with the LO running
.include $ROOT/spice/holsa.spice
.include $ROOT/build/logic/holsa_phase_gen.spice

.param flo=400e6

vdd vdd 0 {vdd}

* RF source at rest
rsp rfp 0 25
rsn rfn 0 25

vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.5/flo-100p} {1/flo})
rlo slo lo 50

vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xmacro vdd 0 rfp rfn lo pd outp outn sclk holsa
cadcp outp 0 1p
cadcn outn 0 1p
cadck sclk 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xmacro.xta.gp_p xmacro.xta.gn_p outp outn
tran 100p 1.5u 0 200p
linearize xmacro.xta.gp_p xmacro.xta.gn_p outp outn
let gate_p = xmacro.xta.gp_p
let gate_n = xmacro.xta.gn_p
let out_p = outp
let out_n = outn
wrdata wakeup.dat gate_p gate_n out_p out_n
.endc
.end

HOLSA conversion gain, 403.125 MHz in, 3.125 MHz out
.include $ROOT/spice/holsa.spice
.include $ROOT/build/logic/holsa_phase_gen.spice
.include $ROOT/build/xschem/holsa_ta.spice
.include $ROOT/build/xschem/holsa_bias.spice
.include $ROOT/build/xschem/holsa_sf_buffer.spice
.include $ROOT/build/xschem/holsa_lo_buffer.spice

.param flo=400e6 frf=403.125e6 vin=1m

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

* start from a settled bias, then reset the phase generator
* The operating point is solved with pd low, so the bias and the amplifier
* start where they run. It leaves the flip-flops undefined, so a 0.2 ns pd
* pulse resets them, within the first LO low phase so that its release gives
* no clk edge. The pulse is too short to move the bias far.
vpd pd 0 pwl(0 0 1.4n 0 1.45n {vdd} 1.65n {vdd} 1.7n 0)

xmacro vdd 0 rfp rfn lo pd outp outn sclk holsa

* ADC load
cadcp outp 0 1p
cadcn outn 0 1p
cadck sclk 0 20f

.control
set num_threads=1

* Solve with KLU, which is about a fifth faster than Sparse on this
* transient and gives the same figures; noise decks keep Sparse
option klu
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn sclk vdd vdd#branch
tran 100p 560n 0 200p
meas tran idd_avg avg vdd#branch from=230n to=550n
meas tran vdd_avg avg v(vdd) from=230n to=550n
let active_mw = -idd_avg*vdd_avg*1e3
echo "active_mw = $&active_mw"
wrdata conversion.dat outp outn sclk
.endc
.end

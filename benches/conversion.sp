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
* The RF starts 73 degrees into its period, where the IF output begins close to
* its steady-state value, so the filter's start-up transient is several times
* smaller than from zero phase.
vrfp srcp 0 sin(0 {vin/2} {frf} 0 0 73)
vrfn srcn 0 sin(0 {-vin/2} {frf} 0 0 73)
rsp srcp rfp 25
rsn srcn rfn 25

* LO through 50 ohm, 100 ps edges
vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.5/flo-100p} {1/flo})
rlo slo lo 50

* start from a settled bias, then reset the phase generator
* The operating point is solved with pd low, so the bias and the amplifier
* start where they run. It leaves the flip-flops undefined, so a 0.2 ns pd
* pulse resets them, within the first LO low phase so that its release gives
* no clk edge. The bias block's clamps are too weak to move the bias far in
* that time.
vpd pd 0 pwl(0 0 1.4n 0 1.45n {vdd} 1.65n {vdd} 1.7n 0)

* start the buffer capacitors near their running level
* They float in the operating point, which leaves them near ground, and would
* otherwise take some ten half frames to fill. Running, they sit at 0.31 to
* 0.35 VDD over the corners.
.ic v(xmacro.cb_p)={0.33*vdd} v(xmacro.cb_n)={0.33*vdd}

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
* Print ten digits, because two time points a fraction of a picosecond apart
* near 300 ns print alike with seven, and the record reader stops on them.
option numdgt=10
save outp outn sclk vdd vdd#branch
tran 100p 425n 0 200p
meas tran idd_avg avg vdd#branch from=100n to=420n
meas tran vdd_avg avg v(vdd) from=100n to=420n
let active_mw = -idd_avg*vdd_avg*1e3
echo "active_mw = $&active_mw"
wrdata conversion.dat outp outn sclk
.endc
.end

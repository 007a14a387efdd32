HOLSA-IQ conversion gain and image rejection, 403.125 MHz in, 3.125 MHz out
.include $ROOT/spice/holsa_iq.spice
.include $ROOT/build/logic/holsa_phase_gen_iq.spice
.include $ROOT/build/xschem/holsa_ta.spice
.include $ROOT/build/xschem/holsa_bias.spice
.include $ROOT/build/xschem/holsa_sf_buffer.spice
.include $ROOT/build/xschem/holsa_lo_quad.spice

.param flo=400e6 frf=403.125e6 vin=1m

* supply
vdd vdd 0 {vdd}

* RF: 1 mV differential from 50 ohm, above the LO
vrfp srcp 0 sin(0 {vin/2} {frf} 0 0 73)
vrfn srcn 0 sin(0 {-vin/2} {frf} 0 0 73)
rsp srcp rfp 25
rsn srcn rfn 25

* lo2x through 50 ohm, 100 ps edges
vlo slo 0 pulse(0 {vdd} 0 100p 100p {0.25/flo-100p} {0.5/flo})
rlo slo lo2x 50

* start from a settled bias, then reset the divider and the phase generator
* The operating point is solved with pd low, so the bias and the amplifier start
* where they run, and leaves the latches and flip-flops undefined; a 0.2 ns pd
* pulse resets them.
vpd pd 0 pwl(0 0 1.4n 0 1.45n {vdd} 1.65n {vdd} 1.7n 0)

* start the buffer capacitors near their running level
* They run at 0.34 to 0.37 VDD over the corners. From the single path's 0.33 VDD the
* output common mode was still moving by 2 mV across the window at ss_hot.
.ic v(xmacro.cb_p_i)={0.36*vdd} v(xmacro.cb_n_i)={0.36*vdd} v(xmacro.cb_p_q)={0.36*vdd} v(xmacro.cb_n_q)={0.36*vdd}

xmacro vdd 0 rfp rfn lo2x pd outp_i outn_i outp_q outn_q sclk holsa_iq

* ADC load
cadcpi outp_i 0 1p
cadcni outn_i 0 1p
cadcpq outp_q 0 1p
cadcnq outn_q 0 1p
cadck sclk 0 20f

.control
set num_threads=1

* Solve with KLU; noise decks keep Sparse
option klu

* Tighten the relative tolerance
* The image rejection compares the two paths to about 1%, while the default 1e-3 of a
* node near 0.5 V allows 0.5 mV against an X node signal of some 20 mV. At 1e-3 the image
* rejection moved by 4 to 8 dB with the time step; at 3e-4 it is within 0.6 dB of a run at
* 1e-4 at tt, ss_cold and ff_hot.
option reltol=3e-4
set wr_singlescale
set wr_vecnames

* Print sixteen digits
* At reltol 3e-4 two time points after a lo2x edge at 265.1 ns fell less than 0.01 fs
* apart at ff_hot and printed alike with eleven, and the record reader stops on them.
option numdgt=15
save outp_i outn_i outp_q outn_q sclk vdd vdd#branch

* Open the window at 150 ns
* The two cores' resets lift VCM where the amplifier's output common mode runs high,
* and at ff, 1.62 V, 85 C the outputs were still moving by 1.1 mV across a window
* opened at 100 ns.
tran 100p 475n 0 200p
meas tran idd_avg avg vdd#branch from=150n to=470n
meas tran vdd_avg avg v(vdd) from=150n to=470n
let active_mw = -idd_avg*vdd_avg*1e3
echo "active_mw = $&active_mw"
wrdata conversion.dat outp_i outn_i outp_q outn_q sclk
.endc
.end

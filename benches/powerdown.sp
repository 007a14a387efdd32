HOLSA power-down current, entered from operation with the LO stopped
* The LO runs for 200 ns, pd rises, the LO stops (high in the first run, low
* in the second), and the supply current is averaged 500 ns later.
.include $ROOT/spice/holsa.spice
.include $ROOT/build/logic/holsa_phase_gen.spice

.param flo=400e6 lo_hold=1

vdd vdd 0 {vdd}

* RF source at rest
rsp rfp 0 25
rsn rfn 0 25

* LO that stops at a level; the stop falls mid-level in either case
vclock clock 0 pulse(0 {vdd} 0 100p 100p {0.5/flo-100p} {1/flo})
.param lo_stop={211.85n - 1.25n*lo_hold}
blo slo 0 v = v(clock)*(1 - u(time - lo_stop)) + lo_hold*vdd*u(time - lo_stop)
rlo slo lo 50

vpd pd 0 pwl(0 {vdd} 20.6n {vdd} 20.7n 0 200n 0 200.1n {vdd})

xmacro vdd 0 rfp rfn lo pd outp outn sclk holsa
cadcp outp 0 1p
cadcn outn 0 1p
cadck sclk 0 20f

.control
set num_threads=1
save vdd#branch lo

* LO stopped high
tran 50p 810n 0 200p
meas tran lo_high avg lo from=710n to=810n
meas tran idd_high avg vdd#branch from=710n to=810n
let idd_lo_high_ua = -idd_high*1e6
echo "lo_high_v = $&lo_high"
echo "idd_lo_high_ua = $&idd_lo_high_ua"
set high = "$&idd_lo_high_ua"

* LO stopped low
alterparam lo_hold=0
reset
tran 50p 810n 0 200p
meas tran lo_low avg lo from=710n to=810n
meas tran idd_low avg vdd#branch from=710n to=810n
let idd_lo_low_ua = -idd_low*1e6
echo "lo_low_v = $&lo_low"
echo "idd_lo_low_ua = $&idd_lo_low_ua"

let idd_ua = $high
if idd_lo_low_ua > idd_ua
  let idd_ua = idd_lo_low_ua
end
echo "idd_ua = $&idd_ua"
.endc
.end

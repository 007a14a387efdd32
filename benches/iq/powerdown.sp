HOLSA-IQ power-down current, entered from operation with lo2x stopped
* The macro starts from its operating point, runs with lo2x for 60 ns, and
* pd rises. lo2x stops high 10 ns later and the supply current is averaged
* 500 ns on; lo2x then steps low and the current is averaged again 500 ns later.
.include $ROOT/spice/holsa_iq.spice
.include $ROOT/build/logic/holsa_phase_gen_iq.spice
.include $ROOT/build/xschem/holsa_ta.spice
.include $ROOT/build/xschem/holsa_bias.spice
.include $ROOT/build/xschem/holsa_sc_core.spice
.include $ROOT/build/xschem/holsa_sf_buffer.spice
.include $ROOT/build/xschem/holsa_lo_quad.spice

.param flo2x=800e6 tstop=70n

vdd vdd 0 {vdd}

* RF source at rest
rsp rfp 0 25
rsn rfn 0 25

* lo2x that stops high after a count of periods, then steps low
* A counted pulse leaves no breakpoints behind it, so the quiet part runs
* with long time steps.
vclock clock mid pulse({vdd} 0 0 100p 100p {0.5/flo2x-100p} {1/flo2x} {floor(tstop*flo2x+0.5)})
vstep mid 0 pwl(0 0 670n 0 670.1n {-vdd})
rlo clock lo2x 50

* reset the divider and the phase generator, then enter power-down
* The operating point leaves the latches and flip-flops undefined, so a 0.2 ns
* pd pulse resets them.
vpd pd 0 pwl(0 0 0.4n 0 0.45n {vdd} 0.65n {vdd} 0.7n 0 60n 0 60.1n {vdd})

xmacro vdd 0 rfp rfn lo2x pd outp_i outn_i outp_q outn_q sclk holsa_iq
cadcpi outp_i 0 1p
cadcni outn_i 0 1p
cadcpq outp_q 0 1p
cadcnq outn_q 0 1p
cadck sclk 0 20f

.csparam vsupply={vdd}

.control
set num_threads=1

* Solve with KLU, which is about a fifth faster than Sparse on this
* transient and gives the same figures; noise decks keep Sparse
option klu
save vdd#branch lo2x
tran 100p 1270n 0 1n

* Preset the figures, because a failed meas keeps its old value
let idd_active = 0
let lo_high = -1
let lo_low = -1
let idd_high = 1
let idd_low = 1

meas tran idd_active avg vdd#branch from=40n to=60n
meas tran lo_high avg lo2x from=570n to=670n
meas tran idd_high avg vdd#branch from=570n to=670n
meas tran lo_low avg lo2x from=1170n to=1270n
meas tran idd_low avg vdd#branch from=1170n to=1270n

* Report only a run that was active before pd and held each lo2x level
let active_ma = -idd_active*1e3
let idd_lo_high_ua = -idd_high*1e6
let idd_lo_low_ua = -idd_low*1e6
echo "active_ma = $&active_ma"
echo "lo_high_v = $&lo_high"
echo "lo_low_v = $&lo_low"
if active_ma > 1 and lo_high > 0.9*vsupply and lo_low < 0.1*vsupply
  echo "idd_lo_high_ua = $&idd_lo_high_ua"
  echo "idd_lo_low_ua = $&idd_lo_low_ua"
  let idd_ua = idd_lo_high_ua
  if idd_lo_low_ua > idd_ua
    let idd_ua = idd_lo_low_ua
  end
  echo "idd_ua = $&idd_ua"
else
  echo "powerdown: the macro was not active before pd, or lo2x did not hold its level"
end
.endc
.end

HOLSA bias start-up after supply ramps and a power-down release
* iref_ua is the current of one bias PMOS unit mirrored out of vbp.

.param tramp=10u tpd=0

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 pwl(0 {tpd > 0 ? vdd : 0} {tpd} {tpd > 0 ? vdd : 0} {tpd + 100p} 0)

xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias

* amplifier and buffers as the load
rsp rfp 0 25
rsn rfn 0 25
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta
rtap ta_p vcm 20k
rtan ta_n vcm 20k
cgsf vbp 0 200f

* one bias unit, drain held at mid-supply
xunit dunit vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vunit dunit 0 0.6

.control
set num_threads=1
save vunit#branch

* 10 us supply ramp
tran 10n 12u
meas tran iref_slow avg vunit#branch from=11.5u to=12u
let iref_ua = iref_slow*1e6
echo "iref_ua = $&iref_ua"

* 100 ns supply ramp
alterparam tramp=100n
reset
tran 1n 2u
meas tran iref_fast avg vunit#branch from=1.5u to=2u
let iref_ua = iref_fast*1e6
echo "iref_ua = $&iref_ua"

* power-down release with the supply up
alterparam tramp=10n
alterparam tpd=1u
reset
tran 1n 2u
meas tran iref_pd find vunit#branch at=0.9u
meas tran iref_release avg vunit#branch from=1.5u to=2u
let iref_off_ua = iref_pd*1e6
let iref_ua = iref_release*1e6
echo "iref_off_ua = $&iref_off_ua"
echo "iref_ua = $&iref_ua"
.endc
.end

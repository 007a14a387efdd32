SF buffer block bench

.options sparse

.param vin_cm=0.54 vin_diff=20m fsig=3.125meg
.csparam fsig={fsig}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* feed the stand-in bias from its own supply to keep it out of idd
vdd_bias vdd_bias 0 {vdd}
xbias vb_sf vb_sf vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
ibias vb_sf 0 30u

* drive a differential sine at the buffer capacitor level
* The 100 ohm legs are noiseless, so .noise shows the followers alone.
vinp source_p 0 dc {vin_cm} ac 1 sin({vin_cm} {vin_diff/2} {fsig} 0 0 0)
vinn source_n 0 dc {vin_cm} sin({vin_cm} {vin_diff/2} {fsig} 0 0 180)
rinp source_p sense_p 100 noisy=0
vsense_p sense_p inp 0
rinn source_n inn 100 noisy=0

xdut inp inn outp outn vb_sf vdd vss holsa_sf_buffer

* load with the ADC inputs
cload_p outp 0 1p
cload_n outn 0 1p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vdd) i(vsense_p)

* measure the second of two signal periods
echo "running: transient, 20 mV differential at 3.125 MHz"
tran 0.5n 640n 0 1n
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)
meas tran in_pp pp in_diff from=320n to=640n
meas tran out_pp pp out_diff from=320n to=640n
meas tran outp_avg avg v(outp) from=320n to=640n
meas tran outn_avg avg v(outn) from=320n to=640n
meas tran idd_avg avg i(vdd) from=320n to=640n
let sf_gain_db = db(out_pp/in_pp)
let sf_out_cm_v = (outp_avg + outn_avg)/2
let idd = -1e3*idd_avg
let sf_vsd_src_v = vdd - outp_avg
echo "sf_gain_db = $&sf_gain_db"
echo "sf_out_cm_v = $&sf_out_cm_v"
echo "idd_ma = $&idd"
echo "sf_vsd_src_v = $&sf_vsd_src_v"

* estimate one follower's input capacitance from its gate current
echo "running: ac at 3.125 MHz"
ac lin 1 3.125meg 3.125meg
let sf_cin_ff = 1e15*imag(i(vsense_p))/(2*pi*frequency*mag(v(inp)))
echo "sf_cin_ff = $&sf_cin_ff"

* refer the differential noise at 1 MHz to the input
* A lone source on inp gives the differential gain, and delete drops the saves, which .noise would not run with.
echo "running: noise at 1 MHz"
delete all
noise v(outp,outn) vinp lin 1 1meg 1meg
setplot noise1
let sf_noise_nv = 1e9*inoise_spectrum
echo "sf_noise_nv = $&sf_noise_nv"
.endc
.end

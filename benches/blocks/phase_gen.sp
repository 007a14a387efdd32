HOLSA phase generator gate-level smoke test

.include $ROOT/build/logic/holsa_phase_gen.spice

.param vsupply={vdd}

* Power the block
Vdd vdd 0 DC {vsupply}
Vss vss 0 DC 0

* Drive the 400 MHz clk through 50 ohm
* The first rising edge is placed at 1.25 ns, so pd falls mid-period and the
* release does not race the synchroniser's recovery window.
Vclk clk_source 0 PULSE(0 {vsupply} 1.2n 100p 100p 1.15n 2.5n)
Rclk clk_source clk 50

* Hold pd high for 20 ns
Vpd pd_source 0 PWL(0 {vsupply} 20n {vsupply} 20.1n 0)
Rpd pd_source pd 50

Xdut clk pd sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b sclk vdd vss
+ holsa_phase_gen

* Flag DUMP_A and RES_A both above mid-rail
* This source is for the measurement only and drives a node of its own.
Boverlap overlap_a 0 V = u(v(dump_a) - {vsupply / 2}) * u(v(res_a) - {vsupply / 2})

* Load each output with a switch gate
Csa       sa       0 30f
Csa_b     sa_b     0 30f
Csb       sb       0 30f
Csb_b     sb_b     0 30f
Cdump_a   dump_a   0 30f
Cdump_a_b dump_a_b 0 30f
Cdump_b   dump_b   0 30f
Cdump_b_b dump_b_b 0 30f
Cres_a    res_a    0 30f
Cres_a_b  res_a_b  0 30f
Cres_b    res_b    0 30f
Cres_b_b  res_b_b  0 30f
Csclk     sclk     0 30f

.csparam vsupply = {vsupply}

.control
set num_threads=1
option noinit
save sa sa_b dump_a res_a sclk overlap_a vdd#branch vclk#branch
tran 100p 120n 0 100p

* Preset every figure, because a failed meas keeps its old value
let mid = vsupply / 2
let low = 0.2 * vsupply
let high = 0.8 * vsupply
let sa_rise = -1
let sa_20 = -1
let sa_80 = -1
let sa_b_fall = -1
let sa_fall = -1
let sa_b_rise = -1
let dump_fall = -1
let res_rise = -1
let sclk_rise = -1
let idd_mean = 1
let iclk_mean = 1
let overlap = -1

meas tran sa_rise when v(sa)=$&mid rise=1 from=20n
meas tran sa_20 when v(sa)=$&low rise=1 from=20n
meas tran sa_80 when v(sa)=$&high rise=1 from=20n
meas tran sa_b_fall when v(sa_b)=$&mid fall=1 from=20n
meas tran sa_fall when v(sa)=$&mid fall=1 from=20n
meas tran sa_b_rise when v(sa_b)=$&mid rise=1 from=20n
meas tran dump_fall when v(dump_a)=$&mid fall=1 from=20n
meas tran res_rise when v(res_a)=$&mid rise=1 from=20n
meas tran sclk_rise when v(sclk)=$&mid rise=2 from=20n
meas tran idd_mean avg vdd#branch from=80n to=120n
meas tran iclk_mean avg vclk#branch from=80n to=120n
meas tran overlap integ v(overlap_a) from=20n to=120n

let missing = 0
if sa_rise < 0 or sa_20 < 0 or sa_80 < 0 or sa_b_fall < 0 or sa_fall < 0
  let missing = missing + 1
end
if sa_b_rise < 0 or dump_fall < 0 or res_rise < 0 or sclk_rise < 0 or overlap < 0
  let missing = missing + 1
end
if idd_mean > 0.5 or iclk_mean > 0.5
  let missing = missing + 1
end

* Report the figures
let sa_rise_ns = sa_rise * 1e9
let sa_edge_ps = (sa_80 - sa_20) * 1e12
let skew_sa_fall_ps = (sa_b_fall - sa_rise) * 1e12
let skew_sa_rise_ps = (sa_b_rise - sa_fall) * 1e12
let res_a_gap_ps = (res_rise - dump_fall) * 1e12
let sclk_gap_ns = (sclk_rise - sa_rise) * 1e9
let idd_ua = -idd_mean * 1e6
let iclk_ua = -iclk_mean * 1e6
let overlap_a_ns = overlap * 1e9
echo "pd released at 20.05 ns, clk rising edges at 1.25 ns + k * 2.5 ns"
print sa_rise_ns
print sa_edge_ps
print skew_sa_fall_ps
print skew_sa_rise_ps
print res_a_gap_ps
print sclk_gap_ns
print idd_ua
print iclk_ua
print overlap_a_ns
print missing
quit
.endc

.end

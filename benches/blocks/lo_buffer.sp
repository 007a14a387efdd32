LO buffer block bench


* lo_min and lo_max stop the LO for the power-down runs, and pd_release = 1 s keeps pd high.
.param lo_min=0 lo_max=1 pd_release=3n
.param period=2.5n edge=100p
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo_source 0 pulse({vdd*lo_min} {vdd*lo_max} 1n {edge} {edge} {period/2-edge} {period})
rlo lo_source lo 50
vpd pd 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release+edge} 0)

xdut lo pd lo_p lo_n clk vdd vss holsa_lo_buffer

* switch gates and clock pins
cload_p lo_p 0 60f
cload_n lo_n 0 60f
cload_clk clk 0 40f

.control
set num_threads=1
save v(lo_p) v(lo_n) v(clk) v(lo) i(vdd)

* run active, released from power-down
echo "running: active, pd released at 3 ns"
tran 2p 31n 0 5p
let mid = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd

* measure the LO period that starts at 21 ns
* lo rises at 21 ns and falls at 22.25 ns, and each window opens once the previous edge has settled.
meas tran t_rise_x when v(lo_p)=v(lo_n) rise=1 td=20.6n
meas tran t_fall_x when v(lo_p)=v(lo_n) fall=1 td=21.9n
meas tran v_rise_x find v(lo_p) at=t_rise_x
meas tran v_fall_x find v(lo_p) at=t_fall_x
meas tran tp_rise when v(lo_p)=mid rise=1 td=20.6n
meas tran tn_fall when v(lo_n)=mid fall=1 td=20.6n
meas tran tp_fall when v(lo_p)=mid fall=1 td=21.9n
meas tran tn_rise when v(lo_n)=mid rise=1 td=21.9n
meas tran tp_10 when v(lo_p)=low rise=1 td=20.6n
meas tran tp_90 when v(lo_p)=high rise=1 td=20.6n
meas tran tn_10 when v(lo_n)=low rise=1 td=21.9n
meas tran tn_90 when v(lo_n)=high rise=1 td=21.9n
meas tran tp_90f when v(lo_p)=high fall=1 td=21.9n
meas tran tp_10f when v(lo_p)=low fall=1 td=21.9n
meas tran tlo_rise when v(lo)=mid rise=1 td=20.6n
meas tran tclk_rise when v(clk)=mid rise=1 td=20.6n
meas tran idd_avg avg i(vdd) from=10n to=30n

* check that clk runs while pd is still high
meas tran tclk_first when v(clk)=mid rise=1
let clk_first_ns = 1e9*tclk_first
echo "first clk rise at $&clk_first_ns ns, pd released at 3 ns"

* report both crossings, lo_p rising first
let skew_rise = 1e12*abs(tp_rise - tn_fall)
let skew_fall = 1e12*abs(tn_rise - tp_fall)
let lead_rise = 1e12*(tp_rise - tn_fall)
let lead_fall = 1e12*(tn_rise - tp_fall)
let rise_p = 1e12*(tp_90 - tp_10)
let rise_n = 1e12*(tn_90 - tn_10)
let fall_p = 1e12*(tp_10f - tp_90f)
let clk_delay = 1e12*(tclk_rise - tlo_rise)
let lo_delay = 1e12*(tp_rise - tlo_rise)
let idd = -1e3*idd_avg
echo "lo_cross_v = $&v_rise_x"
echo "lo_cross_v = $&v_fall_x"
echo "lo_skew_ps = $&skew_rise"
echo "lo_skew_ps = $&skew_fall"
echo "lo_p rising lags lo_n falling by $&lead_rise ps, lo_n rising lags lo_p falling by $&lead_fall ps"
echo "lo_rise_ps = $&rise_p"
echo "lo_rise_ps = $&rise_n"
echo "lo_fall_ps = $&fall_p"
echo "lo_delay_ps = $&lo_delay"
echo "clk_delay_ps = $&clk_delay"
echo "idd_ma = $&idd"

* hold pd high with the LO stopped high, then low
alterparam pd_release=1
alterparam lo_min=1
reset
echo "running: power-down, lo high"
tran 10p 20n 0 100p
meas tran idd_pd_high avg i(vdd) from=10n to=20n
meas tran lo_p_pd max v(lo_p) from=10n to=20n
meas tran lo_n_pd max v(lo_n) from=10n to=20n
let idd_pd = -1e6*idd_pd_high
echo "idd_pd_ua = $&idd_pd"
echo "highest lo_p and lo_n in power-down: $&lo_p_pd V, $&lo_n_pd V"

alterparam lo_min=0
alterparam lo_max=0
reset
echo "running: power-down, lo low"
tran 10p 20n 0 100p
meas tran idd_pd_low avg i(vdd) from=10n to=20n
meas tran lo_p_pd_low max v(lo_p) from=10n to=20n
meas tran lo_n_pd_low max v(lo_n) from=10n to=20n
let idd_pd_lo_low = -1e6*idd_pd_low
echo "idd_pd_ua = $&idd_pd_lo_low"
echo "highest lo_p and lo_n in power-down: $&lo_p_pd_low V, $&lo_n_pd_low V"
.endc
.end

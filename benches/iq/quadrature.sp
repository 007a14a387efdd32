HOLSA-IQ quadrature of the LO phases with both cores as the load
.include $ROOT/build/xschem/holsa_lo_quad.spice
.include $ROOT/build/xschem/holsa_sc_core.spice

.param flo2x=800e6 edge=100p trelease=2.3n tstop=15n
.param lo_min=0 lo_max=1
.param vcm_level={0.3*vdd}
.csparam vsupply={vdd}
.csparam vcm_level={0.3*vdd}
.csparam period={2/flo2x}
.csparam trelease={trelease}
.csparam tstop={tstop}

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* lo2x through 50 ohm, 100 ps edges
vlo lo_source 0 pulse({vdd*lo_min} {vdd*lo_max} 0.2n {edge} {edge} {0.5/flo2x-edge} {1/flo2x})
rlo lo_source lo2x 50

* power-down, released between lo2x edges
vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)

* VCM, and the amplifier outputs 20 mV above it through their output conductance
vvcm vcm 0 {vcm_level}
vta ta_source 0 {vcm_level+20m}
rta_p ta_p ta_source 12k
rta_n ta_n ta_source 12k
cta_p ta_p 0 40f
cta_n ta_n 0 40f

* banks held static, bank A on X
vbank_on bank_on 0 {vdd}
vbank_off bank_off 0 0

xlo lo2x pd lo_0 lo_90 lo_180 lo_270 clk_i clk_q vdd vss holsa_lo_quad
xcore_i ta_p ta_n lo_0 lo_180 bank_on bank_off bank_off bank_on bank_off bank_on bank_off bank_on
+ bank_off bank_on bank_off bank_on vcm cb_p_i cb_n_i vss holsa_sc_core
xcore_q ta_p ta_n lo_90 lo_270 bank_on bank_off bank_off bank_on bank_off bank_on bank_off bank_on
+ bank_off bank_on bank_off bank_on vcm cb_p_q cb_n_q vss holsa_sc_core

* follower gates
cbuf_p_i cb_p_i 0 30f
cbuf_n_i cb_n_i 0 30f
cbuf_p_q cb_p_q 0 30f
cbuf_n_q cb_n_q 0 30f

* top-level wires, and 2 fF for each flop clock pin
cw_lo_0 lo_0 vss 8f
cw_lo_90 lo_90 vss 8f
cw_lo_180 lo_180 vss 8f
cw_lo_270 lo_270 vss 8f
cw_clk_i clk_i vss 15f
cw_clk_q clk_q vss 15f
cpins_i clk_i vss 16f
cpins_q clk_q vss 12f

* replica of an LO switch, source at VCM and body at vss, gate near its threshold
vth_gate th_gate 0 {vcm_level+0.7}
vth_drain th_drain vcm 50m
xth th_drain th_gate vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
option noinit

* Find the switch threshold
* The threshold is VCM plus the replica's vth at its operating point.
let vth_switch_v = -1
op
let vth_switch_v = vcm_level + @m.xth.msky130_fd_pr__nfet_01v8_lvt[vth]
if vth_switch_v lt 0
  echo "missing switch threshold"
end
set level = "$&vth_switch_v"
echo "switch conducts above $level V"

* Run from power-down into operation
echo "running: pd released at $&trelease s"
save lo_0 lo_90 lo_180 lo_270 clk_i clk_q pd vdd#branch
tran 2p $&tstop 0 5p
let missing = 0
let vth_switch_v = $level
if vth_switch_v lt 0
  let missing = missing + 1
end

* Find the first lo_0 window after the release
let t0 = -1
meas tran t0 when v(lo_0)=$level rise=1 from=$&trelease
if t0 lt 0
  echo "missing first lo_0 window"
  let missing = missing + 1
  let t0 = trelease
end

* Time two LO periods, one period after the first window
* Each crossing is searched within an eighth of a period of where it belongs,
* and every time is preset to -1 because a failed meas keeps the old value.
let overlap_0_90_ps = -1k
let overlap_90_180_ps = -1k
let overlap_180_270_ps = -1k
let overlap_270_0_ps = -1k
let width_sum_0 = 0
let width_sum_90 = 0
let width_sum_180 = 0
let width_sum_270 = 0
let quad_sum = 0
let gain_sum = 0
let omega = 2 * pi / period
foreach n 1 2
  let e = t0 + $n * period
  let w1 = e - period / 8
  let w2 = e + period / 8
  let w3 = e + 3 * period / 8
  let w4 = e + 5 * period / 8
  let w5 = e + 7 * period / 8
  let w6 = e + 9 * period / 8
  let r0 = -1
  let f0 = -1
  let r90 = -1
  let f90 = -1
  let r180 = -1
  let f180 = -1
  let r270 = -1
  let f270 = -1
  let r0_next = -1
  meas tran r0 when v(lo_0)=$level rise=1 from=$&w1 to=$&w2
  meas tran f0 when v(lo_0)=$level fall=1 from=$&w2 to=$&w3
  meas tran r90 when v(lo_90)=$level rise=1 from=$&w2 to=$&w3
  meas tran f90 when v(lo_90)=$level fall=1 from=$&w3 to=$&w4
  meas tran r180 when v(lo_180)=$level rise=1 from=$&w3 to=$&w4
  meas tran f180 when v(lo_180)=$level fall=1 from=$&w4 to=$&w5
  meas tran r270 when v(lo_270)=$level rise=1 from=$&w4 to=$&w5
  meas tran f270 when v(lo_270)=$level fall=1 from=$&w5 to=$&w6
  meas tran r0_next when v(lo_0)=$level rise=1 from=$&w5 to=$&w6
  let found = (r0 gt 0) and (f0 gt 0) and (r90 gt 0) and (f90 gt 0) and (r180 gt 0) and (f180 gt 0) and (r270 gt 0) and (f270 gt 0) and (r0_next gt 0)
  if found = 0
    echo "missing a threshold crossing in LO period $n"
    let missing = missing + 1
  end

  * handovers, positive for an overlap
  let ov = (f0 - r90) * 1e12
  let overlap_0_90_ps = overlap_0_90_ps + (ov - overlap_0_90_ps) * (ov gt overlap_0_90_ps)
  let ov = (f90 - r180) * 1e12
  let overlap_90_180_ps = overlap_90_180_ps + (ov - overlap_90_180_ps) * (ov gt overlap_90_180_ps)
  let ov = (f180 - r270) * 1e12
  let overlap_180_270_ps = overlap_180_270_ps + (ov - overlap_180_270_ps) * (ov gt overlap_180_270_ps)
  let ov = (f270 - r0_next) * 1e12
  let overlap_270_0_ps = overlap_270_0_ps + (ov - overlap_270_0_ps) * (ov gt overlap_270_0_ps)

  * windows
  let width_sum_0 = width_sum_0 + f0 - r0
  let width_sum_90 = width_sum_90 + f90 - r90
  let width_sum_180 = width_sum_180 + f180 - r180
  let width_sum_270 = width_sum_270 + f270 - r270

  * fundamental of each path's window pair, lo_p positive and lo_n negative
  let a0 = omega * (r0 - e)
  let b0 = omega * (f0 - e)
  let a90 = omega * (r90 - e)
  let b90 = omega * (f90 - e)
  let a180 = omega * (r180 - e)
  let b180 = omega * (f180 - e)
  let a270 = omega * (r270 - e)
  let b270 = omega * (f270 - e)
  let re_i = sin(b0) - sin(a0) - sin(b180) + sin(a180)
  let im_i = cos(b0) - cos(a0) - cos(b180) + cos(a180)
  let re_q = sin(b90) - sin(a90) - sin(b270) + sin(a270)
  let im_q = cos(b90) - cos(a90) - cos(b270) + cos(a270)

  * Q against I: a lag of exactly 90 degrees gives a real part of zero
  let z_re = re_q * re_i + im_q * im_i
  let z_im = im_q * re_i - re_q * im_i
  let quad_sum = quad_sum + atan(z_re / z_im) * 180 / pi
  let gain_sum = gain_sum + 10 * log10((re_q^2 + im_q^2) / (re_i^2 + im_i^2))
end
let width_0_ps = width_sum_0 / 2 * 1e12
let width_90_ps = width_sum_90 / 2 * 1e12
let width_180_ps = width_sum_180 / 2 * 1e12
let width_270_ps = width_sum_270 / 2 * 1e12
let quad_error_deg = quad_sum / 2
let gain_error_db = gain_sum / 2

* Check that no two phases conduct outside the timed handovers
* Both lines above the threshold for longer than the timed overlaps, beyond
* one time step an edge, is a glitch.
let start = t0 + period + period / 8
let stop = t0 + 3 * period + period / 8
let timed = 2 * ((overlap_0_90_ps gt 0) * overlap_0_90_ps + (overlap_90_180_ps gt 0) * overlap_90_180_ps + (overlap_180_270_ps gt 0) * overlap_180_270_ps + (overlap_270_0_ps gt 0) * overlap_270_0_ps) * 1e-12
let both = ((v(lo_0) gt $level) and (v(lo_90) gt $level)) + ((v(lo_90) gt $level) and (v(lo_180) gt $level)) + ((v(lo_180) gt $level) and (v(lo_270) gt $level)) + ((v(lo_270) gt $level) and (v(lo_0) gt $level)) + ((v(lo_0) gt $level) and (v(lo_180) gt $level)) + ((v(lo_90) gt $level) and (v(lo_270) gt $level))
let conducting = -1
meas tran conducting integ both from=$&start to=$&stop
if conducting lt 0
  echo "missing conduction time"
  let missing = missing + 1
end
let stray_ps = (conducting - timed) * 1e12
echo "conduction of two phases beyond the timed overlaps: $&stray_ps ps"
let glitch = stray_ps gt 40

* Check power-down and the release
* Every line stays below a tenth of the supply while pd is high, and the
* first pulse of each after the release is a whole one.
let runts = 0
let low = 0.1 * vsupply
foreach line lo_0 lo_90 lo_180 lo_270 clk_i clk_q
  let peak = -1
  meas tran peak max v($line) from=0.3n to=$&trelease
  let up = -1
  let down = -1
  meas tran up when v($line)=$&low rise=1 from=$&trelease
  meas tran down when v($line)=$&low fall=1 from=$&up
  let full = 0.8 * period / 4
  if ('$line' eq 'clk_i') or ('$line' eq 'clk_q')
    let full = 0.8 * period / 2
  end
  let first_ps = (down - up) * 1e12
  echo "first pulse of $line: $&first_ps ps"
  if (peak lt 0) or (up lt 0) or (down lt 0)
    echo "missing pulse of $line"
    let missing = missing + 1
  else
    if peak gt low
      echo "$line rises to $&peak V while pd is high"
      let runts = runts + 1
    end
    if down - up lt full
      echo "$line starts with a runt"
      let runts = runts + 1
    end
  end
end

* supply current over the two LO periods timed above
let idd_run = 0
let from = t0 + period
let to = t0 + 3 * period
meas tran idd_run avg vdd#branch from=$&from to=$&to
let idd_ma = -idd_run * 1e3

let overlap_worst_ps = overlap_0_90_ps
if overlap_90_180_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_90_180_ps
end
if overlap_180_270_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_180_270_ps
end
if overlap_270_0_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_270_0_ps
end

echo "vth_switch_v = $&vth_switch_v"
echo "overlap_0_90_ps = $&overlap_0_90_ps"
echo "overlap_90_180_ps = $&overlap_90_180_ps"
echo "overlap_180_270_ps = $&overlap_180_270_ps"
echo "overlap_270_0_ps = $&overlap_270_0_ps"
echo "width_0_ps = $&width_0_ps"
echo "width_90_ps = $&width_90_ps"
echo "width_180_ps = $&width_180_ps"
echo "width_270_ps = $&width_270_ps"
echo "quad_error_deg = $&quad_error_deg"
echo "gain_error_db = $&gain_error_db"
echo "idd_ma = $&idd_ma"
echo "runts = $&runts"

* Void the handover figure when a measure, the release or a glitch fails
if missing gt 0
  echo "Error: $&missing of the quadrature measures failed"
end
if runts gt 0
  echo "Error: $&runts lines are high in power-down or start with a runt"
end
if glitch
  echo "Error: two phases conduct outside the handovers for $&stray_ps ps"
end
if (missing = 0) and (runts = 0) and (glitch = 0)
  echo "overlap_worst_ps = $&overlap_worst_ps"
end

* Hold pd with lo2x stopped high, then low
alterparam trelease=1
alterparam lo_min=1
reset
echo "running: power-down, lo2x high"
save vdd#branch
tran 100p 20n 0 200p
let idd_pd = 1
meas tran idd_pd avg vdd#branch from=10n to=20n
let idd_pd_lo2x_high_ua = -idd_pd * 1e6
echo "idd_pd_lo2x_high_ua = $&idd_pd_lo2x_high_ua"

alterparam lo_min=0
alterparam lo_max=0
reset
echo "running: power-down, lo2x low"
save vdd#branch
tran 100p 20n 0 200p
let idd_pd = 1
meas tran idd_pd avg vdd#branch from=10n to=20n
let idd_pd_lo2x_low_ua = -idd_pd * 1e6
echo "idd_pd_lo2x_low_ua = $&idd_pd_lo2x_low_ua"
quit
.endc

.end

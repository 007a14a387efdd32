HOLSA switch overlap of the phase generator driving the core

.include $ROOT/build/logic/holsa_phase_gen.spice

.param flo=400e6 edge=100p trelease=5.6n
.param vcm_level={0.3*vdd}
.csparam vsupply={vdd}
.csparam vcm_level={0.3*vdd}
.csparam period={1/flo}
.csparam trelease={trelease}

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* LO through 50 ohm, 100 ps edges
vlo slo 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
rlo slo lo 50

* power-down, released between LO edges
vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)

* VCM, and the amplifier outputs as their output conductance to VCM
vvcm vcm_source 0 {vcm_level}
rvcm vcm_source vcm 10
rta_p ta_p vcm_source 12k
rta_n ta_n vcm_source 12k
cta_p ta_p 0 40f
cta_n ta_n 0 40f

* LO buffer, phase generator and core as in the top level
xlo lo pd lo_p lo_n clk vdd vss holsa_lo_buffer
xphase clk pd sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
+ sclk vdd vss holsa_phase_gen
xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n vss holsa_sc_core

* follower gates and the sample clock's load
cbuf_p cb_p 0 30f
cbuf_n cb_n 0 30f
cadck sclk 0 20f

* top-level wires of these nets
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_clk clk vss 15f
cw_sa sa vss 20f
cw_sa_b sa_b vss 20f
cw_sb sb vss 20f
cw_sb_b sb_b vss 20f
cw_dump_a dump_a vss 20f
cw_dump_a_b dump_a_b vss 20f
cw_dump_b dump_b vss 20f
cw_dump_b_b dump_b_b vss 20f
cw_res_a res_a vss 20f
cw_res_a_b res_a_b vss 20f
cw_res_b res_b vss 20f
cw_res_b_b res_b_b vss 20f
cw_cb_p cb_p vss 10f
cw_cb_n cb_n vss 10f

* threshold device, a core switch with its source at VCM and 50 mV across it
vth_gate th_gate 0 0
vth_source th_source 0 {vcm_level}
vth_drain th_drain th_source 50m
xth th_drain th_gate th_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
option noinit

* Find the switch threshold
* The threshold is the gate-source voltage at which the switch carries
* 100 nA times W/L, with its source at VCM and its body at vss. The sweep
* steps 10 mV, which moves the interpolated threshold by less than 1 mV.
dc vth_gate $&vcm_level $&vsupply 10m
let drain_current = -i(vth_drain)
let criterion = 100n * 4 / 0.15
let threshold_gate = -1
meas dc threshold_gate when drain_current=$&criterion rise=1
let vth_mv = (threshold_gate - vcm_level) * 1e3
set level = "$&threshold_gate"
set vth_mv = "$&vth_mv"
echo "conduction above $level V on the switch gates"

save sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
tran 10p 66n 0 10p
let missing = 0
if $level lt 0
  echo "missing switch threshold"
  let missing = missing + 1
end

* Find the first frame
* SA rises on the third clk edge after the release, and the LO edge just
* before it is t = 0 of the first frame.
let sa_first = -1
meas tran sa_first when v(sa)=$level rise=1 from=$&trelease
if sa_first lt 0
  echo "missing first SA edge"
  let missing = missing + 1
end
let frame = floor(sa_first / period) * period
let frame_ns = frame * 1e9
echo "first frame starts at $&frame_ns ns"

* Open a window at each LO edge
* Every crossing is searched between its own LO edge and the next one.
let edge_04 = frame + 4 * period
let edge_05 = frame + 5 * period
let edge_06 = frame + 6 * period
let edge_07 = frame + 7 * period
let edge_08 = frame + 8 * period
let edge_09 = frame + 9 * period
let edge_10 = frame + 10 * period
let edge_11 = frame + 11 * period
let edge_12 = frame + 12 * period
let edge_13 = frame + 13 * period
let edge_14 = frame + 14 * period
let edge_15 = frame + 15 * period
let edge_16 = frame + 16 * period
let edge_17 = frame + 17 * period
let edge_18 = frame + 18 * period
let edge_19 = frame + 19 * period
let edge_20 = frame + 20 * period
let edge_21 = frame + 21 * period

* Time each handover, outgoing falling and incoming rising through the level
* Every time is preset to -1, because a failed meas keeps the old value.

let off_sa_sb_0 = -1
let on_sa_sb_0 = -1
meas tran off_sa_sb_0 when v(sa)=$level fall=1 from=$&edge_04 to=$&edge_05
meas tran on_sa_sb_0 when v(sb)=$level rise=1 from=$&edge_04 to=$&edge_05
let off_sa_sb_1 = -1
let on_sa_sb_1 = -1
meas tran off_sa_sb_1 when v(sa)=$level fall=1 from=$&edge_12 to=$&edge_13
meas tran on_sa_sb_1 when v(sb)=$level rise=1 from=$&edge_12 to=$&edge_13
let sa_sb = vector(2)
let sa_sb[0] = off_sa_sb_0 - on_sa_sb_0
let sa_sb[1] = off_sa_sb_1 - on_sa_sb_1
let found = (off_sa_sb_0 gt 0) and (on_sa_sb_0 gt 0) and (off_sa_sb_1 gt 0) and (on_sa_sb_1 gt 0)
if found = 0
  echo "missing crossing in SA to SB"
  let missing = missing + 1
end

let off_sb_sa_0 = -1
let on_sb_sa_0 = -1
meas tran off_sb_sa_0 when v(sb)=$level fall=1 from=$&edge_08 to=$&edge_09
meas tran on_sb_sa_0 when v(sa)=$level rise=1 from=$&edge_08 to=$&edge_09
let off_sb_sa_1 = -1
let on_sb_sa_1 = -1
meas tran off_sb_sa_1 when v(sb)=$level fall=1 from=$&edge_16 to=$&edge_17
meas tran on_sb_sa_1 when v(sa)=$level rise=1 from=$&edge_16 to=$&edge_17
let sb_sa = vector(2)
let sb_sa[0] = off_sb_sa_0 - on_sb_sa_0
let sb_sa[1] = off_sb_sa_1 - on_sb_sa_1
let found = (off_sb_sa_0 gt 0) and (on_sb_sa_0 gt 0) and (off_sb_sa_1 gt 0) and (on_sb_sa_1 gt 0)
if found = 0
  echo "missing crossing in SB to SA"
  let missing = missing + 1
end

let off_sa_dump_a_0 = -1
let on_sa_dump_a_0 = -1
meas tran off_sa_dump_a_0 when v(sa)=$level fall=1 from=$&edge_04 to=$&edge_05
meas tran on_sa_dump_a_0 when v(dump_a)=$level rise=1 from=$&edge_05 to=$&edge_06
let off_sa_dump_a_1 = -1
let on_sa_dump_a_1 = -1
meas tran off_sa_dump_a_1 when v(sa)=$level fall=1 from=$&edge_12 to=$&edge_13
meas tran on_sa_dump_a_1 when v(dump_a)=$level rise=1 from=$&edge_13 to=$&edge_14
let sa_dump_a = vector(2)
let sa_dump_a[0] = off_sa_dump_a_0 - on_sa_dump_a_0
let sa_dump_a[1] = off_sa_dump_a_1 - on_sa_dump_a_1
let found = (off_sa_dump_a_0 gt 0) and (on_sa_dump_a_0 gt 0) and (off_sa_dump_a_1 gt 0) and (on_sa_dump_a_1 gt 0)
if found = 0
  echo "missing crossing in SA to DUMP_A"
  let missing = missing + 1
end

let off_dump_a_res_a_0 = -1
let on_dump_a_res_a_0 = -1
meas tran off_dump_a_res_a_0 when v(dump_a)=$level fall=1 from=$&edge_06 to=$&edge_07
meas tran on_dump_a_res_a_0 when v(res_a)=$level rise=1 from=$&edge_06 to=$&edge_07
let off_dump_a_res_a_1 = -1
let on_dump_a_res_a_1 = -1
meas tran off_dump_a_res_a_1 when v(dump_a)=$level fall=1 from=$&edge_14 to=$&edge_15
meas tran on_dump_a_res_a_1 when v(res_a)=$level rise=1 from=$&edge_14 to=$&edge_15
let dump_a_res_a = vector(2)
let dump_a_res_a[0] = off_dump_a_res_a_0 - on_dump_a_res_a_0
let dump_a_res_a[1] = off_dump_a_res_a_1 - on_dump_a_res_a_1
let found = (off_dump_a_res_a_0 gt 0) and (on_dump_a_res_a_0 gt 0) and (off_dump_a_res_a_1 gt 0) and (on_dump_a_res_a_1 gt 0)
if found = 0
  echo "missing crossing in DUMP_A to RES_A"
  let missing = missing + 1
end

let off_res_a_sa_0 = -1
let on_res_a_sa_0 = -1
meas tran off_res_a_sa_0 when v(res_a)=$level fall=1 from=$&edge_07 to=$&edge_08
meas tran on_res_a_sa_0 when v(sa)=$level rise=1 from=$&edge_08 to=$&edge_09
let off_res_a_sa_1 = -1
let on_res_a_sa_1 = -1
meas tran off_res_a_sa_1 when v(res_a)=$level fall=1 from=$&edge_15 to=$&edge_16
meas tran on_res_a_sa_1 when v(sa)=$level rise=1 from=$&edge_16 to=$&edge_17
let res_a_sa = vector(2)
let res_a_sa[0] = off_res_a_sa_0 - on_res_a_sa_0
let res_a_sa[1] = off_res_a_sa_1 - on_res_a_sa_1
let found = (off_res_a_sa_0 gt 0) and (on_res_a_sa_0 gt 0) and (off_res_a_sa_1 gt 0) and (on_res_a_sa_1 gt 0)
if found = 0
  echo "missing crossing in RES_A to SA"
  let missing = missing + 1
end

let off_sb_dump_b_0 = -1
let on_sb_dump_b_0 = -1
meas tran off_sb_dump_b_0 when v(sb)=$level fall=1 from=$&edge_08 to=$&edge_09
meas tran on_sb_dump_b_0 when v(dump_b)=$level rise=1 from=$&edge_09 to=$&edge_10
let off_sb_dump_b_1 = -1
let on_sb_dump_b_1 = -1
meas tran off_sb_dump_b_1 when v(sb)=$level fall=1 from=$&edge_16 to=$&edge_17
meas tran on_sb_dump_b_1 when v(dump_b)=$level rise=1 from=$&edge_17 to=$&edge_18
let sb_dump_b = vector(2)
let sb_dump_b[0] = off_sb_dump_b_0 - on_sb_dump_b_0
let sb_dump_b[1] = off_sb_dump_b_1 - on_sb_dump_b_1
let found = (off_sb_dump_b_0 gt 0) and (on_sb_dump_b_0 gt 0) and (off_sb_dump_b_1 gt 0) and (on_sb_dump_b_1 gt 0)
if found = 0
  echo "missing crossing in SB to DUMP_B"
  let missing = missing + 1
end

let off_dump_b_res_b_0 = -1
let on_dump_b_res_b_0 = -1
meas tran off_dump_b_res_b_0 when v(dump_b)=$level fall=1 from=$&edge_10 to=$&edge_11
meas tran on_dump_b_res_b_0 when v(res_b)=$level rise=1 from=$&edge_10 to=$&edge_11
let off_dump_b_res_b_1 = -1
let on_dump_b_res_b_1 = -1
meas tran off_dump_b_res_b_1 when v(dump_b)=$level fall=1 from=$&edge_18 to=$&edge_19
meas tran on_dump_b_res_b_1 when v(res_b)=$level rise=1 from=$&edge_18 to=$&edge_19
let dump_b_res_b = vector(2)
let dump_b_res_b[0] = off_dump_b_res_b_0 - on_dump_b_res_b_0
let dump_b_res_b[1] = off_dump_b_res_b_1 - on_dump_b_res_b_1
let found = (off_dump_b_res_b_0 gt 0) and (on_dump_b_res_b_0 gt 0) and (off_dump_b_res_b_1 gt 0) and (on_dump_b_res_b_1 gt 0)
if found = 0
  echo "missing crossing in DUMP_B to RES_B"
  let missing = missing + 1
end

let off_res_b_sb_0 = -1
let on_res_b_sb_0 = -1
meas tran off_res_b_sb_0 when v(res_b)=$level fall=1 from=$&edge_11 to=$&edge_12
meas tran on_res_b_sb_0 when v(sb)=$level rise=1 from=$&edge_12 to=$&edge_13
let off_res_b_sb_1 = -1
let on_res_b_sb_1 = -1
meas tran off_res_b_sb_1 when v(res_b)=$level fall=1 from=$&edge_19 to=$&edge_20
meas tran on_res_b_sb_1 when v(sb)=$level rise=1 from=$&edge_20 to=$&edge_21
let res_b_sb = vector(2)
let res_b_sb[0] = off_res_b_sb_0 - on_res_b_sb_0
let res_b_sb[1] = off_res_b_sb_1 - on_res_b_sb_1
let found = (off_res_b_sb_0 gt 0) and (on_res_b_sb_0 gt 0) and (off_res_b_sb_1 gt 0) and (on_res_b_sb_1 gt 0)
if found = 0
  echo "missing crossing in RES_B to SB"
  let missing = missing + 1
end

* Check that no pair conducts outside its handovers
* The time that both gates of a pair spend above the level from edge 4 to
* edge 20 must equal the overlaps timed above, so a glitch shows here. The
* sampled flag may be off by half a time step at each of its edges.
let start = edge_04 - period / 2
let stop = edge_20 - period / 2
let step = 10p
let stray = 0

let both_sa_sb = (v(sa) gt $level) and (v(sb) gt $level)
let conducting_sa_sb = -1
meas tran conducting_sa_sb integ both_sa_sb from=$&start to=$&stop
if conducting_sa_sb lt 0
  echo "missing conduction time of sa_sb"
  let missing = missing + 1
end
let timed = sa_sb[0] * (sa_sb[0] gt 0) + sa_sb[1] * (sa_sb[1] gt 0) + sb_sa[0] * (sb_sa[0] gt 0) + sb_sa[1] * (sb_sa[1] gt 0)
let allowed = step * ((sa_sb[0] gt 0) + (sa_sb[1] gt 0) + (sb_sa[0] gt 0) + (sb_sa[1] gt 0))
let untimed = abs(conducting_sa_sb - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_sa_dump_a = (v(sa) gt $level) and (v(dump_a) gt $level)
let conducting_sa_dump_a = -1
meas tran conducting_sa_dump_a integ both_sa_dump_a from=$&start to=$&stop
if conducting_sa_dump_a lt 0
  echo "missing conduction time of sa_dump_a"
  let missing = missing + 1
end
let timed = sa_dump_a[0] * (sa_dump_a[0] gt 0) + sa_dump_a[1] * (sa_dump_a[1] gt 0)
let allowed = step * ((sa_dump_a[0] gt 0) + (sa_dump_a[1] gt 0))
let untimed = abs(conducting_sa_dump_a - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_dump_a_res_a = (v(dump_a) gt $level) and (v(res_a) gt $level)
let conducting_dump_a_res_a = -1
meas tran conducting_dump_a_res_a integ both_dump_a_res_a from=$&start to=$&stop
if conducting_dump_a_res_a lt 0
  echo "missing conduction time of dump_a_res_a"
  let missing = missing + 1
end
let timed = dump_a_res_a[0] * (dump_a_res_a[0] gt 0) + dump_a_res_a[1] * (dump_a_res_a[1] gt 0)
let allowed = step * ((dump_a_res_a[0] gt 0) + (dump_a_res_a[1] gt 0))
let untimed = abs(conducting_dump_a_res_a - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_res_a_sa = (v(res_a) gt $level) and (v(sa) gt $level)
let conducting_res_a_sa = -1
meas tran conducting_res_a_sa integ both_res_a_sa from=$&start to=$&stop
if conducting_res_a_sa lt 0
  echo "missing conduction time of res_a_sa"
  let missing = missing + 1
end
let timed = res_a_sa[0] * (res_a_sa[0] gt 0) + res_a_sa[1] * (res_a_sa[1] gt 0)
let allowed = step * ((res_a_sa[0] gt 0) + (res_a_sa[1] gt 0))
let untimed = abs(conducting_res_a_sa - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_sb_dump_b = (v(sb) gt $level) and (v(dump_b) gt $level)
let conducting_sb_dump_b = -1
meas tran conducting_sb_dump_b integ both_sb_dump_b from=$&start to=$&stop
if conducting_sb_dump_b lt 0
  echo "missing conduction time of sb_dump_b"
  let missing = missing + 1
end
let timed = sb_dump_b[0] * (sb_dump_b[0] gt 0) + sb_dump_b[1] * (sb_dump_b[1] gt 0)
let allowed = step * ((sb_dump_b[0] gt 0) + (sb_dump_b[1] gt 0))
let untimed = abs(conducting_sb_dump_b - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_dump_b_res_b = (v(dump_b) gt $level) and (v(res_b) gt $level)
let conducting_dump_b_res_b = -1
meas tran conducting_dump_b_res_b integ both_dump_b_res_b from=$&start to=$&stop
if conducting_dump_b_res_b lt 0
  echo "missing conduction time of dump_b_res_b"
  let missing = missing + 1
end
let timed = dump_b_res_b[0] * (dump_b_res_b[0] gt 0) + dump_b_res_b[1] * (dump_b_res_b[1] gt 0)
let allowed = step * ((dump_b_res_b[0] gt 0) + (dump_b_res_b[1] gt 0))
let untimed = abs(conducting_dump_b_res_b - timed) - allowed
if untimed gt stray
  let stray = untimed
end

let both_res_b_sb = (v(res_b) gt $level) and (v(sb) gt $level)
let conducting_res_b_sb = -1
meas tran conducting_res_b_sb integ both_res_b_sb from=$&start to=$&stop
if conducting_res_b_sb lt 0
  echo "missing conduction time of res_b_sb"
  let missing = missing + 1
end
let timed = res_b_sb[0] * (res_b_sb[0] gt 0) + res_b_sb[1] * (res_b_sb[1] gt 0)
let allowed = step * ((res_b_sb[0] gt 0) + (res_b_sb[1] gt 0))
let untimed = abs(conducting_res_b_sb - timed) - allowed
if untimed gt stray
  let stray = untimed
end
let stray_ps = stray * 1e12
echo "conduction away from the handovers, beyond the sampling error: $&stray_ps ps"
if stray gt 1p
  let missing = missing + 1
end

* Find the swing of each line in its windows
* A window runs from the edge that opens it to half a period after the edge
* that closes it, because a line turns only after that edge. The peak of a
* phase and the trough of its complement are taken there, and each line's
* distance from its resting rail one LO period after the closing edge. Both
* are in percent of the supply, the worse of two frames.
let opens_sa = 8
let span_sa = 4
let opens_sb = 4
let span_sb = 4
let opens_dump_a = 5
let span_dump_a = 1
let opens_res_a = 6
let span_res_a = 1
let opens_dump_b = 9
let span_dump_b = 1
let opens_res_b = 10
let span_res_b = 1
let short = 0
let swing_worst_pct = 1k
let rest_worst_pct = -1k
foreach line sa sb dump_a dump_b res_a res_b
  let swing_phase = 1k
  let swing_complement = 1k
  let rest_phase = -1k
  let rest_complement = -1k
  foreach shift 0 8
    let from = frame + (opens_$line + $shift) * period
    let to = from + (span_$line + 0.5) * period
    let settled = from + (span_$line + 1) * period
    let peak = -1k
    let trough = -1k
    let phase_level = -1k
    let complement_level = -1k
    meas tran peak max v($line) from=$&from to=$&to
    meas tran trough min v({$line}_b) from=$&from to=$&to
    meas tran phase_level find v($line) at=$&settled
    meas tran complement_level find v({$line}_b) at=$&settled
    let found = (peak gt -1) and (trough gt -1) and (phase_level gt -1) and (complement_level gt -1)
    if found = 0
      echo "missing swing of $line"
      let missing = missing + 1
    end
    let swing = peak / vsupply * 100
    let swing_phase = swing_phase + (swing - swing_phase) * (swing lt swing_phase)
    let swing = (vsupply - trough) / vsupply * 100
    let swing_complement = swing_complement + (swing - swing_complement) * (swing lt swing_complement)
    let rest = phase_level / vsupply * 100
    let rest_phase = rest_phase + (rest - rest_phase) * (rest gt rest_phase)
    let rest = (vsupply - complement_level) / vsupply * 100
    let rest_complement = rest_complement + (rest - rest_complement) * (rest gt rest_complement)
  end
  echo "swing_{$line}_pct = $&swing_phase"
  echo "swing_{$line}_b_pct = $&swing_complement"
  echo "rest_{$line}_pct = $&rest_phase"
  echo "rest_{$line}_b_pct = $&rest_complement"
  if swing_phase lt swing_worst_pct
    let swing_worst_pct = swing_phase
  end
  if swing_complement lt swing_worst_pct
    let swing_worst_pct = swing_complement
  end
  if rest_phase gt rest_worst_pct
    let rest_worst_pct = rest_phase
  end
  if rest_complement gt rest_worst_pct
    let rest_worst_pct = rest_complement
  end
end
if swing_worst_pct lt 90
  echo "a line swings less than 90% of the supply in its window"
  let short = short + 1
end
if rest_worst_pct gt 10
  echo "a line is more than 10% of the supply from its rail a period after its window"
  let short = short + 1
end

* Report the longest overlap of each pair, positive for an overlap
echo "vth_mv = $vth_mv"
let overlap_sa_sb_ps = vecmax(sa_sb) * 1e12
let overlap_sb_sa_ps = vecmax(sb_sa) * 1e12
let overlap_sa_dump_a_ps = vecmax(sa_dump_a) * 1e12
let overlap_dump_a_res_a_ps = vecmax(dump_a_res_a) * 1e12
let overlap_res_a_sa_ps = vecmax(res_a_sa) * 1e12
let overlap_sb_dump_b_ps = vecmax(sb_dump_b) * 1e12
let overlap_dump_b_res_b_ps = vecmax(dump_b_res_b) * 1e12
let overlap_res_b_sb_ps = vecmax(res_b_sb) * 1e12
let overlap_worst_ps = overlap_sa_sb_ps
if overlap_sb_sa_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_sb_sa_ps
end
if overlap_sa_dump_a_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_sa_dump_a_ps
end
if overlap_dump_a_res_a_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_dump_a_res_a_ps
end
if overlap_res_a_sa_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_res_a_sa_ps
end
if overlap_sb_dump_b_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_sb_dump_b_ps
end
if overlap_dump_b_res_b_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_dump_b_res_b_ps
end
if overlap_res_b_sb_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_res_b_sb_ps
end
echo "overlap_sa_sb_ps = $&overlap_sa_sb_ps"
echo "overlap_sb_sa_ps = $&overlap_sb_sa_ps"
echo "overlap_sa_dump_a_ps = $&overlap_sa_dump_a_ps"
echo "overlap_dump_a_res_a_ps = $&overlap_dump_a_res_a_ps"
echo "overlap_res_a_sa_ps = $&overlap_res_a_sa_ps"
echo "overlap_sb_dump_b_ps = $&overlap_sb_dump_b_ps"
echo "overlap_dump_b_res_b_ps = $&overlap_dump_b_res_b_ps"
echo "overlap_res_b_sb_ps = $&overlap_res_b_sb_ps"
echo "overlap_worst_ps = $&overlap_worst_ps"
echo "swing_worst_pct = $&swing_worst_pct"
echo "rest_worst_pct = $&rest_worst_pct"
echo "missing = $&missing"
echo "short = $&short"

* Void the run when a measure is missing or a line falls short
if missing gt 0
  echo "Error: $&missing of the overlap measures failed"
end
if short gt 0
  echo "Error: $&short of the swing checks failed"
end
quit
.endc

.end

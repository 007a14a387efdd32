HOLSA-IQ switch overlap of the I/Q phase generator driving both cores
.include $ROOT/build/logic/holsa_phase_gen_iq.spice

.param flo=400e6 edge=100p trelease=2.1n tstop=64n
.param vcm_level={0.3*vdd}
.csparam vsupply={vdd}
.csparam vcm_level={0.3*vdd}
.csparam period={1/flo}
.csparam trelease={trelease}
.csparam tstop={tstop}

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* lo2x through 50 ohm, 100 ps edges
vlo slo 0 pulse(0 {vdd} 0 {edge} {edge} {0.25/flo-edge} {0.5/flo})
rlo slo lo2x 50

* power-down, released between lo2x edges
vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)

* VCM, and the amplifier outputs as their output conductance to VCM
vvcm vcm_source 0 {vcm_level}
rvcm vcm_source vcm 10
rta_p ta_p vcm_source 12k
rta_n ta_n vcm_source 12k
cta_p ta_p 0 40f
cta_n ta_n 0 40f

* divider, phase generator and both cores as in the top level
xlo lo2x pd lo_0 lo_90 lo_180 lo_270 clk_i clk_q vdd vss holsa_lo_quad
xphase clk_i clk_q pd sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
+ sa_q sa_q_b sb_q sb_q_b dump_a_q dump_a_q_b dump_b_q dump_b_q_b res_a_q res_a_q_b res_b_q res_b_q_b
+ sclk vdd vss holsa_phase_gen_iq
xcore_i ta_p ta_n lo_0 lo_180 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_i cb_n_i vss holsa_sc_core
xcore_q ta_p ta_n lo_90 lo_270 sa_q sa_q_b sb_q sb_q_b dump_a_q dump_a_q_b dump_b_q dump_b_q_b
+ res_a_q res_a_q_b res_b_q res_b_q_b vcm cb_p_q cb_n_q vss holsa_sc_core

* follower gates and the sample clock's load
cbuf_p_i cb_p_i 0 30f
cbuf_n_i cb_n_i 0 30f
cbuf_p_q cb_p_q 0 30f
cbuf_n_q cb_n_q 0 30f
cadck sclk 0 20f

* top-level wires of these nets
cw_ta_p ta_p vss 25f
cw_ta_n ta_n vss 25f
cw_lo_0 lo_0 vss 8f
cw_lo_90 lo_90 vss 8f
cw_lo_180 lo_180 vss 8f
cw_lo_270 lo_270 vss 8f
cw_clk_i clk_i vss 15f
cw_clk_q clk_q vss 15f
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
cw_sa_q sa_q vss 20f
cw_sa_q_b sa_q_b vss 20f
cw_sb_q sb_q vss 20f
cw_sb_q_b sb_q_b vss 20f
cw_dump_a_q dump_a_q vss 20f
cw_dump_a_q_b dump_a_q_b vss 20f
cw_dump_b_q dump_b_q vss 20f
cw_dump_b_q_b dump_b_q_b vss 20f
cw_res_a_q res_a_q vss 20f
cw_res_a_q_b res_a_q_b vss 20f
cw_res_b_q res_b_q vss 20f
cw_res_b_q_b res_b_q_b vss 20f
cw_cb_p_i cb_p_i vss 10f
cw_cb_n_i cb_n_i vss 10f
cw_cb_p_q cb_p_q vss 10f
cw_cb_n_q cb_n_q vss 10f
cw_vcm vcm vss 50f

* threshold device, a core switch with its source at VCM and 50 mV across it
* Its gate ramps from VCM to the supply during the run, because a DC sweep
* solves the whole deck at every step and took over three minutes at tt. The
* ramp's capacitive current moves the threshold by about 1 mV.
vth_gate th_gate 0 pwl(0 {vcm_level} {tstop} {vdd})
vth_source th_source 0 {vcm_level}
vth_drain th_drain th_source 50m
xth th_drain th_gate th_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
option noinit

* Run from power-down through two frames
echo "running: pd released at $&trelease s"
save sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b
+ sa_q sa_q_b sb_q sb_q_b dump_a_q dump_a_q_b dump_b_q dump_b_q_b res_a_q res_a_q_b res_b_q res_b_q_b
+ lo_0 lo_90 lo_180 lo_270 clk_i clk_q vth_drain#branch
tran 10p $&tstop 0 10p
let missing = 0
let short = 0

* Find the switch threshold
* It is the gate voltage at which the device carries 100 nA times W/L, as
* in the single path's deck.
let drain_current = -i(vth_drain)
let criterion = 100n * 4 / 0.15
let crossing = -1
meas tran crossing when drain_current=$&criterion rise=1
if crossing lt 0
  echo "missing switch threshold"
  let missing = missing + 1
end
let threshold_gate = vcm_level + (vsupply - vcm_level) * crossing / tstop
let vth_mv = (threshold_gate - vcm_level) * 1e3
set level = "$&threshold_gate"
set vth_mv = "$&vth_mv"
echo "conduction above $level V on the switch gates"
let half = vsupply / 2
let step = 10p

* Handovers of one core, the outgoing line falling and the incoming rising
* The numbers are the LO periods of the frame whose windows hold each edge.
set outgoing = ( sa sb sa dump_a res_a sb dump_b res_b )
set incoming = ( sb sa dump_a res_a sa dump_b res_b sb )
set falls_in = ( 4 8 4 6 7 8 10 11 )
set rises_in = ( 4 8 5 6 8 9 10 12 )

* Windows of the swing checks, first period and length in LO periods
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

foreach n 1 2
  set core = i
  set tag = ""
  set clock = clk_i
  set clock_edge = rise
  if $n = 2
    set core = q
    set tag = _q
    set clock = clk_q
    set clock_edge = fall
  end

  * Find the first frame of this core
  * SA rises at t = 0 of the first frame. The frame starts at the clock edge
  * before it: a rise of clk_i for the I core, a fall of clk_q for the Q core.
  let sa_first = -1
  meas tran sa_first when v(sa{$tag})=$level rise=1 from=$&trelease
  if sa_first lt 0
    echo "missing first SA{$tag} edge"
    let missing = missing + 1
    let sa_first = trelease + period
  end
  let search = sa_first - period
  let frame = -1
  meas tran frame when v($clock)=$&half {$clock_edge}=1 from=$&search to=$&sa_first
  if frame lt 0
    echo "missing $clock edge before the first SA{$tag}"
    let missing = missing + 1
    let frame = search
  end
  let frame_{$core} = frame
  let frame_ns = frame * 1e9
  echo "first frame of the $core core starts at $&frame_ns ns"

  * Time each handover in two frames
  * Every crossing is searched within its own LO period, and every time is
  * preset to -1, because a failed meas keeps the old value.
  let worst = -1e9
  let timed = 0
  let allowed = 0
  let k = 0
  foreach out $outgoing
    let k = k + 1
    set index = "$&k"
    set in = $incoming[$index]
    let pair_worst = -1
    let found = 1
    foreach shift 0 8
      let from = frame + ($falls_in[$index] + $shift) * period
      let to = from + period
      let off = -1
      meas tran off when v({$out}{$tag})=$level fall=1 from=$&from to=$&to
      let from = frame + ($rises_in[$index] + $shift) * period
      let to = from + period
      let on = -1
      meas tran on when v({$in}{$tag})=$level rise=1 from=$&from to=$&to
      let found = found and (off gt 0) and (on gt 0)
      let ov = off - on
      let pair_worst = pair_worst + (ov - pair_worst) * (ov gt pair_worst)
      let timed = timed + ov * (ov gt 0)
      let allowed = allowed + step * (ov gt 0)
    end
    if found = 0
      echo "missing crossing in {$out}{$tag} to {$in}{$tag}"
      let missing = missing + 1
    end
    let pair_worst = pair_worst * 1e12
    let overlap_{$core}_{$out}_{$in}_ps = pair_worst
    let worst = worst + (pair_worst - worst) * (pair_worst gt worst)
  end
  let overlap_{$core}_worst_ps = worst

  * Check that no pair conducts outside its handovers
  * Both gates of a pair above the level for longer than the timed overlaps,
  * beyond one time step for each, is a glitch.
  let start = frame + 3.5 * period
  let stop = frame + 19.5 * period
  let both = ((v(sa{$tag}) gt $level) and (v(sb{$tag}) gt $level))
  let both = both + ((v(sa{$tag}) gt $level) and (v(dump_a{$tag}) gt $level))
  let both = both + ((v(dump_a{$tag}) gt $level) and (v(res_a{$tag}) gt $level))
  let both = both + ((v(res_a{$tag}) gt $level) and (v(sa{$tag}) gt $level))
  let both = both + ((v(sb{$tag}) gt $level) and (v(dump_b{$tag}) gt $level))
  let both = both + ((v(dump_b{$tag}) gt $level) and (v(res_b{$tag}) gt $level))
  let both = both + ((v(res_b{$tag}) gt $level) and (v(sb{$tag}) gt $level))
  let conducting = -1
  meas tran conducting integ both from=$&start to=$&stop
  if conducting lt 0
    echo "missing conduction time of the $core core"
    let missing = missing + 1
  end
  let stray = (conducting - timed - allowed) * 1e12
  let stray_{$core}_ps = stray
  if stray gt 1
    echo "the $core core conducts away from its handovers"
    let missing = missing + 1
  end

  * Find the swing of each line in its windows
  * A window runs from the edge that opens it to half a period after the
  * edge that closes it. Swing and rest are in percent of the supply, the
  * worse of two frames, the rest taken one LO period after the window.
  let swing_worst = 1k
  let rest_worst = -1k
  foreach line sa sb dump_a dump_b res_a res_b
    foreach shift 0 8
      let from = frame + (opens_$line + $shift) * period
      let to = from + (span_$line + 0.5) * period
      let settled = from + (span_$line + 1) * period
      let peak = -1k
      let trough = -1k
      let phase_level = -1k
      let complement_level = -1k
      meas tran peak max v({$line}{$tag}) from=$&from to=$&to
      meas tran trough min v({$line}{$tag}_b) from=$&from to=$&to
      meas tran phase_level find v({$line}{$tag}) at=$&settled
      meas tran complement_level find v({$line}{$tag}_b) at=$&settled
      let found = (peak gt -1) and (trough gt -1) and (phase_level gt -1) and (complement_level gt -1)
      if found = 0
        echo "missing swing of {$line}{$tag}"
        let missing = missing + 1
      end
      let swing = peak / vsupply * 100
      let swing_worst = swing_worst + (swing - swing_worst) * (swing lt swing_worst)
      let swing = (vsupply - trough) / vsupply * 100
      let swing_worst = swing_worst + (swing - swing_worst) * (swing lt swing_worst)
      let rest = phase_level / vsupply * 100
      let rest_worst = rest_worst + (rest - rest_worst) * (rest gt rest_worst)
      let rest = (vsupply - complement_level) / vsupply * 100
      let rest_worst = rest_worst + (rest - rest_worst) * (rest gt rest_worst)
    end
  end
  let swing_{$core}_worst_pct = swing_worst
  let rest_{$core}_worst_pct = rest_worst
  if swing_worst lt 90
    echo "a line of the $core core swings less than 90% of the supply in its window"
    let short = short + 1
  end
  if rest_worst gt 10
    echo "a line of the $core core is more than 10% of the supply from its rail after its window"
    let short = short + 1
  end
end

* Time the LO handovers in the LO periods of the I core's SA to SB handovers
* Each crossing is searched within an eighth of a period of where it
* belongs, from the lo_0 window that opens the period.
let overlap_lo_0_90_ps = -1k
let overlap_lo_90_180_ps = -1k
let overlap_lo_180_270_ps = -1k
let overlap_lo_270_0_ps = -1k
foreach shift 4 12
  let from = frame_i + ($shift - 0.25) * period
  let r0 = -1
  meas tran r0 when v(lo_0)=$level rise=1 from=$&from
  let w2 = r0 + period / 8
  let w3 = r0 + 3 * period / 8
  let w4 = r0 + 5 * period / 8
  let w5 = r0 + 7 * period / 8
  let w6 = r0 + 9 * period / 8
  let f0 = -1
  let r90 = -1
  let f90 = -1
  let r180 = -1
  let f180 = -1
  let r270 = -1
  let f270 = -1
  let r0_next = -1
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
    echo "missing an LO crossing in the period from edge $shift"
    let missing = missing + 1
  end
  let ov = (f0 - r90) * 1e12
  let overlap_lo_0_90_ps = overlap_lo_0_90_ps + (ov - overlap_lo_0_90_ps) * (ov gt overlap_lo_0_90_ps)
  let ov = (f90 - r180) * 1e12
  let overlap_lo_90_180_ps = overlap_lo_90_180_ps + (ov - overlap_lo_90_180_ps) * (ov gt overlap_lo_90_180_ps)
  let ov = (f180 - r270) * 1e12
  let overlap_lo_180_270_ps = overlap_lo_180_270_ps + (ov - overlap_lo_180_270_ps) * (ov gt overlap_lo_180_270_ps)
  let ov = (f270 - r0_next) * 1e12
  let overlap_lo_270_0_ps = overlap_lo_270_0_ps + (ov - overlap_lo_270_0_ps) * (ov gt overlap_lo_270_0_ps)
end
let overlap_lo_worst_ps = overlap_lo_0_90_ps
if overlap_lo_90_180_ps gt overlap_lo_worst_ps
  let overlap_lo_worst_ps = overlap_lo_90_180_ps
end
if overlap_lo_180_270_ps gt overlap_lo_worst_ps
  let overlap_lo_worst_ps = overlap_lo_180_270_ps
end
if overlap_lo_270_0_ps gt overlap_lo_worst_ps
  let overlap_lo_worst_ps = overlap_lo_270_0_ps
end

* Report each core's handovers, positive for an overlap
echo "vth_mv = $vth_mv"
let q_lead_ps = (frame_i - frame_q) * 1e12
echo "q_lead_ps = $&q_lead_ps"
foreach core i q
  let k = 0
  foreach out $outgoing
    let k = k + 1
    set index = "$&k"
    set in = $incoming[$index]
    let value = overlap_{$core}_{$out}_{$in}_ps
    echo "overlap_{$core}_{$out}_{$in}_ps = $&value"
  end
  let value = overlap_{$core}_worst_ps
  echo "overlap_{$core}_worst_ps = $&value"
  let value = stray_{$core}_ps
  echo "stray_{$core}_ps = $&value"
  let value = swing_{$core}_worst_pct
  echo "swing_{$core}_worst_pct = $&value"
  let value = rest_{$core}_worst_pct
  echo "rest_{$core}_worst_pct = $&value"
end
echo "overlap_lo_0_90_ps = $&overlap_lo_0_90_ps"
echo "overlap_lo_90_180_ps = $&overlap_lo_90_180_ps"
echo "overlap_lo_180_270_ps = $&overlap_lo_180_270_ps"
echo "overlap_lo_270_0_ps = $&overlap_lo_270_0_ps"
echo "overlap_lo_worst_ps = $&overlap_lo_worst_ps"
let overlap_worst_ps = overlap_i_worst_ps
if overlap_q_worst_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_q_worst_ps
end
if overlap_lo_worst_ps gt overlap_worst_ps
  let overlap_worst_ps = overlap_lo_worst_ps
end
echo "missing = $&missing"
echo "short = $&short"

* Print the worst overlap only when every measure and check held
if missing gt 0
  echo "Error: $&missing of the overlap measures or checks failed"
end
if short gt 0
  echo "Error: $&short of the swing checks failed"
end
if (missing = 0) and (short = 0)
  echo "overlap_worst_ps = $&overlap_worst_ps"
end
quit
.endc

.end

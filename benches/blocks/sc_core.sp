HOLSA switched-capacitor core testbench

* models and corner for plain runs

* timing, in LO periods from the frame start
.param lo_period=2.5n frame=20n edge=100p start=2.5n
.param sa_on=0 sb_on=4 bank_len=4
.param dump_b_on=1 res_b_on=2 dump_a_on=5 res_a_on=6 short_len=1

* VCM stand-in
.param vcm_level={0.3*vdd}
Vvcm vcm_ideal 0 {vcm_level}
Rvcm vcm_ideal vcm 10

* TA stand-in at 403.125 MHz: a floating 7.5 uA source makes i(ta_p) - i(ta_n) = 15 uA,
* so the transimpedance times gm per half is the conversion gain
Ita ta_n ta_p SIN(0 7.5u 403.125Meg)
Rta_p ta_p vcm_ideal 50k
Rta_n ta_n vcm_ideal 50k
Cta_p ta_p 0 40f
Cta_n ta_n 0 40f

* on-resistance probes, zero except in the op runs
Iprobe_cb vcm cb_p 0
Iprobe_ta cb_p ta_p 0
Iprobe_lo ta_n ta_p 0

* LO, lo_p high in the first half period
Vlo_p lo_p_pulse 0 PULSE(0 {vdd} {start-edge/2} {edge} {edge} {lo_period/2-edge} {lo_period})
Vlo_n lo_n_pulse 0 PULSE({vdd} 0 {start-edge/2} {edge} {edge} {lo_period/2-edge} {lo_period})

* phases and complements
Vsa sa_pulse 0 PULSE(0 {vdd} {start+sa_on*lo_period-edge/2} {edge} {edge} {bank_len*lo_period-edge} {frame})
Vsa_b sa_b_pulse 0 PULSE({vdd} 0 {start+sa_on*lo_period-edge/2} {edge} {edge} {bank_len*lo_period-edge} {frame})
Vsb sb_pulse 0 PULSE(0 {vdd} {start+sb_on*lo_period-edge/2} {edge} {edge} {bank_len*lo_period-edge} {frame})
Vsb_b sb_b_pulse 0 PULSE({vdd} 0 {start+sb_on*lo_period-edge/2} {edge} {edge} {bank_len*lo_period-edge} {frame})
Vdump_a dump_a_pulse 0 PULSE(0 {vdd} {start+dump_a_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vdump_a_b dump_a_b_pulse 0 PULSE({vdd} 0 {start+dump_a_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vdump_b dump_b_pulse 0 PULSE(0 {vdd} {start+dump_b_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vdump_b_b dump_b_b_pulse 0 PULSE({vdd} 0 {start+dump_b_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vres_a res_a_pulse 0 PULSE(0 {vdd} {start+res_a_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vres_a_b res_a_b_pulse 0 PULSE({vdd} 0 {start+res_a_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vres_b res_b_pulse 0 PULSE(0 {vdd} {start+res_b_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})
Vres_b_b res_b_b_pulse 0 PULSE({vdd} 0 {start+res_b_on*lo_period-edge/2} {edge} {edge} {short_len*lo_period-edge} {frame})

* drive through 50 ohm, the _op sources set gates for the op runs only
Vlo_p_op lo_p_drive lo_p_pulse 0
Rlo_p lo_p_drive lo_p 50
Vlo_n_op lo_n_drive lo_n_pulse 0
Rlo_n lo_n_drive lo_n 50
Vsa_op sa_drive sa_pulse 0
Rsa sa_drive sa 50
Vsa_b_op sa_b_drive sa_b_pulse 0
Rsa_b sa_b_drive sa_b 50
Vsb_op sb_drive sb_pulse 0
Rsb sb_drive sb 50
Vsb_b_op sb_b_drive sb_b_pulse 0
Rsb_b sb_b_drive sb_b 50
Vdump_a_op dump_a_drive dump_a_pulse 0
Rdump_a dump_a_drive dump_a 50
Vdump_a_b_op dump_a_b_drive dump_a_b_pulse 0
Rdump_a_b dump_a_b_drive dump_a_b 50
Vdump_b_op dump_b_drive dump_b_pulse 0
Rdump_b dump_b_drive dump_b 50
Vdump_b_b_op dump_b_b_drive dump_b_b_pulse 0
Rdump_b_b dump_b_b_drive dump_b_b 50
Vres_a_op res_a_drive res_a_pulse 0
Rres_a res_a_drive res_a 50
Vres_a_b_op res_a_b_drive res_a_b_pulse 0
Rres_a_b res_a_b_drive res_a_b 50
Vres_b_op res_b_drive res_b_pulse 0
Rres_b res_b_drive res_b 50
Vres_b_b_op res_b_b_drive res_b_b_pulse 0
Rres_b_b res_b_b_drive res_b_b 50

* core, buffer gates as load
Xcore ta_p ta_n lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b
+ res_a res_a_b res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
Cbuf_p cb_p 0 30f
Cbuf_n cb_n 0 30f

.control
set num_threads=1

* read the supply from the idle op
echo measuring switch on-resistance
op
let level = v(lo_n_pulse)
set vdd_v = $&level
let level = -v(lo_n_pulse)
set vss_v = $&level
let ta_load = @rta_p[resistance] + @rta_n[resistance]
set ta_load_ohm = $&ta_load

* Tighten the tolerances for the probe ops, because each reads a drop of about 1 mV
* between two nodes near VCM.
option reltol=1e-6 vntol=1e-9

* DUMP_A and RES_A in series, cb_p to vcm, LO off
alter vlo_n_op = $vss_v
alter vdump_a_op = $vdd_v
alter vdump_a_b_op = $vss_v
alter vres_a_op = $vdd_v
alter vres_a_b_op = $vss_v
alter iprobe_cb = 1u
op
let path = (v(cb_p) - v(vcm)) / 1u
set dump_res = $&path

* DUMP_A, SA, SB and RES_B in series
alter vres_a_op = 0
alter vres_a_b_op = 0
alter vsa_op = $vdd_v
alter vsa_b_op = $vss_v
alter vsb_op = $vdd_v
alter vsb_b_op = $vss_v
alter vres_b_op = $vdd_v
alter vres_b_b_op = $vss_v
op
let path = (v(cb_p) - v(vcm)) / 1u
set dump_sa_sb_res = $&path

* LO, SA and DUMP_A in series, ta_p to cb_p
alter iprobe_cb = 0
alter vsb_op = 0
alter vsb_b_op = 0
alter vres_b_op = 0
alter vres_b_b_op = 0
alter vlo_p_op = $vdd_v
alter iprobe_ta = 1u
op
let path = (v(ta_p) - v(cb_p)) / 1u
set lo_sa_dump = $&path

* Both LO pairs on give two paths of two switches from ta_p to ta_n, so one Ron.
* The TA stand-in resistors shunt the probe and are taken out.
alter iprobe_ta = 0
alter vsa_op = 0
alter vsa_b_op = 0
alter vdump_a_op = 0
alter vdump_a_b_op = 0
alter vlo_n_op = 0
alter iprobe_lo = 1u
op
let drop = v(ta_p) - v(ta_n)
let path = drop / (1u - drop / $ta_load_ohm)
set lo_pair = $&path

* solve for each switch kind
let ron_lo_ohm = $lo_pair
let ron_sa_ohm = ($dump_sa_sb_res - $dump_res) / 2
let ron_dump_ohm = $lo_sa_dump - ron_lo_ohm - ron_sa_ohm
let ron_res_ohm = $dump_res - ron_dump_ohm
if ron_lo_ohm <= 0 or ron_sa_ohm <= 0 or ron_dump_ohm <= 0 or ron_res_ohm <= 0
  echo sc_core: a probe op gave no valid path
  quit 1
end
print ron_lo_ohm ron_sa_ohm ron_dump_ohm ron_res_ohm

* restore the phases and defaults
alter iprobe_lo = 0
alter vlo_p_op = 0
option reltol=1e-3 vntol=1e-6

* transient from the idle op, buffer capacitors only
echo running the core transient
save v(cb_p) v(cb_n)
tran 25p 800n
rusage trantime

* 32 samples at t = 0.5 and 4.5 of the last 16 frames, one 3.125 MHz period
echo sampling the last 320 ns
linearize
let cb_diff = v(cb_p) - v(cb_n)
let cb_mean = (v(cb_p) + v(cb_n)) / 2
let samples = 32
let first_time = 2.5n + 24 * 20n + 1.25n
let grid = time[1] - time[0]
let cos_sum = 0
let sin_sum = 0
let cm_sum = 0
let missed = 0
let index = 0
while index < samples
  let sample_time = first_time + index * 10n
  let point = floor(sample_time / grid + 0.5)
  if point > length(time) - 1
    let missed = missed + 1
  else
    if abs(time[$&point] - sample_time) > 1p
      let missed = missed + 1
    end
  end
  let value = cb_diff[$&point]
  let angle = 2 * pi * index / samples
  let cos_sum = cos_sum + value * cos(angle)
  let sin_sum = sin_sum + value * sin(angle)
  let cm_sum = cm_sum + cb_mean[$&point]
  let index = index + 1
end
if missed > 0
  echo sc_core: $&missed samples fell off the time grid
  quit 1
end

* amplitude of the 3.125 MHz bin over the 15 uA differential drive
let amplitude = 2 / samples * sqrt(cos_sum^2 + sin_sum^2)
let core_transimpedance_ohm = amplitude / 15u
let cb_cm_v = cm_sum / samples
print core_transimpedance_ohm cb_cm_v
.endc

.end

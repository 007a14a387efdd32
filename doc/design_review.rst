Design review of the HOLSA plan
===============================

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, and a second set of cases (SR) was read from the plan
later. A third set (RV) was found by reading the first landed circuit, its benches
and its records, and RV-7 to RV-10 by reading the first macro that signed off. Each finding below is kept with its fix and with the test or run
that now covers it. A status names the run that shows it; "open" means the part
that would show it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR-1
     - high
     - A self-bias resistor from the amplifier output to the NMOS gate closes a
       loop with 2 to 7 MHz output pole and 107 to 450 loop gain, which leaves 11 to
       36 degrees of phase margin.
     - No resistor to the output. Both input devices are biased open loop from
       the bias block (PMOS mirror, NMOS from a replica half). One CMFB loop senses
       (ta_p + ta_n)/2 and sinks a trim current from the PMOS cascode nodes.
     - Loop bench (bias_loop_stability) at every corner: met, at least 94.2 deg (read
       high, RV-11) in the CI run of af5ddd1, with the extracted core as the load. The transient step with the LO running is
       recorded in doc/cmfb.md; it settles within 10 ns but moves 32 mV, against the
       plan's 20 mV (pending).
   * - DR-2
     - high
     - Recovery of a self-biased gate after power-down takes 0.5 to 2.4 us, so the
       conversion window reads gain and offset while the bias still moves.
     - Gate bias RCs of about 28 ns, open loop. The conversion post fails when the
       means of the first and last 16 samples of the output common mode differ by
       more than 1 mV.
     - Wake-up bench (wakeup_time) at every corner: met, at most 310 ns in the CI
       run of af5ddd1. The conversion post's unit tests ``test_unsettled_record_fails`` and
       ``test_drift_in_both_directions_fails``; the post failed a real run at
       ss_cold once (doc/failures/vcm_reset_current.md) and two mismatch samples
       once (doc/failures/conversion_settling_mismatch.md).
   * - DR-3
     - medium
     - A static-LO .ac loop bench lacks the rotating capacitors' load, so its margin
       differs from the running circuit's.
     - The CMFB crossing is set by capacitance, which the LO state does not change.
       The loop bench prints the smaller margin of the two static LO states.
     - Loop bench; the transient step of DR-1 settles as fast as the .ac crossing
       predicts.
   * - DR-4
     - medium
     - NMOS switches with the source at 0.7 V at ss_cold have about 0.1 V of
       overdrive.
     - VCM at 0.3 VDD, switches low-Vt, sized at VSB = VCM, ss, -40 C.
     - conversion_gain at ss_cold: met, 29.50 dB with the extracted core in the CI
       run of af5ddd1. The switch on-resistances at
       ss_cold, 365 to 781 ohm, from one ``signoff sim`` run of the switches bench,
       are recorded in doc/sc_core.md.
   * - DR-5
     - medium
     - RES launched on the falling clock edge is a half-period path that fails at
       ss_n40C_1v60.
     - Every phase is launched on a rising edge, and each RES is gated against its
       own DUMP after the flops. The gating stage is a module of its own, mapped
       alone and flattened after mapping, because Yosys had removed it as
       redundant (doc/failures/phase_gen_res_gating.md).
     - The logic bench checks at every rise of RES that its bank's DUMP is low, and
       that the bank's switch to X closes a whole period after its RES fell: met, 0
       failures on the RTL and the gate netlist. The switch overlap deck (signoff
       sim switch_overlap at 0d56a72, extracted core) shows DUMP to RES gaps of
       606, 1209 and 431 ps at tt, ss_cold and ff_hot. The stock flow (bench
       flow) routes the same gate netlist and times it at ss_n40C_1v60 as well:
       every path starts on a rising edge, with 1.12 ns of setup and 0.65 ns of
       hold slack there (bench flow in the CI runs of ca8458d and af5ddd1).
   * - DR-6
     - medium
     - A power-down bench that starts in power-down never sees a bias that keeps
       running when power-down is entered from operation.
     - The power-down deck starts from the operating point, runs the macro with the
       LO for 60 ns, asserts pd, stops the LO high and measures 500 ns later, then
       steps the LO low and measures again 500 ns later. It prints no figure unless the macro drew more
       than 1 mA before pd.
     - Power-down bench (powerdown_current) at every corner: met, at most 0.43 uA
       (ff_hot) in the CI run of af5ddd1.
   * - DR-7
     - medium
     - A wake-up measure against the last value of the run passes a bias that never
       restarts.
     - The drain currents of Mp_in and Mn_in (the gate voltages until RV-1) and the
       output common mode per 10 ns frame, against the mean of the last 100 ns. The
       post fails on a slope there that would cross the 1% band within 200 ns, on a
       dead current and on a trace that never settles. The start-up deck adds a pd release.
     - Wake-up post tests ``test_dead_nmos_bias_fails``,
       ``test_bias_that_never_moves_fails``, ``test_drifting_trace_fails``,
       ``test_ringing_trace_fails``: passing. Start-up bench (bias_startup): met,
       at least 18.4 uA after both ramps and the pd release.
   * - DR-8
     - medium
     - The long transient runs overrun the CI time.
     - Conversion run budget 3.5 CPU-min at tt.
     - The conversion run takes 2.2 min on average in the CI run of af5ddd1. The
       whole CI is the subject of RV-4.
   * - DR-9
     - low
     - kT/C totals understate the switch noise.
     - The noise bench uses the sampled densities of the reference's section 3 for
       the dump and the X-side switches, shaped by their IIRs.
     - Noise bench prints its parts (noise_figure met, at most 8.82 dB in the CI run
       of af5ddd1);
       ``tests/test_noise.py`` checks the densities against the section 3
       expressions and the shaping against a simulated recursion.
   * - DR-10
     - low
     - A reset node shared by both banks loses 0.4 to 0.7 dB of gain.
     - Each bank's top plate has its own switches to X, CB and VCM.
     - holsa_sc_core, drawn; conversion_gain: met, at least 27.27 dB (ss_hot) with
       the extracted core in the CI run of af5ddd1. The real-number model
       has a switch from each bank's top plate to X, CB and VCM of its own, and
       model_agreement is met at every corner, -0.91 to 0.35 dB in the same run
       (doc/model.md).
   * - SR-1
     - high
     - The frame starts when the synchroniser releases the phase generator, so its
       alignment to an outside 100 MHz clock changes with the instant that pd
       falls, and an ADC clocked from outside may read during DUMP.
     - The phase generator drives a sample clock port, sclk, whose rising edges lie
       at t = 0 and 4, where the buffer capacitors hold. It is ring[0] xor ring[2]
       of the Johnson ring, which moves one bit per edge, so sclk has no glitch and
       both its rising edges follow ring[0]. The conversion post samples the
       outputs on sclk.
     - Logic bench, which releases pd at five offsets within an LO period and checks
       sclk against the phases: met, 0 failures at 0d56a72. In the conversion run
       at tt the two rising edges of a frame lie 10 ns apart within 30 ps (60 ps at
       ss_cold), and the post checks that its 32 edges are evenly spaced.
   * - RV-1
     - low
     - The wake-up row is defined on the amplifier's bias current, but the bench
       settled the input devices' gate voltages into 1.3 mV, which is 1% of current
       only near gm/Id = 7.7 /V.
     - The wake-up deck saves the drain currents of Mp_in and Mn_in of both halves
       and settles each, as 10 ns frame means, into 1% of its final value, together
       with the output common mode. The post fails on a dead current, on drift in
       the final 200 ns and on a current that never enters its band.
     - Wake-up bench (wakeup_time) at every corner. ``signoff sim signoff/holsa.toml
       wakeup`` at e8e8a56, schematic: 240 ns at tt and 310 ns at ss_cold, set by the
       output common mode; the currents settle in 130 to 230 ns. The post's tests
       ``test_known_wakeup_of_a_current``, ``test_worst_current_in_both_orders``,
       ``test_dead_nmos_bias_fails`` and ``test_drifting_trace_fails``: passing.
   * - RV-2
     - medium
     - SA and SB switched on one clock edge through different gates, so the banks
       did not break before they made: SB stayed above the conduction level for
       112, 27 and 130 ps after SA rose through it (tt, ss_cold, ff_hot).
     - SA = ring[0] and not SB, SB = run and not ring[0] and not SA, and each RES
       waits for its own DUMP, so the switch that closes waits for the gate of the
       one that opens. Every line has its own inverter driver, sized for the drawn
       core's lines (doc/failures/phase_gen_switch_overlap.md and
       phase_gen_line_drive.md).
     - Switch overlap deck (bench switch_overlap), conduction taken at VCM plus the
       switch threshold at each corner. At 0d56a72 with the extracted core every
       pair is a gap: SA and SB 397, 713 and 288 ps, DUMP and RES 606, 1209 and
       431 ps at tt, ss_cold and ff_hot, every line above 99% of VDD in its window.
       The logic bench checks the order at every rise. Conversion gain at tt:
       28.55 dB with the old generator and the schematic core (1836eac), 27.35 dB
       with the extracted core and the old x1 DUMP drivers (1931055), 28.53 dB
       with this generator and the extracted core (0d56a72).
   * - RV-3
     - low
     - The noise bench took 2 fF/um2 for every capacitor at every corner, so the
       sampled kT/C densities read up to 12% low where cap is low.
     - CH, CR and CB of each side come from an .ac run of the core in the corner's
       own deck, through its ports only, with the phases held static, so the
       extracted core is measured the same way.
     - Noise bench at every corner; ``signoff sim signoff/holsa.toml noise`` at
       e8e8a56 measured CR from 456 fF (ff) to 588 fF (ss) and CB from 887 to
       1147 fF. ``test_core_capacitances_from_port_admittances`` and the garbled
       and missing admittance tests: passing.
   * - RV-4
     - high
     - A machine of this project may have 2 cores, and CI must end within 120
       minutes. The landed CI took 229 CPU-min, about 5 of them for each of the
       30 mismatch conversion runs.
     - The conversion run starts from a settled operating point with a 0.2 ns pd
       pulse to reset the logic, which the bias block's clamps, now long and narrow
       except on vbp_in, no longer disturb. It starts the buffer capacitors at
       0.33 VDD and the RF at 73 degrees, and samples from 100 ns (850 ns became
       425 ns). The wake-up run ends at 520 ns. The power-down deck starts from the
       operating point, runs 60 ns before pd and measures both LO levels in one run
       with a counted LO. The transient decks solve with KLU, the phase generator
       has 290 transistors, and signoff runs on half the cores. The conversion
       post's settling check passes on every run (at most 0.46 mV).
     - CI run of af5ddd1 on a clean clone, with the model, the flow and four
       faults: green, 127.4 CPU-min and 43 minutes on 8 cores against a budget of
       150, recorded in the README (99.2 CPU-min at ca8458d, 108.2 at 51e1bee before
       the model, 229 in the first release). CPU time varies by about a quarter
       between runs of the same decks here.
   * - RV-5
     - medium
     - The specification's ranges allow crossings that no locked corner holds: ff at
       1.62 V and 85 C, and the passives against the transistors.
     - Each block's shortest bench, the conversion and power-down benches and the
       noise estimate run once, outside CI, at ff_low_hot, ss_cold_rc_low and
       ff_hot_rc_high (benches/crossings.toml, ``make crossings``).
     - doc/crossings.md, crossing set of 705ff69 with the extracted core: every row
       met at every crossing. The conversion gain at ff_low_hot is 26.62 dB, the
       thinnest margin, set by the amplifier's headroom
       (doc/failures/ta_headroom_fast_low_supply.md). The first crossing set found the weak DUMP drivers,
       which also failed the locked ss_cold corner, and the noise bench that could
       not read the extracted core; both are repaired.
   * - RV-6
     - low
     - The switch and follower parts of the noise estimate were referred to the
       source noise of one sideband, so the switch part read twice its value (3.4
       instead of about 1.7 at ss_hot).
     - Every part is referred to the source noise of both sidebands at the
       fundamental.
     - ``test_noiseless_mixer_reads_0_db`` and
       ``test_switch_noise_equal_to_both_sidebands_of_source_reads_3_db``: passing.
       Noise bench at e8e8a56, schematic: 6.86 to 9.66 dB over the five corners,
       worst at ss_hot (was 10.47 dB), switch part 1.50 at ss_hot.
   * - RV-7
     - medium
     - signoff/holsa.toml simulated the phase generator's cells from the kit's own
       SPICE, without junction areas or wiring, and kept that as a 'tool:' row, though
       a ``[[cell]]`` entry with ``parasitics = "c"`` makes signoff simulate a kit cell
       extracted from its layout.
     - The ten kit cells of the generator are listed so, and the row leaves
       signoff/pending.
       With the cells extracted, RES rose past the next LO edge at ss_cold and three
       complements rested up to 24% of the supply from VDD, so RES now takes an inv_4
       driver and every complement a clkinv_2
       (doc/failures/phase_gen_extracted_cells.md). A 0.2 ns pd pulse then left the
       Johnson ring outside its sequence in some mismatch samples, so its feedback now
       returns any stray state within three edges
       (doc/failures/phase_gen_ring_stray_state.md). doc/phase_gen.md records the
       effect on the handovers and on the CPU time of a conversion run (about 8%).
     - Every bench of signoff/holsa.toml in the CI run of 30a72ef simulates the cells
       extracted. The logic bench sets the RTL ring to each stray state: 0 failures.
       The row is gone from signoff/pending.
   * - RV-8
     - medium
     - model_agreement read -0.91 dB at ff_hot and +0.35 dB at ss_cold, so a change
       to G or C0 could push it past 1 dB. The error followed G and the switch speed.
     - The model now carries the LO switch's and the bank switches' on-resistance, the
       LO pair's dead time, the switch lines timed at their conduction threshold, and a
       series branch beside G and C0 fitted to the amplifier's output admittance up to
       13 GHz, each taken by the model bench at its corner. Each candidate's effect is
       in doc/model.md; G taken at DC and G's level dependence were tried and dropped.
     - Model bench at every corner in the CI run of 30a72ef: 0.13 (tt), 0.14 (ss_cold),
       -0.17 (ss_hot), 0.09 (ff_cold) and -0.29 dB (ff_hot), against
       the goal of 0.5 dB and the 1 dB limit. Unit tests with known answers for each
       piece in tests/test_model.py: passing.
   * - RV-9
     - medium
     - The switch overlap deck ran in no row, so a change to the generator, its
       drivers, the LO buffer or the switch loads could reopen an overlap unseen.
     - Its worst handover (positive for an overlap) is the project's own row
       switch_handover of signoff/holsa.toml, at most 0 ps at every corner, with the
       deck's swing and rest checks voiding a run that fails them.
     - switch_overlap at every corner in the CI run of 30a72ef: every pair a
       gap, the worst handover from -308 ps (ff_hot) to -787 ps (ss_cold)
       (doc/phase_gen.md has each pair).
   * - RV-10
     - low
     - The active power was given at tt alone, while the constant-gm bias raises the
       amplifier's current with temperature and process.
     - The datasheet gives the active power at every corner, from the conversion runs.
     - Conversion bench in the CI run of ffc7aa5, with the followers at six units:
       4.67 mW at ss_cold, 6.93 mW at ss_hot, 8.46 mW at tt, 9.15 mW at ff_cold and
       14.41 mW at ff_hot, in doc/datasheet.md.
   * - RV-11
     - low
     - The loop break takes Mt's gate capacitance off trim_d, so CMFB margins read
       high; the merged extraction was said to match Magic's netlist, which lacks the
       schematics' squares.
     - Each margin and the squares are stated.
     - Documents only; closed.

HOLSA-IQ
--------

The plan's part on the I/Q pair was reviewed before any of it was built (IQ-1 to
IQ-5, cases worked by hand on the plan and the single path's documents). The design of
holsa_lo_quad and of the Q register bank (doc/holsa_iq.md) was then reviewed with
nothing but the specification and the plan beside it. Each of IQR-1 to IQR-4 was shown
with a run of its own (OpenSTA on the kit's Liberty, Icarus, and ngspice on a transistor
model of the divider whose sizes the review chose), and the review stopped at four.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - IQ-1
     - high
     - If both cores opened their banks on one clk edge (a lo_0 rise for the I core,
       the end of lo_270 for the Q core), C0's step of k (v_I + v_Q) on X, about 0.08
       of the node voltage and ramping back within the node's own window, would be
       sampled at different points of each core's cycle: 25.5 to 31.5 dB of image
       rejection, moving with the corner.
     - The Q core's phases are registered in the clk_q domain from the ring on
       clk_i, so that each core opens its banks on a phase edge of its own LO cycle,
       a quarter LO period from the other core.
     - I/Q conversion bench in the CI run of c121d18, window at 150 ns: image rejection
       36.56 (tt), 34.34 (ss_cold), 45.10 (ss_hot) and 34.59 dB (ff_hot), met. The
       logic bench compares the Q ring with the I ring a quarter period later:
       0 failures, and the planted fault q_ring_wrong_slice is caught there. The
       I/Q model, with each core's own bank timing, reads 36.39 dB at tt against the
       transistors' 36.56 dB (doc/model.md). One conversion run each at tt with
       ideal LO phases put a Q side ahead of the I side at 47.3 dB and one behind it
       at 58.5 dB (doc/holsa_iq.md). Closed.
   * - IQ-2
     - high
     - Line drivers sized for one core and shared by two would stretch the DUMP to
       RES gap at ss_cold from 1.2 to about 2.2 ns, leaving RES 0.3 ns against
       Ron CR = 0.21 ns, so about a quarter of each bank's charge would survive its
       reset.
     - A line driver for each line of each core; each break-before-make interlock
       senses its own core's lines.
     - The I/Q phase generator's gate netlist has a driver of its own for each of
       the 24 lines (doc/phase_gen.md), and the flow routes it with no violation and
       0.20 ns of setup slack at ss_n40C_1v60. The switch overlap deck
       (benches/iq/switch_overlap.sp: holsa_lo_quad, the I/Q phase generator's
       extracted kit cells and both extracted cores) is the row iq_switch_handover
       at every corner. CI run of c121d18: every handover of each core's switches a
       gap of at least 308 ps (ff_hot), every LO handover a gap, the worst
       -2.7 ps at ff_hot, met. The DUMP to RES gap at ss_cold is 0.97 ns in both
       cores, every line swings the whole supply, and each is within 4.8% of its
       rail one period after its edge (res_b_q_b at ss_cold, against the deck's
       10%). RES_B_Q falls 0.2 to 0.5 ns later than RES_B, each timed from its own
       core's clock, which costs no handover. Closed.
   * - IQ-3
     - medium
     - The power budget was 10.0 mW with the second follower pair at 0.8 mW (it is
       0.86 mW) and holsa_lo_quad at 0.5 mW (about 0.9 mW with its input, latches,
       decode and clocks).
     - Budget rebuilt: holsa_lo_buffer removed, holsa_lo_quad 0.9 mW, Q registers
       0.2 mW, followers and the CMFB's standing current to be trimmed if needed.
     - The first whole HOLSA-IQ drew 10.28 mW at tt, so the followers were trimmed
       to six current-source units (doc/failures/iq_active_power.md). CI run of
       c121d18: 9.88 mW at tt, met with 0.12 mW of margin; 5.64 mW at ss_cold,
       8.11 mW at ss_hot and 16.50 mW at ff_hot in the README and the datasheet.
       Closed.
   * - IQ-4
     - medium
     - The I/Q runs, at about twice a single-path run, would take the whole CI past
       150 CPU-min.
     - Budget set at 150 CPU-min for the whole CI; the I/Q wake-up runs at ss_cold
       alone and the model at tt.
     - Whole ``.ci/run`` of c121d18, with the I/Q model bench, the switch overlap
       deck at four corners, the quadrature bench over 30 samples and both I/Q
       faults: 83.1 CPU-min, met. An I/Q conversion run took 271 s against 40 s
       for a single-path one, past the twice that the budget set, because the image
       rejection needs a relative tolerance of 3e-4
       (doc/failures/iq_image_rejection_tolerance.md); that stands in
       signoff/pending with its three attempts. Closed for the whole CI.
   * - IQ-5
     - medium
     - The I/Q lock left out ss_hot, where the single path has its lowest gain and
       highest noise and, with the largest C0, the largest image term of IQ-1.
     - holsa_iq runs at tt, ss_cold, ss_hot and ff_hot.
     - Every row of signoff/holsa_iq.toml ran at the four corners in the CI run of
       c121d18, which ended SIGNOFF PASS; the lowest gain is at ss_hot (27.51 dB) and
       the highest noise there too (8.91 dB), and the image rejection there is
       45.10 dB, all met. Closed.
   * - IQR-1
     - high
     - A shadow flop taking ring_next (the I ring's longest path) on the fall of
       clk_q, 1.875 ns after the rise of clk_i, missed setup by 0.536 ns at
       ss_n40C_1v60 and 0.264 ns at ss_100C_1v60 (OpenSTA), and the extra load cost
       the I ring its own slack. A missed capture made SA_Q and SB_Q hand over one LO
       period late, on the edge on which DUMP_Q rises (Icarus), joining X_Q to CB_Q.
     - The shadow makes its own entering bit from its own outputs; only flop outputs
       cross from clk_i to clk_q.
     - The flow with clk_q defined a quarter period after clk_i: setup slack 0.41
       (ss_100C_1v60), 0.20 (ss_n40C_1v60) and 1.48 ns (ff_n40C_1v95), hold 0.22 ns
       at worst, in the CI run of ffc7aa5; the logic bench compares the Q bank with
       the I bank a quarter period later, also after stray states: 0 failures.
       doc/failures/phase_gen_iq_q_feedback_cell.md has the cell that first missed.
   * - IQR-2
     - medium
     - Only lo_270 was gated by rst, and the master latch's storage node followed the
       slave while lo2x was high, so I and its complement node were both low and lo_0
       was high in power-down whenever lo2x was high: 150 uA with lo2x running and
       72 nA of driver leakage at ff_hot with lo2x stopped high.
     - Every decode is gated by rst.
     - Every decode of holsa_lo_quad has an enable and the divider's supply is cut
       in power-down (doc/lo_quad.md). The quadrature bench voids its run if a line
       rises above a tenth of the supply while pd is high with lo2x running. CI run
       of ffc7aa5: power-down current 0.10 to 0.30 uA, met.
   * - IQR-3
     - high
     - Each decode took one literal from a latch's output and one from its storage
       node, a gate delay apart, so two handovers overlapped above the switch
       threshold (90 and 65 ps at tt, 71 and 49 ps at ff_hot) while the other two had
       gaps of 120 to 170 ps: an I node joined to a Q node.
     - Both polarities of each latch from matched nodes, or each phase blocked by the
       line of the phase before it.
     - Both polarities of each latch come from equal literal inverters with equal
       loads. iq_lo_handover in the CI run of ffc7aa5: every handover a gap, the
       longest overlap -43.3 (ss_cold) to -6.1 ps (ff_hot), met.
   * - IQR-4
     - high
     - The windows were set by unequal gate delays (a NOR3 for lo_270 against NOR2
       for the others, and unequal loads): -2.18 degrees of quadrature error and
       -0.47 dB of Q/I gain at tt with an exact 50% lo2x, 29.8 dB of image rejection
       before mismatch.
     - Four identical decode paths, equal loads on the I and Q nodes, and the input
       pair's rise and fall balanced at every corner.
     - Four identical NAND3 decodes and equal clock inverters. Quadrature bench in
       the CI run of ffc7aa5: 0.14 to 0.22 degrees of quadrature error, but a window
       gain error of -0.32 (ss_cold) to +0.17 dB (ss_hot) against the review's
       0.1 dB; image rejection at least 34.12 dB at every corner.

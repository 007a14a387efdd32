// HOLSA-IQ model conversion run
`timescale 1ns / 1ps

module tb_holsa_model_iq;

    localparam real PERIOD = 2.5;
    localparam real GRID = 0.025;
    localparam real PI = 3.141592653589793;

    real  frequency = 403.125e6;
    real  amplitude = 1.0e-3;
    real  phase_deg = 73.0;
    real  stop_ns = 425.0;
    real  duty = 0.5;
    real  skew_ns = 0.0;
    real  rise_of_lo2x = 0.0;
    real  rf = 0.0;
    real  outp_i, outn_i, outp_q, outn_q;
    logic lo2x = 1'b0;
    logic pd;
    logic run = 1'b0, started = 1'b0;
    logic state_i = 1'b0, state_q = 1'b0;
    logic clk_i, clk_q;
    logic lo_0_line, lo_90_line, lo_180_line, lo_270_line;
    logic lo_0 = 1'b0, lo_90 = 1'b0, lo_180 = 1'b0, lo_270 = 1'b0;
    logic sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b;
    logic res_a, res_a_b, res_b, res_b_b, sclk;
    logic sa_q, sa_q_b, sb_q, sb_q_b, dump_a_q, dump_a_q_b, dump_b_q, dump_b_q_b;
    logic res_a_q, res_a_q_b, res_b_q, res_b_q_b;
    logic sa_line = 1'b0, sb_line = 1'b0, dump_a_line = 1'b0, dump_b_line = 1'b0;
    logic res_a_line = 1'b0, res_b_line = 1'b0;
    logic sa_q_line = 1'b0, sb_q_line = 1'b0, dump_a_q_line = 1'b0, dump_b_q_line = 1'b0;
    logic res_a_q_line = 1'b0, res_b_q_line = 1'b0;
    real  break_ns = 0.0;
    real  make_ns = 0.0;
    real  break_q_ns = -1.0;
    real  make_q_ns = -1.0;
    real  gap_ns = 0.0;
    real  rise_ns = 0.0;
    real  fall_ns = 0.0;
    real  delay_i_ns = 0.0;
    real  delay_q_ns = 0.0;
    string samples_file;
    int   samples;

    // Divide lo2x by two
    // I changes on every rise of lo2x and Q on every fall, so the Q edges
    // follow the I edges by the high time of lo2x. A duty error of lo2x
    // widens one core's windows and narrows the other's.
    always @(posedge lo2x) if (run) state_i <= ~state_q;
    always @(negedge lo2x) if (run) state_q <= state_i;

    // Decode the four phases and the clocks
    // lo_270 waits for the first rise of I, as in holsa_lo_quad, so that no
    // line starts with a runt after the release.
    always @(posedge state_i) started <= 1'b1;
    assign lo_0_line = state_i & ~state_q & ~pd;
    assign lo_90_line = state_i & state_q & ~pd;
    assign lo_180_line = ~state_i & state_q & ~pd;
    assign lo_270_line = ~state_i & ~state_q & started & ~pd;
    assign clk_i = state_i;
    assign clk_q = state_q;

    // Delay the phase lines to the switches
    // The outgoing phase's switches open at its edge and the incoming ones
    // close gap_ns later; a negative gap_ns is an overlap. A positive skew_ns
    // delays both edges of the Q core's phases, a negative one the I core's,
    // which is a quadrature error of 360 skew_ns / 2.5 ns degrees.
    always @(lo_0_line) lo_0 <= #(delay_i_ns + (lo_0_line ? rise_ns : fall_ns)) lo_0_line;
    always @(lo_90_line) lo_90 <= #(delay_q_ns + (lo_90_line ? rise_ns : fall_ns)) lo_90_line;
    always @(lo_180_line) lo_180 <= #(delay_i_ns + (lo_180_line ? rise_ns : fall_ns)) lo_180_line;
    always @(lo_270_line) lo_270 <= #(delay_q_ns + (lo_270_line ? rise_ns : fall_ns)) lo_270_line;

    holsa_phase_gen_iq phase_gen (
        .clk_i(clk_i), .clk_q(clk_q), .pd(pd),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b),
        .sa_q(sa_q), .sa_q_b(sa_q_b), .sb_q(sb_q), .sb_q_b(sb_q_b),
        .dump_a_q(dump_a_q), .dump_a_q_b(dump_a_q_b), .dump_b_q(dump_b_q), .dump_b_q_b(dump_b_q_b),
        .res_a_q(res_a_q), .res_a_q_b(res_a_q_b), .res_b_q(res_b_q), .res_b_q_b(res_b_q_b),
        .sclk(sclk)
    );

    // Delay the switch lines behind the LO
    // Each core's lines follow the rise of the phase that clocks them (lo_0
    // for I, lo_270 for Q) by that core's delays in the transistor run. The Q
    // core takes the I core's when it is given none of its own.
    always @(sa) if (sa) sa_line <= #(rise_ns + make_ns) 1'b1; else sa_line <= #(rise_ns + break_ns) 1'b0;
    always @(sb) if (sb) sb_line <= #(rise_ns + make_ns) 1'b1; else sb_line <= #(rise_ns + break_ns) 1'b0;
    always @(dump_a) dump_a_line <= #(rise_ns + break_ns) dump_a;
    always @(dump_b) dump_b_line <= #(rise_ns + break_ns) dump_b;
    always @(res_a) res_a_line <= #(rise_ns + break_ns) res_a;
    always @(res_b) res_b_line <= #(rise_ns + break_ns) res_b;
    always @(sa_q) if (sa_q) sa_q_line <= #(rise_ns + make_q_ns) 1'b1; else sa_q_line <= #(rise_ns + break_q_ns) 1'b0;
    always @(sb_q) if (sb_q) sb_q_line <= #(rise_ns + make_q_ns) 1'b1; else sb_q_line <= #(rise_ns + break_q_ns) 1'b0;
    always @(dump_a_q) dump_a_q_line <= #(rise_ns + break_q_ns) dump_a_q;
    always @(dump_b_q) dump_b_q_line <= #(rise_ns + break_q_ns) dump_b_q;
    always @(res_a_q) res_a_q_line <= #(rise_ns + break_q_ns) res_a_q;
    always @(res_b_q) res_b_q_line <= #(rise_ns + break_q_ns) res_b_q;

    holsa_model #(.CORES(2)) model (
        .rf(rf), .lo_p(lo_0), .lo_n(lo_180),
        .sa(sa_line), .sb(sb_line), .dump_a(dump_a_line), .dump_b(dump_b_line),
        .res_a(res_a_line), .res_b(res_b_line), .outp(outp_i), .outn(outn_i),
        .lo_p_q(lo_90), .lo_n_q(lo_270),
        .sa_q(sa_q_line), .sb_q(sb_q_line), .dump_a_q(dump_a_q_line), .dump_b_q(dump_b_q_line),
        .res_a_q(res_a_q_line), .res_b_q(res_b_q_line), .outp_q(outp_q), .outn_q(outn_q)
    );

    // Read the run settings
    initial begin
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase_deg));
        void'($value$plusargs("stop=%f", stop_ns));
        void'($value$plusargs("break=%f", break_ns));
        void'($value$plusargs("make=%f", make_ns));
        void'($value$plusargs("break_q=%f", break_q_ns));
        void'($value$plusargs("make_q=%f", make_q_ns));
        void'($value$plusargs("gap=%f", gap_ns));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("skew=%f", skew_ns));
        if (break_q_ns < 0.0 && make_q_ns < 0.0) begin
            break_q_ns = break_ns;
            make_q_ns = make_ns;
        end
        if (break_ns < 0.0 || make_ns < break_ns || make_ns >= PERIOD)
            $fatal(1, "tb_holsa_model_iq: switch delays %g and %g ns are out of order", break_ns, make_ns);
        if (break_q_ns < 0.0 || make_q_ns < break_q_ns || make_q_ns >= PERIOD)
            $fatal(1, "tb_holsa_model_iq: Q switch delays %g and %g ns are out of order", break_q_ns, make_q_ns);
        if (gap_ns <= -PERIOD / 8 || gap_ns >= PERIOD / 8)
            $fatal(1, "tb_holsa_model_iq: LO dead time %g ns is over an eighth of a period", gap_ns);
        if (duty < 0.3 || duty > 0.7)
            $fatal(1, "tb_holsa_model_iq: lo2x duty %g is outside 0.3 to 0.7", duty);
        if (skew_ns <= -PERIOD / 8 || skew_ns >= PERIOD / 8)
            $fatal(1, "tb_holsa_model_iq: phase skew %g ns is over an eighth of a period", skew_ns);
        rise_ns = gap_ns > 0.0 ? gap_ns : 0.0;
        fall_ns = gap_ns < 0.0 ? -gap_ns : 0.0;
        delay_i_ns = skew_ns < 0.0 ? -skew_ns : 0.0;
        delay_q_ns = skew_ns > 0.0 ? skew_ns : 0.0;
        if (!$value$plusargs("samples=%s", samples_file))
            $fatal(1, "tb_holsa_model_iq: no +samples=FILE given");
        samples = $fopen(samples_file, "w");
        if (samples == 0)
            $fatal(1, "tb_holsa_model_iq: cannot write %s", samples_file);
        $fdisplay(samples, "time outp_i outn_i outp_q outn_q");
        #(stop_ns);
        $fclose(samples);
        $finish(0);
    end

    // Run lo2x from time zero, rising first
    // Each edge is scheduled from the count of lo2x periods, because delays
    // round to the picosecond and 0.6875 ns a period had drifted the frame.
    always begin
        lo2x = 1'b1;
        #(rise_of_lo2x + duty * PERIOD / 2 - $realtime);
        lo2x = 1'b0;
        rise_of_lo2x += PERIOD / 2;
        #(rise_of_lo2x - $realtime);
    end

    // Release the divider and the phase generator
    // pd is driven from X at time zero, so that the flops see a reset edge.
    // The divider starts on the second fall of lo2x after pd falls, as its
    // retiming flops release it.
    initial begin
        pd = 1'b1;
        #1.7 pd = 1'b0;
        @(negedge lo2x);
        @(negedge lo2x);
        run = 1'b1;
    end

    // Drive the differential RF input
    always begin
        rf = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9 + phase_deg * PI / 180.0);
        #(GRID);
    end

    // Record the outputs at each rising sclk edge
    always @(posedge sclk)
        $fdisplay(samples, "%.6e %.9e %.9e %.9e %.9e", $realtime * 1.0e-9, outp_i, outn_i, outp_q, outn_q);

endmodule

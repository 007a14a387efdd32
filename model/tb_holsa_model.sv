// HOLSA model conversion run
`timescale 1ns / 1ps

module tb_holsa_model;

    localparam real PERIOD = 2.5;
    localparam real GRID = 0.025;
    localparam real PI = 3.141592653589793;

    real  frequency = 403.125e6;
    real  amplitude = 1.0e-3;
    real  phase_deg = 73.0;
    real  stop_ns = 425.0;
    real  rf = 0.0;
    real  outp, outn;
    logic lo = 1'b1;
    logic pd;
    logic swap_lo = 1'b0;
    logic lo_p = 1'b0, lo_n = 1'b0, lo_p_line, lo_n_line;
    logic sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b;
    logic res_a, res_a_b, res_b, res_b_b, sclk;
    logic sa_line = 1'b0, sb_line = 1'b0, dump_a_line = 1'b0, dump_b_line = 1'b0;
    logic res_a_line = 1'b0, res_b_line = 1'b0;
    real  break_ns = 0.0;
    real  make_ns = 0.0;
    real  gap_ns = 0.0;
    real  rise_ns = 0.0;
    real  fall_ns = 0.0;
    string samples_file;
    int   samples;

    holsa_phase_gen phase_gen (
        .clk(lo), .pd(pd),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b),
        .sclk(sclk)
    );

    // Delay the switch lines behind the LO
    // A bank samples the ripple that C0's charge sharing leaves on X, some 15%
    // of its level, at the instant that its switch opens, so the lines follow
    // the incoming LO switch's closing as they do in the transistors: every
    // line opens break_ns after it, and SA and SB close make_ns after it.
    always @(sa) if (sa) sa_line <= #(rise_ns + make_ns) 1'b1; else sa_line <= #(rise_ns + break_ns) 1'b0;
    always @(sb) if (sb) sb_line <= #(rise_ns + make_ns) 1'b1; else sb_line <= #(rise_ns + break_ns) 1'b0;
    always @(dump_a) dump_a_line <= #(rise_ns + break_ns) dump_a;
    always @(dump_b) dump_b_line <= #(rise_ns + break_ns) dump_b;
    always @(res_a) res_a_line <= #(rise_ns + break_ns) res_a;
    always @(res_b) res_b_line <= #(rise_ns + break_ns) res_b;

    // LO buffers, gated by pd
    // The outgoing LO switch opens at the edge and the incoming one closes
    // gap_ns later, as the LO pair's lines cross the switch threshold in the
    // transistors. A negative gap_ns is an overlap, in which the outgoing
    // switch opens that much after the incoming one closes.
    assign lo_p_line = (swap_lo ? ~lo : lo) & ~pd;
    assign lo_n_line = (swap_lo ? lo : ~lo) & ~pd;
    always @(lo_p_line) lo_p <= #(lo_p_line ? rise_ns : fall_ns) lo_p_line;
    always @(lo_n_line) lo_n <= #(lo_n_line ? rise_ns : fall_ns) lo_n_line;

    holsa_model model (
        .rf(rf), .lo_p(lo_p), .lo_n(lo_n),
        .sa(sa_line), .sb(sb_line), .dump_a(dump_a_line), .dump_b(dump_b_line),
        .res_a(res_a_line), .res_b(res_b_line), .outp(outp), .outn(outn)
    );

    // Read the run settings
    initial begin
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase_deg));
        void'($value$plusargs("stop=%f", stop_ns));
        void'($value$plusargs("break=%f", break_ns));
        void'($value$plusargs("make=%f", make_ns));
        void'($value$plusargs("gap=%f", gap_ns));
        if (break_ns < 0.0 || make_ns < break_ns || make_ns >= PERIOD)
            $fatal(1, "tb_holsa_model: switch delays %g and %g ns are out of order", break_ns, make_ns);
        if (gap_ns <= -PERIOD / 4 || gap_ns >= PERIOD / 4)
            $fatal(1, "tb_holsa_model: LO dead time %g ns is over a quarter period", gap_ns);
        rise_ns = gap_ns > 0.0 ? gap_ns : 0.0;
        fall_ns = gap_ns < 0.0 ? -gap_ns : 0.0;
        swap_lo = $test$plusargs("swap_lo");
        if (!$value$plusargs("samples=%s", samples_file))
            $fatal(1, "tb_holsa_model: no +samples=FILE given");
        samples = $fopen(samples_file, "w");
        if (samples == 0)
            $fatal(1, "tb_holsa_model: cannot write %s", samples_file);
        $fdisplay(samples, "time outp outn");
        #(stop_ns);
        $fclose(samples);
        $finish(0);
    end

    // Run the LO from time zero, high first
    always #(PERIOD / 2) lo = ~lo;

    // Reset the phase generator within the first LO high phase
    // pd is driven from X at time zero, so that the flops see a reset edge.
    initial begin
        pd = 1'b1;
        #1.7 pd = 1'b0;
    end

    // Drive the differential RF input
    always begin
        rf = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9 + phase_deg * PI / 180.0);
        #(GRID);
    end

    // Record the outputs at each rising sclk edge
    always @(posedge sclk)
        $fdisplay(samples, "%.6e %.9e %.9e", $realtime * 1.0e-9, outp, outn);

endmodule

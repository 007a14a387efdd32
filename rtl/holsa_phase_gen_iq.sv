// HOLSA-IQ phase generator

module holsa_phase_gen_iq (
    input  logic clk_i,
    input  logic clk_q,
    input  logic pd,
    output logic sa,
    output logic sa_b,
    output logic sb,
    output logic sb_b,
    output logic dump_a,
    output logic dump_a_b,
    output logic dump_b,
    output logic dump_b_b,
    output logic res_a,
    output logic res_a_b,
    output logic res_b,
    output logic res_b_b,
    output logic sa_q,
    output logic sa_q_b,
    output logic sb_q,
    output logic sb_q_b,
    output logic dump_a_q,
    output logic dump_a_q_b,
    output logic dump_b_q,
    output logic dump_b_q_b,
    output logic res_a_q,
    output logic res_a_q_b,
    output logic res_b_q,
    output logic res_b_q_b,
    output logic sclk
);

    logic [1:0] sync;
    logic       run;
    logic [3:0] ring;
    logic       ring_next;
    logic       run_q;
    logic [3:0] ring_q;
    logic       ring_q_next;

    // Synchronise the pd release
    always_ff @(posedge clk_i or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], ~pd};

    assign run = sync[1];

    // Count the frame in the I ring
    // The same self-correcting Johnson ring as holsa_phase_gen's.
    assign ring_next = run & ~ring[3] & (ring[0] | ~ring[1]) & (ring[1] | ~ring[2]);

    always_ff @(posedge clk_i or posedge pd)
        if (pd) ring <= 4'b0000;
        else    ring <= {ring[2:0], ring_next};

    // Decode the sample clock
    assign sclk = ring[0] ^ ring[2];

    // Register the Q ring on the fall of clk_q
    // That edge comes 1.875 ns after a rise of clk_i and 625 ps before the
    // next, so ring_q holds the state that the I ring takes a quarter LO
    // period later. ring_next itself missed setup in 1.875 ns at the slow
    // corners, so only flop outputs cross from clk_i and the Q ring makes its
    // own entering bit, with a whole period from one fall of clk_q to the next.
    // run_q takes sync[0] so that SB_Q leads SB by a quarter period. A late or
    // unsettled capture only delays the Q core's first frame, because
    // ring_q[3:1] are reloaded from the I ring on every fall.
    assign ring_q_next = run_q & ~ring_q[3] & (ring_q[0] | ~ring_q[1]) & (ring_q[1] | ~ring_q[2]);

    always_ff @(negedge clk_q or posedge pd)
        if (pd) begin
            run_q  <= 1'b0;
            ring_q <= 4'b0000;
        end else begin
            run_q  <= sync[0];
            ring_q <= {ring[2:0], ring_q_next};
        end

    // Drive each core's lines
    holsa_phase_lines lines_i (
        .run(run), .ring(ring), .ring_next(ring_next),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b)
    );

    holsa_phase_lines lines_q (
        .run(run_q), .ring(ring_q), .ring_next(ring_q_next),
        .sa(sa_q), .sa_b(sa_q_b), .sb(sb_q), .sb_b(sb_q_b),
        .dump_a(dump_a_q), .dump_a_b(dump_a_q_b), .dump_b(dump_b_q), .dump_b_b(dump_b_q_b),
        .res_a(res_a_q), .res_a_b(res_a_q_b), .res_b(res_b_q), .res_b_b(res_b_q_b)
    );

endmodule

// One core's phase lines
// The decodes, break-before-make gates and drivers of holsa_phase_gen, with
// every interlock sensing this core's own lines. holsa_phase_gate and
// holsa_line_driver are read from rtl/holsa_phase_gen.sv with this file.

module holsa_phase_lines (
    input  logic       run,
    input  logic [3:0] ring,
    input  logic       ring_next,
    output logic       sa,
    output logic       sa_b,
    output logic       sb,
    output logic       sb_b,
    output logic       dump_a,
    output logic       dump_a_b,
    output logic       dump_b,
    output logic       dump_b_b,
    output logic       res_a,
    output logic       res_a_b,
    output logic       res_b,
    output logic       res_b_b
);

    logic sa_n, sb_n, dump_a_n, dump_b_n, res_a_n, res_b_n;

    // Decode the dumps
    holsa_phase_gate #(.WIDTH(1)) dump_b_gate (.enable(ring[1]), .block(ring[2]), .gate_n(dump_b_n));
    holsa_phase_gate #(.WIDTH(1)) dump_a_gate (.enable(ring[2]), .block(ring[1]), .gate_n(dump_a_n));

    // Break each handover before it makes
    holsa_phase_gate #(.WIDTH(1)) sa_gate (.enable(ring[0]), .block(sb), .gate_n(sa_n));
    holsa_phase_gate #(.WIDTH(2)) sb_gate (.enable({run, ~ring[0]}), .block(sa), .gate_n(sb_n));
    holsa_phase_gate #(.WIDTH(2)) res_b_gate (.enable({ring[2], ring_next}), .block(dump_b),
                                              .gate_n(res_b_n));
    holsa_phase_gate #(.WIDTH(2)) res_a_gate (.enable({ring[3], ~ring[2]}), .block(dump_a),
                                              .gate_n(res_a_n));

    // Drive the switch lines
    holsa_line_driver sa_driver     (.a(sa_n),     .y(sa));
    holsa_line_driver sb_driver     (.a(sb_n),     .y(sb));
    holsa_line_driver dump_a_driver (.a(dump_a_n), .y(dump_a));
    holsa_line_driver dump_b_driver (.a(dump_b_n), .y(dump_b));
    holsa_line_driver res_a_driver  (.a(res_a_n),  .y(res_a));
    holsa_line_driver res_b_driver  (.a(res_b_n),  .y(res_b));

    // Drive the dummies
    holsa_line_driver sa_b_driver     (.a(sa),     .y(sa_b));
    holsa_line_driver sb_b_driver     (.a(sb),     .y(sb_b));
    holsa_line_driver dump_a_b_driver (.a(dump_a), .y(dump_a_b));
    holsa_line_driver dump_b_b_driver (.a(dump_b), .y(dump_b_b));
    holsa_line_driver res_a_b_driver  (.a(res_a),  .y(res_a_b));
    holsa_line_driver res_b_b_driver  (.a(res_b),  .y(res_b_b));

endmodule

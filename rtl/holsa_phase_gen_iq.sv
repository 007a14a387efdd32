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

    // Count the frame in the I ring
    holsa_phase_ring counter (
        .clk(clk_i), .pd(pd), .sync(sync), .run(run), .ring(ring), .ring_next(ring_next), .sclk(sclk)
    );

    // Register the Q ring on the fall of clk_q
    // That edge comes 1.875 ns after a rise of clk_i and 625 ps before the
    // next, so ring_q holds the state that the I ring takes a quarter LO
    // period later. ring_next itself missed setup in 1.875 ns at the slow
    // corners, so only flop outputs cross from clk_i and the Q ring makes its
    // own entering bit, with a whole period from one fall of clk_q to the next.
    // run_q takes sync[0] so that SB_Q leads SB by a quarter period. A late or
    // unsettled capture only delays the Q core's first frame, because
    // ring_q[3:1] are reloaded from the I ring on every fall.
    holsa_ring_feedback feedback_q (.run(run_q), .ring(ring_q), .next(ring_q_next));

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

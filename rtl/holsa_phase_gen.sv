// HOLSA phase generator

module holsa_phase_gen (
    input  logic clk,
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
    output logic sclk
);

    logic [1:0] sync;
    logic       run;
    logic [3:0] ring;
    logic       started;
    logic       sclk_q;

    // Synchronise the pd release
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // Count the frame in a Johnson ring
    // ring runs 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, and t = 0 is
    // the state 1000. Exactly one bit moves on each edge, so every decode of
    // two neighbouring bits below is free of glitches.
    always_ff @(posedge clk or posedge pd)
        if (pd) ring <= 4'b0000;
        else    ring <= {ring[2:0], run & ~ring[3]};

    // Mark the first frame, so SB stays low until bank A has run once
    always_ff @(posedge clk or posedge pd)
        if (pd) started <= 1'b0;
        else    started <= started | ring[0];

    // Register the sample clock
    // sclk is ring[0] ^ ring[2], taken from the ring's next state so that both
    // of its rising edges come from one flop and lie exactly 10 ns apart.
    always_ff @(posedge clk or posedge pd)
        if (pd) sclk_q <= 1'b0;
        else    sclk_q <= (run & ~ring[3]) ^ ring[1];

    // Decode the phases
    assign dump_b = ring[1] & ~ring[2];
    assign dump_a = ~ring[1] & ring[2];
    assign sclk   = sclk_q;

    // Break each handover before it makes
    // SA and SB hand over on the same edge at t = 0 and 4, and a bank's DUMP
    // and RES at t = 2 and 6. The switch that closes waits for the gate of the
    // one that opens, so the order holds at every corner. Each gate is a
    // module of its own and is flattened only after mapping, because the
    // synthesis tools would otherwise drop the RES gating as redundant.
    holsa_phase_gate sa_gate (.enable(ring[0]), .block(sb), .y(sa));
    holsa_phase_gate sb_gate (.enable(started & ~ring[0]), .block(sa), .y(sb));
    holsa_phase_gate res_b_gate (.enable(ring[2] & ~ring[3]), .block(dump_b), .y(res_b));
    holsa_phase_gate res_a_gate (.enable(~ring[2] & ring[3]), .block(dump_a), .y(res_a));

    // Drive the dummies
    assign sa_b     = ~sa;
    assign sb_b     = ~sb;
    assign dump_a_b = ~dump_a;
    assign dump_b_b = ~dump_b;
    assign res_a_b  = ~res_a;
    assign res_b_b  = ~res_b;

endmodule

// Break-before-make gate

(* keep_hierarchy *)
module holsa_phase_gate (
    input  logic enable,
    input  logic block,
    output logic y
);
    assign y = enable & ~block;
endmodule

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

    logic       run;
    logic [3:0] ring;
    logic       ring_next;

    // Count the frame
    holsa_phase_ring counter (
        .clk(clk), .pd(pd), .sync(), .run(run), .ring(ring), .ring_next(ring_next), .sclk(sclk)
    );

    // Drive the core's lines
    holsa_phase_lines lines (
        .run(run), .ring(ring), .ring_next(ring_next),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b)
    );

endmodule

// Pd synchroniser, frame ring and sample clock

module holsa_phase_ring (
    input  logic       clk,
    input  logic       pd,
    output logic [1:0] sync,
    output logic       run,
    output logic [3:0] ring,
    output logic       ring_next,
    output logic       sclk
);

    // Synchronise the pd release
    // The first flop takes ~pd rather than a constant. The two are equal
    // whenever the flop is out of reset, and ~pd already exists for the
    // flops' reset pins, so no tie cell is needed.
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], ~pd};

    assign run = sync[1];

    // Count the frame in a Johnson ring
    // ring runs 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, and t = 0 is
    // the state 1000. Exactly one bit moves on each edge, so every decode of
    // two bits below is free of glitches.
    // The two terms after ~ring[3] hold in every state of that sequence, and
    // clear the bit that enters the ring when a 0 lies between two 1s or a 1
    // after a 0, so the ring leaves any other state within three edges. A pd
    // pulse too short to reset every flop (0.2 ns at ss_cold, with the kit's
    // cells extracted) had left the ring cycling through such states.
    holsa_ring_feedback feedback (.run(run), .ring(ring), .next(ring_next));

    always_ff @(posedge clk or posedge pd)
        if (pd) ring <= 4'b0000;
        else    ring <= {ring[2:0], ring_next};

    // Decode the sample clock
    // sclk rises at t = 0 with ring[0] and at t = 4 with its fall, while
    // ring[2] holds, so both rising edges come from the same bit.
    assign sclk = ring[0] ^ ring[2];

endmodule

// Feedback of the self-correcting Johnson ring

module holsa_ring_feedback (
    input  logic       run,
    input  logic [3:0] ring,
    output logic       next
);
    assign next = run & ~ring[3] & (ring[0] | ~ring[1]) & (ring[1] | ~ring[2]);
endmodule

// One core's phase lines
// Every interlock senses this core's own lines.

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
    // Each dump has a gate of its own, so that both banks see the same cells.
    holsa_phase_gate #(.WIDTH(1)) dump_b_gate (.enable(ring[1]), .block(ring[2]), .gate_n(dump_b_n));
    holsa_phase_gate #(.WIDTH(1)) dump_a_gate (.enable(ring[2]), .block(ring[1]), .gate_n(dump_a_n));

    // Break each handover before it makes
    // SA and SB hand over on the same edge at t = 0 and 4, and a bank's DUMP
    // and RES at t = 2 and 6. The switch that closes waits for the line of
    // the one that opens, so the order holds at every corner. Each gate is a
    // module of its own and is flattened only after mapping, because the
    // synthesis tools would otherwise drop the RES gating as redundant.
    // SB is enabled by run rather than by a first-frame flag, so it is low in
    // power-down and rises one LO period before the first frame. ring_next
    // stands in for ~ring[3] at RES_B, since ring[2] is high only while run is.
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

// Break-before-make gate

(* keep_hierarchy *)
module holsa_phase_gate #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] enable,
    input  logic             block,
    output logic             gate_n
);
    assign gate_n = ~(&enable & ~block);
endmodule

// Line driver

(* keep_hierarchy *)
module holsa_line_driver (
    input  logic a,
    output logic y
);
    assign y = ~a;
endmodule

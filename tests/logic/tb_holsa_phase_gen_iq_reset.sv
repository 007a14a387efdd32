// I/Q phase generator reset test
`timescale 1ns / 1ps

module tb_holsa_phase_gen_iq_reset;

    localparam real PERIOD  = 2.5;
    localparam real QUARTER = PERIOD / 4;
    localparam real GRID    = 0.05;

    logic clk_i = 1'b0;
    logic clk_q = 1'b0;
    logic pd;
    bit   clock_on = 1'b0;
    bit   checking = 1'b0;
    wire  [24:0] levels;
    logic [24:0] unknown = '0;

    string names [25] = '{"sa", "sa_b", "sb", "sb_b", "dump_a", "dump_a_b", "dump_b", "dump_b_b",
                          "res_a", "res_a_b", "res_b", "res_b_b",
                          "sa_q", "sa_q_b", "sb_q", "sb_q_b", "dump_a_q", "dump_a_q_b", "dump_b_q",
                          "dump_b_q_b", "res_a_q", "res_a_q_b", "res_b_q", "res_b_q_b", "sclk"};

    holsa_phase_gen_iq dut (
        .clk_i(clk_i), .clk_q(clk_q), .pd(pd),
        .sa(levels[0]), .sa_b(levels[1]), .sb(levels[2]), .sb_b(levels[3]),
        .dump_a(levels[4]), .dump_a_b(levels[5]), .dump_b(levels[6]), .dump_b_b(levels[7]),
        .res_a(levels[8]), .res_a_b(levels[9]), .res_b(levels[10]), .res_b_b(levels[11]),
        .sa_q(levels[12]), .sa_q_b(levels[13]), .sb_q(levels[14]), .sb_q_b(levels[15]),
        .dump_a_q(levels[16]), .dump_a_q_b(levels[17]), .dump_b_q(levels[18]), .dump_b_q_b(levels[19]),
        .res_a_q(levels[20]), .res_a_q_b(levels[21]), .res_b_q(levels[22]), .res_b_q_b(levels[23]),
        .sclk(levels[24])
    );

    // Run clk_q a quarter period behind clk_i while the clocks are on
    always #(PERIOD / 2) if (clock_on) clk_i = ~clk_i;
    always @(clk_i) clk_q <= #QUARTER clk_i;

    // Record each output that is ever X or Z while checked
    initial begin
        #(GRID / 2);
        forever begin
            if (checking)
                for (int bit_index = 0; bit_index < 25; bit_index++)
                    if ((levels[bit_index] === 1'bx || levels[bit_index] === 1'bz)
                        && !unknown[bit_index]) begin
                        unknown[bit_index] = 1'b1;
                        $display("  %s unknown at %0.3f ns", names[bit_index], $realtime);
                    end
            #GRID;
        end
    end

    task automatic expect_reset(input string stage);
        if (levels !== 25'b0_101010101010_101010101010)
            $display("  %s: outputs %b are not the reset state", stage, levels);
    endtask

    // Drive pd from X at time 0, so the RTL flops see an edge without a clock
    initial pd = 1'b1;

    initial begin
        $display("tb_holsa_phase_gen_iq_reset: pd from power-up, clocks stopped");
        #2.0 checking = 1'b1;
        #10.0 expect_reset("pd, clocks stopped");

        $display("clocks started under pd");
        clock_on = 1'b1;
        #50.0 expect_reset("pd, clocks running");

        $display("pd released");
        @(posedge clk_i);
        #0.7 pd = 1'b0;
        #200.0;

        $display("pd asserted mid-frame, clocks running");
        pd = 1'b1;
        #2.0 expect_reset("pd asserted mid-frame");
        #20.0;

        $display("pd released again, then asserted with the clocks stopped");
        #0.3 pd = 1'b0;
        #100.0 clock_on = 1'b0;
        #5.0 pd = 1'b1;
        #5.0 expect_reset("pd asserted with the clocks stopped");

        checking = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule

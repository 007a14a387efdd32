// Phase generator reset test
`timescale 1ns / 1ps

module tb_holsa_phase_gen_reset;

    localparam real PERIOD = 2.5;
    localparam real GRID   = 0.05;

    logic clk = 1'b0;
    logic pd;
    bit   clock_on = 1'b0;
    bit   checking = 1'b0;
    wire  [12:0] levels;
    logic [12:0] unknown = '0;

    string names [13] = '{"sa", "sa_b", "sb", "sb_b", "dump_a", "dump_a_b", "dump_b",
                          "dump_b_b", "res_a", "res_a_b", "res_b", "res_b_b", "sclk"};

    holsa_phase_gen dut (
        .clk(clk), .pd(pd),
        .sa(levels[0]), .sa_b(levels[1]), .sb(levels[2]), .sb_b(levels[3]),
        .dump_a(levels[4]), .dump_a_b(levels[5]), .dump_b(levels[6]), .dump_b_b(levels[7]),
        .res_a(levels[8]), .res_a_b(levels[9]), .res_b(levels[10]), .res_b_b(levels[11]),
        .sclk(levels[12])
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // Record each output that is ever X or Z while checked
    initial begin
        #(GRID / 2);
        forever begin
            if (checking)
                for (int bit_index = 0; bit_index < 13; bit_index++)
                    if ((levels[bit_index] === 1'bx || levels[bit_index] === 1'bz)
                        && !unknown[bit_index]) begin
                        unknown[bit_index] = 1'b1;
                        $display("  %s unknown at %0.3f ns", names[bit_index], $realtime);
                    end
            #GRID;
        end
    end

    task automatic expect_reset(input string stage);
        if (levels !== 13'b0101010101010)
            $display("  %s: outputs %b are not the reset state", stage, levels);
    endtask

    // Drive pd from X at time 0, so the RTL flops see an edge without a clock
    initial pd = 1'b1;

    initial begin
        $display("tb_holsa_phase_gen_reset: pd from power-up, clk stopped");
        #2.0 checking = 1'b1;
        #10.0 expect_reset("pd, clk stopped");

        $display("clk started under pd");
        clock_on = 1'b1;
        #50.0 expect_reset("pd, clk running");

        $display("pd released");
        @(posedge clk);
        #0.7 pd = 1'b0;
        #200.0;

        $display("pd asserted mid-frame, clk running");
        pd = 1'b1;
        #2.0 expect_reset("pd asserted mid-frame");
        #20.0;

        $display("pd released again, then asserted with clk stopped");
        #0.3 pd = 1'b0;
        #100.0 clock_on = 1'b0;
        #5.0 pd = 1'b1;
        #5.0 expect_reset("pd asserted with clk stopped");

        checking = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule

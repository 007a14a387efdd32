// I/Q phase generator testbench
`timescale 1ns / 1ps

module tb_holsa_phase_gen_iq;

    localparam real PERIOD  = 2.5;
    localparam real QUARTER = PERIOD / 4;
    localparam int  LATENCY = 3;
    localparam int  FRAMES  = 5;
    localparam real GRID    = 0.05;
    localparam real SETTLE  = 1.2;
    localparam real SLACK   = 0.01;

    logic clk_i = 1'b0;
    logic clk_q = 1'b0;
    logic pd;
    logic sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b;
    logic res_a, res_a_b, res_b, res_b_b;
    logic sa_q, sa_q_b, sb_q, sb_q_b, dump_a_q, dump_a_q_b, dump_b_q, dump_b_q_b;
    logic res_a_q, res_a_q_b, res_b_q, res_b_q_b;
    logic sclk;

    int  failures = 0;
    bit  checking = 1'b0;
    bit  pairing = 1'b0;
    real res_fall [2][2] = '{'{-1.0, -1.0}, '{-1.0, -1.0}};
    real switch_fall [2][2] = '{'{-1.0, -1.0}, '{-1.0, -1.0}};
    real frame_start = -1.0;
    real last_sa_rise = -1.0;
    string core_names [2] = '{"I", "Q"};

    holsa_phase_gen_iq dut (
        .clk_i(clk_i), .clk_q(clk_q), .pd(pd),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b),
        .sa_q(sa_q), .sa_q_b(sa_q_b), .sb_q(sb_q), .sb_q_b(sb_q_b),
        .dump_a_q(dump_a_q), .dump_a_q_b(dump_a_q_b), .dump_b_q(dump_b_q), .dump_b_q_b(dump_b_q_b),
        .res_a_q(res_a_q), .res_a_q_b(res_a_q_b), .res_b_q(res_b_q), .res_b_q_b(res_b_q_b),
        .sclk(sclk)
    );

    // clk_q rises a quarter period after clk_i
    always #(PERIOD / 2) clk_i = ~clk_i;
    initial #QUARTER forever #(PERIOD / 2) clk_q = ~clk_q;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("  FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Expected switches, packed as {sa, sb, dump_a, dump_b, res_a, res_b}
    function automatic logic [5:0] expected(input int t);
        expected = {t < 4, t >= 4, t == 5, t == 1, t == 6, t == 2};
    endfunction

    function automatic bit sclk_expected(input int t);
        sclk_expected = t == 0 || t == 1 || t == 4 || t == 5;
    endfunction

    function automatic logic [5:0] switches(input int core);
        switches = core ? {sa_q, sb_q, dump_a_q, dump_b_q, res_a_q, res_b_q}
                        : {sa, sb, dump_a, dump_b, res_a, res_b};
    endfunction

    function automatic logic [5:0] complements(input int core);
        complements = core ? {sa_q_b, sb_q_b, dump_a_q_b, dump_b_q_b, res_a_q_b, res_b_q_b}
                           : {sa_b, sb_b, dump_a_b, dump_b_b, res_a_b, res_b_b};
    endfunction

    // Check levels on a fine grid
    initial begin
        logic [5:0] lines;
        #(GRID / 2);
        forever begin
            if (checking) begin
                if (sclk === 1'bx || sclk === 1'bz) fail("unknown sclk");
                for (int core = 0; core < 2; core++) begin
                    lines = switches(core);
                    if ((^{lines, complements(core)}) === 1'bx)
                        fail($sformatf("unknown output in the %s core: %b %b", core_names[core],
                                       lines, complements(core)));
                    else if (complements(core) !== ~lines)
                        fail($sformatf("%s core complements %b against phases %b", core_names[core],
                                       complements(core), lines));
                    if (lines[5] && lines[4]) fail($sformatf("%s core: SA and SB overlap", core_names[core]));
                    if (lines[3] && lines[1]) fail($sformatf("%s core: DUMP_A and RES_A overlap", core_names[core]));
                    if (lines[2] && lines[0]) fail($sformatf("%s core: DUMP_B and RES_B overlap", core_names[core]));
                    if (lines[5] && (lines[3] || lines[1]))
                        fail($sformatf("%s core: SA overlaps bank A dump or reset", core_names[core]));
                    if (lines[4] && (lines[2] || lines[0]))
                        fail($sformatf("%s core: SB overlaps bank B dump or reset", core_names[core]));
                end
            end
            #GRID;
        end
    end

    // Check break before make at every rise
    // Each check runs in the time step of the rise, before any gate can answer
    // it, so an overlap of zero width between two gate outputs is caught too.
    always @(posedge sa) if (checking && sb !== 1'b0) fail("SA rose while SB was high");
    always @(posedge sb) if (checking && sa !== 1'b0) fail("SB rose while SA was high");
    always @(posedge res_a) if (checking && dump_a !== 1'b0) fail("RES_A rose while DUMP_A was high");
    always @(posedge dump_a) if (checking && res_a !== 1'b0) fail("DUMP_A rose while RES_A was high");
    always @(posedge res_b) if (checking && dump_b !== 1'b0) fail("RES_B rose while DUMP_B was high");
    always @(posedge dump_b) if (checking && res_b !== 1'b0) fail("DUMP_B rose while RES_B was high");
    always @(posedge sa_q) if (checking && sb_q !== 1'b0) fail("SA_Q rose while SB_Q was high");
    always @(posedge sb_q) if (checking && sa_q !== 1'b0) fail("SB_Q rose while SA_Q was high");
    always @(posedge res_a_q) if (checking && dump_a_q !== 1'b0) fail("RES_A_Q rose while DUMP_A_Q was high");
    always @(posedge dump_a_q) if (checking && res_a_q !== 1'b0) fail("DUMP_A_Q rose while RES_A_Q was high");
    always @(posedge res_b_q) if (checking && dump_b_q !== 1'b0) fail("RES_B_Q rose while DUMP_B_Q was high");
    always @(posedge dump_b_q) if (checking && res_b_q !== 1'b0) fail("DUMP_B_Q rose while RES_B_Q was high");

    // Check that a bank's dump waits for its switch to X
    // No gate orders these two, so the check also fails a switch to X that
    // falls in the time step in which its dump rises.
    always @(negedge sa) switch_fall[0][0] = $realtime;
    always @(negedge sb) switch_fall[0][1] = $realtime;
    always @(negedge sa_q) switch_fall[1][0] = $realtime;
    always @(negedge sb_q) switch_fall[1][1] = $realtime;

    task automatic check_dump(input int core, input int bank, input logic line, input string name);
        #0;
        if (checking && (line !== 1'b0 || switch_fall[core][bank] == $realtime))
            fail($sformatf("%s rose while its switch to X was high or falling", name));
    endtask

    always @(posedge dump_a) check_dump(0, 0, sa, "DUMP_A");
    always @(posedge dump_b) check_dump(0, 1, sb, "DUMP_B");
    always @(posedge dump_a_q) check_dump(1, 0, sa_q, "DUMP_A_Q");
    always @(posedge dump_b_q) check_dump(1, 1, sb_q, "DUMP_B_Q");

    // Check the guard between RES and the switch to X
    always @(negedge res_a) if (checking) res_fall[0][0] = $realtime;
    always @(negedge res_b) if (checking) res_fall[0][1] = $realtime;
    always @(negedge res_a_q) if (checking) res_fall[1][0] = $realtime;
    always @(negedge res_b_q) if (checking) res_fall[1][1] = $realtime;

    // Wait a moment after each rise, so a RES edge in the same time step is
    // seen whichever order the simulator runs them in.
    task automatic check_guard(input int core, input int bank, input string name);
        real rise;
        rise = $realtime;
        #0.01;
        if (checking && (((switches(core) >> (1 - bank)) & 6'b1) != 6'b0
                         || (res_fall[core][bank] >= 0.0 && rise - res_fall[core][bank] < PERIOD - 0.01)))
            fail($sformatf("%s rose %0.3f ns after its RES fell", name, rise - res_fall[core][bank]));
    endtask

    always @(posedge sa) begin
        last_sa_rise = $realtime;
        check_guard(0, 0, "SA");
    end
    always @(posedge sb) check_guard(0, 1, "SB");
    always @(posedge sa_q) check_guard(1, 0, "SA_Q");
    always @(posedge sb_q) check_guard(1, 1, "SB_Q");

    // Check that sclk rises at t = 0 and 4 of the I core
    always @(posedge sclk) begin
        real offset;
        int  t;
        #0;
        if (checking && frame_start >= 0.0) begin
            offset = ($realtime - frame_start) / PERIOD;
            t = int'(offset) % 8;
            if (offset - $floor(offset + 0.5) > 0.01 || offset - $floor(offset + 0.5) < -0.01
                || (t != 0 && t != 4))
                fail($sformatf("sclk rose at t = %0.3f", offset));
        end
    end

    // Pair each Q line with its I line
    // Every Q line makes the transition of its I line a quarter LO period
    // earlier: it changes on the fall of clk_q that precedes the rise of clk_i
    // on which the I line changes. Each edge of either line must find its
    // partner's edge in the same direction exactly that far away.
    wire [11:0] lines_i = {sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b,
                           res_a, res_a_b, res_b, res_b_b};
    wire [11:0] lines_q = {sa_q, sa_q_b, sb_q, sb_q_b, dump_a_q, dump_a_q_b, dump_b_q, dump_b_q_b,
                           res_a_q, res_a_q_b, res_b_q, res_b_q_b};
    string line_names [12] = '{"res_b_b", "res_b", "res_a_b", "res_a", "dump_b_b", "dump_b",
                               "dump_a_b", "dump_a", "sb_b", "sb", "sa_b", "sa"};
    string q_names [12] = '{"res_b_q_b", "res_b_q", "res_a_q_b", "res_a_q", "dump_b_q_b", "dump_b_q",
                            "dump_a_q_b", "dump_a_q", "sb_q_b", "sb_q", "sa_q_b", "sa_q"};

    for (genvar index = 0; index < 12; index++) begin : pair
        real i_edge = -1.0;
        real q_edge = -1.0;

        always @(lines_i[index]) begin
            i_edge = $realtime;
            if (pairing && (lines_q[index] !== lines_i[index] || i_edge - q_edge > QUARTER + SLACK
                            || i_edge - q_edge < QUARTER - SLACK))
                fail($sformatf("%s went to %b with its Q line %0.3f ns earlier", line_names[index],
                               lines_i[index], i_edge - q_edge));
        end

        always @(lines_q[index]) begin
            real edge_time;
            logic level;
            edge_time = $realtime;
            q_edge = edge_time;
            level = lines_q[index];
            #(QUARTER + SLACK);
            if (pairing && pd === 1'b0 && (lines_i[index] !== level || i_edge - edge_time > QUARTER + SLACK
                                           || i_edge - edge_time < QUARTER - SLACK))
                fail($sformatf("%s went to %b and %s did not follow a quarter period later",
                               q_names[index], level, line_names[index]));
        end
    end

    // Compare the Q ring with the I ring
    // Between a rise of clk_i and the next fall of clk_q, ring_q and run_q
    // hold exactly the state that the I ring and run took on that rise.
    always @(posedge clk_i) begin
        #SETTLE;
        if (checking && {dut.run_q, dut.ring_q} !== {dut.run, dut.ring})
            fail($sformatf("ring_q %b run_q %b against ring %b run %b", dut.ring_q, dut.run_q,
                           dut.ring, dut.run));
    end

    // Release pd at one clk_i phase and check several frames
    task automatic run_release(input real offset, input real reassert);
        int edges;
        bit early;

        @(posedge clk_i);
        #(reassert);
        pairing = 1'b0;
        pd = 1'b1;
        #SETTLE;
        for (int core = 0; core < 2; core++)
            if (switches(core) !== 6'b0 || complements(core) !== 6'b111111 || sclk !== 1'b0)
                fail($sformatf("pd did not reset the %s core: %b %b sclk %b", core_names[core],
                               switches(core), complements(core), sclk));
        res_fall    = '{'{-1.0, -1.0}, '{-1.0, -1.0}};
        frame_start = -1.0;
        repeat (3) @(posedge clk_i);

        // Only SB and SB_Q may rise before the first frame, each for the
        // period before it, because run and run_q enable them. The Q core's
        // period n starts on the fall of clk_q a quarter period before the
        // rise of clk_i that starts the I core's.
        #(offset) pd = 1'b0;
        pairing = 1'b1;
        edges = 0;
        do begin
            @(posedge clk_i);
            edges++;
            early = (edges == LATENCY - 1);
            #(SETTLE - QUARTER);
            if (!sa_q && (switches(1) !== {1'b0, early, 4'b0} || complements(1) !== {1'b1, !early, 4'b1111}))
                fail($sformatf("Q core outputs moved before the first frame: %b %b",
                               switches(1), complements(1)));
            #QUARTER;
            if (!sa && (switches(0) !== {1'b0, early, 4'b0} || complements(0) !== {1'b1, !early, 4'b1111}
                        || sclk !== 1'b0))
                fail($sformatf("I core outputs moved before the first frame: %b %b sclk %b",
                               switches(0), complements(0), sclk));
        end while (!sa && edges < 10);

        if (edges != LATENCY)
            fail($sformatf("SA rose %0d edges after release, expected %0d", edges, LATENCY));
        frame_start = last_sa_rise;
        $display("release at %0.3f ns past the clk_i edge: SA rose on edge %0d", offset, edges);

        // Sample each period just before the edge that ends it, the Q core a quarter period earlier
        #(PERIOD - SETTLE - 0.1 - QUARTER);
        for (int period = 0; period < FRAMES * 8; period++) begin
            if (switches(1) !== expected(period % 8))
                fail($sformatf("Q core t = %0d: phases %b, expected %b (sa sb dump_a dump_b res_a res_b)",
                               period % 8, switches(1), expected(period % 8)));
            #QUARTER;
            if (switches(0) !== expected(period % 8) || sclk !== sclk_expected(period % 8))
                fail($sformatf("I core t = %0d: phases %b sclk %b, expected %b %b",
                               period % 8, switches(0), sclk, expected(period % 8), sclk_expected(period % 8)));
            #(PERIOD - QUARTER);
        end
    endtask

`ifndef FUNCTIONAL
    // Check that both rings leave every state outside their sequence
    // The RTL's rings are set directly between clock edges, the Q ring just
    // after the fall of clk_q that follows; the gate netlist's flops cannot be
    // set so, and it runs without this check. ring_q takes three bits from
    // the I ring on every fall of clk_q, so it must rejoin the I ring within
    // one edge of the I ring's return.
    function automatic bit in_sequence(input logic [3:0] ring);
        case (ring)
            4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000: in_sequence = 1'b1;
            default: in_sequence = 1'b0;
        endcase
    endfunction

    task automatic leave_stray_states();
        int edges;
        int stray_q;
        for (int state = 0; state < 16; state++) begin
            if (in_sequence(state[3:0])) continue;
            stray_q = state ^ 4'b0101;
            @(negedge clk_i);
            dut.counter.ring = state[3:0];
            @(negedge clk_q);
            #0.1 dut.ring_q = stray_q[3:0];
            edges = 0;
            while (({dut.run_q, dut.ring_q} !== {dut.run, dut.ring} || !in_sequence(dut.ring)) && edges < 8) begin
                @(posedge clk_i);
                #0.1;
                edges++;
            end
            if (edges > 4)
                fail($sformatf("rings from %b and %b out of step for %0d edges", state[3:0], stray_q[3:0], edges));
            repeat (8) begin
                @(posedge clk_i);
                #0.1;
                if ({dut.run_q, dut.ring_q} !== {dut.run, dut.ring} || !in_sequence(dut.ring))
                    fail($sformatf("rings from %b and %b parted again: ring %b ring_q %b", state[3:0],
                                   stray_q[3:0], dut.ring, dut.ring_q));
            end
        end
        $display("every stray ring state checked");
    endtask
`endif

    // Drive pd from X at time 0, so the RTL flops see an edge without a clock
    initial pd = 1'b1;

    initial begin
        $display("tb_holsa_phase_gen_iq: %0d frames per release", FRAMES);
        repeat (3) @(posedge clk_i);
        #0.2 checking = 1'b1;

        run_release(0.10, 0.40);
        run_release(0.62, 1.10);
        run_release(1.25, 2.30);
        run_release(1.85, 1.90);
        run_release(1.90, 0.05);
        run_release(2.40, 1.70);

        checking = 1'b0;
        pairing = 1'b0;
`ifndef FUNCTIONAL
        leave_stray_states();
`endif
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

// Phase generator testbench
`timescale 1ns / 1ps

module tb_holsa_phase_gen;

    localparam real PERIOD  = 2.5;
    localparam int  LATENCY = 3;
    localparam int  FRAMES  = 5;
    localparam real GRID    = 0.05;

    logic clk = 1'b0;
    logic pd;
    logic sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b;
    logic res_a, res_a_b, res_b, res_b_b, sclk;

    int  failures = 0;
    bit  checking = 1'b0;
    real res_a_fall = -1.0;
    real res_b_fall = -1.0;
    real frame_start = -1.0;
    real last_sa_rise = -1.0;

    holsa_phase_gen dut (
        .clk(clk), .pd(pd),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b),
        .sclk(sclk)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("  FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Expected phases, packed as {sa, sb, dump_a, dump_b, res_a, res_b, sclk}
    function automatic logic [6:0] expected(input int t);
        expected = {t < 4, t >= 4, t == 5, t == 1, t == 6, t == 2,
                    t == 0 || t == 1 || t == 4 || t == 5};
    endfunction

    function automatic logic [6:0] phases();
        phases = {sa, sb, dump_a, dump_b, res_a, res_b, sclk};
    endfunction

    function automatic logic [5:0] switches();
        switches = {sa, sb, dump_a, dump_b, res_a, res_b};
    endfunction

    function automatic logic [5:0] complements();
        complements = {sa_b, sb_b, dump_a_b, dump_b_b, res_a_b, res_b_b};
    endfunction

    // Check levels on a fine grid
    // The grid sits off the clock edges, so zero-width steps between flops
    // that switch in the same time step are not counted as overlaps.
    initial begin
        logic [12:0] levels;
        #(GRID / 2);
        forever begin
            levels = {phases(), complements()};
            if (checking) begin
                if ((^levels) === 1'bx)
                    fail($sformatf("unknown output %b %b", phases(), complements()));
                else if (complements() !== ~switches())
                    fail($sformatf("complements %b against phases %b", complements(), switches()));
                if (sa && sb) fail("SA and SB overlap");
                if (dump_a && res_a) fail("DUMP_A and RES_A overlap");
                if (dump_b && res_b) fail("DUMP_B and RES_B overlap");
                if (sa && (dump_a || res_a)) fail("SA overlaps bank A dump or reset");
                if (sb && (dump_b || res_b)) fail("SB overlaps bank B dump or reset");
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

    // Check the guard between RES and the switch to X
    always @(negedge res_a) if (checking) res_a_fall = $realtime;
    always @(negedge res_b) if (checking) res_b_fall = $realtime;

    // Wait a moment after each rise, so a RES edge in the same time step is
    // seen whichever order the simulator runs them in.
    always @(posedge sa) begin
        real rise;
        rise = $realtime;
        last_sa_rise = rise;
        #0.01;
        if (checking && (res_a || (res_a_fall >= 0.0 && rise - res_a_fall < PERIOD - 0.01)))
            fail($sformatf("SA rose %0.3f ns after RES_A fell", rise - res_a_fall));
    end

    always @(posedge sb) begin
        real rise;
        rise = $realtime;
        #0.01;
        if (checking && (res_b || (res_b_fall >= 0.0 && rise - res_b_fall < PERIOD - 0.01)))
            fail($sformatf("SB rose %0.3f ns after RES_B fell", rise - res_b_fall));
    end

    // Check that sclk rises at t = 0 and 4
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

    // Release pd at one clk phase and check several frames
    task automatic run_release(input real offset, input real reassert);
        int edges;
        bit early;

        @(posedge clk);
        #(reassert) pd = 1'b1;
        #1.2;
        if (phases() !== 7'b0 || complements() !== 6'b111111)
            fail($sformatf("pd did not reset the outputs: %b %b", phases(), complements()));
        res_a_fall  = -1.0;
        res_b_fall  = -1.0;
        frame_start = -1.0;
        repeat (3) @(posedge clk);

        // Only SB may rise before the first frame, and only for the period
        // before it, because run enables SB.
        #(offset) pd = 1'b0;
        edges = 0;
        do begin
            @(posedge clk);
            edges++;
            #1.2;
            early = (edges == LATENCY - 1);
            if (!sa && (phases() !== {1'b0, early, 5'b0}
                        || complements() !== {1'b1, !early, 4'b1111}))
                fail($sformatf("outputs moved before the first frame: %b %b",
                               phases(), complements()));
        end while (!sa && edges < 10);

        if (edges != LATENCY)
            fail($sformatf("SA rose %0d edges after release, expected %0d", edges, LATENCY));
        frame_start = last_sa_rise;
        $display("release at %0.3f ns past the edge: SA rose on edge %0d", offset, edges);

        // Sample each period just before the edge that ends it
        #(PERIOD - 1.2 - 0.1);
        for (int period = 0; period < FRAMES * 8; period++) begin
            if (phases() !== expected(period % 8))
                fail($sformatf("t = %0d: phases %b, expected %b (sa sb dump_a dump_b res_a res_b sclk)",
                               period % 8, phases(), expected(period % 8)));
            #PERIOD;
        end
    endtask

`ifndef FUNCTIONAL
    // Check that the ring leaves every state outside its sequence
    // The RTL's ring is set directly, between clk edges; the gate netlist's
    // flops cannot be set so, and it runs without this check.
    function automatic bit in_sequence(input logic [3:0] ring);
        case (ring)
            4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000: in_sequence = 1'b1;
            default: in_sequence = 1'b0;
        endcase
    endfunction

    task automatic leave_stray_states();
        int edges;
        for (int state = 0; state < 16; state++) begin
            if (in_sequence(state[3:0])) continue;
            @(negedge clk);
            dut.counter.ring = state[3:0];
            edges = 0;
            while (!in_sequence(dut.ring) && edges < 8) begin
                @(posedge clk);
                #0.1;
                edges++;
            end
            if (edges > 3)
                fail($sformatf("ring stayed out of its sequence from %b for %0d edges", state[3:0], edges));
        end
        $display("every stray ring state checked");
    endtask
`endif

    // Drive pd from X at time 0, so the RTL flops see an edge without a clock
    initial pd = 1'b1;

    initial begin
        $display("tb_holsa_phase_gen: %0d frames per release", FRAMES);
        repeat (3) @(posedge clk);
        #0.2 checking = 1'b1;

        run_release(0.10, 0.40);
        run_release(0.62, 1.10);
        run_release(1.25, 2.30);
        run_release(1.90, 0.05);
        run_release(2.40, 1.70);

        checking = 1'b0;
`ifndef FUNCTIONAL
        leave_stray_states();
`endif
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

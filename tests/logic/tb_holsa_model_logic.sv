// Phase generator driving the model
`timescale 1ns / 1ps

module tb_holsa_model_logic;

    localparam real PERIOD    = 2.5;
    localparam real STEP      = 0.025;
    localparam real PI        = 3.141592653589793;
    localparam real AMPLITUDE = 1.0e-3;
    localparam int  FRAMES    = 16;
    localparam int  SAMPLES   = 2 * FRAMES;
    localparam real STRETCH   = 1.5;
    localparam real RELATIVE  = 1.0e-3;
    localparam real ABSOLUTE  = 1.0e-9;

    real  rf = 0.0;
    real  outp, outn;
    logic lo = 1'b1;
    logic pd;
    logic lo_p, lo_n;
    logic sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b;
    logic res_a, res_a_b, res_b, res_b_b, sclk;

    int  failures = 0;
    real start = -1.0;
    bit  held_a = 1'b0;
    bit  held_b = 1'b0;
    real charge;
    real capacitance [2][4];
    real times [$];
    real values [$];

    holsa_phase_gen dut (
        .clk(lo), .pd(pd),
        .sa(sa), .sa_b(sa_b), .sb(sb), .sb_b(sb_b),
        .dump_a(dump_a), .dump_a_b(dump_a_b), .dump_b(dump_b), .dump_b_b(dump_b_b),
        .res_a(res_a), .res_a_b(res_a_b), .res_b(res_b), .res_b_b(res_b_b),
        .sclk(sclk)
    );

    // Break the LO lines before they make
    // Both lines are set in one process, because the overlap monitor below
    // fails on any delta cycle with both high, which two continuous
    // assignments could give.
    always @(lo, pd)
        if (lo) begin
            lo_n = 1'b0;
            lo_p = ~pd;
        end else begin
            lo_p = 1'b0;
            lo_n = ~pd;
        end

    holsa_model model (
        .rf(rf), .lo_p(lo_p), .lo_n(lo_n),
        .sa(sa), .sb(sb), .dump_a(dump_a), .dump_b(dump_b), .res_a(res_a), .res_b(res_b),
        .outp(outp), .outn(outn)
    );

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("  FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Read the capacitances from the model's own file
    // The recursion below holds only without G and C0, so other values stop the run.
    task automatic read_parameters();
        string file, name;
        int    handle;
        real   value;
        string names [10] = '{"ch_p", "cr_a_p", "cr_b_p", "cb_p", "ch_n", "cr_a_n", "cr_b_n", "cb_n",
                              "gm", "follower_gain"};
        real   found [10];
        bit    seen [10];
        real   g = -1.0, c0 = -1.0;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "tb_holsa_model_logic: no +params=FILE given");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "tb_holsa_model_logic: cannot open %s", file);
        foreach (seen[index]) seen[index] = 1'b0;
        while ($fscanf(handle, "%s %f\n", name, value) == 2) begin
            if (name == "g") g = value;
            if (name == "c0") c0 = value;
            foreach (names[index])
                if (names[index] == name) begin
                    found[index] = value;
                    seen[index] = 1'b1;
                end
        end
        $fclose(handle);
        foreach (names[index])
            if (!seen[index])
                $fatal(1, "tb_holsa_model_logic: %s gives no %s", file, names[index]);
        if (g != 0.0 || c0 != 0.0 || found[9] != 1.0)
            $fatal(1, "tb_holsa_model_logic: %s must give g = c0 = 0 and follower_gain = 1", file);

        for (int side = 0; side < 2; side++)
            for (int node = 0; node < 4; node++)
                capacitance[side][node] = found[4 * side + node];
        charge = found[8] * AMPLITUDE / PI * 4.0 * PERIOD * 1.0e-9;
    endtask

    // Follow one side through the phase table
    // Window w runs for t in [4w, 4w + 4) on bank A for even w and bank B for
    // odd w. Its bank dumps at t = 4w + 5, so the sample at t = 4k holds the
    // windows up to k - 2. Capacitances are {CH, CR_A, CR_B, CB}.
    function automatic real buffer_level(input int side, input int sample);
        real hold = 0.0, level = 0.0, bank;
        real sign = side == 0 ? 1.0 : -1.0;

        for (int window = 0; window <= sample - 2; window++) begin
            bank = capacitance[side][window % 2 == 0 ? 1 : 2];
            hold = capacitance[side][0] * hold / (capacitance[side][0] + bank);
            hold += sign * charge / (capacitance[side][0] + bank);
            level = (bank * hold + capacitance[side][3] * level) / (bank + capacitance[side][3]);
        end
        return level;
    endfunction

    function automatic real expected(input int sample);
        expected = buffer_level(0, sample) - buffer_level(1, sample);
    endfunction

    // Run the LO from time zero, high first
    always #(PERIOD / 2) lo = ~lo;

    // Reset the phase generator within the first LO high phase
    initial begin
        pd = 1'b1;
        #1.7 pd = 1'b0;
    end

    // Drive the RF input from the first frame on
    // The model holds rf over each of its 25 ps steps, so rf is set halfway
    // through each step to the mean of the sine over that step. The charge
    // into X is then exact, and a window of whole LO periods receives the same
    // charge wherever the gate delays place its edges.
    always @(posedge sa) if (start < 0.0) start = $realtime;

    initial begin
        real omega, first, last;
        omega = 2.0 * PI * 400.0e6;
        #(STEP / 2);
        for (int step = 0; ; step++) begin
            first = step * STEP;
            last = first + STEP;
            if (start >= 0.0 && start < last) begin
                if (start > first) first = start;
                rf = AMPLITUDE * ($cos(omega * first * 1.0e-9) - $cos(omega * last * 1.0e-9))
                     / (omega * STEP * 1.0e-9);
            end
            #(STEP);
        end
    end

    // Record the outputs at each rising sclk edge
    always @(posedge sclk) begin
        times.push_back($realtime);
        values.push_back(outp - outn);
    end

    // Check the switches for overlaps
    // An overlap of a single delta cycle fails too. The model waits 1 ps for
    // its lines to settle, so it would not show one, but the gates that the
    // logic is made of would conduct for as long as their own delays.
    always @(lo_p, lo_n)
        if (lo_p === 1'b1 && lo_n === 1'b1) fail("lo_p and lo_n closed together");

    always @(sa, sb)
        if (sa === 1'b1 && sb === 1'b1) fail("SA and SB closed together");

    always @(sa, dump_a, res_a)
        if ((sa === 1'b1) + (dump_a === 1'b1) + (res_a === 1'b1) > 1)
            fail($sformatf("bank A joined to two nodes: sa %b dump_a %b res_a %b", sa, dump_a, res_a));

    always @(sb, dump_b, res_b)
        if ((sb === 1'b1) + (dump_b === 1'b1) + (res_b === 1'b1) > 1)
            fail($sformatf("bank B joined to two nodes: sb %b dump_b %b res_b %b", sb, dump_b, res_b));

    // Stretch each DUMP of the odd frames across the edge that ends it
    // This stands in for a slow DUMP line, which RES must wait for. The bank
    // and CB already share one voltage, so the samples do not change.
    always @(negedge lo) begin
        int t;
        if (start >= 0.0) begin
            t = int'($floor(($realtime - start) / PERIOD));
            if ((t / 8) % 2 == 1 && t % 8 == 1 && dump_b === 1'b1) begin
                force dut.dump_b = 1'b1;
                held_b = 1'b1;
                @(posedge lo) #(STRETCH);
                release dut.dump_b;
                held_b = 1'b0;
            end
            if ((t / 8) % 2 == 1 && t % 8 == 5 && dump_a === 1'b1) begin
                force dut.dump_a = 1'b1;
                held_a = 1'b1;
                @(posedge lo) #(STRETCH);
                release dut.dump_a;
                held_a = 1'b0;
            end
        end
    end

    always @(posedge res_a)
        if (held_a) fail("RES_A rose while DUMP_A was held high");
        else if (dump_a === 1'b1) fail("RES_A rose while DUMP_A was high");

    always @(posedge res_b)
        if (held_b) fail("RES_B rose while DUMP_B was held high");
        else if (dump_b === 1'b1) fail("RES_B rose while DUMP_B was high");

    // Check every sample against the recursion
    initial begin
        real steady, tolerance, offset, error, worst;
        int  first;

        read_parameters();
        steady = charge / capacitance[0][1] + charge / capacitance[1][1];
        tolerance = RELATIVE * steady + ABSOLUTE;
        $display("tb_holsa_model_logic: %0d frames, steady state %0.4f mV, tolerance %0.3f uV",
                 FRAMES, steady * 1.0e3, tolerance * 1.0e6);

        #(10 * PERIOD);
        if (start < 0.0)
            fail("SA never rose");
        else
            #(start + (8 * FRAMES - 2) * PERIOD - $realtime);

        first = 0;
        while (first < times.size() && times[first] < start) first++;
        if (first > 0)
            fail($sformatf("sclk rose %0d times before the first frame", first));
        if (times.size() - first < SAMPLES)
            fail($sformatf("only %0d of %0d samples arrived", times.size() - first, SAMPLES));

        worst = 0.0;
        for (int sample = 0; sample < SAMPLES && first + sample < times.size(); sample++) begin
            offset = (times[first + sample] - start) / PERIOD;
            if (offset - 4 * sample > 0.01 || offset - 4 * sample < -0.01)
                fail($sformatf("sample %0d came at t = %0.3f, expected %0d", sample, offset, 4 * sample));
            error = values[first + sample] - expected(sample);
            if (error < 0.0) error = -error;
            if (error > worst) worst = error;
            if (!(error <= tolerance))
                fail($sformatf("sample %0d at t = %0d: got %0.6f mV, expected %0.6f mV", sample,
                               4 * sample, values[first + sample] * 1.0e3, expected(sample) * 1.0e3));
        end

        // Check that the recursion has settled to Q / CR
        error = expected(SAMPLES - 1) - steady;
        if (error < 0.0) error = -error;
        if (!(error <= tolerance))
            fail($sformatf("last expected sample %0.6f mV is not the steady state",
                           expected(SAMPLES - 1) * 1.0e3));

        $display("%0d samples, worst error %0.3g uV", times.size() - first, worst * 1.0e6);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

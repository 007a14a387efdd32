// HOLSA real-number model
`timescale 1ns / 1ps

module holsa_model #(
    parameter real STEP = 0.025,
    parameter real SETTLE = 0.001
) (
    input  real  rf,
    input  logic lo_p,
    input  logic lo_n,
    input  logic sa,
    input  logic sb,
    input  logic dump_a,
    input  logic dump_b,
    input  logic res_a,
    input  logic res_b,
    output real  outp,
    output real  outn
);

    // Charge nodes
    // Voltages are deviations from VCM. Each node is one capacitor; the ideal
    // switches join nodes into groups, and a group holding VCM sits at zero.
    localparam int TA_P = 0, TA_N = 1, X_P = 2, X_M = 3, A_P = 4, B_P = 5,
                   A_M = 6, B_M = 7, CB_P = 8, CB_M = 9, VCM = 10, NODES = 11;

    real gm, g, c0, follower_gain;
    real capacitance [NODES];
    real voltage [NODES];
    int  group [NODES];
    real last_time;
    bit  ready = 1'b0;

    // Scratch sums of each group, indexed by the group's root
    real charge [NODES];
    real total [NODES];
    bit  reset [NODES];

    // Read the parameters of the corner
    // The file holds one "name value" pair a line, capacitances in F and
    // conductances in S. A missing, repeated or garbled entry stops the run.
    localparam int PARAMETERS = 12;

    task automatic read_parameters();
        string file, name;
        int    handle, count, index, found;
        real   value;
        string names [PARAMETERS] = '{"gm", "g", "c0", "ch_p", "ch_n", "cr_a_p", "cr_b_p",
                                      "cr_a_n", "cr_b_n", "cb_p", "cb_n", "follower_gain"};
        real   values [PARAMETERS];
        int    seen [PARAMETERS];

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "holsa_model: no +params=FILE given");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "holsa_model: cannot open parameter file %s", file);
        foreach (seen[index]) seen[index] = 0;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2)
                $fatal(1, "holsa_model: %s: garbled line at '%s'", file, name);
            found = -1;
            foreach (names[index]) if (names[index] == name) found = index;
            if (found < 0)
                $fatal(1, "holsa_model: %s: unknown name %s", file, name);
            if (seen[found] != 0)
                $fatal(1, "holsa_model: %s: %s given twice", file, name);
            if (!(value >= 0.0) || value > 1.0e3)
                $fatal(1, "holsa_model: %s: %s = %g is out of range", file, name, value);
            values[found] = value;
            seen[found] = 1;
        end
        $fclose(handle);
        foreach (names[index])
            if (seen[index] == 0)
                $fatal(1, "holsa_model: %s: no value for %s", file, names[index]);

        gm = values[0];
        g = values[1];
        c0 = values[2];
        follower_gain = values[11];
        capacitance[TA_P] = c0;
        capacitance[TA_N] = c0;
        capacitance[X_P] = values[3];
        capacitance[X_M] = values[4];
        capacitance[A_P] = values[5];
        capacitance[B_P] = values[6];
        capacitance[A_M] = values[7];
        capacitance[B_M] = values[8];
        capacitance[CB_P] = values[9];
        capacitance[CB_M] = values[10];
        capacitance[VCM] = 0.0;
    endtask

    // Join two nodes through a closed switch
    function int root(input int node);
        while (group[node] != node) node = group[node];
        return node;
    endfunction

    task connect(input int first, input int second);
        group[root(first)] = root(second);
    endtask

    // Share charge within every group
    // Each group takes sum(C V) / sum(C); a group with VCM in it is reset.
    task share();
        for (int node = 0; node < NODES; node++) group[node] = node;
        if (lo_p === 1'b1) begin connect(TA_P, X_P); connect(TA_N, X_M); end
        if (lo_n === 1'b1) begin connect(TA_P, X_M); connect(TA_N, X_P); end
        if (sa === 1'b1) begin connect(A_P, X_P); connect(A_M, X_M); end
        if (sb === 1'b1) begin connect(B_P, X_P); connect(B_M, X_M); end
        if (dump_a === 1'b1) begin connect(A_P, CB_P); connect(A_M, CB_M); end
        if (dump_b === 1'b1) begin connect(B_P, CB_P); connect(B_M, CB_M); end
        if (res_a === 1'b1) begin connect(A_P, VCM); connect(A_M, VCM); end
        if (res_b === 1'b1) begin connect(B_P, VCM); connect(B_M, VCM); end

        for (int node = 0; node < NODES; node++) begin
            charge[node] = 0.0;
            total[node] = 0.0;
            reset[node] = 1'b0;
        end
        for (int node = 0; node < NODES; node++) begin
            group[node] = root(node);
            charge[group[node]] += capacitance[node] * voltage[node];
            total[group[node]] += capacitance[node];
            if (node == VCM) reset[group[node]] = 1'b1;
        end
        for (int node = 0; node < NODES; node++)
            if (reset[group[node]] || total[group[node]] == 0.0)
                voltage[node] = 0.0;
            else
                voltage[node] = charge[group[node]] / total[group[node]];
    endtask

    // Integrate the amplifier current since the last event
    // Each half is a Norton source gm v with G and C0 at its output, and it
    // drives the group that its LO switch joins. Over one step the current is
    // held, so the group relaxes exponentially towards I / G. Groups without
    // an amplifier half hold their charge.
    task drive(input int head, input real current, input real conductance, input real span);
        real level, start;

        if (head == group[VCM] || total[head] == 0.0) return;
        start = voltage[head];
        if (conductance > 0.0) begin
            level = current / conductance;
            start = level + (start - level) * $exp(-conductance * span / total[head]);
        end else
            start += current * span / total[head];
        for (int node = 0; node < NODES; node++)
            if (group[node] == head) voltage[node] = start;
    endtask

    task integrate();
        real span;

        span = ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        if (span <= 0.0) return;
        if (group[TA_P] == group[TA_N])
            drive(group[TA_P], 0.0, 2.0 * g, span);
        else begin
            drive(group[TA_P], gm * rf / 2.0, g, span);
            drive(group[TA_N], -gm * rf / 2.0, g, span);
        end
    endtask

    // Read the outputs through the followers
    task update_outputs();
        outp = follower_gain * voltage[CB_P];
        outn = follower_gain * voltage[CB_M];
    endtask

    initial begin
        read_parameters();
        for (int node = 0; node < NODES; node++) voltage[node] = 0.0;
        last_time = $realtime;
        share();
        update_outputs();
        ready = 1'b1;
    end

    // Step the amplifier current on a fixed grid
    always begin
        #(STEP);
        integrate();
        update_outputs();
    end

    // Close and open switches once their lines settle
    // The elapsed time is integrated with the old groups before the new ones
    // share their charge, so a switch that opens at the instant another closes
    // holds the voltage that it had. Lines that change in one time step are
    // taken together after SETTLE, because the order in which a simulator
    // updates them (lo_p before lo_n, say) would otherwise join nodes that
    // never close at once.
    always @(lo_p, lo_n, sa, sb, dump_a, dump_b, res_a, res_b) begin
        if (ready) begin
            integrate();
            #(SETTLE);
            integrate();
            share();
            update_outputs();
        end
    end

endmodule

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

    real gm, g, c0, ron_lo, follower_gain;
    real capacitance [NODES];
    real voltage [NODES];
    int  group [NODES];
    real last_time;
    bit  ready = 1'b0;

    // Scratch sums of each group, indexed by the group's root
    real charge [NODES];
    real total [NODES];
    bit  reset [NODES];

    // X node that each amplifier half reaches through its closed LO switch
    int  link [2];

    // Read the parameters of the corner
    // The file holds one "name value" pair a line, capacitances in F,
    // conductances in S and resistances in ohm. A missing, repeated or garbled
    // entry stops the run. ron_lo alone may be left out, which makes the LO
    // switches ideal, because the logic bench's recursion holds only then.
    localparam int PARAMETERS = 13;
    localparam int OPTIONAL = 12;

    task automatic read_parameters();
        string file, name;
        int    handle, count, index, found;
        real   value;
        string names [PARAMETERS] = '{"gm", "g", "c0", "ch_p", "ch_n", "cr_a_p", "cr_b_p",
                                      "cr_a_n", "cr_b_n", "cb_p", "cb_n", "follower_gain",
                                      "ron_lo"};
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
            if (!(value >= 0.0) || value > (found == OPTIONAL ? 1.0e6 : 1.0e3))
                $fatal(1, "holsa_model: %s: %s = %g is out of range", file, name, value);
            values[found] = value;
            seen[found] = 1;
        end
        $fclose(handle);
        foreach (names[index])
            if (seen[index] == 0 && index < OPTIONAL)
                $fatal(1, "holsa_model: %s: no value for %s", file, names[index]);

        gm = values[0];
        g = values[1];
        c0 = values[2];
        follower_gain = values[11];
        ron_lo = seen[12] ? values[12] : 0.0;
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
    // LO switches with a resistance join nothing: they only set the links,
    // and the charge moves through them as the amplifier halves are driven.
    task share();
        for (int node = 0; node < NODES; node++) group[node] = node;
        link[TA_P] = -1;
        link[TA_N] = -1;
        if (lo_p === 1'b1 && lo_n === 1'b1 || ron_lo == 0.0) begin
            if (lo_p === 1'b1) begin connect(TA_P, X_P); connect(TA_N, X_M); end
            if (lo_n === 1'b1) begin connect(TA_P, X_M); connect(TA_N, X_P); end
        end else if (lo_p === 1'b1) begin
            link[TA_P] = X_P;
            link[TA_N] = X_M;
        end else if (lo_n === 1'b1) begin
            link[TA_P] = X_M;
            link[TA_N] = X_P;
        end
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

    // Drive an X group from an amplifier half through its LO switch
    // The half's own node (C0, G) and the group (Cx) form two capacitors
    // joined by ron_lo:
    //   C0 dva/dt = I - G va - (va - vx) / ron_lo
    //   Cx dvx/dt = (va - vx) / ron_lo
    // Over one step the current is held and the pair is solved exactly,
    // x(h) = exp(A h) x(0) + integral of exp(A s) b over h, from the two real
    // eigenvalues of A. A group held at VCM leaves the half alone on ron_lo.
    function automatic real integral_of_exp(input real rate, input real span);
        if (rate * span > -1.0e-9) return span;
        return ($exp(rate * span) - 1.0) / rate;
    endfunction

    task automatic couple(input int half, input int head, input real current, input real span);
        real ca, cx, va, vx, a11, a12, a21, a22, trace, spread, fast, slow;
        real e_slow, e_fast, p_slow, p_fast, m11, m12, m21, m22, n11, n21;
        real level, conductance, start;

        ca = total[group[half]];
        cx = total[head];
        va = voltage[half];
        if (head == group[VCM]) begin
            conductance = g + 1.0 / ron_lo;
            if (ca == 0.0)
                va = current / conductance;
            else begin
                level = current / conductance;
                va = level + (va - level) * $exp(-conductance * span / ca);
            end
            for (int node = 0; node < NODES; node++)
                if (group[node] == group[half]) voltage[node] = va;
            return;
        end
        if (ca == 0.0) begin
            // With no C0 the half is a Norton source seen through ron_lo
            conductance = g / (1.0 + g * ron_lo);
            drive(head, current / (1.0 + g * ron_lo), conductance, span);
            vx = voltage[head];
            va = (current + vx / ron_lo) / (g + 1.0 / ron_lo);
            for (int node = 0; node < NODES; node++)
                if (group[node] == group[half]) voltage[node] = va;
            return;
        end
        vx = voltage[head];

        a11 = -(g + 1.0 / ron_lo) / ca;
        a12 = 1.0 / (ron_lo * ca);
        a21 = 1.0 / (ron_lo * cx);
        a22 = -1.0 / (ron_lo * cx);
        trace = a11 + a22;
        spread = $sqrt(((a11 - a22) / 2.0) ** 2 + a12 * a21);
        slow = trace / 2.0 + spread;
        fast = trace / 2.0 - spread;

        // exp(A h) and its integral by Sylvester's formula
        e_slow = $exp(slow * span);
        e_fast = $exp(fast * span);
        p_slow = integral_of_exp(slow, span);
        p_fast = integral_of_exp(fast, span);
        m11 = (e_slow * (a11 - fast) - e_fast * (a11 - slow)) / (slow - fast);
        m12 = (e_slow - e_fast) * a12 / (slow - fast);
        m21 = (e_slow - e_fast) * a21 / (slow - fast);
        m22 = (e_slow * (a22 - fast) - e_fast * (a22 - slow)) / (slow - fast);
        n11 = (p_slow * (a11 - fast) - p_fast * (a11 - slow)) / (slow - fast);
        n21 = (p_slow - p_fast) * a21 / (slow - fast);

        level = current / ca;
        start = va;
        va = m11 * start + m12 * vx + n11 * level;
        vx = m21 * start + m22 * vx + n21 * level;
        for (int node = 0; node < NODES; node++)
            if (group[node] == group[half]) voltage[node] = va;
            else if (group[node] == head) voltage[node] = vx;
    endtask

    task integrate();
        real span;

        span = ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        if (span <= 0.0) return;
        if (group[TA_P] == group[TA_N])
            drive(group[TA_P], 0.0, 2.0 * g, span);
        else begin
            step_half(TA_P, gm * rf / 2.0, span);
            step_half(TA_N, -gm * rf / 2.0, span);
        end
    endtask

    task step_half(input int half, input real current, input real span);
        if (link[half] < 0 || total[group[link[half]]] == 0.0)
            drive(group[half], current, g, span);
        else
            couple(half, group[link[half]], current, span);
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

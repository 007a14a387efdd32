// HOLSA real-number model
`timescale 1ns / 1ps

module holsa_model #(
    parameter real STEP = 0.025,
    parameter real SETTLE = 0.001,
    parameter int  CORES = 1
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
    output real  outn,
    input  logic lo_p_q,
    input  logic lo_n_q,
    input  logic sa_q,
    input  logic sb_q,
    input  logic dump_a_q,
    input  logic dump_b_q,
    input  logic res_a_q,
    input  logic res_b_q,
    output real  outp_q,
    output real  outn_q
);

    // Charge nodes
    // Voltages are deviations from VCM. Each node is one capacitor; the ideal
    // switches join nodes into groups, and a group holding VCM sits at zero.
    // The single path has one core (CORES = 1). HOLSA-IQ has two, the I core
    // first, both on the same amplifier halves; the _q ports drive the second.
    // Core k's nodes are X_P to CB_M plus PER_CORE times k.
    localparam int TA_P = 0, TA_N = 1, X_P = 2, X_M = 3, A_P = 4, B_P = 5,
                   A_M = 6, B_M = 7, CB_P = 8, CB_M = 9, PER_CORE = 8,
                   VCM = 2 + PER_CORE * CORES, BRANCH_P = VCM + 1,
                   BRANCH_N = VCM + 2, NODES = VCM + 3;

    real gm, g, c0, ron_lo, ron_bank, r_branch, follower_gain;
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

    // Bank behind each X node's closed SA or SB switch, when that switch has a resistance
    int  bank [NODES];

    // Longest step of the chain integration
    localparam real SUBSTEP = 25.0e-12;

    // Read the parameters of the corner
    // The file holds one "name value" pair a line, capacitances in F,
    // conductances in S and resistances in ohm. A missing, repeated or garbled
    // entry stops the run. ron_lo and ron_bank may be left out, which makes the
    // LO and bank switches ideal, because the logic bench's recursion holds
    // only then. c_branch and r_branch, left out together, drop the series RC
    // branch of the amplifier's output admittance.
    localparam int PARAMETERS = 16;
    localparam int OPTIONAL = 12;

    task automatic read_parameters();
        string file, name;
        int    handle, count, index, found;
        real   value;
        string names [PARAMETERS] = '{"gm", "g", "c0", "ch_p", "ch_n", "cr_a_p", "cr_b_p",
                                      "cr_a_n", "cr_b_n", "cb_p", "cb_n", "follower_gain",
                                      "ron_lo", "ron_bank", "c_branch", "r_branch"};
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
            if (!(value >= 0.0) || value > (found >= OPTIONAL ? 1.0e6 : 1.0e3))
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
        ron_bank = seen[13] ? values[13] : 0.0;
        r_branch = seen[14] && seen[15] ? values[15] : 0.0;
        if (seen[14] != seen[15])
            $fatal(1, "holsa_model: %s: c_branch and r_branch go together", file);
        if (r_branch > 0.0 && values[2] == 0.0)
            $fatal(1, "holsa_model: %s: a branch needs c0 above zero", file);
        capacitance[TA_P] = c0;
        capacitance[TA_N] = c0;
        for (int core = 0; core < CORES; core++) begin
            capacitance[X_P + PER_CORE * core] = values[3];
            capacitance[X_M + PER_CORE * core] = values[4];
            capacitance[A_P + PER_CORE * core] = values[5];
            capacitance[B_P + PER_CORE * core] = values[6];
            capacitance[A_M + PER_CORE * core] = values[7];
            capacitance[B_M + PER_CORE * core] = values[8];
            capacitance[CB_P + PER_CORE * core] = values[9];
            capacitance[CB_M + PER_CORE * core] = values[10];
        end
        capacitance[VCM] = 0.0;
        capacitance[BRANCH_P] = r_branch > 0.0 ? values[14] : 0.0;
        capacitance[BRANCH_N] = capacitance[BRANCH_P];
    endtask

    // Join two nodes through a closed switch
    function int root(input int node);
        while (group[node] != node) node = group[node];
        return node;
    endfunction

    task connect(input int first, input int second);
        group[root(first)] = root(second);
    endtask

    // Join the switches of one core
    // With more than one LO line high, or ideal LO switches, the closed LO
    // switches join their nodes; a single one with a resistance only sets the
    // links. SA and SB never close together, and if they did, their banks
    // would share one switch resistance.
    task automatic close_core(input int core, input logic lo_p_line, input logic lo_n_line,
                              input logic sa_line, input logic sb_line, input logic dump_a_line,
                              input logic dump_b_line, input logic res_a_line, input logic res_b_line,
                              input bit joined);
        int first;

        first = PER_CORE * core;
        if (joined) begin
            if (lo_p_line === 1'b1) begin connect(TA_P, X_P + first); connect(TA_N, X_M + first); end
            if (lo_n_line === 1'b1) begin connect(TA_P, X_M + first); connect(TA_N, X_P + first); end
        end else if (lo_p_line === 1'b1) begin
            link[TA_P] = X_P + first;
            link[TA_N] = X_M + first;
        end else if (lo_n_line === 1'b1) begin
            link[TA_P] = X_M + first;
            link[TA_N] = X_P + first;
        end
        if (ron_bank == 0.0) begin
            if (sa_line === 1'b1) begin connect(A_P + first, X_P + first); connect(A_M + first, X_M + first); end
            if (sb_line === 1'b1) begin connect(B_P + first, X_P + first); connect(B_M + first, X_M + first); end
        end else begin
            if (sa_line === 1'b1) begin bank[X_P + first] = A_P + first; bank[X_M + first] = A_M + first; end
            if (sb_line === 1'b1 && sa_line === 1'b1) begin
                connect(B_P + first, A_P + first);
                connect(B_M + first, A_M + first);
            end else if (sb_line === 1'b1) begin
                bank[X_P + first] = B_P + first;
                bank[X_M + first] = B_M + first;
            end
        end
        if (dump_a_line === 1'b1) begin connect(A_P + first, CB_P + first); connect(A_M + first, CB_M + first); end
        if (dump_b_line === 1'b1) begin connect(B_P + first, CB_P + first); connect(B_M + first, CB_M + first); end
        if (res_a_line === 1'b1) begin connect(A_P + first, VCM); connect(A_M + first, VCM); end
        if (res_b_line === 1'b1) begin connect(B_P + first, VCM); connect(B_M + first, VCM); end
    endtask

    // Share charge within every group
    // Each group takes sum(C V) / sum(C); a group with VCM in it is reset.
    // LO, SA and SB switches with a resistance join nothing. They only set the
    // links, and the charge moves through them as the amplifier halves are
    // driven.
    task share();
        int high;

        for (int node = 0; node < NODES; node++) begin
            group[node] = node;
            bank[node] = -1;
        end
        link[TA_P] = -1;
        link[TA_N] = -1;
        high = (lo_p === 1'b1) + (lo_n === 1'b1);
        if (CORES > 1) high += (lo_p_q === 1'b1) + (lo_n_q === 1'b1);
        close_core(0, lo_p, lo_n, sa, sb, dump_a, dump_b, res_a, res_b, high > 1 || ron_lo == 0.0);
        if (CORES > 1)
            close_core(1, lo_p_q, lo_n_q, sa_q, sb_q, dump_a_q, dump_b_q, res_a_q, res_b_q,
                       high > 1 || ron_lo == 0.0);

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
        if (CORES > 1) settle_banks(span);
    endtask

    // Settle each undriven X node with the bank behind it
    // No amplifier half reaches an X node while its LO switches are open, but
    // it still shares charge through ron_bank with the bank that samples it.
    // The pair, or X alone into a bank held at VCM, is solved exactly. In the
    // I/Q pair this is three quarters of every LO period. The single path
    // skips it, because there it is only the dead time (4e-5 dB at tt), and
    // its figures stay those of the runs on record.
    function automatic bit driven(input int head);
        if (head == group[TA_P] || head == group[TA_N]) return 1'b1;
        if (link[TA_P] >= 0 && head == group[link[TA_P]]) return 1'b1;
        if (link[TA_N] >= 0 && head == group[link[TA_N]]) return 1'b1;
        return 1'b0;
    endfunction

    task automatic settle_banks(input real span);
        int  head, behind;
        real cx, cr, mean, difference, at_x, at_bank;

        for (int node = X_P; node < X_P + PER_CORE * CORES; node++) begin
            if (bank[node] < 0) continue;
            head = group[node];
            behind = group[bank[node]];
            if (behind == head || head == group[VCM] || driven(head) || driven(behind)) continue;
            // Settle a group only once when X_P and X_M are joined
            if (node == X_M + PER_CORE * ((node - X_P) / PER_CORE) && group[node - 1] == head) continue;
            cx = total[head];
            cr = total[behind];
            if (cx == 0.0) continue;
            if (behind == group[VCM]) begin
                at_x = voltage[head] * $exp(-span / (ron_bank * cx));
                at_bank = 0.0;
            end else begin
                if (cr == 0.0) continue;
                mean = (cx * voltage[head] + cr * voltage[behind]) / (cx + cr);
                difference = (voltage[head] - voltage[behind])
                           * $exp(-span * (cx + cr) / (ron_bank * cx * cr));
                at_x = mean + difference * cr / (cx + cr);
                at_bank = mean - difference * cx / (cx + cr);
            end
            for (int other = 0; other < NODES; other++)
                if (group[other] == head) voltage[other] = at_x;
                else if (group[other] == behind) voltage[other] = at_bank;
        end
    endtask

    // Drive a chain of groups from an amplifier half
    // The half's group (C0, G, the current) leads, and each further group hangs
    // on the one before through a resistance: X behind ron_lo, a bank behind
    // ron_bank. The half's branch capacitor, when there is one, sits ahead of
    // the lead behind r_branch. A bank held at VCM ends the chain in a
    // resistance to ground. The chain is integrated by the trapezoidal rule in
    // substeps of at most SUBSTEP. The fastest time constant is some 20 ps
    // (ff_cold), under one substep, but the rule is stable there, and 10 ps
    // substeps move the gain by at most 0.001 dB. A lead without capacitance
    // is folded into the next group as a Norton source, because the
    // trapezoidal rule rings on a node that has none.
    localparam int LONGEST = 4;

    task automatic chain(input int lead, input int branch, input int middle, input real near,
                         input int last, input real current, input real span);
        real capacitance_of [LONGEST], ground [LONGEST], source [LONGEST], link_of [LONGEST];
        real value [LONGEST], diagonal [LONGEST], upper [LONGEST], right [LONGEST];
        real lower_link, upper_link, factor, h, fold;
        int  heads [LONGEST];
        int  nodes, first, steps, at;

        // Order the chain: branch, lead, X, bank
        nodes = 0;
        for (int index = 0; index < LONGEST; index++) begin
            ground[index] = 0.0;
            source[index] = 0.0;
            link_of[index] = 0.0;
        end
        if (branch >= 0) begin
            heads[nodes] = branch;
            link_of[nodes] = 1.0 / r_branch;
            nodes++;
        end
        at = nodes;
        heads[nodes] = lead;
        ground[nodes] = g;
        source[nodes] = current;
        nodes++;
        if (middle >= 0) begin
            link_of[nodes - 1] = 1.0 / near;
            heads[nodes] = middle;
            nodes++;
        end
        if (last >= 0) begin
            link_of[nodes - 1] = 1.0 / ron_bank;
            heads[nodes] = last;
            nodes++;
        end
        for (int index = 0; index < nodes; index++) begin
            capacitance_of[index] = total[heads[index]];
            value[index] = voltage[heads[index]];
        end

        // End the chain at a bank held at VCM
        if (nodes > at + 1 && heads[nodes - 1] == group[VCM]) begin
            ground[nodes - 2] += link_of[nodes - 2];
            link_of[nodes - 2] = 0.0;
            nodes--;
        end

        // Fold a lead without capacitance into the next group
        first = 0;
        fold = 0.0;
        if (at == 0 && capacitance_of[0] == 0.0 && nodes > 1) begin
            fold = ground[0] + link_of[0];
            source[1] += source[0] * link_of[0] / fold;
            ground[1] += ground[0] * link_of[0] / fold;
            first = 1;
        end

        steps = $rtoi(span / SUBSTEP) + 1;
        h = span / steps;
        repeat (steps) begin
            // Assemble (C/h + M/2) v' = (C/h - M/2) v + I
            for (int index = first; index < nodes; index++) begin
                lower_link = index > first ? link_of[index - 1] : 0.0;
                upper_link = index < nodes - 1 ? link_of[index] : 0.0;
                diagonal[index] = capacitance_of[index] / h + (ground[index] + lower_link + upper_link) / 2.0;
                upper[index] = -upper_link / 2.0;
                right[index] = (capacitance_of[index] / h - (ground[index] + lower_link + upper_link) / 2.0) * value[index]
                             + source[index];
                if (index > first) right[index] += lower_link / 2.0 * value[index - 1];
                if (index < nodes - 1) right[index] += upper_link / 2.0 * value[index + 1];
            end

            // Solve the tridiagonal system
            for (int index = first + 1; index < nodes; index++) begin
                factor = upper[index - 1] / diagonal[index - 1];
                diagonal[index] -= factor * upper[index - 1];
                right[index] -= factor * right[index - 1];
            end
            value[nodes - 1] = right[nodes - 1] / diagonal[nodes - 1];
            for (int index = nodes - 2; index >= first; index--)
                value[index] = (right[index] - upper[index] * value[index + 1]) / diagonal[index];
        end
        if (first == 1) value[0] = (current + link_of[0] * value[1]) / fold;

        for (int index = 0; index < nodes; index++)
            for (int node = 0; node < NODES; node++)
                if (group[node] == heads[index]) voltage[node] = value[index];
    endtask

    function automatic int bank_behind(input int head);
        int behind;

        behind = -1;
        for (int node = X_P + PER_CORE * CORES - 1; node >= X_P; node--)
            if (bank[node] >= 0 && group[node] == head && group[bank[node]] != head)
                behind = group[bank[node]];
        return behind;
    endfunction

    task automatic step_half(input int half, input real current, input real span);
        int own, head, behind, branch;

        own = group[half];
        if (own == group[VCM]) return;
        branch = r_branch > 0.0 ? (half == TA_P ? BRANCH_P : BRANCH_N) : -1;
        if (link[half] < 0 || total[group[link[half]]] == 0.0) begin
            behind = bank_behind(own);
            if (behind < 0 && branch < 0)
                drive(own, current, g, span);
            else
                chain(own, branch, behind, ron_bank, -1, current, span);
        end else begin
            head = group[link[half]];
            behind = bank_behind(head);
            if (behind < 0 && branch < 0)
                couple(half, head, current, span);
            else
                chain(own, branch, head, ron_lo, behind, current, span);
        end
    endtask

    // Read the outputs through the followers
    task update_outputs();
        outp = follower_gain * voltage[CB_P];
        outn = follower_gain * voltage[CB_M];
        outp_q = CORES > 1 ? follower_gain * voltage[CB_P + PER_CORE * (CORES - 1)] : 0.0;
        outn_q = CORES > 1 ? follower_gain * voltage[CB_M + PER_CORE * (CORES - 1)] : 0.0;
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
    always @(lo_p, lo_n, sa, sb, dump_a, dump_b, res_a, res_b,
             lo_p_q, lo_n_q, sa_q, sb_q, dump_a_q, dump_b_q, res_a_q, res_b_q) begin
        if (ready) begin
            integrate();
            #(SETTLE);
            integrate();
            share();
            update_outputs();
        end
    end

endmodule

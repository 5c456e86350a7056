// rakmono: output current against code, with parameters from block and transient runs at one corner and seed

`include "disciplines.vams"

module rakmono(vdd, vss, out, dump, code_9, code_8, code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0);
    inout vdd, vss, out, dump;
    input code_9, code_8, code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0;
    electrical vdd, vss, out, dump, code_9, code_8, code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0;
    electrical level, spread;
    electrical gate_0, gate_1, gate_2, gate_3, gate_4, gate_5, gate_6, gate_7;
    electrical gate_8, gate_9, gate_10, gate_11, gate_12, gate_13, gate_14;

    // sources in the output state, at 0 V on out
    parameter real output_current_0 = 100e-6 from (0:inf);  // A
    parameter real output_current_1 = 100e-6 from (0:inf);  // A
    parameter real output_current_2 = 100e-6 from (0:inf);  // A
    parameter real output_current_3 = 100e-6 from (0:inf);  // A
    parameter real output_current_4 = 100e-6 from (0:inf);  // A
    parameter real output_current_5 = 100e-6 from (0:inf);  // A
    parameter real output_current_6 = 100e-6 from (0:inf);  // A
    parameter real output_current_7 = 100e-6 from (0:inf);  // A
    parameter real output_current_8 = 100e-6 from (0:inf);  // A
    parameter real output_current_9 = 100e-6 from (0:inf);  // A
    parameter real output_current_10 = 100e-6 from (0:inf);  // A
    parameter real output_current_11 = 100e-6 from (0:inf);  // A
    parameter real output_current_12 = 100e-6 from (0:inf);  // A
    parameter real output_current_13 = 100e-6 from (0:inf);  // A
    parameter real output_current_14 = 100e-6 from (0:inf);  // A
    parameter real output_current_15 = 100e-6 from (0:inf);  // A

    // sources feeding the divider
    parameter real divider_current_0 = 100e-6 from (0:inf);  // A
    parameter real divider_current_1 = 100e-6 from (0:inf);  // A
    parameter real divider_current_2 = 100e-6 from (0:inf);  // A
    parameter real divider_current_3 = 100e-6 from (0:inf);  // A
    parameter real divider_current_4 = 100e-6 from (0:inf);  // A
    parameter real divider_current_5 = 100e-6 from (0:inf);  // A
    parameter real divider_current_6 = 100e-6 from (0:inf);  // A
    parameter real divider_current_7 = 100e-6 from (0:inf);  // A
    parameter real divider_current_8 = 100e-6 from (0:inf);  // A
    parameter real divider_current_9 = 100e-6 from (0:inf);  // A
    parameter real divider_current_10 = 100e-6 from (0:inf);  // A
    parameter real divider_current_11 = 100e-6 from (0:inf);  // A
    parameter real divider_current_12 = 100e-6 from (0:inf);  // A
    parameter real divider_current_13 = 100e-6 from (0:inf);  // A
    parameter real divider_current_14 = 100e-6 from (0:inf);  // A
    parameter real divider_current_15 = 100e-6 from (0:inf);  // A

    // divider branches with one source feeding them
    parameter real branch_current_32 = 32*1.5625e-6 from (0:inf);  // A
    parameter real branch_current_16 = 16*1.5625e-6 from (0:inf);  // A
    parameter real branch_current_8 = 8*1.5625e-6 from (0:inf);  // A
    parameter real branch_current_4 = 4*1.5625e-6 from (0:inf);  // A
    parameter real branch_current_2 = 2*1.5625e-6 from (0:inf);  // A
    parameter real branch_current_1 = 1*1.5625e-6 from (0:inf);  // A
    parameter real terminating_current = 1.5625e-6 from (0:inf);  // A

    parameter real output_conductance = 0 from [0:inf);  // S, each source in the output state

    // each idle out switch leaks from its own source into out, less as out rises
    parameter real idle_leakage_current = 0;  // A, at 0 V on out
    parameter real idle_leakage_conductance = 0;  // S

    // first-order settling toward the target, by the direction of the step
    parameter real rise_time_constant = 5e-9 from (0:inf);  // s, target above the output
    parameter real fall_time_constant = 5e-9 from (0:inf);  // s, target at or below the output

    // carry glitch: each out switch's gate is a first-order edge, and the switch changes state as the gate
    // crosses its threshold; it then passes a charge to out in the step's own direction, spread over a time
    // constant, with a charge and a time constant for each direction
    parameter real switch_edge_time_constant = 0 from [0:inf);  // s
    parameter real switch_threshold = 0.5 from (0:1);  // of the gate's swing, from off to on
    parameter real switch_on_charge = 0;  // C
    parameter real switch_on_time_constant = 1e-9 from [0:inf);  // s
    parameter real switch_off_charge = 0;  // C
    parameter real switch_off_time_constant = 1e-9 from [0:inf);  // s

    real threshold, total, below, steered, share, divided, target, tau, leak, leakage;
    real width, switched, spreading, charge, glitch;
    integer segment;

    // a switch's state from its gate, 0 to 1 across the width about the threshold
    `define on(gate) (0.5 + 0.5 * tanh(((gate) - switch_threshold) / width))

    analog begin
        // no register here: out follows the code pins
        threshold = V(vdd, vss) / 2;
        segment = 8 * (V(code_9, vss) > threshold) + 4 * (V(code_8, vss) > threshold)
                + 2 * (V(code_7, vss) > threshold) + (V(code_6, vss) > threshold);

        // sources below the segment, all at out
        below = 0;
        if (segment > 0) below = below + output_current_0;
        if (segment > 1) below = below + output_current_1;
        if (segment > 2) below = below + output_current_2;
        if (segment > 3) below = below + output_current_3;
        if (segment > 4) below = below + output_current_4;
        if (segment > 5) below = below + output_current_5;
        if (segment > 6) below = below + output_current_6;
        if (segment > 7) below = below + output_current_7;
        if (segment > 8) below = below + output_current_8;
        if (segment > 9) below = below + output_current_9;
        if (segment > 10) below = below + output_current_10;
        if (segment > 11) below = below + output_current_11;
        if (segment > 12) below = below + output_current_12;
        if (segment > 13) below = below + output_current_13;
        if (segment > 14) below = below + output_current_14;

        // the segment's source, through the divider
        case (segment)
            0: divided = divider_current_0;
            1: divided = divider_current_1;
            2: divided = divider_current_2;
            3: divided = divider_current_3;
            4: divided = divider_current_4;
            5: divided = divider_current_5;
            6: divided = divider_current_6;
            7: divided = divider_current_7;
            8: divided = divider_current_8;
            9: divided = divider_current_9;
            10: divided = divider_current_10;
            11: divided = divider_current_11;
            12: divided = divider_current_12;
            13: divided = divider_current_13;
            14: divided = divider_current_14;
            15: divided = divider_current_15;
        endcase

        // branches that the fine bits steer to out
        steered = 0;
        if (V(code_5, vss) > threshold) steered = steered + branch_current_32;
        if (V(code_4, vss) > threshold) steered = steered + branch_current_16;
        if (V(code_3, vss) > threshold) steered = steered + branch_current_8;
        if (V(code_2, vss) > threshold) steered = steered + branch_current_4;
        if (V(code_1, vss) > threshold) steered = steered + branch_current_2;
        if (V(code_0, vss) > threshold) steered = steered + branch_current_1;
        share = steered / (branch_current_32 + branch_current_16 + branch_current_8 + branch_current_4
                           + branch_current_2 + branch_current_1 + terminating_current);
        target = below + divided * share;

        // all that is not at out goes to dump
        total = divided;
        if (segment != 0) total = total + output_current_0;
        if (segment != 1) total = total + output_current_1;
        if (segment != 2) total = total + output_current_2;
        if (segment != 3) total = total + output_current_3;
        if (segment != 4) total = total + output_current_4;
        if (segment != 5) total = total + output_current_5;
        if (segment != 6) total = total + output_current_6;
        if (segment != 7) total = total + output_current_7;
        if (segment != 8) total = total + output_current_8;
        if (segment != 9) total = total + output_current_9;
        if (segment != 10) total = total + output_current_10;
        if (segment != 11) total = total + output_current_11;
        if (segment != 12) total = total + output_current_12;
        if (segment != 13) total = total + output_current_13;
        if (segment != 14) total = total + output_current_14;
        if (segment != 15) total = total + output_current_15;

        // first-order settling, with level holding the output current at 1 V per mA:
        //     tau * ddt(V(level)) = 1e3 * target - V(level)
        // tau is the rising time constant while the target is above the present output, the falling one
        // otherwise; it multiplies ddt rather than sitting inside it, so a change of tau moves no charge
        if (1e3 * target > V(level))
            tau = rise_time_constant;
        else
            tau = fall_time_constant;
        I(level) <+ tau * ddt(V(level)) - (1e3 * target - V(level));

        // Gates of the out switches of sources 0 to 14 (15 is never at out). Their time constant is the same
        // both ways, because gates whose time constant followed the direction of their step stalled ngspice
        // at the carry's edge ("timestep too small"), so the threshold sets the two delays.
        I(gate_0) <+ switch_edge_time_constant * ddt(V(gate_0)) - ((segment > 0) - V(gate_0));
        I(gate_1) <+ switch_edge_time_constant * ddt(V(gate_1)) - ((segment > 1) - V(gate_1));
        I(gate_2) <+ switch_edge_time_constant * ddt(V(gate_2)) - ((segment > 2) - V(gate_2));
        I(gate_3) <+ switch_edge_time_constant * ddt(V(gate_3)) - ((segment > 3) - V(gate_3));
        I(gate_4) <+ switch_edge_time_constant * ddt(V(gate_4)) - ((segment > 4) - V(gate_4));
        I(gate_5) <+ switch_edge_time_constant * ddt(V(gate_5)) - ((segment > 5) - V(gate_5));
        I(gate_6) <+ switch_edge_time_constant * ddt(V(gate_6)) - ((segment > 6) - V(gate_6));
        I(gate_7) <+ switch_edge_time_constant * ddt(V(gate_7)) - ((segment > 7) - V(gate_7));
        I(gate_8) <+ switch_edge_time_constant * ddt(V(gate_8)) - ((segment > 8) - V(gate_8));
        I(gate_9) <+ switch_edge_time_constant * ddt(V(gate_9)) - ((segment > 9) - V(gate_9));
        I(gate_10) <+ switch_edge_time_constant * ddt(V(gate_10)) - ((segment > 10) - V(gate_10));
        I(gate_11) <+ switch_edge_time_constant * ddt(V(gate_11)) - ((segment > 11) - V(gate_11));
        I(gate_12) <+ switch_edge_time_constant * ddt(V(gate_12)) - ((segment > 12) - V(gate_12));
        I(gate_13) <+ switch_edge_time_constant * ddt(V(gate_13)) - ((segment > 13) - V(gate_13));
        I(gate_14) <+ switch_edge_time_constant * ddt(V(gate_14)) - ((segment > 14) - V(gate_14));

        // Out switches that are on, by their gates. Each turns on within a few per cent of the threshold's
        // distance to either rail rather than at once, because fifteen switches that stepped together at
        // 0 to 1023 stalled ngspice at their threshold ("timestep too small").
        width = 0.01 * min(switch_threshold, 1 - switch_threshold);
        switched = `on(V(gate_0)) + `on(V(gate_1)) + `on(V(gate_2)) + `on(V(gate_3)) + `on(V(gate_4))
                 + `on(V(gate_5)) + `on(V(gate_6)) + `on(V(gate_7)) + `on(V(gate_8)) + `on(V(gate_9))
                 + `on(V(gate_10)) + `on(V(gate_11)) + `on(V(gate_12)) + `on(V(gate_13)) + `on(V(gate_14));

        // their charge, with spread counting the switches whose charge has reached out:
        //     time_constant * ddt(V(spread)) = switched - V(spread)
        //     glitch = charge * ddt(V(spread)) = charge * (switched - V(spread)) / time_constant
        if (switched > V(spread)) begin
            spreading = switch_on_time_constant;
            charge = switch_on_charge;
        end else begin
            spreading = switch_off_time_constant;
            charge = switch_off_charge;
        end
        I(spread) <+ spreading * ddt(V(spread)) - (switched - V(spread));
        glitch = 0;
        if (spreading > 0)
            glitch = charge * (switched - V(spread)) / spreading;

        // Sources k to 15 have their out switches off. Each leaks from its source, so the leakage leaves
        // dump, except the divider's own, which leaves its source's current before the branches share it.
        leak = idle_leakage_current - idle_leakage_conductance * V(out, vss);
        leakage = (16 - segment) * leak - share * leak;

        I(vdd, out) <+ 1e-3 * V(level) + leakage + glitch - segment * output_conductance * V(out, vss);
        I(vdd, dump) <+ total - 1e-3 * V(level) - leakage;
    end
endmodule

// Self-checking testbench of the rakmono segment decoder and input register
`timescale 1ns / 1ps

module rakmono_logic_tb;

    localparam realtime Period = 50ns;
    localparam int RandomCodes = 1000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [9:0]  code = 'x;
    logic [15:0] sel_out, sel_div, sel_dump;
    logic [5:0]  bit_p, bit_n;

    int failures = 0;
    int unknown_after_reset = 0;
    int checks = 0;
    bit driven[1024];
    int seeds[3] = '{1, 42, 20240613};
    int reset_seed = 7;

    rakmono_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .sel_out  (sel_out),
        .sel_div  (sel_div),
        .sel_dump (sel_dump),
        .bit_p    (bit_p),
        .bit_n    (bit_n)
    );

    // Reference decoder
    typedef struct packed {
        logic [15:0] out;
        logic [15:0] div;
        logic [15:0] dump;
        logic [5:0]  p;
        logic [5:0]  n;
    } lines_t;

    function automatic lines_t reference(input logic [9:0] value);
        lines_t lines;
        lines.div  = 16'd1 << value[9:6];
        lines.out  = lines.div - 16'd1;
        lines.dump = ~(lines.out | lines.div);
        lines.p    = value[5:0];
        lines.n    = ~value[5:0];
        return lines;
    endfunction

    function automatic lines_t observed();
        return {sel_out, sel_div, sel_dump, bit_p, bit_n};
    endfunction

    function automatic int count_unknown(input lines_t lines);
        int count = 0;
        foreach (lines[i]) if ($isunknown(lines[i])) count++;
        return count;
    endfunction

    task automatic compare(input lines_t want, input string where);
        lines_t got = observed();
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("mismatch %s at %0t: out %h/%h div %h/%h dump %h/%h p %h/%h n %h/%h (got/expected)",
                         where, $time, got.out, want.out, got.div, want.div, got.dump, want.dump,
                         got.p, want.p, got.n, want.n);
        end
    endtask

    always #(Period / 2) clk = ~clk;

    // Drive a code after the falling edge and check it one clock later. The outputs must still
    // hold the previous code before the rising edge, which catches any path around the register.
    lines_t held;

    task automatic step(input logic [9:0] value);
        @(negedge clk);
        code = value;
        #1ns compare(held, $sformatf("hold before code %0d", value));
        @(posedge clk);
        #(Period / 4) compare(reference(value), $sformatf("code %0d", value));
        held = reference(value);
        driven[value] = 1'b1;
    endtask

    // Reset while running, away from the clock edges
    task automatic reset_pulse();
        @(posedge clk);
        #(Period / 8) rst_n = 1'b0;
        #2ns;
        unknown_after_reset += count_unknown(observed());
        compare(reference(10'd0), "asynchronous reset");
        @(negedge clk);
        code = 10'($random(reset_seed));
        @(posedge clk);
        #(Period / 4) compare(reference(10'd0), "clock during reset");
        @(negedge clk);
        code = 10'd0;
        rst_n = 1'b1;
        held = reference(10'd0);
    endtask

    initial begin
        int seed;

        // Reset with no clock edge and an unknown code. The RTL register acts on the falling
        // reset edge, so the reset goes low just after time zero rather than from it.
        #(Period / 20) rst_n = 1'b0;
        #(Period / 20);
        unknown_after_reset += count_unknown(observed());
        compare(reference(10'd0), "reset before first edge");
        repeat (2) begin
            @(negedge clk) code = 10'($random(reset_seed));
            @(posedge clk) #(Period / 4) compare(reference(10'd0), "clock during reset");
        end
        @(negedge clk);
        code = 10'd0;
        rst_n = 1'b1;
        held = reference(10'd0);

        // Every code, up and down
        for (int value = 0; value < 1024; value++) step(10'(value));
        for (int value = 1023; value >= 0; value--) step(10'(value));

        reset_pulse();

        // Random codes
        foreach (seeds[s]) begin
            seed = seeds[s];
            repeat (RandomCodes) step(10'($random(seed)));
        end

        // Each segment boundary, both ways
        for (int k = 1; k < 16; k++) begin
            step(10'(k * 64 - 1));
            step(10'(k * 64));
            step(10'(k * 64 - 1));
        end

        reset_pulse();
        step(10'd1023);

        foreach (driven[value]) if (!driven[value]) begin
            failures++;
            $display("code %0d was never driven", value);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    initial begin
        #10ms;
        $fatal(1, "watchdog: bench did not finish");
    end

endmodule

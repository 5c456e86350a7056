// Self-checking testbench of the rakmono segment decoder and input register, with the range bit
`timescale 1ns / 1ps

module rakmono_logic_tb;

    localparam realtime Period = 50ns;
    localparam int RandomCodes = 1000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [9:0]  code = 'x;
    logic        range = 1'bx;
    logic [15:0] sel_out, sel_div, sel_dump;
    logic [5:0]  bit_p, bit_n;
    logic        range_n;

    int failures = 0;
    int unknown_after_reset = 0;
    int checks = 0;
    bit driven[1024];
    int seeds[3] = '{1, 42, 20240613};
    int reset_seed = 7;
    logic [9:0] range_codes[6] = '{10'd0, 10'd63, 10'd64, 10'd511, 10'd512, 10'd1023};

    rakmono_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .range    (range),
        .sel_out  (sel_out),
        .sel_div  (sel_div),
        .sel_dump (sel_dump),
        .bit_p    (bit_p),
        .bit_n    (bit_n),
        .range_n  (range_n)
    );

    // Reference decoder
    typedef struct packed {
        logic [15:0] out;
        logic [15:0] div;
        logic [15:0] dump;
        logic [5:0]  p;
        logic [5:0]  n;
        logic        range_n;
    } lines_t;

    function automatic lines_t reference(input logic [9:0] value, input logic range_value);
        lines_t lines;
        lines.div     = 16'd1 << value[9:6];
        lines.out     = lines.div - 16'd1;
        lines.dump    = ~(lines.out | lines.div);
        lines.p       = value[5:0];
        lines.n       = ~value[5:0];
        lines.range_n = ~range_value;
        return lines;
    endfunction

    function automatic lines_t observed();
        return {sel_out, sel_div, sel_dump, bit_p, bit_n, range_n};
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
                $display("mismatch %s at %0t: out %h/%h div %h/%h dump %h/%h p %h/%h n %h/%h range_n %b/%b (got/expected)",
                         where, $time, got.out, want.out, got.div, want.div, got.dump, want.dump,
                         got.p, want.p, got.n, want.n, got.range_n, want.range_n);
        end
    endtask

    always #(Period / 2) clk = ~clk;

    // Drive a code and range after the falling edge and check them one clock later. The outputs must
    // still hold the previous state just after the change and just before the rising edge, which
    // catches any path around the register.
    lines_t held;

    task automatic step(input logic [9:0] value, input logic range_value);
        string state = $sformatf("code %0d range %0d", value, range_value);
        @(negedge clk);
        code = value;
        range = range_value;
        #1ns compare(held, {"hold after ", state});
        #(Period / 2 - 2ns) compare(held, {"hold before edge of ", state});
        @(posedge clk);
        #(Period / 4) compare(reference(value, range_value), state);
        held = reference(value, range_value);
        driven[value] = 1'b1;
    endtask

    // Reset while running, away from the clock edges
    task automatic reset_pulse();
        @(posedge clk);
        #(Period / 8) rst_n = 1'b0;
        #2ns;
        unknown_after_reset += count_unknown(observed());
        compare(reference(10'd0, 1'b0), "asynchronous reset");
        @(negedge clk);
        {range, code} = 11'($random(reset_seed));
        @(posedge clk);
        #(Period / 4) compare(reference(10'd0, 1'b0), "clock during reset");
        @(negedge clk);
        code = 10'd0;
        range = 1'b0;
        rst_n = 1'b1;
        held = reference(10'd0, 1'b0);
    endtask

    initial begin
        int seed;
        logic [10:0] word;

        // Reset with no clock edge and an unknown code and range. The RTL register acts on the falling
        // reset edge, so the reset goes low just after time zero rather than from it.
        #(Period / 20) rst_n = 1'b0;
        #(Period / 20);
        unknown_after_reset += count_unknown(observed());
        compare(reference(10'd0, 1'b0), "reset before first edge");
        repeat (2) begin
            @(negedge clk) {range, code} = 11'($random(reset_seed));
            @(posedge clk) #(Period / 4) compare(reference(10'd0, 1'b0), "clock during reset");
        end
        @(negedge clk);
        code = 10'd0;
        range = 1'b0;
        rst_n = 1'b1;
        held = reference(10'd0, 1'b0);

        // Every code, up in range 0 and down in range 1
        for (int value = 0; value < 1024; value++) step(10'(value), 1'b0);
        for (int value = 1023; value >= 0; value--) step(10'(value), 1'b1);

        reset_pulse();

        // Random codes and ranges. The range is bit 10 of the same draw, so the codes are those of
        // a run without it.
        foreach (seeds[s]) begin
            seed = seeds[s];
            repeat (RandomCodes) begin
                word = 11'($random(seed));
                step(word[9:0], word[10]);
            end
        end

        // Range toggled both ways with the code held
        foreach (range_codes[c]) begin
            step(range_codes[c], 1'b0);
            step(range_codes[c], 1'b1);
            step(range_codes[c], 1'b0);
        end

        // Each segment boundary, both ways, in range 1
        for (int k = 1; k < 16; k++) begin
            step(10'(k * 64 - 1), 1'b1);
            step(10'(k * 64), 1'b1);
            step(10'(k * 64 - 1), 1'b1);
        end

        reset_pulse();
        step(10'd1023, 1'b1);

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

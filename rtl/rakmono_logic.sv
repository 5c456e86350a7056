// Segment decoder and input register of the rakmono DAC.
// The top four code bits pick the segment k: unit sources below k go to the output, source k feeds
// the binary divider and the sources above k go to the dump node. The six low bits steer the divider.
// Every decoded line and the range bit are registered on the rising clock edge, so decoder glitches
// never reach the analog switches and a range change lands on a clock edge. An asynchronous reset
// puts the register at the decoded state of code 0 in range 0.
module rakmono_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        range,
    output logic [15:0] sel_out,
    output logic [15:0] sel_div,
    output logic [15:0] sel_dump,
    output logic [5:0]  bit_p,
    output logic [5:0]  bit_n,
    output logic        range_n
);

    localparam logic [15:0] DivAtReset  = 16'h0001;
    localparam logic [15:0] DumpAtReset = 16'hFFFE;

    logic [3:0]  segment;
    logic [15:0] out_next, div_next, dump_next;

    assign segment = code[9:6];

    // Segment decode
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            out_next[i]  = i < segment;
            div_next[i]  = i == segment;
            dump_next[i] = i > segment;
        end
    end

    // Segment register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_out  <= '0;
            sel_div  <= DivAtReset;
            sel_dump <= DumpAtReset;
        end else begin
            sel_out  <= out_next;
            sel_div  <= div_next;
            sel_dump <= dump_next;
        end
    end

    // Divider steering register. Each pair is taken from Q and Q_N of one kit flip-flop so that both
    // polarities switch on the same internal node, and synthesis cannot split it into two registers.
    for (genvar b = 0; b < 6; b++) begin : g_steer
        sky130_fd_sc_hd__dfrbp_1 steer_flop (
            .CLK     (clk),
            .D       (code[b]),
            .RESET_B (rst_n),
            .Q       (bit_p[b]),
            .Q_N     (bit_n[b])
        );
    end

    // Range register. Only Q_N leaves the block, as range_n, because the switches that add the second
    // group of reference fingers are PMOS and must be on in range 1.
    sky130_fd_sc_hd__dfrbp_1 range_flop (
        .CLK     (clk),
        .D       (range),
        .RESET_B (rst_n),
        .Q       (),
        .Q_N     (range_n)
    );

endmodule

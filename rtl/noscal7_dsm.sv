// MASH 1-1-1 modulator of the fractional mode
//
// Three 17-bit accumulators in cascade add {fraction, d} each fdiv cycle, d being one dither bit from a 23-bit
// LFSR, and their carries combine into y = c1 + (c2 - c2[k-1]) + (c3 - 2 c3[k-1] + c3[k-2]), from -3 to +4. The
// output flop holds N_int + y, so the divider cycle after the one that made y divides by it. While run is low
// the modulator is clear, the LFSR at its seed and the output at N_int.

module noscal7_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  n_int,
    input  logic [15:0] fraction,
    output logic [4:0]  n_div
);

    localparam logic [22:0] SEED = 23'h2F1A4B;

    logic [16:0] first;
    logic [16:0] second;
    logic [16:0] third;
    logic [22:0] lfsr;
    logic        second_carry_last;
    logic        third_carry_last;
    logic        third_carry_before;

    // accumulators
    logic [17:0] first_sum;
    logic [17:0] second_sum;
    logic [17:0] third_sum;

    assign first_sum  = {1'b0, first} + {1'b0, fraction, lfsr[0]};
    assign second_sum = {1'b0, second} + {1'b0, first_sum[16:0]};
    assign third_sum  = {1'b0, third} + {1'b0, second_sum[16:0]};

    // carry combination, in two's complement
    logic [4:0] y;

    assign y = 5'(first_sum[17]) + 5'(second_sum[17]) - 5'(second_carry_last)
               + 5'(third_sum[17]) - {3'b0, third_carry_last, 1'b0} + 5'(third_carry_before);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first              <= '0;
            second             <= '0;
            third              <= '0;
            lfsr               <= SEED;
            second_carry_last  <= 1'b0;
            third_carry_last   <= 1'b0;
            third_carry_before <= 1'b0;
            n_div              <= 5'd16;
        end else if (!run) begin
            first              <= '0;
            second             <= '0;
            third              <= '0;
            lfsr               <= SEED;
            second_carry_last  <= 1'b0;
            third_carry_last   <= 1'b0;
            third_carry_before <= 1'b0;
            n_div              <= n_int;
        end else begin
            first              <= first_sum[16:0];
            second             <= second_sum[16:0];
            third              <= third_sum[16:0];
            lfsr               <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            second_carry_last  <= second_sum[17];
            third_carry_last   <= third_sum[17];
            third_carry_before <= third_carry_last;
            n_div              <= n_int + y;
        end
    end

endmodule

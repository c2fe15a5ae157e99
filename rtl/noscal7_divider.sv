// Restoring divider, one quotient bit a cycle

module noscal7_divider #(
    parameter int DIVIDEND_WIDTH = 19,
    parameter int DIVISOR_WIDTH = 14
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic                      done,
    output logic [DIVIDEND_WIDTH-1:0] quotient
);

    localparam int STEP_WIDTH = $clog2(DIVIDEND_WIDTH + 1);

    logic                     busy;
    logic [STEP_WIDTH-1:0]    steps_left;
    logic [DIVISOR_WIDTH-1:0] remainder;
    logic [DIVISOR_WIDTH:0]   trial;
    logic [DIVISOR_WIDTH:0]   difference;
    logic [DIVISOR_WIDTH-1:0] divisor_held;

    assign trial      = {remainder, quotient[DIVIDEND_WIDTH-1]};
    assign difference = trial - {1'b0, divisor_held};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            steps_left   <= '0;
            remainder    <= '0;
            quotient     <= '0;
            divisor_held <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy         <= 1'b1;
                steps_left   <= STEP_WIDTH'(DIVIDEND_WIDTH);
                remainder    <= '0;
                quotient     <= dividend;
                divisor_held <= divisor;
            end else if (busy) begin
                // the dividend shifts out of the top of quotient as the result bits shift in
                if (!difference[DIVISOR_WIDTH]) begin
                    remainder <= difference[DIVISOR_WIDTH-1:0];
                    quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= trial[DIVISOR_WIDTH-1:0];
                    quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
                end
                steps_left <= steps_left - 1'b1;
                if (steps_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule

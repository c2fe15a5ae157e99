// One edge of fcnt: windowed count and snapshot of the running count

module noscal7_edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             snapshot_request,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] snapshot,
    output logic             enable_seen,
    output logic             snapshot_done
);

    logic [1:0] enable_sync;
    logic [1:0] request_sync;
    logic       enable_last;

    // Every D input here equals its reset value until the first window opens, so the release of rst_n may
    // come at any time against clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync   <= '0;
            request_sync  <= '0;
            enable_last   <= 1'b0;
            count         <= '0;
            snapshot      <= '0;
            snapshot_done <= 1'b0;
        end else begin
            enable_sync  <= {enable_sync[0], enable};
            request_sync <= {request_sync[0], snapshot_request};
            enable_last  <= enable_sync[1];

            // count while open, hold when closed
            if (enable_sync[1]) count <= enable_last ? count + 1'b1 : {{(WIDTH-1){1'b0}}, 1'b1};

            // copy the running count on a request toggle
            if (request_sync[1] != snapshot_done) snapshot <= count;
            snapshot_done <= request_sync[1];
        end
    end

    assign enable_seen = enable_sync[1];

endmodule

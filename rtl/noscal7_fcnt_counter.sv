// Both-edge fcnt counter with its crossing into clk_ref
//
// We count fcnt on both edges in its own domain, with one counter and one enable synchroniser per edge, so a
// window of W reference cycles reads f_VCO*W*4 ns/8 within one count and odd counts are possible. A measurement
// holds the enable for exactly W cycles and reads the frozen counts once both enables are seen low again. While
// the loop is released the enable stays high and the running counts are read by snapshot.

module noscal7_fcnt_counter #(
    parameter int WIDTH = 10,
    parameter int TIMEOUT = 24
) (
    input  logic           clk_ref,
    input  logic           rst_n,
    input  logic           fcnt,

    input  logic           measure_start,
    input  logic [7:0]     measure_cycles,
    input  logic           abort,
    output logic           measure_done,
    output logic [WIDTH:0] measure_count,

    input  logic           track,
    input  logic           sample_start,
    output logic           sample_done,
    output logic           sample_valid,
    output logic [WIDTH-1:0] sample_count
);

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN} window_state_t;

    window_state_t    state;
    logic [7:0]       window_timer;
    logic [4:0]       drain_timer;
    logic             discard;
    logic             enable;
    logic             seen_rise;
    logic             seen_fall;

    logic             request;
    logic             sample_pending;
    logic [4:0]       sample_timer;

    logic [WIDTH-1:0] count_rise;
    logic [WIDTH-1:0] count_fall;
    logic [WIDTH-1:0] snapshot_rise;
    logic [WIDTH-1:0] snapshot_fall;
    logic             enable_rise;
    logic             enable_fall;
    logic             done_rise;
    logic             done_fall;

    logic [1:0]       enable_rise_sync;
    logic [1:0]       enable_fall_sync;
    logic [1:0]       done_rise_sync;
    logic [1:0]       done_fall_sync;

    // fcnt domain
    noscal7_edge_counter #(.WIDTH(WIDTH)) rise_counter (
        .clk              (fcnt),
        .rst_n            (rst_n),
        .enable           (enable),
        .snapshot_request (request),
        .count            (count_rise),
        .snapshot         (snapshot_rise),
        .enable_seen      (enable_rise),
        .snapshot_done    (done_rise)
    );

    noscal7_edge_counter #(.WIDTH(WIDTH)) fall_counter (
        .clk              (~fcnt),
        .rst_n            (rst_n),
        .enable           (enable),
        .snapshot_request (request),
        .count            (count_fall),
        .snapshot         (snapshot_fall),
        .enable_seen      (enable_fall),
        .snapshot_done    (done_fall)
    );

    // handshake back to clk_ref
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable_rise_sync <= '0;
            enable_fall_sync <= '0;
            done_rise_sync   <= '0;
            done_fall_sync   <= '0;
        end else begin
            enable_rise_sync <= {enable_rise_sync[0], enable_rise};
            enable_fall_sync <= {enable_fall_sync[0], enable_fall};
            done_rise_sync   <= {done_rise_sync[0], done_rise};
            done_fall_sync   <= {done_fall_sync[0], done_fall};
        end
    end

    // windowed measurement
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            window_timer  <= '0;
            drain_timer   <= '0;
            discard       <= 1'b0;
            enable        <= 1'b0;
            seen_rise     <= 1'b0;
            seen_fall     <= 1'b0;
            measure_done  <= 1'b0;
            measure_count <= '0;
        end else begin
            measure_done <= 1'b0;
            if (enable_rise_sync[1]) seen_rise <= 1'b1;
            if (enable_fall_sync[1]) seen_fall <= 1'b1;

            case (state)
                IDLE: begin
                    enable <= track;
                    if (measure_start && !track) begin
                        state        <= OPEN;
                        enable       <= 1'b1;
                        window_timer <= measure_cycles - 1'b1;
                        discard      <= 1'b0;
                        seen_rise    <= 1'b0;
                        seen_fall    <= 1'b0;
                    end
                end

                OPEN: begin
                    window_timer <= window_timer - 1'b1;
                    if (window_timer == 0 || abort) begin
                        state       <= DRAIN;
                        enable      <= 1'b0;
                        drain_timer <= 5'(TIMEOUT - 1);
                        discard     <= abort;
                    end
                end

                DRAIN: begin
                    drain_timer <= drain_timer - 1'b1;
                    if (abort) discard <= 1'b1;

                    // The counts are frozen once both enables read low here, because each counter stops on the
                    // same fcnt edge that drops its enable. A counter whose enable never rose was not cleared
                    // and reads zero, and so does a window whose enables never fall.
                    if (!enable_rise_sync[1] && !enable_fall_sync[1]) begin
                        state         <= IDLE;
                        measure_done  <= !discard && !abort;
                        measure_count <= (seen_rise ? {1'b0, count_rise} : '0)
                                       + (seen_fall ? {1'b0, count_fall} : '0);
                    end else if (drain_timer == 0) begin
                        state         <= IDLE;
                        measure_done  <= !discard && !abort;
                        measure_count <= '0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // snapshot of the running count
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            request        <= 1'b0;
            sample_pending <= 1'b0;
            sample_timer   <= '0;
            sample_done    <= 1'b0;
            sample_valid   <= 1'b0;
            sample_count   <= '0;
        end else begin
            sample_done <= 1'b0;

            if (sample_pending) begin
                sample_timer <= sample_timer - 1'b1;
                if (done_rise_sync[1] == request && done_fall_sync[1] == request) begin
                    sample_pending <= 1'b0;
                    sample_done    <= 1'b1;
                    sample_valid   <= 1'b1;
                    sample_count   <= snapshot_rise + snapshot_fall;
                end else if (sample_timer == 0) begin
                    sample_pending <= 1'b0;
                    sample_done    <= 1'b1;
                    sample_valid   <= 1'b0;
                end
            end else if (sample_start) begin
                // Toggle only after the last request came back. A request left unanswered by a stopped fcnt
                // would otherwise be cancelled by the next toggle and return a stale snapshot.
                if (done_rise_sync[1] == request && done_fall_sync[1] == request) begin
                    request        <= !request;
                    sample_pending <= 1'b1;
                    sample_timer   <= 5'(TIMEOUT - 1);
                end else begin
                    sample_done  <= 1'b1;
                    sample_valid <= 1'b0;
                end
            end
        end
    end

endmodule

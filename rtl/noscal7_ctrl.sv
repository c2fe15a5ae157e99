// noscal7 loop controller
//
// After reset, a write of N or a start command, we hold C1 at vcm, wait for it to settle and find the band by a
// binary search on fcnt counts, taking the nearer of the two bands around the target and checking it. In mode
// cal the pump is then run up and down at the test code to measure the loop gain, and a divider turns the count
// difference into the pump code. Then the loop is released, and a running count of fcnt against N decides lock,
// or sets lol when the loop drifts off it or has not locked 32 windows after the release. The vcm buffer samples
// its offset at the end of every wait and holds it through the search and calibration, so that we measure with
// vcm at VDD/2. In fractional mode a MASH modulator clocked by fdiv adds its output to N every divider cycle from
// the release, and the band target, the gain code and the lock line all take N with its fraction.

module noscal7_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fcnt,
    input  logic       fdiv,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [4:0] band,
    output logic [5:0] pump_code,
    output logic [4:0] n_div,
    output logic       hold,
    output logic       ovr_en,
    output logic       ovr_up,
    output logic       ck_en,
    output logic       azs,
    output logic       azh,
    output logic       frac_mode,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [3:0] ADDR_CTRL          = 4'h0;
    localparam logic [3:0] ADDR_N_DIV         = 4'h1;
    localparam logic [3:0] ADDR_FIXED_CODE    = 4'h2;
    localparam logic [3:0] ADDR_TEST_CODE     = 4'h3;
    localparam logic [3:0] ADDR_K_TARGET      = 4'h4;
    localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'h5;
    localparam logic [3:0] ADDR_FRAC_LO       = 4'h6;
    localparam logic [3:0] ADDR_FRAC_HI       = 4'h7;
    localparam logic [3:0] ADDR_STATUS        = 4'h8;
    localparam logic [3:0] ADDR_BAND          = 4'h9;
    localparam logic [3:0] ADDR_PUMP_CODE     = 4'hA;
    localparam logic [3:0] ADDR_GAIN_COUNT    = 4'hB;
    localparam logic [3:0] ADDR_K_FRAC        = 4'hC;

    localparam logic [7:0] WAIT_LONG      = 8'd160;
    localparam logic [7:0] WAIT_SHORT     = 8'd48;
    localparam logic [7:0] SAMPLE_LONG    = 8'd100;
    localparam logic [7:0] SAMPLE_SHORT   = 8'd24;
    localparam logic [7:0] BAND_SETTLE    = 8'd8;
    localparam logic [7:0] GAIN_SETTLE    = 8'd16;
    localparam logic [7:0] SEARCH_WINDOW  = 8'd32;
    localparam logic [7:0] CHECK_WINDOW   = 8'd64;
    localparam logic [7:0] GAIN_WINDOW    = 8'd128;

    typedef enum logic [3:0] {
        WAIT, SEARCH_SETTLE, SEARCH_COUNT, SEARCH_CHOOSE, CHECK_SETTLE, CHECK_COUNT,
        UP_SETTLE, UP_COUNT, DOWN_SETTLE, DOWN_COUNT, DIVIDE, RELEASED
    } state_t;

    state_t      state;
    logic [7:0]  timer;
    logic        short_wait;
    logic [2:0]  bit_index;
    logic [10:0] kept_count;
    logic [10:0] rejected_count;
    logic        have_kept;
    logic        have_rejected;
    logic [10:0] up_count;
    logic        have_up;

    logic        mode_fixed;
    logic        auto_relock;
    logic [5:0]  fixed_code;
    logic [5:0]  test_code;
    logic [5:0]  pumped_code;
    logic [7:0]  k_target;
    logic        override_enable;
    logic [4:0]  override_band;
    logic [7:0]  gain_count;
    logic [4:0]  n_int;
    logic        frac_en;
    logic [7:0]  fraction_low;
    logic [15:0] fraction;
    logic [7:0]  k_frac;
    logic        modulator_run;

    logic [1:0]  reset_sync;
    logic        reset_n;

    // reset
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ck_en reaches the analog clock gate, so it comes from a flop of the synchronised domain and never from the
    // first synchroniser stage, which may be metastable. The divider and fcnt therefore start one cycle after the
    // logic leaves reset.
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) ck_en <= 1'b0;
        else          ck_en <= 1'b1;
    end

    // register writes
    logic write_ctrl;
    logic write_n;
    logic new_fraction;
    logic mode_change;
    logic start_request;
    logic lost_lock;
    logic lock_timeout;
    logic lock_failed;
    logic restart;
    logic [7:0] restart_wait;

    assign write_ctrl     = reg_we && reg_addr == ADDR_CTRL;
    assign write_n        = reg_we && reg_addr == ADDR_N_DIV;
    assign new_fraction   = reg_we && reg_addr == ADDR_FRAC_HI && frac_en;
    assign mode_change    = write_ctrl && reg_wdata[3] != frac_en;
    assign start_request  = write_ctrl && reg_wdata[0];
    assign restart        = start_request || write_n || new_fraction || mode_change
                            || (lock_failed && auto_relock);

    // The short wait is only safe when C1 sat at vcm in lock. Locked is low in a wait, so a restart there always
    // starts the long wait again.
    assign restart_wait = (locked && !lost_lock) ? WAIT_SHORT : WAIT_LONG;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            mode_fixed      <= 1'b0;
            auto_relock     <= 1'b0;
            frac_en         <= 1'b0;
            n_int           <= 5'd16;
            fixed_code      <= 6'd24;
            test_code       <= 6'd24;
            k_target        <= 8'd90;
            override_enable <= 1'b0;
            override_band   <= '0;
            fraction_low    <= '0;
            fraction        <= '0;
            k_frac          <= 8'd45;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    mode_fixed  <= reg_wdata[1];
                    auto_relock <= reg_wdata[2];
                    frac_en     <= reg_wdata[3];
                end
                ADDR_N_DIV:         n_int      <= reg_wdata[4:0];
                ADDR_FIXED_CODE:    fixed_code <= reg_wdata[5:0];
                ADDR_TEST_CODE:     test_code  <= reg_wdata[5:0];
                ADDR_K_TARGET:      k_target   <= reg_wdata;
                ADDR_BAND_OVERRIDE: begin
                    override_enable <= reg_wdata[7];
                    override_band   <= reg_wdata[4:0];
                end
                // the low byte waits in its own register until the high byte commits both
                ADDR_FRAC_LO:       fraction_low <= reg_wdata;
                ADDR_FRAC_HI:       fraction     <= {reg_wdata, fraction_low};
                ADDR_K_FRAC:        k_frac       <= reg_wdata;
                default: ;
            endcase
        end
    end

    // fcnt counter
    logic        measure_start;
    logic [7:0]  measure_cycles;
    logic        measure_done;
    logic [10:0] measure_count;
    logic        released;
    logic        sample_start;
    logic        sample_done;
    logic        sample_valid;
    logic [9:0]  sample_count;

    assign released = state == RELEASED;

    noscal7_fcnt_counter #(.WIDTH(10)) counter (
        .clk_ref        (clk_ref),
        .rst_n          (reset_n),
        .fcnt           (fcnt),
        .measure_start  (measure_start),
        .measure_cycles (measure_cycles),
        .abort          (restart),
        .measure_done   (measure_done),
        .measure_count  (measure_count),
        .track          (released),
        .sample_start   (sample_start),
        .sample_done    (sample_done),
        .sample_valid   (sample_valid),
        .sample_count   (sample_count)
    );

    always_comb begin
        measure_start  = 1'b0;
        measure_cycles = SEARCH_WINDOW;
        case (state)
            SEARCH_SETTLE: measure_start = timer == 0;
            CHECK_SETTLE: begin
                measure_start  = timer == 0;
                measure_cycles = CHECK_WINDOW;
            end
            UP_SETTLE: begin
                measure_start  = timer == 0;
                measure_cycles = GAIN_WINDOW;
            end
            DOWN_SETTLE: begin
                measure_start  = timer == 0 && have_up;
                measure_cycles = GAIN_WINDOW;
            end
            default: ;
        endcase
        if (restart) measure_start = 1'b0;
    end

    // N in fixed point
    // The same bits are N with 16 fractional bits, 4N with 14 and 8N with 13. A whole count lies above 4N exactly
    // when it lies above 4N rounded down, so the band decisions need only the top bits of the fraction.
    logic [15:0] active_fraction;
    logic [20:0] target;

    assign active_fraction = frac_mode ? fraction : 16'd0;
    assign target          = {n_int, active_fraction};

    // band decisions
    logic        above_target;
    logic [4:0]  search_next;
    logic        take_upper;
    logic [14:0] check_error;
    logic [14:0] check_distance;
    logic [18:0] check_scaled;
    logic        check_miss;

    assign above_target = measure_count > {4'b0, target[20:14]};

    always_comb begin
        search_next = band;
        if (!above_target) search_next[bit_index] = 1'b0;
        if (bit_index != 0) search_next[bit_index - 1'b1] = 1'b1;
    end

    // The count of the band found is the last kept trial and that of the band above is the last rejected one.
    // Without a rejected trial we are at band 31, and without a kept one band 0 was never counted. The rejected
    // count is at most 4N and the kept one above it, so the band above is nearer when their sum exceeds 8N.
    assign take_upper = have_kept && have_rejected
                        && {1'b0, kept_count} + {1'b0, rejected_count} > {4'b0, target[20:13]};

    // A miss of more than 8 % is 25 * |count - 8N| > 16 N, here scaled by 8, with 8N to 1/8 count.
    assign check_error    = {1'b0, measure_count, 3'b0} - {4'b0, target[20:10]};
    assign check_distance = check_error[14] ? -check_error : check_error;
    assign check_scaled   = ({4'b0, check_distance} << 4) + ({4'b0, check_distance} << 3) + {4'b0, check_distance};
    assign check_miss     = check_scaled > {7'b0, target[20:9]};

    // gain
    logic [11:0] gain_difference;
    logic        divide_start;
    logic        divide_done;
    logic [5:0]  test_used;
    logic [9:0]  n_rounded;
    logic [7:0]  gain_target;
    logic [13:0] test_gain;
    logic [22:0] scaled_gain;
    logic [18:0] product;
    logic [18:0] quotient;
    logic [18:0] rounded;

    // In fractional mode R1 is doubled, so the pump runs at half the test code to keep the same test swing.
    assign test_used       = frac_mode ? {1'b0, test_code[5:1]} : test_code;
    assign gain_difference = {1'b0, up_count} - {1'b0, measure_count};

    // N is rounded to four fractional bits. The product is divided by 16 before the division, which leaves
    // floor(product / 8D) as it was, so the divider keeps its width and integer mode its codes.
    assign n_rounded       = 10'(({1'b0, target} + 22'd2048) >> 12);
    assign gain_target     = frac_mode ? k_frac : k_target;
    assign test_gain       = pumped_code * gain_target;
    assign scaled_gain     = 23'(test_gain) * 23'(n_rounded);
    assign product         = 19'(scaled_gain >> 4);
    assign divide_start    = state == DOWN_COUNT && measure_done && !restart
                             && !gain_difference[11] && gain_difference != 0;
    assign rounded         = (quotient + 1'b1) >> 1;

    // The divider yields floor(product / 8D), and rounding that up by half gives round(product / 16D).
    noscal7_divider #(.DIVIDEND_WIDTH(19), .DIVISOR_WIDTH(14)) divider (
        .clk      (clk_ref),
        .rst_n    (reset_n),
        .start    (divide_start),
        .dividend (product),
        .divisor  ({gain_difference[10:0], 3'b000}),
        .done     (divide_done),
        .quotient (quotient)
    );

    // azs follows the wait's timer one cycle late, so it is still high in the first cycle after the wait, when azh
    // has risen. Caz keeps the offset only if the buffer holds before it stops sampling.
    logic [7:0] sample_cycles;

    assign sample_cycles = short_wait ? SAMPLE_SHORT : SAMPLE_LONG;

    // sequencer
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state          <= WAIT;
            timer          <= WAIT_LONG - 1'b1;
            short_wait     <= 1'b0;
            azs            <= 1'b0;
            azh            <= 1'b0;
            bit_index      <= '0;
            kept_count     <= '0;
            rejected_count <= '0;
            have_kept      <= 1'b0;
            have_rejected  <= 1'b0;
            up_count       <= '0;
            have_up        <= 1'b0;
            pumped_code    <= '0;
            gain_count     <= '0;
            cal_fail       <= 1'b0;
            band           <= '0;
            pump_code      <= '0;
            hold           <= 1'b1;
            ovr_en         <= 1'b1;
            ovr_up         <= 1'b1;
            frac_mode      <= 1'b0;
            modulator_run  <= 1'b0;
        end else if (restart) begin
            state         <= WAIT;
            timer         <= restart_wait - 1'b1;
            short_wait    <= restart_wait == WAIT_SHORT;
            azs           <= 1'b0;
            azh           <= 1'b0;
            gain_count    <= '0;
            cal_fail      <= 1'b0;
            pump_code     <= '0;
            hold          <= 1'b1;
            ovr_en        <= 1'b1;
            ovr_up        <= 1'b1;
            modulator_run <= 1'b0;
        end else begin
            if (timer != 0) timer <= timer - 1'b1;
            azs <= state == WAIT && timer <= sample_cycles;

            // The mode follows frac_en only in the wait, one edge or more after hold has risen, so the R1 switch
            // never moves while the loop is closed.
            if (state == WAIT) frac_mode <= frac_en;

            case (state)
                WAIT: if (timer == 0) begin
                    azh <= 1'b1;
                    if (override_enable) begin
                        state <= CHECK_SETTLE;
                        band  <= override_band;
                    end else begin
                        state         <= SEARCH_SETTLE;
                        band          <= 5'b10000;
                        bit_index     <= 3'd4;
                        have_kept     <= 1'b0;
                        have_rejected <= 1'b0;
                    end
                    timer <= BAND_SETTLE - 1'b1;
                end

                SEARCH_SETTLE: if (timer == 0) state <= SEARCH_COUNT;

                SEARCH_COUNT: if (measure_done) begin
                    if (above_target) begin
                        kept_count <= measure_count;
                        have_kept  <= 1'b1;
                    end else begin
                        rejected_count <= measure_count;
                        have_rejected  <= 1'b1;
                    end
                    band <= search_next;
                    if (bit_index == 0) begin
                        state <= SEARCH_CHOOSE;
                    end else begin
                        state     <= SEARCH_SETTLE;
                        bit_index <= bit_index - 1'b1;
                        timer     <= BAND_SETTLE - 1'b1;
                    end
                end

                SEARCH_CHOOSE: begin
                    if (take_upper) band <= band + 1'b1;
                    state <= CHECK_SETTLE;
                    timer <= BAND_SETTLE - 1'b1;
                end

                CHECK_SETTLE: if (timer == 0) state <= CHECK_COUNT;

                CHECK_COUNT: if (measure_done) begin
                    if (check_miss || mode_fixed) begin
                        state         <= RELEASED;
                        cal_fail      <= check_miss;
                        pump_code     <= fixed_code;
                        hold          <= 1'b0;
                        azh           <= 1'b0;
                        ovr_en        <= 1'b0;
                        modulator_run <= frac_mode;
                    end else begin
                        // The division uses the code the pump took here, whatever is written to test_code later.
                        state       <= UP_SETTLE;
                        pump_code   <= test_used;
                        pumped_code <= test_used;
                        ovr_up      <= 1'b1;
                        have_up     <= 1'b0;
                        timer       <= GAIN_SETTLE - 1'b1;
                    end
                end

                UP_SETTLE: if (timer == 0) begin
                    state <= UP_COUNT;
                    timer <= GAIN_WINDOW - 1'b1;
                end

                // We turn the pump round on the edge that closes the window, so the down settling overlaps the
                // handshake of the up count.
                UP_COUNT: if (timer == 0) begin
                    state  <= DOWN_SETTLE;
                    ovr_up <= 1'b0;
                    timer  <= GAIN_SETTLE - 1'b1;
                end

                DOWN_SETTLE: begin
                    if (measure_done) begin
                        up_count <= measure_count;
                        have_up  <= 1'b1;
                    end
                    if (timer == 0 && have_up) state <= DOWN_COUNT;
                end

                DOWN_COUNT: if (measure_done) begin
                    gain_count <= gain_difference[11] ? 8'd0
                                : gain_difference[10:8] != 0 ? 8'd255 : gain_difference[7:0];
                    pump_code  <= '0;
                    ovr_up     <= 1'b1;
                    if (divide_start) begin
                        state <= DIVIDE;
                    end else begin
                        state         <= RELEASED;
                        cal_fail      <= 1'b1;
                        pump_code     <= fixed_code;
                        hold          <= 1'b0;
                        azh           <= 1'b0;
                        ovr_en        <= 1'b0;
                        modulator_run <= frac_mode;
                    end
                end

                DIVIDE: if (divide_done) begin
                    state         <= RELEASED;
                    hold          <= 1'b0;
                    azh           <= 1'b0;
                    ovr_en        <= 1'b0;
                    modulator_run <= frac_mode;
                    if (rounded == 0 || rounded > 19'd63) begin
                        cal_fail  <= 1'b1;
                        pump_code <= fixed_code;
                    end else begin
                        pump_code <= rounded[5:0];
                    end
                end

                RELEASED: ;

                default: state <= WAIT;
            endcase
        end
    end

    // lock detection
    // The line holds the expected running count with 16 fractional bits, so a fraction of 4N carries from window
    // to window and the comparison rounds it. Each window adds 4N, plus 2^-16 in fractional mode for the dither's
    // half LSB, which would otherwise walk the line off a good lock by a count every 8 ms.
    logic [4:0]  lock_timer;
    logic [25:0] lock_line;
    logic [25:0] window_count;
    logic [9:0]  lock_expected;
    logic [9:0]  lock_error;
    logic [2:0]  good_windows;
    logic [5:0]  acquire_windows;
    logic        within_one;
    logic        within_two;
    logic        locking;

    assign window_count  = {3'b0, n_int, active_fraction, 1'b0, frac_mode};
    assign lock_expected = 10'((lock_line + 26'h8000) >> 16);
    assign lock_error    = sample_count - lock_expected;
    assign within_one = sample_valid && (lock_error == 10'd0 || lock_error == 10'd1 || lock_error == 10'h3FF);
    assign within_two = sample_valid && (within_one || lock_error == 10'd2 || lock_error == 10'h3FE);
    assign lost_lock  = released && sample_done && locked && !within_two;

    // A loop that has not locked by the end of the 32nd window after the release fails as a lost lock does.
    assign locking      = sample_done && !locked && within_one && good_windows == 3'd3;
    assign lock_timeout = released && sample_done && !locked && !locking && acquire_windows == 6'd31;
    assign lock_failed  = lost_lock || lock_timeout;

    // The first snapshot request must leave 32 cycles after the counter enable, which rises one cycle after the
    // release, so the start pulse is registered.
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            lock_timer      <= '0;
            sample_start    <= 1'b0;
            lock_line       <= '0;
            good_windows    <= '0;
            acquire_windows <= '0;
            locked          <= 1'b0;
            lol             <= 1'b0;
        end else begin
            sample_start <= released && !restart && lock_timer == 5'd31;

            if (!released || restart) begin
                lock_timer      <= '0;
                lock_line       <= '0;
                good_windows    <= '0;
                acquire_windows <= '0;
                locked          <= 1'b0;
            end else begin
                lock_timer <= lock_timer + 1'b1;
                if (sample_start) lock_line <= lock_line + window_count;

                // windows since the release, held at 32 once the loop has locked or timed out
                if (locked) acquire_windows <= 6'd32;
                else if (sample_done && !acquire_windows[5]) acquire_windows <= acquire_windows + 1'b1;

                // Before lock a window off the line moves the line to it, because the release carries an
                // unknown phase of up to one fdiv period (N/8 counts) that the loop takes out by slipping.
                if (sample_done) begin
                    if (locked) begin
                        if (!within_two) begin
                            locked       <= 1'b0;
                            good_windows <= '0;
                            lock_line    <= {sample_count, 16'b0};
                        end
                    end else if (within_one) begin
                        good_windows <= good_windows + 1'b1;
                        if (good_windows == 3'd3) locked <= 1'b1;
                    end else begin
                        good_windows <= '0;
                        if (sample_valid) lock_line <= {sample_count, 16'b0};
                    end
                end
            end

            if (lock_failed) lol <= 1'b1;
            else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) lol <= 1'b0;
        end
    end

    // modulator settings
    // The fdiv side reads N and the fraction from these copies, which follow the registers only while the
    // modulator is stopped and has acknowledged it, so they stand still from a release until the fdiv side has
    // seen the next restart.
    logic [4:0]  settings_n;
    logic [15:0] settings_fraction;
    logic [1:0]  run_sync;
    logic [1:0]  run_seen_sync;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            settings_n        <= 5'd16;
            settings_fraction <= '0;
            run_seen_sync     <= '0;
        end else begin
            run_seen_sync <= {run_seen_sync[0], run_sync[1]};
            if (!modulator_run && !run_seen_sync[1]) begin
                settings_n        <= n_int;
                settings_fraction <= fraction;
            end
        end
    end

    // fdiv domain
    // fdiv is stopped while ck_en is low, so the synchronised reset is always released with fdiv still and every
    // input here at its reset value. The run request passes two flops, and the modulator runs from the third edge
    // after it rises. While it is clear its output follows settings_n without a synchroniser. That copy changes
    // only in a wait, with the loop held, so a wrong modulus for one cycle there is harmless.
    // The modulator's output flop drives n_div in both modes, because the divider needs the new modulus within
    // 400 ps of fdiv and a mode multiplexer after the flop left no room for the clock tree.
    always_ff @(posedge fdiv or negedge reset_n) begin
        if (!reset_n) run_sync <= '0;
        else          run_sync <= {run_sync[0], modulator_run};
    end

    noscal7_dsm modulator (
        .clk      (fdiv),
        .rst_n    (reset_n),
        .run      (run_sync[1]),
        .n_int    (settings_n),
        .fraction (settings_fraction),
        .n_div    (n_div)
    );

    // register reads
    logic [2:0] phase;

    always_comb begin
        case (state)
            WAIT:                                      phase = 3'd0;
            SEARCH_SETTLE, SEARCH_COUNT, SEARCH_CHOOSE: phase = 3'd1;
            CHECK_SETTLE, CHECK_COUNT:                 phase = 3'd2;
            UP_SETTLE, UP_COUNT, DOWN_SETTLE, DOWN_COUNT: phase = 3'd3;
            DIVIDE:                                    phase = 3'd4;
            RELEASED:                                  phase = 3'd5;
            default:                                   phase = 3'd0;
        endcase
    end

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:          reg_rdata = {4'b0, frac_en, auto_relock, mode_fixed, 1'b0};
            ADDR_N_DIV:         reg_rdata = {3'b0, n_int};
            ADDR_FIXED_CODE:    reg_rdata = {2'b0, fixed_code};
            ADDR_TEST_CODE:     reg_rdata = {2'b0, test_code};
            ADDR_K_TARGET:      reg_rdata = k_target;
            ADDR_BAND_OVERRIDE: reg_rdata = {override_enable, 2'b0, override_band};
            ADDR_FRAC_LO:       reg_rdata = fraction[7:0];
            ADDR_FRAC_HI:       reg_rdata = fraction[15:8];
            ADDR_STATUS:        reg_rdata = {1'b0, phase, frac_mode, cal_fail, lol, locked};
            ADDR_BAND:          reg_rdata = {3'b0, band};
            ADDR_PUMP_CODE:     reg_rdata = {2'b0, pump_code};
            ADDR_GAIN_COUNT:    reg_rdata = gain_count;
            ADDR_K_FRAC:        reg_rdata = k_frac;
            default:            reg_rdata = 8'h00;
        endcase
    end

endmodule

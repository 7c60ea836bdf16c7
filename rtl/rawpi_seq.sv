// Start-up sequencer: band search, lock detection, band tracking and failure.
module rawpi_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:1] samples,        // t1 to t4, synchronised
    input  logic       trip_hi,        // vmon flags, synchronised
    input  logic       trip_lo,
    input  logic       window_up,
    input  logic       window_down,
    input  logic       force_band,
    input  logic [2:0] forced_band,
    input  logic       restart,
    output logic [2:0] band,
    output logic       preset,
    output logic       cp_en,
    output logic       locked,
    output logic       search_failed,
    output logic       lock_lost       // one cycle when lock is lost
);

    // TIMING IN LOGIC CYCLES
    localparam int PROBE_WAIT        = 8;
    localparam int PROBE_VOTES       = 4;
    localparam int SHORT_VOTES       = 3;    // of PROBE_VOTES, for a probe to read short
    localparam int LOCK_COUNT        = 32;
    localparam int LOCK_TIMEOUT      = 256;
    localparam int ATTEMPTS          = 4;
    localparam int WRONG_COUNT       = 4;
    localparam int HARMONIC_COUNT    = 4;
    localparam int TRIP_COUNT        = 32;
    localparam int FORCED_TRIP_COUNT = 4;
    localparam int WINDOW_COUNT      = 8;

    typedef enum logic [2:0] {
        START,
        SEARCH,
        LOCK_WAIT,
        LOCKED,
        PARKED
    } state_t;

    state_t     state, state_next;
    logic [7:0] timer, timer_next;
    logic [1:0] step, step_next;           // 0 to 2 binary search, 3 band 0 check
    logic [2:0] result, result_next;
    logic [2:0] votes, votes_next;
    logic [1:0] attempts, attempts_next;
    logic [2:0] band_next;
    logic       failed_next;
    logic       lost_next;

    // CONSECUTIVE COUNTS
    logic [4:0] good_count, good_next;
    logic [1:0] wrong_count, wrong_next;
    logic [1:0] harmonic_count, harmonic_next;
    logic [4:0] trip_count, trip_next;
    logic [2:0] up_count, up_next;
    logic [2:0] down_count, down_next;

    logic short_now;
    logic wrong_now;
    logic trip_now;
    logic good_now;

    // A probe reads short only when all four taps sample low, which is exact for
    // any delay below four periods.
    assign short_now = samples == 4'b0000;
    assign wrong_now = samples[3:1] != 3'b000;
    assign trip_now  = trip_hi || trip_lo;
    assign good_now  = !wrong_now && !trip_now;

    logic lock_seen;
    logic harmonic_seen;
    logic wrong_seen;
    logic trip_seen;
    logic forced_trip_seen;
    logic up_seen;
    logic down_seen;

    assign lock_seen        = good_now && good_count == 5'(LOCK_COUNT - 1);
    assign harmonic_seen    = samples[2] && harmonic_count == 2'(HARMONIC_COUNT - 1);
    assign wrong_seen       = wrong_now && wrong_count == 2'(WRONG_COUNT - 1);
    assign trip_seen        = trip_now && trip_count == 5'(TRIP_COUNT - 1);
    assign forced_trip_seen = trip_now && trip_count >= 5'(FORCED_TRIP_COUNT - 1);
    assign up_seen          = window_up && up_count == 3'(WINDOW_COUNT - 1);
    assign down_seen        = window_down && down_count == 3'(WINDOW_COUNT - 1);

    // NEXT STATE
    logic [2:0] total_votes;
    logic       probe_short;
    logic       restart_search;
    logic       release_loop;
    logic       attempt_failed;
    logic       park;
    logic       track;

    assign total_votes = votes + {2'b00, short_now};
    assign probe_short = total_votes >= 3'(SHORT_VOTES);

    always_comb begin
        state_next     = state;
        timer_next     = timer;
        step_next      = step;
        result_next    = result;
        votes_next     = votes;
        attempts_next  = attempts;
        band_next      = band;
        failed_next    = search_failed;
        lost_next      = 1'b0;
        restart_search = 1'b0;
        release_loop   = 1'b0;
        attempt_failed = 1'b0;
        park           = 1'b0;
        track          = 1'b0;

        case (state)
            START: restart_search = 1'b1;

            SEARCH: begin
                timer_next = timer + 8'd1;
                if (force_band) begin
                    band_next = forced_band;
                    if (timer == 8'(PROBE_WAIT - 1))
                        release_loop = 1'b1;
                end else if (timer >= 8'(PROBE_WAIT)) begin
                    votes_next = total_votes;
                    if (timer == 8'(PROBE_WAIT + PROBE_VOTES - 1)) begin
                        timer_next = 8'd0;
                        votes_next = 3'd0;
                        case (step)
                            2'd0: begin
                                result_next = {probe_short, 2'b00};
                                band_next   = {probe_short, 2'b10};
                                step_next   = 2'd1;
                            end
                            2'd1: begin
                                result_next = {result[2], probe_short, 1'b0};
                                band_next   = {result[2], probe_short, 1'b1};
                                step_next   = 2'd2;
                            end
                            2'd2: begin
                                result_next = {result[2:1], probe_short};
                                band_next   = {result[2:1], probe_short};
                                // Band 0 was never probed, so it gets a probe of its own.
                                if ({result[2:1], probe_short} == 3'd0)
                                    step_next = 2'd3;
                                else
                                    release_loop = 1'b1;
                            end
                            default: begin
                                if (probe_short)
                                    release_loop = 1'b1;
                                else
                                    park = 1'b1;
                            end
                        endcase
                    end
                end
            end

            LOCK_WAIT: begin
                timer_next = timer + 8'd1;
                if (force_band && (harmonic_seen || forced_trip_seen))
                    park = 1'b1;
                else if (lock_seen) begin
                    state_next    = LOCKED;
                    attempts_next = 2'd0;
                end else if (harmonic_seen || timer == 8'(LOCK_TIMEOUT - 1))
                    attempt_failed = 1'b1;
                else
                    track = !force_band && (up_seen || down_seen);
            end

            LOCKED: begin
                if (force_band && (harmonic_seen || forced_trip_seen)) begin
                    park      = 1'b1;
                    lost_next = 1'b1;
                end else if (wrong_seen || trip_seen) begin
                    restart_search = 1'b1;
                    lost_next      = 1'b1;
                end else
                    track = !force_band && (up_seen || down_seen);
            end

            default: ;  // PARKED waits for a restart
        endcase

        // BAND TRACKING
        // up asks for a shorter band and down for a longer one. The lock wait tracks
        // too, because a tap edge inside the samplers' metastable window can read
        // short for a band whose delay at the preset is slightly above half a period,
        // and the loop would then need vctrl above the preset.
        if (track) begin
            if (up_seen) begin
                if (band != 3'd0)
                    band_next = band - 3'd1;
            end else if (band != 3'd7)
                band_next = band + 3'd1;
        end

        if (attempt_failed) begin
            if (attempts == 2'(ATTEMPTS - 1))
                park = 1'b1;
            else begin
                attempts_next  = attempts + 2'd1;
                restart_search = 1'b1;
            end
        end

        if (release_loop) begin
            state_next = LOCK_WAIT;
            timer_next = 8'd0;
        end

        if (park) begin
            state_next  = PARKED;
            failed_next = 1'b1;
        end

        if (restart) begin
            restart_search = 1'b1;
            attempts_next  = 2'd0;
            failed_next    = 1'b0;
        end

        if (restart_search) begin
            state_next  = SEARCH;
            timer_next  = 8'd0;
            step_next   = 2'd0;
            result_next = 3'd0;
            votes_next  = 3'd0;
            band_next   = force_band ? forced_band : 3'd4;
        end
    end

    // Every consecutive count starts again in a new state, and the lock and window
    // counts also after a band step.
    logic fresh;

    assign fresh = state_next != state || restart_search;

    always_comb begin
        good_next     = good_now ? good_count + 5'd1 : 5'd0;
        wrong_next    = !wrong_now ? 2'd0 : (wrong_count == 2'd3 ? wrong_count : wrong_count + 2'd1);
        harmonic_next = !samples[2] ? 2'd0 : (harmonic_count == 2'd3 ? harmonic_count : harmonic_count + 2'd1);
        trip_next     = !trip_now ? 5'd0 : (trip_count == 5'd31 ? trip_count : trip_count + 5'd1);
        up_next       = window_up ? up_count + 3'd1 : 3'd0;
        down_next     = window_down ? down_count + 3'd1 : 3'd0;

        if (fresh) begin
            wrong_next    = 2'd0;
            harmonic_next = 2'd0;
            trip_next     = 5'd0;
        end
        if (fresh || track) begin
            good_next = 5'd0;
            up_next   = 3'd0;
            down_next = 3'd0;
        end
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= START;
            timer          <= 8'd0;
            step           <= 2'd0;
            result         <= 3'd0;
            votes          <= 3'd0;
            attempts       <= 2'd0;
            band           <= 3'd0;
            preset         <= 1'b1;
            cp_en          <= 1'b0;
            locked         <= 1'b0;
            search_failed  <= 1'b0;
            lock_lost      <= 1'b0;
            good_count     <= 5'd0;
            wrong_count    <= 2'd0;
            harmonic_count <= 2'd0;
            trip_count     <= 5'd0;
            up_count       <= 3'd0;
            down_count     <= 3'd0;
        end else begin
            state          <= state_next;
            timer          <= timer_next;
            step           <= step_next;
            result         <= result_next;
            votes          <= votes_next;
            attempts       <= attempts_next;
            band           <= band_next;
            preset         <= state_next != LOCK_WAIT && state_next != LOCKED;
            cp_en          <= state_next == LOCK_WAIT || state_next == LOCKED;
            locked         <= state_next == LOCKED;
            search_failed  <= failed_next;
            lock_lost      <= lost_next;
            good_count     <= good_next;
            wrong_count    <= wrong_next;
            harmonic_count <= harmonic_next;
            trip_count     <= trip_next;
            up_count       <= up_next;
            down_count     <= down_next;
        end
    end

endmodule

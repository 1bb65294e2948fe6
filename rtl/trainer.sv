module trainer #(
    parameter logic [3:0] SCAN_WORDS = 4'd10,
    parameter logic [3:0] LOCK_WORDS = 4'd8
) (
    input  logic        wclk,
    input  logic        rst,
    input  logic        start,
    // a start with calibrate_only set calibrates the driver and ends, keeping the receiver's codes
    input  logic        calibrate_only,
    input  logic        vref_ready,
    output logic        zq_start,
    output logic        zq_abort,
    input  logic        zq_done,
    input  logic        zq_pd_timeout,
    input  logic        zq_pu_timeout,
    output logic        eye_start,
    output logic        eye_abort,
    input  logic        eye_done,
    input  logic [1:0]  eye_failure,
    output logic        burst_request,
    input  logic        burst_accepted,
    input  logic        burst_done,
    input  logic        marker_found,
    input  logic [7:0]  marker_position,
    input  logic [15:0] word_errors,
    output logic        latency_write,
    output logic [7:0]  latency,
    output logic        commit,
    output logic        busy,
    output logic        done,
    output logic [3:0]  error,
    output logic [15:0] error_flags,
    output logic [15:0] check_errors,
    output logic [15:0] cycles,
    output logic [2:0]  phase
);

    localparam logic [3:0] VREF_TIMEOUT = 4'd1;
    localparam logic [3:0] ZQ_PD_SEARCH = 4'd2;
    localparam logic [3:0] ZQ_PU_SEARCH = 4'd3;
    localparam logic [3:0] ZQ_TIMEOUT = 4'd4;
    localparam logic [3:0] EYE_TIMEOUT = 4'd8;
    localparam logic [3:0] LOCK_MISSING = 4'd9;
    localparam logic [3:0] LOCK_TIMEOUT = 4'd10;
    localparam logic [3:0] CHECK_ERRORS = 4'd11;
    localparam logic [3:0] CHECK_TIMEOUT = 4'd12;

    localparam logic [3:0] LOCK_TRIES = 4'd8;
    localparam logic [3:0] CHECK_BURSTS = 4'd8;

    // Phase limits follow from the training bursts: a burst of W words with its request and
    // drain takes at most 2W + 24 wclk. The eye scan's 288 points (128 delay codes twice, 32
    // VREF codes) each take two bursts, and a VREF point waits 64 wclk more for the ladder
    // (26,102 wclk at ten words, typical model). A quarter is added for the eye scan, and the
    // lock and the check have twice their bursts' time.
    localparam int SCAN_CLOCKS = 2 * SCAN_WORDS + 24;
    localparam int LOCK_CLOCKS = 2 * LOCK_WORDS + 24;
    localparam int EYE_CLOCKS = 288 * 2 * SCAN_CLOCKS + 32 * 64;
    localparam logic [15:0] EYE_LIMIT = 16'(EYE_CLOCKS + EYE_CLOCKS / 4);
    localparam logic [15:0] LOCK_LIMIT = 16'(2 * LOCK_TRIES * LOCK_CLOCKS);
    localparam logic [15:0] CHECK_LIMIT = 16'(2 * CHECK_BURSTS * LOCK_CLOCKS);

    typedef enum logic [2:0] {IDLE, VREF, ZQ, EYE, LOCK, CHECK, FINISH} phase_t;

    phase_t      state;
    logic [15:0] timer;
    logic [15:0] limit;
    logic [3:0]  tries;
    logic        requested;
    logic        only_zq;
    logic        seen;
    logic [7:0]  seen_position;

    assign phase = state;

    // phase limits
    always_comb begin
        case (state)
            VREF: limit = 16'd512;
            ZQ: limit = 16'd14336;
            EYE: limit = EYE_LIMIT;
            LOCK: limit = LOCK_LIMIT;
            CHECK: limit = CHECK_LIMIT;
            default: limit = 16'hffff;
        endcase
    end

    function automatic logic [15:0] flag(input logic [3:0] code);
        return 16'd1 << code;
    endfunction

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            state <= IDLE;
            timer <= '0;
            tries <= '0;
            requested <= 1'b0;
            only_zq <= 1'b0;
            seen <= 1'b0;
            seen_position <= '0;
            zq_start <= 1'b0;
            zq_abort <= 1'b0;
            eye_start <= 1'b0;
            eye_abort <= 1'b0;
            burst_request <= 1'b0;
            latency_write <= 1'b0;
            latency <= '0;
            commit <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            error <= '0;
            error_flags <= '0;
            check_errors <= '0;
            cycles <= '0;
        end else begin
            zq_start <= 1'b0;
            zq_abort <= 1'b0;
            eye_start <= 1'b0;
            eye_abort <= 1'b0;
            latency_write <= 1'b0;
            commit <= 1'b0;
            if (burst_accepted)
                burst_request <= 1'b0;
            if (busy && cycles != 16'hffff)
                cycles <= cycles + 16'd1;
            if (state != IDLE && state != FINISH)
                timer <= timer + 16'd1;

            case (state)
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        error <= '0;
                        error_flags <= '0;
                        check_errors <= '0;
                        cycles <= '0;
                        timer <= '0;
                        only_zq <= calibrate_only;
                        state <= VREF;
                    end
                end

                VREF: begin
                    if (vref_ready) begin
                        zq_start <= 1'b1;
                        timer <= '0;
                        state <= ZQ;
                    end else if (timer == limit) begin
                        error <= VREF_TIMEOUT;
                        error_flags <= flag(VREF_TIMEOUT);
                        state <= FINISH;
                    end
                end

                // A search time-out is recorded and training goes on with the previous driver
                // codes. Driver codes found are committed with the others at the end, after a
                // clean check or a calibration alone, so that any later error leaves the codes
                // that training started from.
                ZQ: begin
                    if (zq_done) begin
                        error_flags <= error_flags | (zq_pd_timeout ? flag(ZQ_PD_SEARCH) : 16'd0)
                                       | (zq_pu_timeout ? flag(ZQ_PU_SEARCH) : 16'd0);
                        if (error == 4'd0)
                            error <= zq_pd_timeout ? ZQ_PD_SEARCH : zq_pu_timeout ? ZQ_PU_SEARCH : 4'd0;
                        timer <= '0;
                        if (only_zq) begin
                            commit <= 1'b1;
                            state <= FINISH;
                        end else begin
                            eye_start <= 1'b1;
                            state <= EYE;
                        end
                    end else if (timer == limit) begin
                        zq_abort <= 1'b1;
                        error <= (error == 4'd0) ? ZQ_TIMEOUT : error;
                        error_flags <= error_flags | flag(ZQ_TIMEOUT);
                        state <= FINISH;
                    end
                end

                EYE: begin
                    if (eye_done) begin
                        timer <= '0;
                        tries <= '0;
                        requested <= 1'b0;
                        seen <= 1'b0;
                        if (eye_failure != 2'd0) begin
                            error <= (error == 4'd0) ? 4'd4 + 4'(eye_failure) : error;
                            error_flags <= error_flags | flag(4'd4 + 4'(eye_failure));
                            state <= FINISH;
                        end else begin
                            state <= LOCK;
                        end
                    end else if (timer == limit) begin
                        eye_abort <= 1'b1;
                        error <= (error == 4'd0) ? EYE_TIMEOUT : error;
                        error_flags <= error_flags | flag(EYE_TIMEOUT);
                        state <= FINISH;
                    end
                end

                // the lock needs the marker at the same bit in two bursts running, because a
                // receive pipeline longer than the gap still holds the previous burst's last bits
                LOCK: begin
                    if (timer == limit) begin
                        error <= (error == 4'd0) ? LOCK_TIMEOUT : error;
                        error_flags <= error_flags | flag(LOCK_TIMEOUT);
                        state <= FINISH;
                    end else if (!requested) begin
                        burst_request <= 1'b1;
                        requested <= 1'b1;
                    end else if (burst_done) begin
                        requested <= 1'b0;
                        tries <= tries + 4'd1;
                        seen <= marker_found;
                        seen_position <= marker_position;
                        if (marker_found && seen && marker_position == seen_position) begin
                            latency <= marker_position - 8'd16;
                            latency_write <= 1'b1;
                            timer <= '0;
                            tries <= '0;
                            state <= CHECK;
                        end else if (tries == LOCK_TRIES - 4'd1) begin
                            error <= (error == 4'd0) ? LOCK_MISSING : error;
                            error_flags <= error_flags | flag(LOCK_MISSING);
                            state <= FINISH;
                        end
                    end
                end

                CHECK: begin
                    if (timer == limit) begin
                        error <= (error == 4'd0) ? CHECK_TIMEOUT : error;
                        error_flags <= error_flags | flag(CHECK_TIMEOUT);
                        state <= FINISH;
                    end else if (!requested) begin
                        burst_request <= 1'b1;
                        requested <= 1'b1;
                    end else if (burst_done) begin
                        requested <= 1'b0;
                        tries <= tries + 4'd1;
                        check_errors <= (check_errors > 16'hffff - word_errors) ? 16'hffff : check_errors + word_errors;
                        if (tries == CHECK_BURSTS - 4'd1) begin
                            if (check_errors != 16'd0 || word_errors != 16'd0) begin
                                error <= (error == 4'd0) ? CHECK_ERRORS : error;
                                error_flags <= error_flags | flag(CHECK_ERRORS);
                            end else begin
                                commit <= 1'b1;
                            end
                            state <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    burst_request <= 1'b0;
                    requested <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

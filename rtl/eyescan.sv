module eyescan #(
    parameter logic [3:0] SCAN_WORDS = 4'd10
) (
    input  logic        wclk,
    input  logic        rst,
    input  logic        start,
    input  logic        abort,
    input  logic        vref_ready,
    output logic        burst_request,
    input  logic        burst_accepted,
    input  logic        burst_done,
    input  logic        check_locked,
    input  logic [15:0] check_errors,
    input  logic [15:0] check_compared,
    output logic        active,
    output logic [6:0]  dly_code,
    output logic [4:0]  vref_code,
    output logic        done,
    output logic [1:0]  failure,
    output logic [6:0]  first_delay,
    output logic [4:0]  vref_low,
    output logic [4:0]  vref_high,
    output logic [7:0]  eye_width
);

    // The first delay sweep runs at VDDQ/4 (the reset code) whatever the VREF register holds,
    // because from a code outside the eye that sweep and every retraining after it would fail.
    localparam logic [4:0] FIRST_VREF = 5'd8;

    typedef enum logic [2:0] {IDLE, SETTLE, POINT, SCAN, ESTIMATE, PLACE, CHOOSE, FINISH} state_t;
    typedef enum logic [1:0] {DELAY_FIRST, VREF_SWEEP, DELAY_SECOND} sweep_t;

    state_t       state;
    sweep_t       sweep;
    logic [127:0] pass;
    logic [6:0]   point;
    logic [6:0]   timer;
    logic         requested, flushed, finished;
    logic [7:0]   last_point;
    logic [6:0]   check_at, point_end;
    logic         point_pass, point_judged;

    // run scan
    logic [7:0]   index;
    logic         previous;
    logic [7:0]   run_start;
    logic         bit_here;
    logic [7:0]   run_length;
    logic [7:0]   best_start, best_end, best_length;
    logic [7:0]   eye_start, eye_end, eye_length;
    logic [7:0]   left_run, right_run;
    logic [7:0]   edge_start, edge_end;
    logic         have_edge;
    logic [7:0]   pass_count;

    // a delay sweep's pass runs shorter than EYE_MIN codes are read as failing, because inside
    // a transition one burst can pass by chance and would otherwise be taken as a whole eye
    localparam int EYE_MIN = 6;
    logic [127+2*(EYE_MIN-1):0] padded;
    logic [127+EYE_MIN-1:0]     solid;
    logic [127:0]               opened;

    // with one whole transition and no whole eye in range, the UI lies between the longer
    // partial eye plus the transition and UNIT_MAX codes, so half their mean is stepped from
    // the transition towards the longer side
    // the line spans at least 1.18 UI at the fast corner (1,478 ps of half band and 790 ps of
    // full band, schematic), so one UI takes at most 108 codes
    localparam int UNIT_MAX = 108;
    logic [8:0]   unit_low, unit_estimate, unit;
    logic signed [10:0] edge_sum, from_edge;
    logic [6:0]   chosen, placed;

    assign last_point = (sweep == VREF_SWEEP) ? 8'd31 : 8'd127;
    assign check_at = (sweep == VREF_SWEEP) ? 7'd64 : 7'd2;
    assign point_end = (sweep == VREF_SWEEP) ? 7'd127 : 7'd63;
    assign point_pass = check_locked && check_errors == 16'd0
                        && check_compared >= {7'd0, SCAN_WORDS, 4'd0} - 16'd32;
    assign point_judged = state == POINT && !abort && burst_done && requested && flushed;

    // every point of a sweep is judged before the sweep's scan reads it, so the store has no reset
    always_ff @(posedge wclk) begin
        if (point_judged)
            pass[point] <= point_pass;
    end

    assign padded = {{(EYE_MIN-1){1'b1}}, pass, {(EYE_MIN-1){1'b1}}};

    always_comb begin
        for (int i = 0; i < 128 + EYE_MIN - 1; i++)
            solid[i] = &padded[i +: EYE_MIN];
        for (int i = 0; i < 128; i++)
            opened[i] = |solid[i +: EYE_MIN];
    end

    assign bit_here = (index > last_point) ? !previous
                      : (sweep == VREF_SWEEP) ? pass[index[6:0]] : opened[index[6:0]];
    assign run_length = index - run_start;

    assign unit_low = 9'((left_run > right_run) ? left_run : right_run) + 9'(edge_end - edge_start) + 9'd1;
    assign unit_estimate = (unit_low >= 9'(UNIT_MAX)) ? unit_low : (unit_low + 9'(UNIT_MAX)) >> 1;
    assign edge_sum = $signed({3'b000, edge_start}) + $signed({3'b000, edge_end});
    assign from_edge = (right_run >= left_run) ? (edge_sum + $signed({2'b00, unit})) >>> 1
                                               : (edge_sum - $signed({2'b00, unit})) >>> 1;

    always_comb begin
        if (eye_length != 8'd0)
            chosen = 7'((eye_start + eye_end) >> 1);
        else if (have_edge)
            chosen = (from_edge < 0) ? 7'd0 : (from_edge > 11'sd127) ? 7'd127 : 7'(from_edge);
        else
            chosen = 7'((best_start + best_end) >> 1);
    end

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            state <= IDLE;
            sweep <= DELAY_FIRST;
            point <= '0;
            timer <= '0;
            requested <= 1'b0;
            flushed <= 1'b0;
            finished <= 1'b0;
            burst_request <= 1'b0;
            active <= 1'b0;
            dly_code <= '0;
            vref_code <= '0;
            done <= 1'b0;
            failure <= '0;
            first_delay <= '0;
            vref_low <= '0;
            vref_high <= '0;
            eye_width <= '0;
            index <= '0;
            previous <= 1'b0;
            run_start <= '0;
            best_start <= '0;
            best_end <= '0;
            best_length <= '0;
            eye_start <= '0;
            eye_end <= '0;
            eye_length <= '0;
            left_run <= '0;
            right_run <= '0;
            edge_start <= '0;
            edge_end <= '0;
            have_edge <= 1'b0;
            pass_count <= '0;
            unit <= '0;
            placed <= '0;
        end else begin
            done <= 1'b0;
            if (burst_accepted)
                burst_request <= 1'b0;

            if (abort && state != IDLE) begin
                active <= 1'b0;
                burst_request <= 1'b0;
                failure <= 2'd0;
                state <= IDLE;
            end else case (state)
                // active falls a wclk after done, once the codes found are held, so
                // that the slice's VREF and delay codes never go back to the old ones between
                IDLE: begin
                    active <= 1'b0;
                    if (start) begin
                        active <= 1'b1;
                        failure <= '0;
                        vref_code <= FIRST_VREF;
                        dly_code <= '0;
                        sweep <= DELAY_FIRST;
                        point <= '0;
                        timer <= '0;
                        state <= SETTLE;
                    end
                end

                // a VREF change takes three wclk to reach the settling monitor
                SETTLE: begin
                    if (timer != 7'd3)
                        timer <= timer + 7'd1;
                    else if (vref_ready) begin
                        timer <= '0;
                        requested <= 1'b0;
                        flushed <= 1'b0;
                        finished <= 1'b0;
                        state <= POINT;
                    end
                end

                POINT: begin
                    if (timer != 7'd127)
                        timer <= timer + 7'd1;
                    if (timer == check_at && !requested) begin
                        if (vref_ready) begin
                            burst_request <= 1'b1;
                            requested <= 1'b1;
                        end else begin
                            timer <= timer;
                        end
                    end
                    // the first burst of a point is not judged, because a receive pipeline
                    // longer than the gap still holds bits sampled at the previous point
                    if (burst_done && requested && !flushed) begin
                        flushed <= 1'b1;
                        burst_request <= 1'b1;
                    end
                    if (point_judged)
                        finished <= 1'b1;
                    if (timer >= point_end && finished) begin
                        timer <= '0;
                        requested <= 1'b0;
                        flushed <= 1'b0;
                        finished <= 1'b0;
                        if ({1'b0, point} == last_point) begin
                            index <= '0;
                            state <= SCAN;
                        end else begin
                            point <= point + 7'd1;
                            if (sweep == VREF_SWEEP)
                                vref_code <= vref_code + 5'd1;
                            else
                                dly_code <= dly_code + 7'd1;
                        end
                    end
                end

                // the earliest whole eye is kept, because the lead and flush bytes cover at most
                // eight UI of strobe delay
                SCAN: begin
                    index <= index + 8'd1;
                    if (index == 8'd0) begin
                        previous <= bit_here;
                        run_start <= '0;
                        best_length <= '0;
                        eye_length <= '0;
                        left_run <= '0;
                        right_run <= '0;
                        have_edge <= 1'b0;
                        pass_count <= '0;
                    end else if (bit_here != previous || index > last_point) begin
                        previous <= bit_here;
                        run_start <= index;
                        if (previous) begin
                            pass_count <= pass_count + run_length;
                            if (run_length > best_length) begin
                                best_start <= run_start;
                                best_end <= index - 8'd1;
                                best_length <= run_length;
                            end
                            if (run_start != 8'd0 && index <= last_point && eye_length == 8'd0) begin
                                eye_start <= run_start;
                                eye_end <= index - 8'd1;
                                eye_length <= run_length;
                            end
                            if (run_start == 8'd0)
                                left_run <= run_length;
                            if (index > last_point)
                                right_run <= run_length;
                        end else if (run_start != 8'd0 && index <= last_point && !have_edge) begin
                            edge_start <= run_start;
                            edge_end <= index - 8'd1;
                            have_edge <= 1'b1;
                        end
                    end
                    if (index > last_point)
                        state <= ESTIMATE;
                end

                // three wclk for the choice, to keep the arithmetic out of one cycle
                ESTIMATE: begin
                    unit <= unit_estimate;
                    state <= PLACE;
                end

                PLACE: begin
                    placed <= chosen;
                    state <= CHOOSE;
                end

                CHOOSE: begin
                    timer <= '0;
                    point <= '0;
                    state <= SETTLE;
                    case (sweep)
                        DELAY_FIRST: begin
                            if (best_length == 8'd0) begin
                                failure <= 2'd1;
                                state <= FINISH;
                            end
                            dly_code <= placed;
                            first_delay <= placed;
                            vref_code <= '0;
                            sweep <= VREF_SWEEP;
                        end
                        VREF_SWEEP: begin
                            if (best_length == 8'd0) begin
                                failure <= 2'd2;
                                state <= FINISH;
                            end
                            vref_code <= 5'((best_start + best_end) >> 1);
                            vref_low <= best_start[4:0];
                            vref_high <= best_end[4:0];
                            dly_code <= '0;
                            sweep <= DELAY_SECOND;
                        end
                        default: begin
                            if (best_length == 8'd0)
                                failure <= 2'd3;
                            dly_code <= placed;
                            eye_width <= pass_count;
                            state <= FINISH;
                        end
                    endcase
                end

                FINISH: begin
                    done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

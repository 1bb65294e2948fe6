module zqcal (
    input  logic       wclk,
    input  logic       rst,
    input  logic       start,
    input  logic       abort,
    input  logic       cmp,
    input  logic       vref_ready,
    input  logic       line_free,
    input  logic [6:0] pu_now,
    input  logic [6:0] pd_now,
    output logic       busy,
    output logic       active,
    output logic       zq_hi,
    output logic       pull_up,
    output logic [6:0] pu_code,
    output logic [6:0] pd_code,
    output logic       write,
    output logic       done,
    output logic       pd_timeout,
    output logic       pu_timeout,
    output logic [7:0] pd_steps,
    output logic [7:0] pu_steps
);

    // 24 wclk a step
    localparam logic [4:0] SETTLE = 5'd16;
    localparam logic [3:0] VOTES = 4'd8;
    localparam logic [8:0] STEP_LIMIT = 9'd256;

    typedef enum logic [2:0] {IDLE, PREPARE, SETTLING, VOTING, FINISH} state_t;

    state_t     state;
    logic [4:0] wait_count;
    logic [3:0] votes, ones;
    logic [8:0] steps;
    logic       last_up;
    logic [6:0] code, moved, pu_saved, pd_saved;
    logic       want_up, majority;

    // majority vote and direction
    assign majority = (ones + (cmp ? 4'd1 : 4'd0)) >= 4'd5;
    assign want_up = pull_up ? !majority : majority;
    assign zq_hi = !pull_up;
    assign code = pull_up ? pu_code : pd_code;
    assign moved = (want_up && code != 7'd127) ? code + 7'd1 : (!want_up && code != 7'd0) ? code - 7'd1 : code;

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            state <= IDLE;
            busy <= 1'b0;
            active <= 1'b0;
            pull_up <= 1'b0;
            pu_code <= '0;
            pd_code <= '0;
            pu_saved <= '0;
            pd_saved <= '0;
            write <= 1'b0;
            done <= 1'b0;
            pd_timeout <= 1'b0;
            pu_timeout <= 1'b0;
            pd_steps <= '0;
            pu_steps <= '0;
            wait_count <= '0;
            votes <= '0;
            ones <= '0;
            steps <= '0;
            last_up <= 1'b0;
        end else begin
            write <= 1'b0;
            done <= 1'b0;
            if (abort && state != IDLE) begin
                pu_code <= pu_saved;
                pd_code <= pd_saved;
                busy <= 1'b0;
                active <= 1'b0;
                pull_up <= 1'b0;
                state <= IDLE;
            end else case (state)
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        pull_up <= 1'b0;
                        pu_saved <= pu_now;
                        pd_saved <= pd_now;
                        pu_code <= pu_now;
                        pd_code <= pd_now;
                        pd_timeout <= 1'b0;
                        pu_timeout <= 1'b0;
                        steps <= '0;
                        wait_count <= '0;
                        state <= PREPARE;
                    end
                end

                // VREF settles before the bench resistor is connected, so that the wait is not
                // counted in a phase
                PREPARE: begin
                    if (wait_count != 5'd3) begin
                        wait_count <= wait_count + 5'd1;
                    end else if (vref_ready && line_free) begin
                        active <= 1'b1;
                        wait_count <= '0;
                        state <= SETTLING;
                    end
                end

                SETTLING: begin
                    if (wait_count == SETTLE - 5'd1 && vref_ready) begin
                        votes <= '0;
                        ones <= '0;
                        state <= VOTING;
                    end else if (wait_count != SETTLE - 5'd1) begin
                        wait_count <= wait_count + 5'd1;
                    end
                end

                VOTING: begin
                    if (votes != VOTES - 4'd1) begin
                        votes <= votes + 4'd1;
                        ones <= ones + (cmp ? 4'd1 : 4'd0);
                    end else begin
                        steps <= steps + 9'd1;
                        wait_count <= '0;
                        state <= SETTLING;
                        if (steps != 9'd0 && want_up != last_up) begin
                            // vote turned
                            state <= FINISH;
                        end else if (steps == STEP_LIMIT - 9'd1) begin
                            if (pull_up)
                                pu_timeout <= 1'b1;
                            else
                                pd_timeout <= 1'b1;
                            state <= FINISH;
                        end else begin
                            last_up <= want_up;
                            if (pull_up)
                                pu_code <= moved;
                            else
                                pd_code <= moved;
                        end
                    end
                end

                FINISH: begin
                    if (!pull_up) begin
                        pd_steps <= (steps > 9'd255) ? 8'd255 : steps[7:0];
                        pull_up <= 1'b1;
                        steps <= '0;
                        wait_count <= '0;
                        state <= SETTLING;
                    end else begin
                        // a time-out in either search restores both codes and writes neither
                        pu_steps <= (steps > 9'd255) ? 8'd255 : steps[7:0];
                        if (pd_timeout || pu_timeout) begin
                            pu_code <= pu_saved;
                            pd_code <= pd_saved;
                        end
                        busy <= 1'b0;
                        active <= 1'b0;
                        pull_up <= 1'b0;
                        write <= !(pd_timeout || pu_timeout);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

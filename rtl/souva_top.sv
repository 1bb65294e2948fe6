module souva_top (
    input  logic         wclk,
    input  logic         rst,

    // user side
    input  logic [15:0]  tx_word,
    input  logic         tx_valid,
    output logic         tx_ready,      // tx_word is taken where tx_valid and tx_ready are both high
    output logic [15:0]  rx_word,
    output logic         rx_valid,
    input  logic         rx_request,    // one-wclk pulse asks the partner for user words
    output logic         rx_busy,

    // partner slice
    input  logic         peer_burst,    // one-wclk pulse from the partner's burst
    input  logic         peer_burst_prbs, // high with peer_burst for PRBS7 words, a wclk more for the seed
    output logic         burst,
    output logic         burst_prbs,
    input  logic         peer_quiet,    // the partner takes no burst request: idle or entering it
    output logic         quiet,

    // training
    input  logic         train_start,
    output logic         train_busy,
    output logic         train_done,
    output logic [3:0]   train_error,

    // registers
    input  logic [4:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,

    input  logic         speed_half,

    // analog slice
    output logic [7:0]   txd,
    output logic         tx_en,
    output logic         dqs_en,
    output logic [6:0]   pu_code,
    output logic [6:0]   pd_code,
    output logic         odt_en,
    output logic [4:0]   vref_code,
    output logic         rx_en,
    output logic         gate_en,
    output logic [2:0]   gate_delay,
    output logic [127:0] dly_units,
    output logic         band,
    output logic         cal,
    output logic         zq_en,
    output logic         zq_hi,
    input  logic [7:0]   rxd,
    input  logic         rclk,
    input  logic         cmp
);

    localparam logic [6:0] SEED = 7'h7f;
    // Training bursts have lengths of their own, so that no BURST_WORDS setting moves the
    // trainer's phase limits. An eye-scan burst of ten words leaves at least 128 checked bits
    // after the lead and a word that the latency cuts, a whole PRBS7 period. Lock and check
    // bursts restart at the seed and must end before the marker comes round 127 bits later.
    localparam logic [3:0] SCAN_WORDS = 4'd10;
    localparam logic [3:0] LOCK_WORDS = 4'd8;

    // rotation lock pattern, second word of a seeded burst
    function automatic logic [15:0] second_word(input logic [6:0] seed);
        logic [6:0] s;
        logic [15:0] out;
        s = seed;
        out = '0;
        for (int i = 0; i < 32; i++) begin
            if (i >= 16)
                out[i - 16] = s[6];
            s = {s[5:0], s[6] ^ s[5]};
        end
        return out;
    endfunction

    localparam logic [15:0] MARKER = second_word(SEED);

    // registers
    logic        idle, odt_off, calibrate_only;
    logic [3:0]  burst_words;
    logic [6:0]  reg_pu, reg_pd, reg_dly;
    logic [4:0]  reg_vref;
    logic [7:0]  latency;
    logic [3:0]  gate_word_full, gate_word_half, gate_word;
    logic [2:0]  gate_delay_full, gate_delay_half;
    logic [15:0] status;

    // training
    logic        vref_ready;
    logic        zq_start, zq_abort, zq_busy, zq_active, zq_pull_up, zq_hi_phase, zq_write, zq_done;
    logic        zq_pd_timeout, zq_pu_timeout;
    logic [6:0]  zq_pu, zq_pd;
    logic [7:0]  pd_steps, pu_steps;
    logic        eye_start, eye_abort, eye_active, eye_done, eye_request;
    logic [1:0]  eye_failure;
    logic [6:0]  eye_dly, first_delay;
    logic [4:0]  eye_vref, vref_low, vref_high;
    logic [7:0]  eye_width;
    logic        trainer_request, latency_write, commit;
    logic [7:0]  latency_found;
    logic [15:0] error_flags, check_errors, train_cycles;
    logic [2:0]  phase;

    // codes held through training
    logic        driver_held, eye_held, latency_held, driver_trial, eye_trial, latency_trial;
    logic [6:0]  held_pu, held_pd, held_dly;
    logic [4:0]  held_vref;
    logic [7:0]  rx_latency;

    // power
    logic        awake, asleep, partner_quiet, idle_refused, train_allowed;
    logic        burst_ready, user_refused;
    logic [7:0]  power_status;

    // bursts
    logic        user_pending, train_request;
    logic        accepted, rx_done, restart;
    logic        odt_on, tx_busy;
    logic [15:0] word_errors;

    // receive path
    logic [7:0]  fifo_data;
    logic        fifo_valid;
    logic [15:0] rebuilt;
    logic        rebuilt_valid;
    logic        marker_found;
    logic [7:0]  marker_position;
    logic        check_locked;
    logic [15:0] check_bit_errors, check_compared;

    // rst is asserted asynchronously and released two wclk later, on a wclk edge. The assertions
    // at the end also sample wclk_rst on wclk.
    /* verilator lint_off SYNCASYNCNET */
    logic        wclk_rst;
    /* verilator lint_on SYNCASYNCNET */

    reset_sync #(.STAGES(2)) wclk_reset (.clk(wclk), .rst_in(rst), .rst_out(wclk_rst));

    assign band = speed_half;
    assign gate_word = speed_half ? gate_word_half : gate_word_full;

    regs registers (
        .wclk(wclk), .rst(wclk_rst), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .zq_write(commit && driver_held), .zq_pu(held_pu), .zq_pd(held_pd),
        .eye_write(commit && eye_held), .eye_dly(held_dly), .eye_vref(held_vref),
        .latency_write(commit && latency_held), .latency_found(rx_latency),
        .status(status), .error_flags(error_flags), .check_errors(check_errors), .train_cycles(train_cycles),
        .first_delay(first_delay), .vref_low(vref_low), .vref_high(vref_high), .eye_width(eye_width),
        .pd_steps(pd_steps), .pu_steps(pu_steps), .power(power_status), .idle_refused(idle_refused),
        .idle(idle), .odt_off(odt_off), .calibrate_only(calibrate_only), .burst_words(burst_words), .pu_code(reg_pu), .pd_code(reg_pd),
        .vref_code(reg_vref), .dly_code(reg_dly), .latency(latency),
        .gate_word_full(gate_word_full), .gate_delay_full(gate_delay_full),
        .gate_word_half(gate_word_half), .gate_delay_half(gate_delay_half)
    );

    assign status = {1'b0, phase, train_error, marker_found, awake, zq_active, tx_busy, rx_busy, vref_ready,
                     train_done, train_busy};

    vref_settle settle (.wclk(wclk), .rst(wclk_rst), .vref_code(vref_code), .ready(vref_ready));

    trainer #(.SCAN_WORDS(SCAN_WORDS), .LOCK_WORDS(LOCK_WORDS)) training (
        .wclk(wclk), .rst(wclk_rst), .start(train_start && train_allowed), .calibrate_only(calibrate_only), .vref_ready(vref_ready && awake),
        .zq_start(zq_start), .zq_abort(zq_abort), .zq_done(zq_done),
        .zq_pd_timeout(zq_pd_timeout), .zq_pu_timeout(zq_pu_timeout),
        .eye_start(eye_start), .eye_abort(eye_abort), .eye_done(eye_done), .eye_failure(eye_failure),
        .burst_request(trainer_request), .burst_accepted(accepted && train_request), .burst_done(rx_done),
        .marker_found(marker_found), .marker_position(marker_position), .word_errors(word_errors),
        .latency_write(latency_write), .latency(latency_found), .commit(commit),
        .busy(train_busy), .done(train_done), .error(train_error), .error_flags(error_flags),
        .check_errors(check_errors), .cycles(train_cycles), .phase(phase)
    );

    zqcal calibration (
        .wclk(wclk), .rst(wclk_rst), .start(zq_start), .abort(zq_abort), .cmp(cmp), .vref_ready(vref_ready && awake),
        .line_free(!tx_busy && !rx_busy), .pu_now(reg_pu), .pd_now(reg_pd), .busy(zq_busy), .active(zq_active),
        .zq_hi(zq_hi_phase), .pull_up(zq_pull_up),
        .pu_code(zq_pu), .pd_code(zq_pd), .write(zq_write), .done(zq_done),
        .pd_timeout(zq_pd_timeout), .pu_timeout(zq_pu_timeout), .pd_steps(pd_steps), .pu_steps(pu_steps)
    );

    eyescan #(.SCAN_WORDS(SCAN_WORDS)) scan (
        .wclk(wclk), .rst(wclk_rst), .start(eye_start), .abort(eye_abort), .vref_ready(vref_ready),
        .burst_request(eye_request), .burst_accepted(accepted && train_request), .burst_done(rx_done),
        .check_locked(check_locked), .check_errors(check_bit_errors), .check_compared(check_compared),
        .active(eye_active), .dly_code(eye_dly), .vref_code(eye_vref), .done(eye_done), .failure(eye_failure),
        .first_delay(first_delay), .vref_low(vref_low), .vref_high(vref_high), .eye_width(eye_width)
    );

    power idle_control (
        .wclk(wclk), .rst(wclk_rst), .request(idle), .training(train_busy || zq_busy || eye_active),
        .train_start(train_start), .rx_busy(rx_busy), .tx_busy(tx_busy), .peer_burst(peer_burst),
        .peer_quiet(peer_quiet), .user_refused(user_refused), .user_accepted(accepted && !train_request),
        .refused(idle_refused), .train_allowed(train_allowed), .rx_en(rx_en), .awake(awake), .asleep(asleep),
        .quiet(quiet), .partner_quiet(partner_quiet), .status(power_status)
    );

    assign train_request = trainer_request || eye_request;
    assign burst_ready = awake && vref_ready && !zq_busy && !tx_busy;
    // A user request is refused, not held, while the partner is quiet. The gate opens a fixed
    // time after this slice takes a request, so the partner cannot hold it through its own wake,
    // and a request held here would start a burst whenever the partner woke, long after the host
    // stopped waiting. Training requests are held, and the trainer's phase limits end them.
    assign user_refused = user_pending && !train_request && !rx_busy && burst_ready && partner_quiet;

    always_ff @(posedge wclk or posedge wclk_rst) begin
        if (wclk_rst)
            user_pending <= 1'b0;
        else if (rx_request)
            user_pending <= 1'b1;
        else if ((accepted && !train_request) || user_refused)
            user_pending <= 1'b0;
    end

    // every burst, a user's too, waits for VREF to settle after reset or a jump of its code
    rx_burst #(.SEED(SEED), .SCAN_WORDS(SCAN_WORDS), .LOCK_WORDS(LOCK_WORDS)) receive (
        .wclk(wclk), .rst(wclk_rst), .request(train_request || user_pending), .request_prbs(train_request),
        .request_seed(trainer_request),
        .allowed(burst_ready && !partner_quiet), .accepted(accepted),
        .burst_words(burst_words), .gate_word(gate_word), .latency(rx_latency),
        .word_in(rebuilt), .word_in_valid(rebuilt_valid),
        .burst(burst), .burst_prbs(burst_prbs), .gate_en(gate_en), .odt_on(odt_on), .restart(restart),
        .busy(rx_busy), .done(rx_done), .rx_word(rx_word), .rx_valid(rx_valid),
        .word_errors(word_errors)
    );

    rx_fifo fifo (
        .rclk(rclk), .rxd(rxd), .wclk(wclk), .rst(wclk_rst), .restart(restart), .data(fifo_data), .valid(fifo_valid)
    );

    gearbox_rx unpack (
        .wclk(wclk), .rst(wclk_rst), .restart(accepted), .data(fifo_data), .valid(fifo_valid),
        .rotation(rx_latency[3:0]), .marker(MARKER), .word(rebuilt), .word_valid(rebuilt_valid),
        .marker_found(marker_found), .marker_position(marker_position)
    );

    prbs_check bit_check (
        .clk(wclk), .rst(wclk_rst), .restart(accepted), .data(fifo_data), .valid(fifo_valid),
        .locked(check_locked), .errors(check_bit_errors), .compared(check_compared)
    );

    gearbox_tx #(.SEED(SEED), .SCAN_WORDS(SCAN_WORDS), .LOCK_WORDS(LOCK_WORDS)) transmit (
        .wclk(wclk), .rst(wclk_rst), .peer_burst(peer_burst), .peer_burst_prbs(peer_burst_prbs),
        .allowed(!rx_busy && !zq_busy && !asleep), .burst_words(burst_words), .cal(zq_active), .cal_ones(zq_pull_up),
        .tx_word(tx_word), .tx_valid(tx_valid), .tx_ready(tx_ready),
        .txd(txd), .tx_en(tx_en), .dqs_en(dqs_en), .busy(tx_busy)
    );

    // Codes found in training drive the slice and the receive path while it runs, and the
    // registers take them all together only on the trainer's commit. An error drops them, so
    // the slice goes back to the registers' codes, those that training started from.
    always_ff @(posedge wclk or posedge wclk_rst) begin
        if (wclk_rst) begin
            driver_held <= 1'b0;
            eye_held <= 1'b0;
            latency_held <= 1'b0;
            held_pu <= '0;
            held_pd <= '0;
            held_vref <= '0;
            held_dly <= '0;
        end else if (!train_busy) begin
            driver_held <= 1'b0;
            eye_held <= 1'b0;
            latency_held <= 1'b0;
        end else begin
            if (zq_write) begin
                driver_held <= 1'b1;
                held_pu <= zq_pu;
                held_pd <= zq_pd;
            end
            if (eye_done && eye_failure == 2'd0) begin
                eye_held <= 1'b1;
                held_vref <= eye_vref;
                held_dly <= eye_dly;
            end
            if (latency_write)
                latency_held <= 1'b1;
        end
    end

    assign driver_trial = driver_held && train_busy;
    assign eye_trial = eye_held && train_busy;
    assign latency_trial = latency_held && train_busy;

    // the receive path takes the latency found straight from the trainer, because the first
    // check burst reads it on the next wclk
    always_ff @(posedge wclk or posedge wclk_rst) begin
        if (wclk_rst)
            rx_latency <= '0;
        else if (latency_write)
            rx_latency <= latency_found;
        else if (!latency_trial)
            rx_latency <= latency;
    end

    // static codes to the slice
    always_ff @(posedge wclk or posedge wclk_rst) begin
        if (wclk_rst) begin
            pu_code <= 7'd64;
            pd_code <= 7'd64;
            vref_code <= 5'd8;
            dly_units <= '0;
            gate_delay <= 3'd4;
            odt_en <= 1'b0;
            cal <= 1'b0;
            zq_en <= 1'b0;
            zq_hi <= 1'b0;
        end else begin
            pu_code <= zq_active ? zq_pu : driver_trial ? held_pu : reg_pu;
            pd_code <= zq_active ? zq_pd : driver_trial ? held_pd : reg_pd;
            vref_code <= zq_busy ? 5'd16 : eye_active ? eye_vref : eye_trial ? held_vref : reg_vref;
            for (int i = 0; i < 128; i++)
                dly_units[i] <= (7'(i) < (eye_active ? eye_dly : eye_trial ? held_dly : reg_dly));
            gate_delay <= speed_half ? gate_delay_half : gate_delay_full;
            odt_en <= odt_on && !odt_off && !zq_busy;
            cal <= zq_active;
            zq_en <= zq_active;
            zq_hi <= zq_active && zq_hi_phase;
        end
    end

    // the slice's codes go straight from the eye scan's to the held ones when the scan ends
    logic handed;

    always_ff @(posedge wclk or posedge wclk_rst) begin
        if (wclk_rst)
            handed <= 1'b0;
        else
            handed <= eye_done && eye_failure == 2'd0;
    end

    always @(posedge wclk) begin
        if (handed) begin
            assert (vref_code == held_vref) else $error("souva_top: VREF code %0d after the eye scan, %0d found",
                                                        vref_code, held_vref);
            assert (dly_units == (128'd1 << held_dly) - 128'd1)
                else $error("souva_top: delay units %h after the eye scan, code %0d found", dly_units, held_dly);
        end
    end

    always @(posedge wclk) begin
        if (!wclk_rst) begin
            assert (!(tx_en && gate_en)) else $error("souva_top: driving while the gate is open");
            assert (!(cal && (gate_en || odt_en))) else $error("souva_top: gate or termination on in calibration");
        end
    end

endmodule

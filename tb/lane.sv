`timescale 1ps/1fs

module lane;

    localparam int A = 0;
    localparam int B = 1;
    localparam int BACKSTOP_CK800 = 8;

    localparam logic [4:0] MODE = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] ERROR_FLAGS = 5'h02;
    localparam logic [4:0] CHECK_ERRORS = 5'h03;
    localparam logic [4:0] BURST_WORDS = 5'h04;
    localparam logic [4:0] PU_CODE = 5'h05;
    localparam logic [4:0] PD_CODE = 5'h06;
    localparam logic [4:0] VREF_CODE = 5'h07;
    localparam logic [4:0] DLY_CODE = 5'h08;
    localparam logic [4:0] RX_LATENCY = 5'h09;
    localparam logic [4:0] GATE_FULL = 5'h0a;
    localparam logic [4:0] GATE_HALF = 5'h0b;
    localparam logic [4:0] ZQ_STEPS = 5'h10;
    localparam logic [4:0] POWER = 5'h11;

    // POWER bits
    localparam int IDLE = 0;
    localparam int ENTERING = 1;
    localparam int WAKING = 2;
    localparam int IDLE_REFUSED = 3;
    localparam int TRAINING_REFUSED = 4;
    localparam int PARTNER_REFUSED = 5;
    localparam int PARTNER_ASKED = 6;
    localparam int PARTNER_QUIET = 7;

    localparam logic [2:0] PHASE_ZQ = 3'd2;
    localparam logic [2:0] PHASE_EYE = 3'd3;
    localparam logic [2:0] PHASE_LOCK = 3'd4;
    localparam logic [2:0] PHASE_CHECK = 3'd5;
    localparam int PRBS_PERIOD = 127;

    // the logic's wait after reset and after a VREF jump of more than one code
    localparam int VREF_SETTLE = 256;
    // wclk from rst falling to the logic leaving reset, through its reset synchroniser
    localparam int RESET_RELEASE = 2;
    // the eye scan's wait at each VREF point
    localparam int VREF_POINT = 64;

    // bench clock and resets
    logic        ck800 = 1'b0;
    real         ck800_half = 625.0;
    bit          clock_on = 1'b0;
    logic        divider_rst = 1'b0;
    logic [1:0]  rst = 2'b11;
    logic        speed_half = 1'b0;

    // per slice, index A or B
    logic [1:0]  cmp, burst, burst_prbs, quiet;
    logic [1:0]  train_start = 2'b00, train_busy, train_done;
    logic [3:0]  train_error [0:1];
    logic [4:0]  reg_addr [0:1];
    logic [15:0] reg_wdata [0:1];
    logic [1:0]  reg_we = 2'b00;
    logic [15:0] reg_rdata [0:1];
    logic [15:0] tx_word [0:1];
    logic [1:0]  tx_valid = 2'b00, tx_ready;
    logic [15:0] rx_word [0:1];
    logic [1:0]  rx_valid, rx_request = 2'b00, rx_busy;
    logic [7:0]  rxd [0:1];
    logic [7:0]  rxd_model [0:1];
    logic [7:0]  inject [0:1];
    logic [7:0]  extra_latency [0:1];
    logic [24:0] link [0:1];
    logic [63:0] lines_txd [0:1];
    logic [63:0] lines_rxd [0:1];

    // slice outputs of the logic
    logic [7:0]   txd [0:1];
    logic [1:0]   tx_en, dqs_en, odt_en, rx_en, gate_en, band, cal, zq_en, zq_hi;
    logic [6:0]   pu_code [0:1];
    logic [6:0]   pd_code [0:1];
    logic [4:0]   vref_code [0:1];
    logic [2:0]   gate_delay [0:1];
    logic [127:0] dly_units [0:1];

    // checks of the running case
    string case_name = "none";
    int    checks = 0;
    int    failures = 0;
    // read only away from the rising edge, because it counts in a process of its own
    int    wclk_count = 0;
    int    wclk_limit = 0;
    int    ck800_count = 0;
    bit    verbose = 0;

    initial
        verbose = $test$plusargs("verbose");

    // user words: sent by one slice, received by the other
    logic [15:0] sent [$];
    logic [15:0] received [$];
    logic [31:0] word_state = 32'h1f2e3d4c;

    initial begin
        for (int s = 0; s < 2; s++) begin
            reg_addr[s] = STATUS;
            reg_wdata[s] = '0;
            tx_word[s] = '0;
            inject[s] = '0;
            extra_latency[s] = '0;
        end
    end

    for (genvar s = 0; s < 2; s++) begin : side
        logic word_clock, receive_clock;

        souva_top top (
            .wclk(word_clock), .rst(rst[s]),
            .tx_word(tx_word[s]), .tx_valid(tx_valid[s]), .tx_ready(tx_ready[s]),
            .rx_word(rx_word[s]), .rx_valid(rx_valid[s]), .rx_request(rx_request[s]), .rx_busy(rx_busy[s]),
            .peer_burst(burst[1 - s]), .peer_burst_prbs(burst_prbs[1 - s]),
            .burst(burst[s]), .burst_prbs(burst_prbs[s]), .peer_quiet(quiet[1 - s]), .quiet(quiet[s]),
            .train_start(train_start[s]), .train_busy(train_busy[s]), .train_done(train_done[s]),
            .train_error(train_error[s]),
            .reg_addr(reg_addr[s]), .reg_wdata(reg_wdata[s]), .reg_we(reg_we[s]), .reg_rdata(reg_rdata[s]),
            .speed_half(speed_half),
            .txd(txd[s]), .tx_en(tx_en[s]), .dqs_en(dqs_en[s]), .pu_code(pu_code[s]), .pd_code(pd_code[s]),
            .odt_en(odt_en[s]), .vref_code(vref_code[s]), .rx_en(rx_en[s]), .gate_en(gate_en[s]),
            .gate_delay(gate_delay[s]), .dly_units(dly_units[s]), .band(band[s]), .cal(cal[s]),
            .zq_en(zq_en[s]), .zq_hi(zq_hi[s]),
            .rxd(rxd[s]), .rclk(receive_clock), .cmp(cmp[s])
        );

        // the word clocks start from different divider states, as in the transistor lane
        souva_slice #(.DIVIDER_START(s == A ? 2'b10 : 2'b01)) model (
            .ck800(ck800), .rst(divider_rst), .wclk(word_clock),
            .txd(txd[s]), .lines_txd(lines_txd[s]), .tx_en(tx_en[s]), .dqs_en(dqs_en[s]),
            .pu_code(pu_code[s]), .pd_code(pd_code[s]), .odt_en(odt_en[s]), .vref_code(vref_code[s]),
            .rx_en(rx_en[s]), .gate_en(gate_en[s]), .gate_delay(gate_delay[s]), .dly_units(dly_units[s]),
            .band(band[s]), .cal(cal[s]), .zq_en(zq_en[s]), .zq_hi(zq_hi[s]),
            .rx_latency(extra_latency[s]),
            .rxd(rxd_model[s]), .lines_rxd(lines_rxd[s]), .rclk(receive_clock), .cmp(cmp[s]),
            .link_out(link[s]), .link_in(link[1 - s])
        );

        assign rxd[s] = rxd_model[s] ^ inject[s];

        // The other lines carry PRBS7 of their own seeds; line 3 is the logic's own txd. One
        // period of each line's sequence is kept twice over, so that a byte is one part-select.
        logic [2*PRBS_PERIOD-1:0] pattern [0:7];
        int phase = 0;

        initial
            for (int line = 0; line < 8; line++) begin
                logic [6:0] state;
                state = 7'(8'h35 + 8'(line) * 8'h1d + 8'(s) * 8'h4b) | 7'h01;
                for (int n = 0; n < 2 * PRBS_PERIOD; n++) begin
                    pattern[line][n] = line == 3 ? 1'b0 : state[6];
                    state = {state[5:0], state[6] ^ state[5]};
                end
            end

        always @(posedge word_clock) begin
            logic [63:0] bytes;
            for (int line = 0; line < 8; line++)
                bytes[8 * line +: 8] = pattern[line][phase +: 8];
            phase = (phase + 8) % PRBS_PERIOD;
            lines_txd[s] <= bytes;
        end
    end

    initial
        for (int s = 0; s < 2; s++)
            lines_txd[s] = '0;

    // one scalar net per clock, so that an edge of one slice never wakes a wait on the other
    wire wclk_a = side[A].word_clock;
    wire wclk_b = side[B].word_clock;
    wire rclk_b = side[B].receive_clock;

    task automatic tick(input int s);
        if (s == A)
            @(posedge wclk_a);
        else
            @(posedge wclk_b);
    endtask

    // bench clock
    always begin
        wait (clock_on);
        #(ck800_half) ck800 = ~ck800;
    end

    always @(posedge ck800) begin
        ck800_count++;
        if (wclk_limit > 0 && ck800_count > BACKSTOP_CK800 * wclk_limit + 1000) begin
            check(0, $sformatf("word clock stopped: %0d ck800 periods without the case ending", ck800_count));
            abort_case();
        end
    end

    always @(posedge wclk_b) begin
        wclk_count++;
        if (wclk_limit > 0 && wclk_count > wclk_limit) begin
            check(0, $sformatf("case still running after %0d wclk", wclk_limit));
            abort_case();
        end
    end

    // checks

    // slice_name and phase assign their result, because Icarus refuses a return in a function of
    // this module that a task of the bench calls inside a fork
    function automatic string slice_name(input int s);
        slice_name = s == A ? "A" : "B";
    endfunction

    function automatic bit unknown(input logic [255:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok)
            failures++;
        assert (ok) $display("PASS %s: %s", case_name, what);
        else $display("FAIL %s: %s", case_name, what);
    endtask

    task automatic finish_case();
        $display("DONE %s checks = %0d failures = %0d", case_name, checks, failures);
        $finish;
    endtask

    // a case stopped by its count of clocks has not reached its end
    task automatic abort_case();
        $display("ABORT %s after %0d wclk", case_name, wclk_count);
        $finish;
    endtask

    task automatic begin_case(input string name, input int limit);
        case_name = name;
        wclk_limit = limit;
    endtask

    // clock and reset

    task automatic start_clock(input bit half);
        speed_half = half;
        ck800_half = half ? 1250.0 : 625.0;
        clock_on = 1'b1;
    endtask

    // one reset releases both dividers, then each logic is held in reset for eight wclk, the
    // last two by its own synchroniser
    task automatic reset_lane();
        logic [15:0] gate;
        divider_rst = 1'b1;
        rst = 2'b11;
        repeat (4) @(posedge ck800);
        divider_rst <= 1'b0;
        repeat (8 - RESET_RELEASE) @(posedge wclk_b);
        rst <= 2'b00;
        repeat (1 + RESET_RELEASE) @(posedge wclk_b);

        // a trial gate constant for both slices, by hand only; the benches run the reset values
        if ($value$plusargs("gate_full=%h", gate))
            for (int s = 0; s < 2; s++)
                reg_write(s, GATE_FULL, gate);
        if ($value$plusargs("gate_half=%h", gate))
            for (int s = 0; s < 2; s++)
                reg_write(s, GATE_HALF, gate);
    endtask

    // a bench resistor of 1 Tohm stands for an open one and keeps the model in calibration mode
    task automatic open_bench_resistor(input int s);
        if (s == A)
            side[A].model.r_bench = 1.0e12;
        else
            side[B].model.r_bench = 1.0e12;
    endtask

    task automatic wait_wclk(input int s, input int count);
        repeat (count) tick(s);
    endtask

    // registers

    task automatic reg_write(input int s, input logic [4:0] address, input logic [15:0] value);
        tick(s);
        reg_addr[s] <= address;
        reg_wdata[s] <= value;
        reg_we[s] <= 1'b1;
        tick(s);
        reg_we[s] <= 1'b0;
        reg_addr[s] <= STATUS;
    endtask

    task automatic reg_read(input int s, input logic [4:0] address, output logic [15:0] value);
        tick(s);
        reg_addr[s] <= address;
        tick(s);
        value = reg_rdata[s];
        reg_addr[s] <= STATUS;
    endtask

    function automatic logic [2:0] phase(input int s);
        phase = reg_addr[s] == STATUS ? reg_rdata[s][14:12] : 3'd7;
    endfunction

    // training: wclk from the edge that takes train_start to the edge that raises train_done

    task automatic train(input int s, input int limit, output int clocks);
        tick(s);
        train_start[s] <= 1'b1;
        tick(s);
        train_start[s] <= 1'b0;
        clocks = 0;
        do begin
            tick(s);
            clocks++;
        end while (train_done[s] !== 1'b1 && clocks <= limit);
        clocks = clocks - 1;
    endtask

    // driver calibration alone (MODE bit 2, calibrate_only): the VREF wait and both driver
    // searches, keeping the receiver's codes; MODE returns to 0 after it
    localparam logic [15:0] CALIBRATE_ONLY = 16'h0004;

    task automatic calibrate(input int s, input int limit, output int clocks);
        reg_write(s, MODE, CALIBRATE_ONLY);
        train(s, limit, clocks);
        reg_write(s, MODE, 16'h0000);
    endtask

    // strobe path delay of a slice at a delay code, from the model's own table, s
    function automatic real strobe_delay(input int s, input int code);
        if (s == A)
            return side[A].model.strobe_rise[band[A] * 128 + code];
        return side[B].model.strobe_rise[band[B] * 128 + code];
    endfunction

    function automatic real unit_interval();
        return ck800_half * 1.0e-12;
    endfunction

    function automatic int thermometer_count(input logic [127:0] units);
        int count = 0;
        for (int k = 0; k < 128; k++)
            count += units[k];
        return count;
    endfunction

    // user words

    function automatic logic [15:0] next_word();
        word_state ^= word_state << 13;
        word_state ^= word_state >> 17;
        word_state ^= word_state << 5;
        return word_state[15:0];
    endfunction

    int sender = A;
    int receiver = B;

    for (genvar s = 0; s < 2; s++) begin : user
        always @(posedge side[s].word_clock) begin
            if (sender == s && tx_valid[s] && tx_ready[s] === 1'b1) begin
                sent.push_back(tx_word[s]);
                if (verbose)
                    $display("word sent %h at wclk %0d", tx_word[s], wclk_count);
                tx_word[s] <= next_word();
            end
            if (receiver == s && rx_valid[s] === 1'b1) begin
                received.push_back(rx_word[s]);
                if (verbose)
                    $display("word received %h at wclk %0d", rx_word[s], wclk_count);
            end
        end
    end

    // bursts of user words from one slice to the other; returns the words that differ
    task automatic transfer(input int from, input int bursts, output int wrong, output int words);
        logic [15:0] length;
        int limit;
        sender = from;
        receiver = 1 - from;
        sent.delete();
        received.delete();
        tick(from);
        tx_word[from] <= next_word();
        tx_valid[from] <= 1'b1;
        for (int k = 0; k < bursts; k++) begin
            tick(receiver);
            rx_request[receiver] <= 1'b1;
            tick(receiver);
            rx_request[receiver] <= 1'b0;
            // a request may wait for VREF to settle before its burst starts
            limit = 0;
            do begin
                tick(receiver);
                limit++;
            end while (rx_busy[receiver] !== 1'b1 && limit < VREF_SETTLE + 64);
            do begin
                tick(receiver);
                limit++;
            end while (rx_busy[receiver] !== 1'b0 && limit < VREF_SETTLE + 256);
        end
        wait_wclk(receiver, 4);
        tx_valid[from] <= 1'b0;
        words = received.size();
        wrong = (sent.size() > received.size()) ? sent.size() - received.size() : received.size() - sent.size();
        for (int k = 0; k < received.size() && k < sent.size(); k++)
            if (received[k] !== sent[k])
                wrong++;
    endtask

    // a slice's codes: pu, pd, VREF, gate delay, delay units and the latency register
    function automatic logic [157:0] slice_codes(input int s);
        if (s == A)
            return {pu_code[A], pd_code[A], vref_code[A], gate_delay[A], dly_units[A], side[A].top.registers.latency};
        return {pu_code[B], pd_code[B], vref_code[B], gate_delay[B], dly_units[B], side[B].top.registers.latency};
    endfunction

    // codes that differ, one a field; drive_only counts pu and pd alone
    function automatic int codes_changed(input logic [157:0] earlier, input logic [157:0] later,
                                         input bit drive_only);
        int count;
        count = (earlier[157:151] !== later[157:151]) + (earlier[150:144] !== later[150:144]);
        if (!drive_only)
            count += (earlier[143:139] !== later[143:139]) + (earlier[138:136] !== later[138:136])
                     + (earlier[135:8] !== later[135:8]) + (earlier[7:0] !== later[7:0]);
        return count;
    endfunction

    // every wclk that a slice spends idle (rx_en low), and those on which it drives or opens its gate
    int idle_clocks [0:1] = '{0, 0};
    int idle_driven [0:1] = '{0, 0};

    task automatic watch_idle(input int s);
        if (rx_en[s] === 1'b0) begin
            idle_clocks[s]++;
            if (tx_en[s] !== 1'b0 || dqs_en[s] !== 1'b0 || gate_en[s] !== 1'b0)
                idle_driven[s]++;
        end
    endtask

    always @(posedge wclk_a)
        watch_idle(A);

    always @(posedge wclk_b)
        watch_idle(B);

    // Both slices enter idle, and on one wclk edge both take the exit request and slice B asks for
    // a burst, on an even or odd wclk count. clocks counts slice B's wclk from that edge to the
    // edge on which gearbox_rx delivers the first word equal to the first one sent, or is
    // EXIT_GIVE_UP when none does. changed counts the codes of both drivers and of B's receiver
    // that idle moved, and wrong the words of the burst that are wrong or missing.
    localparam int EXIT_GIVE_UP = 256;

    task automatic idle_exit(input int parity, output int clocks, output int changed, output int wrong);
        logic [157:0] earlier [0:1];
        logic [15:0] first;
        bit delivered;
        int limit;

        for (int s = 0; s < 2; s++)
            earlier[s] = slice_codes(s);
        reg_write(A, MODE, 16'h0001);
        reg_write(B, MODE, 16'h0001);
        if (verbose)
            $display("idle entry at wclk %0d", wclk_count);
        wait_wclk(B, 64);
        do
            @(negedge wclk_b);
        while (wclk_count % 2 != parity);

        sender = A;
        receiver = B;
        sent.delete();
        received.delete();
        first = next_word();
        tx_word[A] <= first;
        tx_valid[A] <= 1'b1;
        for (int s = 0; s < 2; s++) begin
            reg_addr[s] <= MODE;
            reg_wdata[s] <= 16'h0000;
            reg_we[s] <= 1'b1;
        end
        rx_request[B] <= 1'b1;
        @(posedge wclk_b);
        if (verbose)
            $display("idle exit at wclk %0d", wclk_count);
        for (int s = 0; s < 2; s++) begin
            reg_we[s] <= 1'b0;
            reg_addr[s] <= STATUS;
        end
        rx_request[B] <= 1'b0;

        clocks = 0;
        delivered = 1'b0;
        while (!delivered && clocks < EXIT_GIVE_UP) begin
            @(posedge wclk_b);
            clocks++;
            @(negedge wclk_b);
            delivered = side[B].top.unpack.word_valid === 1'b1 && side[B].top.unpack.word === first;
        end
        if (!delivered)
            clocks = EXIT_GIVE_UP;
        limit = 0;
        while (rx_busy[B] !== 1'b0 && limit < EXIT_GIVE_UP) begin
            @(posedge wclk_b);
            limit++;
        end
        wait_wclk(B, 4);
        tx_valid[A] <= 1'b0;

        changed = codes_changed(earlier[A], slice_codes(A), 1'b1) + codes_changed(earlier[B], slice_codes(B), 1'b0);
        wrong = (sent.size() > received.size()) ? sent.size() - received.size() : received.size() - sent.size();
        for (int k = 0; k < received.size() && k < sent.size(); k++)
            if (received[k] !== sent[k])
                wrong++;
    endtask

    // distance of a slice's trained strobe delay from the middle of its data eye, in UI, from
    // one user burst at every second delay code at the trained rotation; an edge beyond the
    // code range is placed one UI, less the transition width seen at the other edge, away
    task automatic eye_centre_error(input int s, output real error, output int passing);
        logic [15:0] trained;
        bit pass [0:127];
        int low, high, wrong, words, step;
        real ui, low_time, high_time, width, centre;

        reg_read(s, DLY_CODE, trained);
        step = 2;
        passing = 0;
        for (int code = 0; code < 128; code += step) begin
            reg_write(s, DLY_CODE, 16'(code));
            transfer(1 - s, 1, wrong, words);
            pass[code] = wrong == 0 && words == 8;
            passing += pass[code];
        end
        reg_write(s, DLY_CODE, trained);

        low = int'(trained) - int'(trained) % step;
        high = low;
        while (low >= step && pass[low - step])
            low -= step;
        while (high + step < 128 && pass[high + step])
            high += step;

        ui = unit_interval();
        width = 0.0;
        if (low >= step)
            width = strobe_delay(s, low) - strobe_delay(s, low - step);
        if (high + step < 128)
            width = strobe_delay(s, high + step) - strobe_delay(s, high);
        low_time = low >= step ? strobe_delay(s, low) : strobe_delay(s, high) - ui + width;
        high_time = high + step < 128 ? strobe_delay(s, high) : strobe_delay(s, low) + ui - width;
        if (!pass[int'(trained) - int'(trained) % step])
            error = 0.5;
        else if (low < step && high + step >= 128)
            error = 0.0;
        else begin
            centre = (low_time + high_time) / 2.0;
            error = (strobe_delay(s, trained) - centre) / ui;
        end
    endtask

    // distance of a slice's trained VREF code from the middle of the codes at which user bursts at
    // the trained delay arrive whole, in codes; the ladder steps one code at a time as in the eye
    // scan, and a trained code that fails gives an error of 32
    task automatic vref_centre_error(input int s, output real error, output int low, output int high);
        logic [15:0] trained;
        bit pass [0:31];
        int wrong, words;

        reg_read(s, VREF_CODE, trained);
        for (int code = 0; code < 32; code++) begin
            reg_write(s, VREF_CODE, 16'(code));
            wait_wclk(s, VREF_POINT);
            transfer(1 - s, 2, wrong, words);
            pass[code] = wrong == 0 && words == 16;
        end
        reg_write(s, VREF_CODE, trained);

        low = int'(trained[4:0]);
        high = low;
        while (low > 0 && pass[low - 1])
            low--;
        while (high < 31 && pass[high + 1])
            high++;
        if (!pass[trained[4:0]])
            error = 32.0;
        else
            error = int'(trained[4:0]) - (low + high) / 2.0;
    endtask

endmodule

`timescale 1ns/1ps
// two slices of logic joined by a behavioural stand-in for the analog lane: b trains
// against a, then a burst of user words goes from a to b
module link_tb;
    logic wclk = 0, rst = 1;

    // +half runs both slices at half speed on a 10 ns word clock
    bit half;
    real period, ui;

    // slice ports
    logic [15:0] a_tx_word = 0, b_rx_word;
    logic        a_tx_valid = 0, a_tx_ready, b_rx_valid, b_rx_request = 0, b_train_start = 0;
    logic        a_burst, a_burst_prbs, b_burst, b_burst_prbs;
    logic        b_train_busy, b_train_done;
    logic [3:0]  b_train_error;
    logic [4:0]  b_reg_addr = 0;
    logic [15:0] b_reg_wdata = 0;
    logic        b_reg_we = 0;
    logic [15:0] b_reg_rdata, a_reg_rdata;
    logic [7:0]  a_txd, b_txd, b_rxd = 0;
    logic        a_tx_en, a_dqs_en, b_tx_en, b_dqs_en;
    logic [6:0]  a_pu, a_pd, b_pu, b_pd;
    logic        a_odt, b_odt, a_rx_en, b_rx_en, a_gate, b_gate, a_cal, b_cal;
    logic [4:0]  a_vref, b_vref;
    logic [2:0]  a_gate_delay, b_gate_delay;
    logic [127:0] a_dly, b_dly;
    logic        a_band, b_band, a_zq_en, b_zq_en, a_zq_hi, b_zq_hi;
    logic        b_rclk = 0, b_cmp = 0;
    logic        a_tx_ready_unused, a_rx_valid, a_rx_busy, b_rx_busy, b_tx_ready;
    logic [15:0] a_rx_word;
    logic        a_train_busy, a_train_done, a_quiet, b_quiet;
    logic [3:0]  a_train_error;

    souva_top a (
        .wclk(wclk), .rst(rst), .tx_word(a_tx_word), .tx_valid(a_tx_valid), .tx_ready(a_tx_ready),
        .rx_word(a_rx_word), .rx_valid(a_rx_valid), .rx_request(1'b0), .rx_busy(a_rx_busy),
        .peer_burst(b_burst), .peer_burst_prbs(b_burst_prbs), .burst(a_burst), .burst_prbs(a_burst_prbs),
        .peer_quiet(b_quiet), .quiet(a_quiet), .train_start(1'b0), .train_busy(a_train_busy), .train_done(a_train_done), .train_error(a_train_error),
        .reg_addr(5'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(a_reg_rdata), .speed_half(half),
        .txd(a_txd), .tx_en(a_tx_en), .dqs_en(a_dqs_en), .pu_code(a_pu), .pd_code(a_pd), .odt_en(a_odt),
        .vref_code(a_vref), .rx_en(a_rx_en), .gate_en(a_gate), .gate_delay(a_gate_delay), .dly_units(a_dly),
        .band(a_band), .cal(a_cal), .zq_en(a_zq_en), .zq_hi(a_zq_hi), .rxd(8'd0), .rclk(1'b0), .cmp(1'b0)
    );

    souva_top b (
        .wclk(wclk), .rst(rst), .tx_word(16'd0), .tx_valid(1'b0), .tx_ready(b_tx_ready),
        .rx_word(b_rx_word), .rx_valid(b_rx_valid), .rx_request(b_rx_request), .rx_busy(b_rx_busy),
        .peer_burst(a_burst), .peer_burst_prbs(a_burst_prbs), .burst(b_burst), .burst_prbs(b_burst_prbs),
        .peer_quiet(a_quiet), .quiet(b_quiet), .train_start(b_train_start), .train_busy(b_train_busy), .train_done(b_train_done),
        .train_error(b_train_error), .reg_addr(b_reg_addr), .reg_wdata(b_reg_wdata), .reg_we(b_reg_we),
        .reg_rdata(b_reg_rdata), .speed_half(half),
        .txd(b_txd), .tx_en(b_tx_en), .dqs_en(b_dqs_en), .pu_code(b_pu), .pd_code(b_pd), .odt_en(b_odt),
        .vref_code(b_vref), .rx_en(b_rx_en), .gate_en(b_gate), .gate_delay(b_gate_delay), .dly_units(b_dly),
        .band(b_band), .cal(b_cal), .zq_en(b_zq_en), .zq_hi(b_zq_hi), .rxd(b_rxd), .rclk(b_rclk), .cmp(b_cmp)
    );

    initial begin
        half = $test$plusargs("half");
        period = half ? 10.0 : 5.0;
        ui = period / 8.0;
        forever #(period / 2) wclk = !wclk;
    end

    // lane settings: sampling point of code c is delay0 + c * step UI after the bit's start
    real delay0, step;
    int pd_target, pu_target, vref_low, vref_high, open_resistor;

    // strobed bytes of a's burst, their launch edge and b's gate opening
    logic [7:0] strobed [$];
    real first_launch, gate_open;
    logic bursting = 0;
    logic gate_before = 0;
    int bursts = 0, gate_misses = 0;

    function automatic int code_of(input logic [127:0] units);
        int count = 0;
        for (int i = 0; i < 128; i++) count += units[i];
        return count;
    endfunction

    // bits on the line from a's lead byte through its first postamble byte, which the last
    // strobe edges sample
    bit line [$];
    int burst_start = 0;
    real first_rclk;

    function automatic logic line_bit(input int position);
        int at;
        at = burst_start + position;
        if (at >= line.size()) return 0;
        return line[at];
    endfunction

    // +extra=n delays the sampled bits by n more, across bursts as a long pipeline would
    bit sampled [$];
    int extra = 0;

    // bits far from the eye middle or at a bad VREF come out random
    function automatic logic [7:0] deserialised(input int index);
        real sample, fraction;
        int offset, at;
        logic [7:0] value;
        sample = delay0 + code_of(b_dly) * step;
        offset = $floor(sample);
        fraction = sample - offset;
        for (int i = 0; i < 8; i++) begin
            if (fraction < 0.2 || fraction > 0.8 || b_vref < vref_low || b_vref > vref_high)
                sampled.push_back($urandom % 2);
            else
                sampled.push_back(line_bit(8 * index + i + offset));
            at = sampled.size() - 1 - extra;
            value[i] = (at >= 0) ? sampled[at] : 1'b0;
        end
        return value;
    endfunction

    // the gate must shut while a drives the postamble
    int gate_late = 0;

    always @(posedge wclk) begin
        #0.01;
        // dqs_gate opens (11 + gate_delay) ck800 half cycles and about 0.1 ns after the edge
        if (b_gate && !gate_before) gate_open = $realtime + 0.1 + (11 + b_gate_delay) * ui;
        if (!b_gate && gate_before && !(a_tx_en && !a_dqs_en)) gate_late++;
        gate_before = b_gate;
        if (a_tx_en && a_dqs_en) begin
            if (!bursting) begin
                strobed.delete();
                burst_start = line.size();
                first_launch = $realtime;
                bursting = 1;
                fork rclk_train(); join_none
            end
            strobed.push_back(a_txd);
            for (int i = 0; i < 8; i++) line.push_back(a_txd[i]);
        end else if (bursting && !a_dqs_en) begin
            for (int i = 0; i < 8; i++) line.push_back(a_tx_en ? a_txd[i] : 1'b0);
            bursting = 0;
        end
    end

    // wclk edges of the first user transfer, counted from b's burst pulse
    int since_burst = -1;
    int tx_on = -1, strobe_on = -1, data_on = -1, strobe_off = -1, tx_off = -1, gate_on = -1, gate_off = -1;
    logic tx_was = 0, strobe_was = 0, gate_was = 0, user_transfer = 0, transfer_shown = 0;

    always @(posedge wclk) begin
        #0.01;
        if (b_rx_request) user_transfer = 1;
        if (b_burst) since_burst = 0;
        else if (since_burst >= 0) since_burst++;
        if (a_tx_en && !tx_was) tx_on = since_burst;
        if (!a_tx_en && tx_was) tx_off = since_burst;
        if (a_dqs_en && !strobe_was) strobe_on = since_burst;
        if (!a_dqs_en && strobe_was) strobe_off = since_burst;
        if (b_gate && !gate_was) gate_on = since_burst;
        if (!b_gate && gate_was) gate_off = since_burst;
        if (a_tx_ready && a_tx_valid && strobe_on >= 0 && data_on < strobe_on) data_on = since_burst + 1;
        if (!a_tx_en && tx_was && user_transfer && !transfer_shown) begin
            $display("transfer tx_en %0d strobe %0d data %0d strobe_off %0d tx_off %0d gate_on %0d gate_off %0d",
                     tx_on, strobe_on, data_on, strobe_off, tx_off, gate_on, gate_off);
            $display("transfer_bytes %0d transfer_lead %0d", strobed.size(), strobed[0]);
            transfer_shown = 1;
        end
        tx_was = a_tx_en;
        strobe_was = a_dqs_en;
        gate_was = b_gate;
    end

    // rclk rises once a strobed byte has passed, first one junk byte
    task automatic rclk_train();
        int n = 0;
        logic good;
        real first_strobe;
        // the first strobe edge reaches b's gate about 5.1 ns after its launch edge (8.8 ns at
        // half speed), and the gate must open in the two strobe periods before it
        first_strobe = first_launch + (half ? 8.8 : 5.1);
        good = (gate_open >= first_strobe - 4 * ui) && (gate_open <= first_strobe) && b_gate;
        bursts++;
        if (!good) gate_misses++;
        #(first_rclk);
        while (bursting || n < strobed.size()) begin
            if (good) begin
                b_rclk = 1;
                #0.2 b_rxd = deserialised(n);
                #(period / 2 - 0.2) b_rclk = 0;
                #(period / 2);
            end else begin
                #(period);
            end
            n++;
        end
    endtask

    // calibration compare against the bench resistor, and the longest phase with it connected
    int zq_phase = 0, zq_phase_max = 0;
    logic zq_hi_before = 0;

    always @(posedge wclk) begin
        if (b_zq_en && b_zq_hi == zq_hi_before) zq_phase++;
        else zq_phase = b_zq_en;
        zq_hi_before = b_zq_hi;
        if (zq_phase > zq_phase_max) zq_phase_max = zq_phase;
        if (b_cal && b_zq_en)
            b_cmp <= open_resistor ? !b_zq_hi : b_zq_hi ? (b_pd < pd_target) : (b_pu > pu_target);
        else
            b_cmp <= $urandom % 2;
        if (!rst && b_cal)
            assert (!a_tx_en && !a_odt && !b_odt) else $error("far driver or termination on in calibration");
    end

    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge wclk);
        b_reg_addr = address;
        b_reg_wdata = value;
        b_reg_we = 1;
        @(negedge wclk);
        b_reg_we = 0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        @(negedge wclk);
        b_reg_addr = address;
        #0.1 value = b_reg_rdata;
    endtask

    int sent_count, received_count, word_errors, timeout, value_int, waited, received_before;
    logic [15:0] expected [$];
    logic [15:0] value;

    // a negative receive latency loses the first word of every burst
    logic first_word = 0;
    int lost_count = 0;

    always @(posedge wclk) begin
        if (b_rx_request) begin
            expected.delete();
            first_word = 1;
        end
        if (b_rx_valid) begin
            if (first_word && $signed(b.latency) < 0) begin
                void'(expected.pop_front());
                lost_count++;
            end
            first_word = 0;
            if (expected.size() == 0 || b_rx_word !== expected[0]) word_errors++;
            if (expected.size() != 0) void'(expected.pop_front());
            received_count++;
        end
    end

    always @(posedge wclk) begin
        if (a_tx_ready && a_tx_valid) begin
            expected.push_back(a_tx_word);
            sent_count++;
            #0.1 a_tx_word = $urandom;
        end
    end

    initial begin
        int seed;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        void'($urandom(seed));
        if (!$value$plusargs("delay0=%d", value_int)) value_int = 900;
        delay0 = value_int / 1000.0;
        if (!$value$plusargs("step=%d", value_int)) value_int = 156;
        step = value_int / 10000.0;
        if (!$value$plusargs("pd_target=%d", pd_target)) pd_target = 70;
        if (!$value$plusargs("pu_target=%d", pu_target)) pu_target = 45;
        if (!$value$plusargs("vref_low=%d", vref_low)) vref_low = 5;
        if (!$value$plusargs("vref_high=%d", vref_high)) vref_high = 13;
        if (!$value$plusargs("open=%d", open_resistor)) open_resistor = 0;
        if (!$value$plusargs("extra=%d", extra)) extra = 0;
        if (!$value$plusargs("first_rclk_ps=%d", value_int)) value_int = $test$plusargs("half") ? 14000 : 7000;
        first_rclk = value_int / 1000.0;
        gate_open = 0;

        repeat (3) @(posedge wclk);
        rst <= 0;
        repeat (2) @(posedge wclk);
        #0.5;
        if ($isunknown({a_tx_ready, a_rx_word, a_rx_valid, a_rx_busy, a_burst, a_burst_prbs, a_train_busy,
                        a_train_done, a_train_error, a_reg_rdata, a_txd, a_tx_en, a_dqs_en, a_pu, a_pd, a_odt,
                        a_vref, a_rx_en, a_gate, a_gate_delay, a_dly, a_band, a_cal, a_zq_en, a_zq_hi,
                        b_rx_word, b_rx_valid, b_burst, b_train_busy, b_train_done, b_train_error, b_reg_rdata,
                        b_txd, b_tx_en, b_dqs_en, b_pu, b_pd, b_odt, b_vref, b_gate, b_dly, b_cal}))
            $display("unknown output after reset");
        else
            $display("outputs known after reset");

        @(negedge wclk) b_train_start = 1;
        @(negedge wclk) b_train_start = 0;
        timeout = 0;
        while (!b_train_done && timeout < 60000) begin
            @(posedge wclk);
            timeout++;
        end
        read_register(5'h0c, value);
        $display("train_done %0d train_error %0d cycles %0d", b_train_done, b_train_error, value);
        read_register(5'h02, value);
        $display("error_flags %h", value);
        $display("zq_phase_max %0d", zq_phase_max);
        $display("pu_code %0d pd_code %0d vref_code %0d dly_code %0d", b_pu, b_pd, b_vref, code_of(b_dly));
        read_register(5'h09, value);
        $display("latency %0d", $signed(value[7:0]));
        read_register(5'h0d, value);
        $display("first_delay %0d", value);
        read_register(5'h0e, value);
        $display("vref_low %0d vref_high %0d", value[4:0], value[12:8]);
        read_register(5'h0f, value);
        $display("eye_width %0d", value);
        read_register(5'h03, value);
        $display("check_errors %0d", value);
        $display("bursts %0d gate_misses %0d gate_late %0d", bursts, gate_misses, gate_late);

        // user words from a to b
        sent_count = 0;
        received_count = 0;
        word_errors = 0;
        @(negedge wclk);
        a_tx_word = $urandom;
        a_tx_valid = 1;
        repeat (3) begin
            @(negedge wclk) b_rx_request = 1;
            @(negedge wclk) b_rx_request = 0;
            repeat (60) @(negedge wclk);
        end
        $display("user words sent %0d received %0d lost %0d errors %0d", sent_count, received_count, lost_count,
                 word_errors);

        // idle exit at an even and an odd count of wclk in idle, with the request at the exit
        for (int stay = 20; stay < 22; stay++) begin
            write_register(5'h00, 16'h0001);
            repeat (stay) @(negedge wclk);
            received_before = received_count;
            b_reg_addr = 5'h00;
            b_reg_wdata = 16'h0000;
            b_reg_we = 1;
            b_rx_request = 1;
            @(negedge wclk);
            b_reg_we = 0;
            b_rx_request = 0;
            waited = 1;
            while (received_count == received_before && waited < 100) begin
                @(negedge wclk);
                waited++;
            end
            $display("idle_exit_%0d %0d", stay % 2, waited);
            repeat (40) @(negedge wclk);
        end
        $display("after idle received %0d errors %0d", received_count, word_errors);
        $finish;
    end
endmodule

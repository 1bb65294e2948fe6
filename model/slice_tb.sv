`timescale 1ps/1fs

module slice_tb;

    logic ck800 = 1'b0;
    logic rst = 1'b0;
    bit released = 1'b0;
    logic [24:0] link_ab, link_ba;
    logic wclk_a, wclk_b, rclk_a, rclk_b, cmp_a, cmp_b;
    logic [7:0] rxd_a, rxd_b;

    // slice a transmits, slice b receives
    logic [7:0] txd = 8'd0;
    logic [63:0] lines_txd = 64'd0;
    logic tx_en = 1'b0, dqs_en = 1'b0, cal = 1'b0, zq_en = 1'b0, zq_hi = 1'b0, rx_en_a = 1'b0;
    logic [6:0] pu_code = 7'd64, pd_code = 7'd64;
    logic [4:0] vref_a = 5'd16, vref_b = 5'd8;
    logic rx_en_b = 1'b0, odt_b = 1'b1, gate_en = 1'b0;
    logic [2:0] gate_delay = 3'd0;
    logic [127:0] dly_units = 128'd0;
    logic [7:0] latency = 8'd0;
    logic band = 1'b0;

    string test, wake;
    real ui, after;
    integer words, first_word, gate_word, code, count, neighbours;
    logic [7:0] data [0:255];
    logic [127:0] word_value;

    souva_slice #(.DIVIDER_START(2'b10)) a (
        .ck800(ck800), .rst(rst), .wclk(wclk_a), .txd(txd), .lines_txd(lines_txd), .tx_en(tx_en), .dqs_en(dqs_en),
        .pu_code(pu_code), .pd_code(pd_code), .odt_en(1'b0), .vref_code(vref_a), .rx_en(rx_en_a),
        .gate_en(1'b0), .gate_delay(3'd0), .dly_units(128'd0), .band(1'b0), .cal(cal), .zq_en(zq_en),
        .zq_hi(zq_hi), .rx_latency(8'd0), .rxd(rxd_a), .lines_rxd(), .rclk(rclk_a), .cmp(cmp_a),
        .link_out(link_ab), .link_in(link_ba));

    souva_slice #(.DIVIDER_START(2'b01)) b (
        .ck800(ck800), .rst(rst), .wclk(wclk_b), .txd(8'd0), .lines_txd(64'd0), .tx_en(1'b0), .dqs_en(1'b0),
        .pu_code(pu_code), .pd_code(pd_code), .odt_en(odt_b), .vref_code(vref_b), .rx_en(rx_en_b),
        .gate_en(gate_en), .gate_delay(gate_delay), .dly_units(dly_units), .band(band), .cal(1'b0),
        .zq_en(1'b0), .zq_hi(1'b0), .rx_latency(latency), .rxd(rxd_b), .lines_rxd(), .rclk(rclk_b), .cmp(cmp_b),
        .link_out(link_ba), .link_in(link_ab));

    initial begin
        wait (ui > 0.0);
        forever #(ui * 1e12) ck800 = ~ck800;
    end

    // word clocks of both slices after the divider reset
    real wclk_a_time [0:7];
    real wclk_b_time [0:7];
    integer wclk_a_count = 0, wclk_b_count = 0;

    // before the reset the dividers run from their own start states
    real wclk_a_before = -1.0, wclk_b_before = -1.0;

    always @(posedge wclk_a)
        if (!released && wclk_a_before < 0.0)
            wclk_a_before = $realtime;

    always @(posedge wclk_b)
        if (!released && wclk_b_before < 0.0)
            wclk_b_before = $realtime;

    always @(posedge wclk_a)
        if (released && wclk_a_count < 8) begin
            wclk_a_time[wclk_a_count] = $realtime;
            wclk_a_count++;
        end

    always @(posedge wclk_b)
        if (released && wclk_b_count < 8) begin
            wclk_b_time[wclk_b_count] = $realtime;
            wclk_b_count++;
        end

    always @(posedge rclk_b)
        if (test == "burst")
            $display("RX %h", rxd_b);

    task automatic send_burst();
        for (int k = 0; k < words + 5; k++) begin
            if (k == gate_word)
                gate_en <= 1'b1;
            if (k == words + 2)
                gate_en <= 1'b0;
            tx_en <= k < words + 4;
            dqs_en <= k >= 1 && k <= words + 1;
            txd <= k >= 1 && k <= words ? data[(k - 1) % 256] : 8'h00;
            // neighbours on lines 2 and 4 switch with other bytes of the table
            if (neighbours && k >= 1 && k <= words) begin
                lines_txd[8 * 2 +: 8] <= data[(k + 85) % 256];
                lines_txd[8 * 4 +: 8] <= data[(k + 170) % 256] ^ 8'h96;
            end
            if (k >= 1 && k <= words)
                $display("TX %h", data[(k - 1) % 256]);
            @(posedge wclk_a);
        end
    endtask

    initial begin
        if (!$value$plusargs("ui=%f", ui))
            ui = 625e-12;
        band = ui > 1e-9;
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "slice_tb needs +test=burst, zq or dly");
        repeat (6) @(posedge ck800);
        rst <= 1'b1;
        repeat (3) @(posedge ck800);
        rst <= 1'b0;
        released = 1'b1;
        repeat (2) @(posedge wclk_a);

        if (test == "zq") begin
            // one calibration step of slice a against the bench resistor
            if (!$value$plusargs("pu=%d", code)) code = 64;
            pu_code <= code;
            if (!$value$plusargs("pd=%d", code)) code = 64;
            pd_code <= code;
            if (!$value$plusargs("zq_hi=%d", code)) code = 0;
            zq_hi <= code;
            txd <= code ? 8'h00 : 8'hff;
            tx_en <= 1'b1;
            cal <= 1'b1;
            if (!$value$plusargs("open=%d", code)) code = 0;
            zq_en <= !code;
            rx_en_a <= 1'b1;
            odt_b <= 1'b0;
            if (!$value$plusargs("hold=%d", count)) count = 60;
            repeat (count) @(posedge wclk_a);
            $display("PAD %.9e CMP %b", a.calibration_pad(), cmp_a);
        end

        if (test == "dly") begin
            if (!$value$plusargs("dly_word=%h", word_value)) word_value = 128'd0;
            dly_units <= word_value;
            repeat (4) @(posedge wclk_a);
            $display("DLY %0d", b.dly_code);
        end

        if (test == "lines") begin
            // line 6 high, then line 1 rises and line 6 falls at bit 0 of the fifth word
            tx_en <= 1'b1;
            lines_txd[8 * 6 +: 8] <= 8'hff;
            if ($value$plusargs("unknown_line=%d", count))
                lines_txd[8 * count +: 8] <= 8'hxx;
            repeat (4) @(posedge wclk_a);
            lines_txd[8 * 1 +: 8] <= 8'hff;
            lines_txd[8 * 6 +: 8] <= 8'h00;
            repeat (8) @(posedge wclk_a);
            if (!$value$plusargs("after=%f", after)) after = 0.6e-9;
            b.lines_at(b.instant_time[b.instant_head] + after);
            for (int line = 0; line < 8; line++)
                $display("LINE %0d %.9e", line, b.line_pad(line));
        end

        if (test == "burst") begin
            // preamble word, data words, one flush byte, two postamble words, drivers off
            if (!$value$plusargs("words=%d", words)) words = 8;
            if (!$value$plusargs("gate_word=%d", gate_word)) gate_word = 0;
            if (!$value$plusargs("gate_delay=%d", code)) code = 0;
            gate_delay <= code;
            if (!$value$plusargs("dly=%d", code)) code = 0;
            dly_units <= ({128{1'b1}} >> (128 - code)) & {128{code != 0}};
            if (!$value$plusargs("vref=%d", code)) code = 8;
            vref_b <= code;
            if (!$value$plusargs("latency=%d", code)) code = 0;
            latency <= code;
            if (!$value$plusargs("pu=%d", code)) code = 64;
            pu_code <= code;
            if (!$value$plusargs("pd=%d", code)) code = 64;
            pd_code <= code;
            if (!$value$plusargs("neighbours=%d", neighbours)) neighbours = 0;
            for (int k = 0; k < 256; k++)
                data[k] = (8'h5a * (k + 1)) ^ (8'h3c << (k % 3));
            // receiver b on 30 wclk ahead of the burst, on the burst's first wclk (wake=late) or never
            if (!$value$plusargs("wake=%s", wake)) wake = "early";
            rx_en_b <= wake == "early";
            if ($test$plusargs("stray"))
                txd <= 8'ha5;
            repeat (30) @(posedge wclk_a);
            txd <= 8'h00;
            rx_en_b <= wake != "never";
            send_burst();
            // idle: receiver b off for this many wclk and on again 30 wclk ahead of a second burst
            if ($value$plusargs("idle=%d", count)) begin
                rx_en_b <= 1'b0;
                repeat (count) @(posedge wclk_a);
                rx_en_b <= 1'b1;
                repeat (30) @(posedge wclk_a);
                $display("SECOND");
                send_burst();
            end
            repeat (8) @(posedge wclk_a);
        end
        $display("BEFORE %.1f %.1f", wclk_a_before, wclk_b_before);
        for (int k = 0; k < 4; k++)
            $display("WCLK %0d %.1f %.1f", k, wclk_a_time[k], wclk_b_time[k]);
        $display("slice_tb done");
        $finish;
    end

endmodule

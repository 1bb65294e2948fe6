`timescale 1ps/1fs

module eye_tb;

    logic ck800 = 1'b0;
    logic rst = 1'b1;
    logic [7:0] txd = 8'd0;
    logic [63:0] lines_txd = 64'd0;
    logic tx_en = 1'b0;
    logic [6:0] pu_code, pd_code;
    logic [24:0] link_ab, link_ba;
    logic wclk_a, wclk_b;
    logic [7:0] rxd_a, rxd_b;
    logic rclk_a, rclk_b, cmp_a, cmp_b;

    string pattern_path, out_path;
    real ui, dt, t_first;
    integer words, pu, pd, fd, out, count, points;
    logic [7:0] victim [0:4095];
    logic [7:0] low_line [0:4095];
    logic [7:0] high_line [0:4095];

    souva_slice #(.DIVIDER_START(2'b10)) a (
        .ck800(ck800), .rst(rst), .wclk(wclk_a), .txd(txd), .lines_txd(lines_txd), .tx_en(tx_en),
        .dqs_en(1'b0), .pu_code(pu_code), .pd_code(pd_code), .odt_en(1'b0), .vref_code(5'd16), .rx_en(1'b0),
        .gate_en(1'b0), .gate_delay(3'd0), .dly_units(128'd0), .band(1'b0), .cal(1'b0), .zq_en(1'b0),
        .zq_hi(1'b0), .rx_latency(8'd0), .rxd(rxd_a), .lines_rxd(), .rclk(rclk_a), .cmp(cmp_a), .link_out(link_ab),
        .link_in(link_ba));

    souva_slice #(.DIVIDER_START(2'b01)) b (
        .ck800(ck800), .rst(rst), .wclk(wclk_b), .txd(8'd0), .lines_txd(64'd0), .tx_en(1'b0), .dqs_en(1'b0),
        .pu_code(pu_code), .pd_code(pd_code), .odt_en(1'b1), .vref_code(5'd16), .rx_en(1'b0), .gate_en(1'b0),
        .gate_delay(3'd0), .dly_units(128'd0), .band(1'b0), .cal(1'b0), .zq_en(1'b0), .zq_hi(1'b0),
        .rx_latency(8'd0), .rxd(rxd_b), .lines_rxd(), .rclk(rclk_b), .cmp(cmp_b), .link_out(link_ba),
        .link_in(link_ab));

    initial begin
        if (!$value$plusargs("pattern=%s", pattern_path) || !$value$plusargs("out=%s", out_path)
            || !$value$plusargs("ui=%f", ui) || !$value$plusargs("dt=%f", dt)
            || !$value$plusargs("pu=%d", pu) || !$value$plusargs("pd=%d", pd)
            || !$value$plusargs("points=%d", points))
            $fatal(1, "eye_tb needs +pattern +out +ui +dt +pu +pd +points");
        pu_code = pu;
        pd_code = pd;
        fd = $fopen(pattern_path, "r");
        if (fd == 0)
            $fatal(1, "eye_tb: cannot open %s", pattern_path);
        count = $fscanf(fd, "%d", words);
        if (count != 1 || words < 1 || words > 4096)
            $fatal(1, "eye_tb: bad word count in %s", pattern_path);
        for (int k = 0; k < words; k++) begin
            count = $fscanf(fd, "%h %h %h", victim[k], low_line[k], high_line[k]);
            if (count != 3)
                $fatal(1, "eye_tb: %s word %0d is garbled", pattern_path, k);
        end
        $fclose(fd);
    end

    initial begin
        wait (ui > 0.0);
        forever #(ui * 1e12) ck800 = ~ck800;
    end

    // three low words settle the line before the pattern
    initial begin
        repeat (3) @(posedge ck800);
        rst = 1'b0;
        repeat (2) @(posedge wclk_a);
        tx_en = 1'b1;
        repeat (4) @(posedge wclk_a);
        // bytes change at the wclk edge, as the logic sets them, and leave on that edge's word
        for (int k = 0; k < words; k++) begin
            if (k == 0)
                t_first = $realtime * 1e-12 + a.tx_launch + 6.0 * ui - 3.0 * a.ck800_period;
            txd = victim[k];
            lines_txd[8 * 2 +: 8] = low_line[k];
            lines_txd[8 * 4 +: 8] = high_line[k];
            @(posedge wclk_a);
        end
        txd = 8'd0;
        lines_txd = 64'd0;
    end

    initial begin
        wait (t_first > 0.0);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "eye_tb: cannot write %s", out_path);
        #((t_first * 1e12) - $realtime);
        for (int k = 0; k < points; k++) begin
            if (t_first + k * dt > $realtime * 1e-12)
                #((t_first + k * dt) * 1e12 - $realtime);
            $fwrite(out, "%.6e %.9e\n", k * dt, b.dq_pad(t_first + k * dt));
        end
        $fclose(out);
        $display("eye_tb done");
        $finish;
    end

endmodule

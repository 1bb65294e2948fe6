module eyescan_tb;

    logic        wclk = 1'b0;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    logic        burst_request, burst_accepted = 1'b0, burst_done = 1'b0;
    logic        check_locked = 1'b0;
    logic [15:0] check_errors = '0, check_compared = '0;
    logic        active, done;
    logic [6:0]  dly_code, first_delay;
    logic [4:0]  vref_code, vref_low, vref_high;
    logic [1:0]  failure;
    logic [7:0]  eye_width;

    logic [127:0] first_map, second_map;
    logic [31:0]  vref_map;
    int    sweep, wait_clocks;
    bit    point_passes;

    eyescan #(.SCAN_WORDS(4'd4)) scan (
        .wclk(wclk), .rst(rst), .start(start), .abort(1'b0), .vref_ready(1'b1),
        .burst_request(burst_request), .burst_accepted(burst_accepted),
        .burst_done(burst_done), .check_locked(check_locked), .check_errors(check_errors),
        .check_compared(check_compared), .active(active), .dly_code(dly_code), .vref_code(vref_code),
        .done(done), .failure(failure), .first_delay(first_delay), .vref_low(vref_low),
        .vref_high(vref_high), .eye_width(eye_width)
    );

    always #2500 wclk = !wclk;

    initial begin
        // pass maps in binary, bit n for code n
        if (!$value$plusargs("first=%b", first_map) || !$value$plusargs("vref=%b", vref_map)
            || !$value$plusargs("second=%b", second_map))
            $fatal(1, "eyescan_tb needs +first, +vref and +second");

        repeat (4) @(posedge wclk);
        rst <= 1'b0;
        @(posedge wclk);
        start <= 1'b1;
        @(posedge wclk);
        start <= 1'b0;

        // each burst is accepted at once and ends six wclk later
        sweep = 0;
        wait_clocks = 0;
        while (!done && wait_clocks < 100000) begin
            @(posedge wclk);
            wait_clocks++;
            burst_done <= 1'b0;
            if (burst_request && !burst_accepted) begin
                burst_accepted <= 1'b1;
                sweep = scan.sweep;
                point_passes = (sweep == 0) ? first_map[dly_code]
                               : (sweep == 1) ? vref_map[vref_code] : second_map[dly_code];
                repeat (6) @(posedge wclk);
                burst_accepted <= 1'b0;
                check_locked <= 1'b1;
                check_errors <= point_passes ? 16'd0 : 16'd5;
                check_compared <= 16'd64;
                burst_done <= 1'b1;
                wait_clocks += 6;
            end else begin
                burst_accepted <= 1'b0;
            end
        end

        if (!done)
            $fatal(1, "eyescan_tb: no done after %0d wclk", wait_clocks);
        $display("first_delay %0d", first_delay);
        $display("vref_code %0d", vref_code);
        $display("dly_code %0d", dly_code);
        $display("failure %0d", failure);
        $display("eye_width %0d", eye_width);
        $finish;
    end

endmodule

`timescale 1ns/1ps

// zqcal alone, its comparator taken from a table of decisions at each code
module zq_table_tb;

    localparam int CODES = 128;
    // two searches of at most 256 steps of 24 wclk, and the hand-overs
    localparam int CLOCK_LIMIT = 2 * 256 * 24 + 200;

    logic wclk = 1'b0;
    logic rst = 1'b1;
    logic start = 1'b0;
    logic cmp;
    logic [6:0] pu_now, pd_now;
    logic busy, active, zq_hi, pull_up, write, done, pd_timeout, pu_timeout;
    logic [6:0] pu_code, pd_code;
    logic [7:0] pd_steps, pu_steps;

    // the 8 votes at each pull-down code, then the pull-up's, vote 0 in bit 0
    logic [7:0] decisions [0:2*CODES-1];
    string path;
    int start_pu, start_pd, clocks;

    zqcal calibration (
        .wclk(wclk), .rst(rst), .start(start), .abort(1'b0), .cmp(cmp), .vref_ready(1'b1),
        .line_free(1'b1), .pu_now(pu_now), .pd_now(pd_now), .busy(busy), .active(active),
        .zq_hi(zq_hi), .pull_up(pull_up), .pu_code(pu_code), .pd_code(pd_code), .write(write),
        .done(done), .pd_timeout(pd_timeout), .pu_timeout(pu_timeout), .pd_steps(pd_steps),
        .pu_steps(pu_steps)
    );

    always #2.5 wclk = !wclk;

    // the slicer decides on the pad at the codes now applied, vote by vote
    always @(negedge wclk) begin
        if (active) begin
            cmp = decisions[pull_up ? CODES + pu_code : pd_code][calibration.votes[2:0]];
            if (cmp !== 1'b0 && cmp !== 1'b1)
                $fatal(1, "no decision in the table for %s code %0d", pull_up ? "pu" : "pd",
                       pull_up ? pu_code : pd_code);
        end else begin
            cmp = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table given");
        if (!$value$plusargs("pu_now=%d", start_pu) || !$value$plusargs("pd_now=%d", start_pd))
            $fatal(1, "no +pu_now or +pd_now given");
        for (int i = 0; i < 2 * CODES; i++)
            decisions[i] = 'x;
        $readmemb(path, decisions);
        pu_now = start_pu[6:0];
        pd_now = start_pd[6:0];

        repeat (4) @(posedge wclk);
        rst <= 1'b0;
        @(posedge wclk);
        start <= 1'b1;
        @(posedge wclk);
        start <= 1'b0;

        clocks = 0;
        while (done !== 1'b1) begin
            @(negedge wclk);
            clocks++;
            if (clocks > CLOCK_LIMIT)
                $fatal(1, "calibration did not finish in %0d wclk", CLOCK_LIMIT);
        end
        $display("ZQ pd_code = %0d", pd_code);
        $display("ZQ pu_code = %0d", pu_code);
        $display("ZQ pd_timeout = %0d", pd_timeout);
        $display("ZQ pu_timeout = %0d", pu_timeout);
        $display("ZQ pd_steps = %0d", pd_steps);
        $display("ZQ pu_steps = %0d", pu_steps);
        $display("ZQ clocks = %0d", clocks);
        $finish;
    end

endmodule

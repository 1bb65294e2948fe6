`timescale 1ps/1fs

module zq_tb;

    localparam int A = 0;
    // both searches from code 64 take at most 2 x 256 steps of 24 wclk before their time-outs
    localparam int CALIBRATION_LIMIT = 13000;

    lane lane ();

    int clocks;

    initial begin
        lane.begin_case("zq", CALIBRATION_LIMIT + 1000);
        lane.start_clock(1'b0);
        lane.reset_lane();
        lane.calibrate(A, CALIBRATION_LIMIT, clocks);

        $display("TRAIN pu_code = %0d", lane.pu_code[A]);
        $display("TRAIN pd_code = %0d", lane.pd_code[A]);
        $display("TRAIN calibration_clocks = %0d", clocks);
        $display("TRAIN train_error = %0d", lane.train_error[A]);
        $display("TRAIN train_done = %0d", lane.train_done[A] === 1'b1);
        $finish;
    end

endmodule

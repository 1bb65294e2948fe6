`timescale 1ps/1fs

module train_tb;

    localparam int A = 0;
    localparam int B = 1;
    // beyond the specification's 50,000 wclk, so that a slow training is still measured
    localparam int TRAINING_LIMIT = 65535;

    lane lane ();

    string speed;
    int clocks_a, clocks_b, clocks, changed, wrong, worst_clocks, changed_codes, wrong_words;
    logic [15:0] gate, latency;

    initial begin
        if (!$value$plusargs("speed=%s", speed))
            $fatal(1, "train_tb needs +speed=full or +speed=half");
        if (speed != "full" && speed != "half")
            $fatal(1, "train_tb: no speed %s", speed);
        lane.begin_case("train", 2 * TRAINING_LIMIT + 4000);
        lane.start_clock(speed == "half");
        lane.reset_lane();
        // slice A only calibrates its driver: the lane sends from A to B
        lane.calibrate(A, TRAINING_LIMIT, clocks_a);
        lane.train(B, TRAINING_LIMIT, clocks_b);

        lane.reg_read(B, speed == "half" ? lane.GATE_HALF : lane.GATE_FULL, gate);
        lane.reg_read(B, lane.RX_LATENCY, latency);
        $display("TRAIN pu_code = %0d", lane.pu_code[A]);
        $display("TRAIN pd_code = %0d", lane.pd_code[A]);
        $display("TRAIN vref_code = %0d", lane.vref_code[B]);
        $display("TRAIN dly_code = %0d", lane.thermometer_count(lane.dly_units[B]));
        $display("TRAIN band = %0d", lane.band[B]);
        $display("TRAIN gate_word = %0d", gate[3:0]);
        $display("TRAIN gate_delay = %0d", lane.gate_delay[B]);
        $display("TRAIN rotation = %0d", latency[3:0]);
        $display("TRAIN latency = %0d", latency);
        $display("TRAIN training_clocks = %0d", clocks_b);
        $display("TRAIN train_error = %0d", lane.train_error[B]);
        $display("TRAIN train_done = %0d", lane.train_done[B] === 1'b1);
        $display("TRAIN calibration_clocks_a = %0d", clocks_a);
        $display("TRAIN train_error_a = %0d", lane.train_error[A]);
        $display("TRAIN train_done_a = %0d", lane.train_done[A] === 1'b1);

        // idle exit on both counts of the two-wclk word cycle; the worse is kept
        worst_clocks = 0;
        changed_codes = 0;
        wrong_words = 0;
        for (int parity = 0; parity < 2; parity++) begin
            lane.idle_exit(parity, clocks, changed, wrong);
            if (clocks > worst_clocks)
                worst_clocks = clocks;
            changed_codes += changed;
            wrong_words += wrong;
        end
        $display("TRAIN idle_exit_clocks = %0d", worst_clocks);
        $display("TRAIN idle_codes_changed = %0d", changed_codes);
        $display("TRAIN idle_words_wrong = %0d", wrong_words);
        $finish;
    end

endmodule

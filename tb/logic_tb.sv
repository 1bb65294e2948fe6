`timescale 1ps/1fs

module logic_tb;

    localparam int A = 0;
    localparam int B = 1;
    localparam int TRAINING_LIMIT = 50000;
    localparam int ZQ_STEP_CLOCKS = 24;
    localparam int ZQ_STEP_LIMIT = 256;
    localparam logic [3:0] VREF_TIMEOUT = 4'd1;
    localparam logic [3:0] ZQ_PD_SEARCH = 4'd2;
    localparam logic [3:0] ZQ_PU_SEARCH = 4'd3;
    localparam logic [3:0] ZQ_TIMEOUT = 4'd4;
    localparam logic [3:0] EYE_FIRST_SWEEP = 4'd5;
    localparam logic [3:0] EYE_VREF_SWEEP = 4'd6;
    localparam logic [3:0] EYE_SECOND_SWEEP = 4'd7;
    localparam logic [3:0] EYE_TIMEOUT = 4'd8;
    localparam logic [3:0] LOCK_MISSING = 4'd9;
    localparam logic [3:0] LOCK_TIMEOUT = 4'd10;
    localparam logic [3:0] CHECK_FAILED = 4'd11;
    localparam logic [3:0] CHECK_TIMEOUT = 4'd12;
    localparam int BURSTS = 4;
    localparam int IDLE_EXIT_LIMIT = 32;
    // leaves about 100 ps to either edge of the 0.64 UI eye budgeted at the slow corner
    localparam real CENTRE_TOLERANCE = 0.15;
    localparam real VREF_TOLERANCE = 1.0;
    // the logic's own wait after a VREF change, and some
    localparam int VREF_WAIT = 300;
    // the VREF wait and both driver searches, far short of the eye scan's 20,000
    localparam int CALIBRATION_LIMIT = 4096;

    lane lane ();

    string name;
    int clocks_a, clocks_b, wrong, words, count, changed;
    logic [15:0] value;
    real centre_error;

    task automatic expect_trained(input int s, input int clocks);
        string slice = lane.slice_name(s);
        lane.check(lane.train_done[s] === 1'b1 && clocks <= TRAINING_LIMIT,
                   $sformatf("slice %s trained in %0d wclk (limit %0d)", slice, clocks, TRAINING_LIMIT));
        lane.check(lane.train_error[s] === 4'd0,
                   $sformatf("slice %s train_error %0d", slice, lane.train_error[s]));
    endtask

    task automatic expect_words(input int from, input int bursts, input string what, input int length = 8);
        lane.transfer(from, bursts, wrong, words);
        lane.check(wrong == 0 && words == bursts * length,
                   $sformatf("%s: %0d of %0d words received, %0d wrong or missing in order", what, words,
                             bursts * length, wrong));
    endtask

    task automatic bring_up(input string case_name, input int limit);
        lane.begin_case(case_name, limit);
        lane.start_clock(1'b0);
        lane.reset_lane();
    endtask

    // slice A calibrates its driver alone first (MODE bit 2), as B's driver is still at its
    // reset codes; B then trains on A's bursts, and A trains its receiver on B's
    task automatic expect_calibrated(input int s, input int clocks);
        lane.check(lane.train_done[s] === 1'b1 && clocks <= TRAINING_LIMIT,
                   $sformatf("slice %s calibrated in %0d wclk (limit %0d)", lane.slice_name(s), clocks,
                             TRAINING_LIMIT));
        lane.reg_read(s, lane.ERROR_FLAGS, value);
        lane.check(value[4:2] == 3'd0,
                   $sformatf("slice %s calibrated its driver to %0d and %0d, error flags %h", lane.slice_name(s),
                             lane.pu_code[s], lane.pd_code[s], value));
    endtask

    // the codes that the training case found, handed to the later cases by the runner as
    // plusargs, so that only the training case and the cases about training train the lane:
    // slice A's driver codes and slice B's receiver codes, each with its register
    localparam int CODES = 5;
    string code_key [0:CODES-1] = '{"pu_code", "pd_code", "vref_code", "dly_code", "latency"};
    int code_slice [0:CODES-1] = '{A, A, B, B, B};
    logic [4:0] code_register [0:CODES-1] = '{lane.PU_CODE, lane.PD_CODE, lane.VREF_CODE, lane.DLY_CODE,
                                               lane.RX_LATENCY};
    localparam logic [CODES-1:0] ALL_CODES = 5'b11111;
    localparam logic [CODES-1:0] DRIVER_CODES = 5'b00011;
    localparam logic [CODES-1:0] ALL_BUT_VREF = 5'b11011;

    task automatic write_trained(input logic [CODES-1:0] written = ALL_CODES);
        int found;
        for (int k = 0; k < CODES; k++) begin
            if (!written[k])
                continue;
            if (!$value$plusargs({code_key[k], "=%d"}, found))
                $fatal(1, "logic_tb: case %s needs +%s from the training case", lane.case_name, code_key[k]);
            lane.reg_write(code_slice[k], code_register[k], 16'(found));
        end
    endtask

    task automatic load_trained();
        write_trained();
        // the VREF ladder settles as after a change in training
        lane.wait_wclk(B, VREF_WAIT);
    endtask

    // one burst of user words from A to B, asked for at once; slice B's request to A must come
    // no sooner than the logic's VREF wait after the wclk count `since`
    task automatic expect_settled_words(input int since, input string what);
        int requested, waited;
        bit asked;
        waited = 0;
        fork
            expect_words(A, 1, what);
            begin
                while (lane.burst[B] !== 1'b1 && waited < 2 * lane.VREF_SETTLE) begin
                    @(negedge lane.wclk_b);
                    waited++;
                end
                asked = lane.burst[B] === 1'b1;
                requested = lane.wclk_count;
            end
        join
        lane.check(asked && requested - since >= lane.VREF_SETTLE,
                   $sformatf("%s: burst asked for %0d wclk after the settle began (at least %0d)", what,
                             requested - since, lane.VREF_SETTLE));
    endtask

    task automatic print_trained();
        for (int k = 0; k < CODES; k++) begin
            lane.reg_read(code_slice[k], code_register[k], value);
            // RX_LATENCY holds the locked latency in its low byte
            $display("TRAIN %s = %0d", code_key[k], code_key[k] == "latency" ? value[7:0] : value);
        end
    endtask

    task automatic train_lane();
        lane.calibrate(A, TRAINING_LIMIT, clocks_a);
        expect_calibrated(A, clocks_a);
        lane.train(B, TRAINING_LIMIT, clocks_b);
        expect_trained(B, clocks_b);
        lane.train(A, TRAINING_LIMIT, clocks_a);
        expect_trained(A, clocks_a);
    endtask

    // training at full speed, then user words both ways

    task automatic case_training();
        int low, high;
        bring_up("training", 4 * TRAINING_LIMIT);
        train_lane();
        print_trained();
        lane.reg_read(B, lane.CHECK_ERRORS, value);
        lane.check(value == 16'd0, $sformatf("slice B counted %0d errors in its final PRBS words", value));
        expect_words(A, BURSTS, "user words from A to B");
        expect_words(B, BURSTS, "user words from B to A");

        // VREF away and back in two register writes, then user words at once
        lane.reg_read(B, lane.VREF_CODE, value);
        lane.reg_write(B, lane.VREF_CODE, 16'd0);
        lane.reg_write(B, lane.VREF_CODE, value);
        do
            @(negedge lane.wclk_b);
        while (lane.vref_code[B] !== value[4:0]);
        expect_settled_words(lane.wclk_count, "user words after a VREF jump");

        for (int s = 0; s < 2; s++) begin
            lane.eye_centre_error(s, centre_error, count);
            lane.check(centre_error <= CENTRE_TOLERANCE && centre_error >= -CENTRE_TOLERANCE,
                       $sformatf("slice %s samples %0.2f UI from its eye's middle (limit %0.2f), %0d codes pass",
                                 lane.slice_name(s), centre_error, CENTRE_TOLERANCE, count));
        end
        for (int s = 0; s < 2; s++) begin
            lane.vref_centre_error(s, centre_error, low, high);
            lane.check(centre_error <= VREF_TOLERANCE && centre_error >= -VREF_TOLERANCE,
                       $sformatf("slice %s VREF code lies %0.1f codes from the middle of codes %0d to %0d",
                                 lane.slice_name(s), centre_error, low, high));
        end
    endtask

    // training at the shortest and the longest BURST_WORDS, each followed by user bursts of
    // that length: the trainer's own bursts keep their length, so its phase limits hold

    int burst_lengths [0:1] = '{2, 15};

    task automatic case_burst_lengths();
        bring_up("burst_lengths", 3 * TRAINING_LIMIT);
        lane.calibrate(A, TRAINING_LIMIT, clocks_a);
        expect_calibrated(A, clocks_a);
        foreach (burst_lengths[k]) begin
            for (int s = 0; s < 2; s++)
                lane.reg_write(s, lane.BURST_WORDS, 16'(burst_lengths[k]));
            lane.train(B, TRAINING_LIMIT, clocks_b);
            expect_trained(B, clocks_b);
            expect_words(A, BURSTS, $sformatf("user words from A to B in bursts of %0d", burst_lengths[k]),
                         burst_lengths[k]);
        end
    endtask

    // The bench resistor of slice B is open from the start of calibration, so that both
    // searches run to their time-out, or from the pull-up search on, so that the pull-down
    // search ends in range. A time-out in either search keeps both previous driver codes.

    task automatic zq_open_case(input string case_name, input bit pull_up_only);
        logic [6:0] pu_before, pd_before;
        int zq_clocks, searches;
        string searched;
        bring_up(case_name, 3 * ZQ_STEP_LIMIT * ZQ_STEP_CLOCKS);
        pu_before = 7'd40;
        pd_before = 7'd45;
        lane.reg_write(B, lane.PU_CODE, 16'(pu_before));
        lane.reg_write(B, lane.PD_CODE, 16'(pd_before));
        if (!pull_up_only)
            lane.open_bench_resistor(B);

        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b1;
        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b0;
        wait (lane.zq_en[B] === 1'b1);
        zq_clocks = 0;
        while (lane.zq_en[B] === 1'b1) begin
            if (pull_up_only && lane.zq_hi[B] === 1'b0)
                lane.open_bench_resistor(B);
            @(posedge lane.wclk_b);
            zq_clocks++;
        end
        lane.wait_wclk(B, 4);

        searches = pull_up_only ? 1 : 2;
        if (pull_up_only)
            searched = "the pull-up search";
        else
            searched = "both searches";
        lane.check(zq_clocks >= searches * ZQ_STEP_LIMIT * ZQ_STEP_CLOCKS,
                   $sformatf("calibration ran %0d wclk, %s to 256 steps", zq_clocks, searched));
        lane.reg_read(B, lane.ERROR_FLAGS, value);
        if (pull_up_only) begin
            lane.check(lane.train_error[B] === ZQ_PU_SEARCH,
                       $sformatf("train_error %0d, the pull-up search time-out", lane.train_error[B]));
            lane.check(value == 16'd1 << ZQ_PU_SEARCH,
                       $sformatf("error flags %h hold the pull-up search time-out alone", value));
        end else begin
            lane.check(lane.train_error[B] === ZQ_PD_SEARCH,
                       $sformatf("train_error %0d, the pull-down search time-out", lane.train_error[B]));
            lane.check(value[ZQ_PD_SEARCH] && value[ZQ_PU_SEARCH],
                       $sformatf("error flags %h hold both search time-outs", value));
        end
        lane.check(lane.pu_code[B] === pu_before && lane.pd_code[B] === pd_before,
                   $sformatf("codes %0d and %0d kept at the slice port", lane.pu_code[B], lane.pd_code[B]));
        lane.reg_read(B, lane.PU_CODE, value);
        lane.check(value == 16'(pu_before), $sformatf("PU_CODE reads %0d", value));
        lane.reg_read(B, lane.PD_CODE, value);
        lane.check(value == 16'(pd_before), $sformatf("PD_CODE reads %0d", value));
    endtask

    // a start with calibrate_only set calibrates the driver and ends, keeping the receiver's codes

    task automatic case_calibrate_only();
        int clocks, pu, pd;
        logic [15:0] written;
        bring_up("calibrate_only", 2 * CALIBRATION_LIMIT);
        lane.reg_write(B, lane.VREF_CODE, 16'd21);
        lane.reg_write(B, lane.DLY_CODE, 16'd77);
        lane.reg_write(B, lane.MODE, 16'h0004);
        lane.train(B, CALIBRATION_LIMIT, clocks);
        lane.check(lane.train_done[B] === 1'b1 && clocks < CALIBRATION_LIMIT,
                   $sformatf("calibration alone done in %0d wclk (limit %0d)", clocks, CALIBRATION_LIMIT));
        lane.check(lane.train_error[B] === 4'd0, $sformatf("train_error %0d", lane.train_error[B]));
        lane.reg_read(B, lane.ZQ_STEPS, value);
        lane.check(value[7:0] != 8'd0 && value[15:8] != 8'd0,
                   $sformatf("both searches stepped (%0d pull-down, %0d pull-up)", value[7:0], value[15:8]));
        lane.reg_read(B, lane.VREF_CODE, value);
        lane.check(value == 16'd21, $sformatf("VREF_CODE kept at %0d", value));
        lane.reg_read(B, lane.DLY_CODE, value);
        lane.check(value == 16'd77, $sformatf("DLY_CODE kept at %0d", value));
        lane.check(lane.dly_units[B] === {128{1'b1}} >> (128 - 77),
                   $sformatf("dly_units %h at the port", lane.dly_units[B]));
        // the codes of slice A's full training in the training case, on the same model; that
        // search starts from A's first codes and not from reset, so it may stop one code to the
        // other side of the target
        if ($value$plusargs("pu_code=%d", pu) && $value$plusargs("pd_code=%d", pd))
            lane.check(lane.pu_code[B] <= pu + 1 && lane.pu_code[B] + 1 >= pu
                       && lane.pd_code[B] <= pd + 1 && lane.pd_code[B] + 1 >= pd,
                       $sformatf("codes %0d and %0d, within one of the training case's %0d and %0d",
                                 lane.pu_code[B], lane.pd_code[B], pu, pd));
        else
            lane.check(1'b0, "no driver codes from the training case to compare with");
        pu = lane.pu_code[B];
        pd = lane.pd_code[B];
        lane.reg_read(B, lane.PU_CODE, value);
        lane.reg_read(B, lane.PD_CODE, written);
        lane.check(value == 16'(pu) && written == 16'(pd),
                   $sformatf("PU_CODE and PD_CODE read %0d and %0d, the codes at the port", value, written));
    endtask

    // 75 bits of extra receive latency at slice B: nine bytes and three bits. The model holds
    // the extra bits across bursts, so a burst's tail arrives in the next one and only the
    // repeated PRBS bursts of training can be checked as whole words.

    task automatic case_latency_75();
        logic [15:0] latency, extra;
        logic signed [7:0] moved;
        int delay, retrained;
        real shift;
        bring_up("latency_75", 2 * TRAINING_LIMIT);
        load_trained();
        lane.reg_read(B, lane.RX_LATENCY, latency);
        delay = lane.thermometer_count(lane.dly_units[B]);

        lane.extra_latency[B] = 8'd75;
        lane.train(B, TRAINING_LIMIT, clocks_b);
        expect_trained(B, clocks_b);
        lane.reg_read(B, lane.CHECK_ERRORS, value);
        lane.check(lane.train_error[B] === 4'd0 && value == 16'd0,
                   $sformatf("%0d errors in the whole PRBS words of the final check", value));
        lane.reg_read(B, lane.RX_LATENCY, extra);

        // a retrained strobe delay may sample a neighbouring bit, which moves the lock by the whole
        // bits between the two sampling points, rounded either way
        retrained = lane.thermometer_count(lane.dly_units[B]);
        shift = (lane.strobe_delay(B, delay) - lane.strobe_delay(B, retrained)) / lane.unit_interval();
        moved = extra[7:0] - latency[7:0];
        lane.check(moved >= 75 + $floor(shift) && moved <= 75 + $ceil(shift),
                   $sformatf("locked latency moved from %0d to %0d bits, 75 and %0.2f UI for delay %0d to %0d",
                             $signed(latency[7:0]), $signed(extra[7:0]), shift, delay, retrained));
    endtask

    // a logic reset low in the VREF sweep, user words at the trained delay asked for straight
    // after it, then calibration. The model's ladder settles within the reset itself, so the
    // words would arrive whole without the wait; their burst is checked against the wait instead.

    task automatic case_reset_vref();
        logic [6:0] pu_clean, pd_clean;
        int steps, released;
        bring_up("reset_vref", 2 * TRAINING_LIMIT);

        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b1;
        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b0;
        wait (lane.zq_en[B] === 1'b1);
        wait (lane.zq_en[B] === 1'b0);
        lane.wait_wclk(B, 2);
        pu_clean = lane.pu_code[B];
        pd_clean = lane.pd_code[B];

        // the sweep moves VREF one code at a time; reset three codes into it, far from VREF/2
        steps = 0;
        value = lane.vref_code[B];
        while (steps < 3) begin
            @(posedge lane.wclk_b);
            if (lane.vref_code[B] != value[4:0]) begin
                steps = (lane.vref_code[B] + 5'd1 == value[4:0] || lane.vref_code[B] == value[4:0] + 5'd1)
                        ? steps + 1 : 0;
                value = lane.vref_code[B];
            end
        end
        lane.check(lane.vref_code[B] <= 5'd8 || lane.vref_code[B] >= 5'd24,
                   $sformatf("logic reset in the VREF sweep at code %0d", lane.vref_code[B]));
        lane.rst <= 2'b11;
        lane.wait_wclk(B, 8 - lane.RESET_RELEASE);
        lane.rst <= 2'b00;
        lane.wait_wclk(B, lane.RESET_RELEASE);
        @(negedge lane.wclk_b);
        released = lane.wclk_count;

        // VREF stays at its reset code 8, inside the eye, so that no write restarts the wait
        write_trained(ALL_BUT_VREF);
        expect_settled_words(released, "user words after the reset");

        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b1;
        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b0;
        wait (lane.zq_en[B] === 1'b1);
        wait (lane.zq_en[B] === 1'b0);
        lane.wait_wclk(B, 2);
        lane.check(lane.pu_code[B] === pu_clean && lane.pd_code[B] === pd_clean,
                   $sformatf("codes after the reset %0d and %0d, from a clean start %0d and %0d",
                             lane.pu_code[B], lane.pd_code[B], pu_clean, pd_clean));
        lane.check(lane.train_error[B] === 4'd0, $sformatf("train_error %0d", lane.train_error[B]));
    endtask

    // Error cases train slice B from its reset codes on slice A's calibrated driver, so that
    // every code that training moves differs from the one that an error must leave. Each code
    // is packed a byte, in the order of code_key, as its register reads and where it acts: at
    // the slice port, and in the receive path for the latency.

    task automatic codes_of_b(output logic [8*CODES-1:0] registers, output logic [8*CODES-1:0] acting);
        for (int k = 0; k < CODES; k++) begin
            lane.reg_read(B, code_register[k], value);
            registers[8 * k +: 8] = value[7:0];
        end
        acting = {lane.side[B].top.rx_latency, 8'(lane.thermometer_count(lane.dly_units[B])), 3'd0,
                  lane.vref_code[B], 1'b0, lane.pd_code[B], 1'b0, lane.pu_code[B]};
    endtask

    task automatic start_error_case(input string case_name, output logic [8*CODES-1:0] registers,
                                    output logic [8*CODES-1:0] acting);
        bring_up(case_name, 2 * TRAINING_LIMIT);
        write_trained(DRIVER_CODES);
        codes_of_b(registers, acting);
    endtask

    task automatic expect_error(input logic [3:0] code, input logic [8*CODES-1:0] registers,
                                input logic [8*CODES-1:0] acting);
        logic [8*CODES-1:0] registers_after, acting_after;
        lane.check(lane.train_done[B] === 1'b1 && lane.train_error[B] === code,
                   $sformatf("train_error %0d, error %0d expected", lane.train_error[B], code));
        lane.reg_read(B, lane.ERROR_FLAGS, value);
        lane.check(value == 16'd1 << code, $sformatf("ERROR_FLAGS %h holds bit %0d alone", value, code));
        codes_of_b(registers_after, acting_after);
        for (int k = 0; k < CODES; k++)
            lane.check(registers_after[8 * k +: 8] == registers[8 * k +: 8]
                       && acting_after[8 * k +: 8] == acting[8 * k +: 8],
                       $sformatf("%s reads %0d and acts at %0d, as at the start (%0d and %0d)", code_key[k],
                                 registers_after[8 * k +: 8], acting_after[8 * k +: 8], registers[8 * k +: 8],
                                 acting[8 * k +: 8]));
    endtask

    // bit flips in slice B's deserialised slicer decisions (rxd) during the final PRBS check

    int injected = 0;
    int burst_index = 0;
    int byte_index = 0;
    bit injecting = 0;

    // bursts of the final check, byte after the gate opening, flipped bits
    int flip_burst [0:2] = '{1, 3, 6};
    int flip_byte [0:2] = '{5, 6, 8};
    logic [7:0] flip_mask [0:2] = '{8'h10, 8'h81, 8'h5a};

    always @(posedge lane.side[B].top.gate_en)
        if (injecting) begin
            burst_index++;
            byte_index = 0;
        end

    // every bit received inverted, in which no PRBS7 check locks and no lock marker appears
    localparam logic [7:0] FLIP_ALL = 8'hff;
    bit flipping = 0;

    always @(posedge lane.rclk_b) begin
        byte_index++;
        lane.inject[B] <= flipping ? FLIP_ALL : 8'd0;
        if (injecting)
            for (int k = 0; k < 3; k++)
                if (burst_index == flip_burst[k] && byte_index + 1 == flip_byte[k]) begin
                    lane.inject[B] <= flip_mask[k];
                    injected += $countones(flip_mask[k]);
                end
    end

    task automatic case_prbs_errors();
        int expected;
        logic [8*CODES-1:0] registers, acting;
        start_error_case("prbs_errors", registers, acting);
        expected = 0;
        for (int k = 0; k < 3; k++)
            expected += $countones(flip_mask[k]);

        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b1;
        @(posedge lane.wclk_b);
        lane.train_start[B] <= 1'b0;
        count = 0;
        while (lane.phase(B) != lane.PHASE_CHECK && count < TRAINING_LIMIT) begin
            @(posedge lane.wclk_b);
            count++;
        end
        injecting = 1;
        while (lane.train_done[B] !== 1'b1 && count < TRAINING_LIMIT) begin
            @(posedge lane.wclk_b);
            count++;
        end
        injecting = 0;

        lane.check(injected == expected, $sformatf("%0d bits flipped in %0d check bursts", injected, burst_index));
        lane.reg_read(B, lane.CHECK_ERRORS, value);
        lane.check(value == 16'(injected),
                   $sformatf("CHECK_ERRORS reads %0d for %0d flipped bits", value, injected));
        expect_error(CHECK_FAILED, registers, acting);
    endtask

    // Steps of slice B's training at which a stimulus starts, and the stimuli. A stimulus
    // lasts from its step to the end of training.
    localparam int FIRST_SWEEP = 0;
    localparam int VREF_SWEEP = 1;
    localparam int SECOND_SWEEP = 2;
    localparam int LOCK = 3;
    localparam int CHECK = 4;
    localparam int CALIBRATION = 5;

    localparam int FLIP_BITS = 0;
    localparam int HOLD_BURSTS = 1;
    localparam int HOLD_CALIBRATION = 2;

    function automatic bit in_step(input int step);
        if (step == CALIBRATION)
            return lane.phase(B) == lane.PHASE_ZQ;
        if (step == LOCK)
            return lane.phase(B) == lane.PHASE_LOCK;
        if (step == CHECK)
            return lane.phase(B) == lane.PHASE_CHECK;
        return lane.phase(B) == lane.PHASE_EYE && lane.side[B].top.scan.sweep == step;
    endfunction

    // Every training burst ends a fixed count of word clocks after rx_burst accepts it,
    // whatever arrives, so the limits of the eye scan, the lock and the check stand behind
    // the eye scan's points and the lock's and the check's counts of bursts. They are reached
    // only when the logic stops accepting bursts, which HOLD_BURSTS stands for by forcing
    // rx_burst's allowed low. The calibration phase's limit (14,336 wclk) stands behind
    // zqcal's own time-outs of 256 steps a search, and the VREF code that zqcal waits for is
    // held at 16 throughout, so HOLD_CALIBRATION forces zqcal's vref_ready low from the
    // phase's start and zqcal waits with the bench resistor off. Held inside a search, zqcal
    // keeps the resistor on past the model's own limit for a calibration phase (6,209 wclk),
    // which the model reports as an assertion error.
    task automatic apply(input int stimulus, input bit on);
        case (stimulus)
            FLIP_BITS: flipping = on;
            HOLD_BURSTS:
                if (on)
                    force lane.side[B].top.receive.allowed = 1'b0;
                else
                    release lane.side[B].top.receive.allowed;
            HOLD_CALIBRATION:
                if (on)
                    force lane.side[B].top.calibration.vref_ready = 1'b0;
                else
                    release lane.side[B].top.calibration.vref_ready;
            default: $fatal(1, "logic_tb has no stimulus %0d", stimulus);
        endcase
    endtask

    task automatic error_case(input string case_name, input logic [3:0] code, input int step, input int stimulus);
        logic [8*CODES-1:0] registers, acting;
        start_error_case(case_name, registers, acting);
        fork
            lane.train(B, TRAINING_LIMIT, clocks_b);
            begin
                while (!in_step(step) && lane.train_done[B] !== 1'b1)
                    @(posedge lane.wclk_b);
                apply(stimulus, 1'b1);
                while (lane.train_done[B] !== 1'b1)
                    @(posedge lane.wclk_b);
                apply(stimulus, 1'b0);
            end
        join
        expect_error(code, registers, acting);
    endtask

    // host writes move slice B's VREF by more than one code just before the start and twice in
    // the VREF phase, the last back to the code it started from, so that the ladder is still
    // settling when the phase's 512 wclk run out

    task automatic case_vref_timeout();
        logic [8*CODES-1:0] registers, acting;
        start_error_case("vref_timeout", registers, acting);
        lane.reg_write(B, lane.VREF_CODE, 16'd0);
        fork
            lane.train(B, TRAINING_LIMIT, clocks_b);
            begin
                lane.wait_wclk(B, 200);
                lane.reg_write(B, lane.VREF_CODE, 16'd16);
                lane.wait_wclk(B, 200);
                lane.reg_write(B, lane.VREF_CODE, 16'(registers[8 * 2 +: 8]));
            end
        join
        expect_error(VREF_TIMEOUT, registers, acting);
    endtask

    // a trained lane retrains from VREF codes written by the host, two of them outside the
    // eye, and must reach the training case's codes within its tolerances each time

    int start_vref [0:3] = '{0, 13, 16, 31};

    task automatic case_retrain_vref();
        int vref, delay, latency, found;
        real apart;
        bring_up("retrain_vref", 5 * TRAINING_LIMIT);
        load_trained();
        if (!$value$plusargs("vref_code=%d", vref) || !$value$plusargs("dly_code=%d", delay)
            || !$value$plusargs("latency=%d", latency))
            $fatal(1, "logic_tb: case retrain_vref needs the training case's codes");
        foreach (start_vref[k]) begin
            lane.reg_write(B, lane.VREF_CODE, 16'(start_vref[k]));
            lane.train(B, TRAINING_LIMIT, clocks_b);
            expect_trained(B, clocks_b);
            found = lane.thermometer_count(lane.dly_units[B]);
            apart = (lane.strobe_delay(B, found) - lane.strobe_delay(B, delay)) / lane.unit_interval();
            lane.check(lane.vref_code[B] <= vref + VREF_TOLERANCE && lane.vref_code[B] + VREF_TOLERANCE >= vref,
                       $sformatf("from VREF %0d: VREF %0d, training case %0d", start_vref[k], lane.vref_code[B], vref));
            lane.check(apart <= CENTRE_TOLERANCE && apart >= -CENTRE_TOLERANCE,
                       $sformatf("from VREF %0d: delay %0d samples %0.2f UI from the training case's %0d",
                                 start_vref[k], found, apart, delay));
            lane.reg_read(B, lane.RX_LATENCY, value);
            lane.check(value[7:0] == 8'(latency),
                       $sformatf("from VREF %0d: latency %0d, training case %0d", start_vref[k], value[7:0], latency));
            expect_words(A, 1, $sformatf("user words after training from VREF %0d", start_vref[k]));
        end
    endtask

    // The other seven lines at slice B on a trained lane. Each burst's bits on a line must be
    // the PRBS7 that the bench sent on that line from slice A, at one offset for every line.
    // The first byte at rclk still holds the previous burst's last one and is left out.

    localparam int LINE_BYTES = 64;
    // 16 bytes after the first reach past one PRBS7 period
    localparam int BURST_LINE_BYTES = 17;
    logic [8*LINE_BYTES-1:0] line_stream [0:7];
    int line_bytes = 0;
    bit collecting = 0;

    always @(posedge lane.rclk_b)
        if (collecting && line_bytes < LINE_BYTES) begin
            for (int line = 0; line < 8; line++)
                line_stream[line][8 * line_bytes +: 8] = lane.lines_rxd[B][8 * line +: 8];
            line_bytes++;
        end

    // offset into slice A's sequence of the line at which the burst's bits follow it, -1 for none
    function automatic int prbs_offset(input int line);
        int wrong;
        for (int offset = 0; offset < lane.PRBS_PERIOD; offset++) begin
            wrong = 0;
            for (int j = 0; j < 8 * (line_bytes - 1) && wrong == 0; j++)
                wrong += line_stream[line][8 + j] !== lane.side[A].pattern[line][(offset + j) % lane.PRBS_PERIOD];
            if (wrong == 0)
                return offset;
        end
        return -1;
    endfunction

    task automatic case_byte_lines();
        int offset [0:7];
        int bits [0:7];
        int failed [0:7];
        int short_bursts, apart;
        bring_up("byte_lines", TRAINING_LIMIT);
        load_trained();
        short_bursts = 0;
        apart = 0;
        for (int line = 0; line < 8; line++) begin
            bits[line] = 0;
            failed[line] = 0;
        end
        for (int burst = 0; burst < BURSTS; burst++) begin
            line_bytes = 0;
            collecting = 1;
            expect_words(A, 1, $sformatf("user words on line 3, burst %0d", burst));
            collecting = 0;
            short_bursts += line_bytes < BURST_LINE_BYTES;
            for (int line = 0; line < 8; line++)
                if (line != 3) begin
                    offset[line] = prbs_offset(line);
                    if (offset[line] < 0)
                        failed[line]++;
                    else
                        bits[line] += 8 * (line_bytes - 1);
                    apart += offset[line] != offset[0];
                end
        end
        lane.check(short_bursts == 0, $sformatf("%0d of %0d bursts gave fewer than %0d bytes at rclk", short_bursts,
                                                BURSTS, BURST_LINE_BYTES));
        for (int line = 0; line < 8; line++)
            if (line != 3)
                lane.check(failed[line] == 0, $sformatf("line %0d: %0d bits received as sent, %0d of %0d bursts wrong",
                                                        line, bits[line], failed[line], BURSTS));
        lane.check(apart == 0, $sformatf("the seven lines follow their PRBS7 at one offset (%0d apart)", apart));
    endtask

    // register write, read back, and overrides that reach the slice ports

    task automatic case_registers();
        logic [4:0] address [0:8];
        logic [15:0] written [0:8];
        string slice;
        bring_up("registers", 4000);
        address = '{lane.BURST_WORDS, lane.PU_CODE, lane.PD_CODE, lane.VREF_CODE, lane.DLY_CODE,
                    lane.RX_LATENCY, lane.GATE_FULL, lane.GATE_HALF, lane.MODE};
        written = '{16'd6, 16'd37, 16'd91, 16'd21, 16'd77, 16'd45, 16'h0052, 16'h0063, 16'h0002};
        for (int s = 0; s < 2; s++)
            for (int k = 0; k < 9; k++) begin
                lane.reg_write(s, address[k], written[k]);
                lane.reg_read(s, address[k], value);
                lane.check(value == written[k], $sformatf("slice %s register %h reads %h after %h written",
                                                          lane.slice_name(s), address[k], value, written[k]));
            end

        lane.wait_wclk(B, 2);
        for (int s = 0; s < 2; s++) begin
            slice = lane.slice_name(s);
            lane.check(lane.pu_code[s] === 7'd37 && lane.pd_code[s] === 7'd91,
                       $sformatf("slice %s driver codes %0d and %0d at the port", slice, lane.pu_code[s],
                                 lane.pd_code[s]));
            lane.check(lane.vref_code[s] === 5'd21,
                       $sformatf("slice %s vref_code %0d at the port", slice, lane.vref_code[s]));
            lane.check(lane.dly_units[s] === {128{1'b1}} >> (128 - 77),
                       $sformatf("slice %s dly_units %h at the port", slice, lane.dly_units[s]));
            lane.check(lane.gate_delay[s] === 3'd5,
                       $sformatf("slice %s gate_delay %0d at full speed", slice, lane.gate_delay[s]));
        end

        lane.reg_read(B, lane.STATUS, value);
        lane.reg_write(B, lane.STATUS, ~value);
        lane.reg_read(B, lane.STATUS, written[0]);
        lane.check(written[0] == value, $sformatf("STATUS ignores a write (%h, then %h)", value, written[0]));
    endtask

    // gate openings after odd and even counts of wclk, and after idle exit at each

    string parity_name [0:1] = '{"even", "odd"};

    task automatic case_gate_parity();
        bring_up("gate_parity", TRAINING_LIMIT);
        load_trained();
        keep_codes();
        for (int parity = 0; parity < 2; parity++) begin
            do
                @(negedge lane.wclk_b);
            while (lane.wclk_count % 2 != parity);
            expect_words(A, 1, {"request on an ", parity_name[parity], " wclk"});
            expect_words(A, 1, "the next request");
        end
        for (int parity = 0; parity < 2; parity++) begin
            lane.idle_exit(parity, count, changed, wrong);
            lane.check(wrong == 0, $sformatf("idle exit on an %s wclk: %0d words wrong or missing",
                                             parity_name[parity], wrong));
            lane.check(count <= IDLE_EXIT_LIMIT && changed == 0,
                       $sformatf("first word %0d wclk after the exit (limit %0d), %0d codes changed",
                                 count, IDLE_EXIT_LIMIT, changed));
        end
        expect_codes_kept("idle exits");
        expect_quiet_idle();
    endtask

    // idle

    logic [157:0] codes_before [0:1];
    int gate_openings [0:1] = '{0, 0};

    always @(posedge lane.gate_en[A])
        gate_openings[A]++;

    always @(posedge lane.gate_en[B])
        gate_openings[B]++;

    task automatic keep_codes();
        for (int s = 0; s < 2; s++)
            codes_before[s] = lane.slice_codes(s);
    endtask

    task automatic expect_codes_kept(input string what);
        changed = lane.codes_changed(codes_before[A], lane.slice_codes(A), 1'b0)
                  + lane.codes_changed(codes_before[B], lane.slice_codes(B), 1'b0);
        lane.check(changed == 0, $sformatf("%s: %0d codes of either slice changed", what, changed));
    endtask

    task automatic expect_quiet_idle();
        lane.check(lane.idle_driven[A] == 0 && lane.idle_driven[B] == 0
                   && lane.idle_clocks[A] + lane.idle_clocks[B] > 0,
                   $sformatf("tx_en, dqs_en and gate_en low while idle: %0d of %0d wclk at A, %0d of %0d at B",
                             lane.idle_driven[A], lane.idle_clocks[A], lane.idle_driven[B], lane.idle_clocks[B]));
    endtask

    task automatic set_idle(input int s, input bit on);
        lane.reg_write(s, lane.MODE, {15'd0, on});
    endtask

    // POWER of a slice against the bits expected, after the wake has passed
    task automatic expect_power(input int s, input logic [7:0] expected, input string what);
        lane.reg_read(s, lane.POWER, value);
        lane.check(value == {8'd0, expected}, $sformatf("slice %s %s: POWER reads %h, %h expected",
                                                        lane.slice_name(s), what, value, expected));
    endtask

    function automatic logic [7:0] power_bit(input int position);
        return 8'd1 << position;
    endfunction

    // wclk into slice B's next burst, from the edge that takes it
    task automatic into_burst(input int clocks);
        while (lane.rx_busy[B] !== 1'b1)
            @(negedge lane.wclk_b);
        lane.wait_wclk(B, clocks);
    endtask

    // an idle request 7 wclk into a burst, to the receiving and then to the sending slice
    task automatic case_idle_burst();
        bring_up("idle_burst", 3000);
        load_trained();
        keep_codes();
        for (int s = B; s >= A; s--) begin
            fork
                expect_words(A, 1, $sformatf("idle asked of slice %s 7 wclk into the burst", lane.slice_name(s)));
                begin
                    into_burst(7);
                    set_idle(s, 1'b1);
                end
            join
            lane.wait_wclk(B, 16);
            lane.check(lane.rx_en[s] === 1'b0, $sformatf("slice %s idle after the postamble", lane.slice_name(s)));
            expect_power(s, power_bit(lane.IDLE), "in idle");
            set_idle(s, 1'b0);
            lane.wait_wclk(B, 16);
            expect_power(s, 8'd0, "after the exit");
            expect_words(A, 1, "the next burst");
        end
        expect_codes_kept("idle in a burst");
        expect_quiet_idle();
    endtask

    // an exit asked for while the entry waits for the burst to end: the receiver never sleeps
    task automatic case_idle_exit_entry();
        logic [15:0] entering;
        bring_up("idle_exit_entry", 3000);
        load_trained();
        keep_codes();
        for (int s = B; s >= A; s--) begin
            fork
                expect_words(A, 1, $sformatf("slice %s leaving idle during its entry", lane.slice_name(s)));
                begin
                    into_burst(4);
                    set_idle(s, 1'b1);
                    lane.reg_read(s, lane.POWER, entering);
                    set_idle(s, 1'b0);
                end
            join
            lane.check(entering == {8'd0, power_bit(lane.ENTERING)},
                       $sformatf("slice %s POWER reads %h during the burst", lane.slice_name(s), entering));
            lane.wait_wclk(B, 16);
            expect_power(s, 8'd0, "after the exit");
            expect_words(A, 1, "the next burst");
        end
        lane.check(lane.idle_clocks[A] == 0 && lane.idle_clocks[B] == 0,
                   $sformatf("rx_en low on %0d and %0d wclk", lane.idle_clocks[A], lane.idle_clocks[B]));
        expect_codes_kept("idle entry left");
        lane.check(lane.idle_driven[A] == 0 && lane.idle_driven[B] == 0, "no slice drove while idle");
    endtask

    // A training start in idle is refused. After idle, user words and then a retraining, during
    // whose eye scan an idle request is refused; the retraining must reach the training case's
    // codes, VREF within one code and the delay within two.
    task automatic case_idle_training();
        logic [15:0] mode;
        int started, idle_before;
        bring_up("idle_training", 2 * TRAINING_LIMIT);
        load_trained();
        keep_codes();
        set_idle(A, 1'b1);
        set_idle(B, 1'b1);
        lane.wait_wclk(B, 16);

        started = 0;
        fork
            begin
                @(posedge lane.wclk_b);
                lane.train_start[B] <= 1'b1;
                @(posedge lane.wclk_b);
                lane.train_start[B] <= 1'b0;
            end
            repeat (64) begin
                @(negedge lane.wclk_b);
                started += lane.train_busy[B] === 1'b1 || lane.train_done[B] === 1'b1;
            end
        join
        lane.check(started == 0, $sformatf("training started in idle on %0d wclk", started));
        expect_power(B, power_bit(lane.IDLE) | power_bit(lane.TRAINING_REFUSED) | power_bit(lane.PARTNER_QUIET),
                     "after a training start in idle");
        expect_codes_kept("training start in idle");

        set_idle(A, 1'b0);
        set_idle(B, 1'b0);
        lane.wait_wclk(B, 16);
        expect_words(A, 1, "user words after idle");
        expect_quiet_idle();

        idle_before = lane.idle_clocks[B];
        fork
            lane.train(B, TRAINING_LIMIT, clocks_b);
            begin
                while (lane.phase(B) != lane.PHASE_EYE)
                    @(negedge lane.wclk_b);
                lane.wait_wclk(B, 1000);
                set_idle(B, 1'b1);
                lane.reg_read(B, lane.MODE, mode);
                lane.check(mode[0] == 1'b0, $sformatf("MODE reads %h after idle asked in the eye scan", mode));
                expect_power(B, power_bit(lane.IDLE_REFUSED), "after idle asked in the eye scan");
            end
        join
        expect_trained(B, clocks_b);
        lane.reg_read(B, lane.CHECK_ERRORS, value);
        lane.check(value == 16'd0, $sformatf("slice B counted %0d errors in its final PRBS words", value));
        lane.check(lane.idle_clocks[B] == idle_before,
                   $sformatf("rx_en low on %0d wclk of the training", lane.idle_clocks[B] - idle_before));
        expect_retrained();
        expect_words(A, BURSTS, "user words after the retraining");
    endtask

    task automatic expect_retrained();
        int vref, delay, latency;
        if ($value$plusargs("vref_code=%d", vref) && $value$plusargs("dly_code=%d", delay)
            && $value$plusargs("latency=%d", latency)) begin
            lane.reg_read(B, lane.RX_LATENCY, value);
            lane.check(lane.vref_code[B] + 1 >= vref && lane.vref_code[B] <= vref + 1
                       && lane.thermometer_count(lane.dly_units[B]) + 2 >= delay
                       && lane.thermometer_count(lane.dly_units[B]) <= delay + 2 && value[7:0] == 8'(latency),
                       $sformatf("VREF %0d, delay %0d and latency %0d against the training case's %0d, %0d and %0d",
                                 lane.vref_code[B], lane.thermometer_count(lane.dly_units[B]), value[7:0], vref,
                                 delay, latency));
        end else begin
            lane.check(1'b0, "no receiver codes from the training case to compare with");
        end
    endtask

    // a request to an idle partner is refused, and the idle slice stays quiet when asked anyway
    task automatic case_idle_partner();
        int openings;
        bring_up("idle_partner", 3000);
        load_trained();
        keep_codes();
        set_idle(A, 1'b1);
        lane.wait_wclk(B, 16);

        openings = gate_openings[B];
        lane.transfer(A, 1, wrong, words);
        lane.check(words == 0 && gate_openings[B] == openings && lane.rx_busy[B] === 1'b0,
                   $sformatf("%0d words and %0d gate openings at B from an idle partner", words,
                             gate_openings[B] - openings));
        expect_power(B, power_bit(lane.PARTNER_REFUSED) | power_bit(lane.PARTNER_QUIET), "refused");

        // the partner's burst request forced onto A's input
        @(negedge lane.wclk_a);
        force lane.side[A].top.peer_burst = 1'b1;
        @(negedge lane.wclk_a);
        release lane.side[A].top.peer_burst;
        lane.wait_wclk(A, 32);
        expect_power(A, power_bit(lane.IDLE) | power_bit(lane.PARTNER_ASKED), "asked for a burst");
        expect_quiet_idle();
        expect_codes_kept("partner refused");

        set_idle(A, 1'b0);
        lane.wait_wclk(B, 16);
        expect_words(A, 1, "user words after the partner's exit");
        expect_power(B, 8'd0, "after a burst");
    endtask

    // word clocks that start apart are put in phase by the one divider reset

    task automatic case_divider_states();
        real edge_a, edge_b, worst;
        lane.begin_case("divider_states", TRAINING_LIMIT);
        lane.divider_rst = 1'b0;
        lane.start_clock(1'b0);
        repeat (4) @(posedge lane.ck800);
        fork
            begin @(posedge lane.wclk_a); edge_a = $realtime; end
            begin @(posedge lane.wclk_b); edge_b = $realtime; end
        join
        lane.check(edge_a != edge_b,
                   $sformatf("before reset the word clocks rise %0.0f ps apart", edge_b - edge_a));

        lane.reset_lane();
        worst = 0.0;
        for (int k = 0; k < 64; k++) begin
            fork
                begin @(posedge lane.wclk_a); edge_a = $realtime; end
                begin @(posedge lane.wclk_b); edge_b = $realtime; end
            join
            if (edge_b - edge_a > worst) worst = edge_b - edge_a;
            if (edge_a - edge_b > worst) worst = edge_a - edge_b;
        end
        lane.check(worst == 0.0, $sformatf("after reset the word clocks rise %0.0f ps apart at most", worst));
        load_trained();
        expect_words(A, BURSTS, "user words from A to B");
    endtask

    // outputs of both logic tops known from one wclk into reset, idle and through a transfer

    int unknown_outputs = 0;
    bit watching = 0;

    `include "top_outputs.svh"

    always @(negedge lane.wclk_b)
        if (watching)
            check_outputs();

    task automatic case_reset();
        lane.begin_case("reset", 4000);
        lane.divider_rst = 1'b1;
        lane.rst = 2'b11;
        lane.start_clock(1'b0);
        repeat (4) @(posedge lane.ck800);
        lane.divider_rst <= 1'b0;
        @(posedge lane.wclk_b);
        watching = 1;
        lane.wait_wclk(B, 8);
        lane.rst <= 2'b00;
        lane.wait_wclk(B, 300);
        lane.transfer(A, 1, wrong, words);
        lane.wait_wclk(B, 16);
        watching = 0;
        lane.check(unknown_outputs == 0, $sformatf("%0d unknown output samples after reset", unknown_outputs));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "logic_tb needs +case=NAME");
        if (name == "training") case_training();
        else if (name == "burst_lengths") case_burst_lengths();
        else if (name == "zq_open") zq_open_case(name, 1'b0);
        else if (name == "zq_pull_up_open") zq_open_case(name, 1'b1);
        else if (name == "calibrate_only") case_calibrate_only();
        else if (name == "latency_75") case_latency_75();
        else if (name == "reset_vref") case_reset_vref();
        else if (name == "prbs_errors") case_prbs_errors();
        else if (name == "retrain_vref") case_retrain_vref();
        else if (name == "vref_timeout") case_vref_timeout();
        // zq_timeout, eye_timeout, lock_timeout and check_timeout stand on a force (see apply)
        else if (name == "zq_timeout") error_case(name, ZQ_TIMEOUT, CALIBRATION, HOLD_CALIBRATION);
        else if (name == "eye_first_sweep") error_case(name, EYE_FIRST_SWEEP, FIRST_SWEEP, FLIP_BITS);
        else if (name == "eye_vref_sweep") error_case(name, EYE_VREF_SWEEP, VREF_SWEEP, FLIP_BITS);
        else if (name == "eye_second_sweep") error_case(name, EYE_SECOND_SWEEP, SECOND_SWEEP, FLIP_BITS);
        else if (name == "eye_timeout") error_case(name, EYE_TIMEOUT, FIRST_SWEEP, HOLD_BURSTS);
        else if (name == "lock_missing") error_case(name, LOCK_MISSING, LOCK, FLIP_BITS);
        else if (name == "lock_timeout") error_case(name, LOCK_TIMEOUT, LOCK, HOLD_BURSTS);
        else if (name == "check_timeout") error_case(name, CHECK_TIMEOUT, CHECK, HOLD_BURSTS);
        else if (name == "registers") case_registers();
        else if (name == "gate_parity") case_gate_parity();
        else if (name == "divider_states") case_divider_states();
        else if (name == "byte_lines") case_byte_lines();
        else if (name == "idle_burst") case_idle_burst();
        else if (name == "idle_exit_entry") case_idle_exit_entry();
        else if (name == "idle_training") case_idle_training();
        else if (name == "idle_partner") case_idle_partner();
        else if (name == "reset") case_reset();
        else $fatal(1, "logic_tb has no case %s", name);
        lane.finish_case();
    end

endmodule

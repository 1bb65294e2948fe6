`timescale 1ps/1fs

module souva_slice #(
    parameter logic [1:0] DIVIDER_START = 2'b00,   // {ck400, div4} before the first reset
    // the logic's limit of 256 steps of 24 wclk, and a little room for the change of phase
    parameter int ZQ_PHASE_LIMIT = 6208
) (
    input  logic         ck800,
    input  logic         rst,           // divider reset, as ser8's
    output logic         wclk,

    input  logic [7:0]   txd,           // line 3 of the byte
    input  logic [63:0]  lines_txd,     // bench bytes of the other lines, line i in bits 8i+7..8i
    input  logic         tx_en,
    input  logic         dqs_en,
    input  logic [6:0]   pu_code,
    input  logic [6:0]   pd_code,
    input  logic         odt_en,
    input  logic [4:0]   vref_code,
    input  logic         rx_en,
    input  logic         gate_en,
    input  logic [2:0]   gate_delay,
    input  logic [127:0] dly_units,
    input  logic         band,
    input  logic         cal,
    input  logic         zq_en,         // bench resistor on the dq pad
    input  logic         zq_hi,         // 1: resistor to vddq, 0: to ground
    input  logic [7:0]   rx_latency,    // extra receive latency, bits

    output logic [7:0]   rxd,           // line 3
    output logic [63:0]  lines_rxd,     // every line's byte, line i in bits 8i+7..8i
    output logic         rclk,
    output logic         cmp,

    // partner slice: {pd_code, pu_code, odt_en, drive, dqs, lines 7..0}
    output logic [24:0]  link_out,
    input  logic [24:0]  link_in
);

    localparam int MAX_SAMPLES = 20000;
    localparam int PAD_POINTS = 21;
    localparam int HISTORY = 128;
    localparam int QUEUE = 64;
    localparam int STREAM = 512;
    localparam int OPENINGS = 4;
    localparam int CHECKS = 8;
    localparam real NEVER = 1.0e9;
    localparam real GATE_GUARD = 50e-12;
    localparam real DQ_TOLERANCE = 0.2e-3;
    localparam real XT_TOLERANCE = 0.1e-3;

    // step tables, one block of MAX_SAMPLES each
    localparam int RISE = 0;
    localparam int FALL = 1;
    localparam int XT_RISE = 2;
    localparam int XT_FALL = 3;
    localparam int DQS_RISE = 4;
    localparam int DQS_FALL = 5;

    // lines of the byte, line 3 the slice's own
    localparam int LINES = 8;
    localparam int VICTIM = 3;

    // parameters
    string corner;
    real vdd, vddq, ck800_period;
    real line_dt, line_t0, level_high, level_low;
    int samples, ref_pu_code, ref_pd_code;
    real tx_launch, tx_dqs_skew;
    real dq_delay_rise, dq_delay_fall, offset_r, offset_f, resolve, wake, dqs_wake;
    real vref_step, vref_tau, pin_cap, rx_rst_hold, first_rclk, r_bench;
    real pad_volts [0:PAD_POINTS-1];
    real pu_table [0:8*PAD_POINTS-1];
    real pd_table [0:8*PAD_POINTS-1];
    real steps [0:6*MAX_SAMPLES-1];
    real strobe_rise [0:255];
    real strobe_fall [0:255];
    real open_offset [0:15];
    real row_value [0:16];
    logic loaded;

    // figures derived at load
    real r_load, ref_high, ref_low, swing_ref;
    real dq_window, xt_window, dqs_window, inverse_dt;
    real dqs_threshold, cross_rise, cross_fall, slope_rise, slope_fall, undriven_delay;

    int failures;

    function real now();
        now = $realtime * 1e-12;
    endfunction

    // $isunknown is not used: Icarus 13 returns 1 for known vectors
    function automatic bit unknown(input logic [159:0] value);
        unknown = (^value) === 1'bx;
    endfunction

    function bit finite(input real value);
        finite = (value == value) && value < 1e300 && value > -1e300;
    endfunction

    // parameter files

    function automatic integer open_table(input string directory, input string name);
        integer fd, c;
        reg [8*4096-1:0] text;
        fd = $fopen({directory, "/", name}, "r");
        if (fd == 0)
            $fatal(1, "model parameters: cannot open %s/%s", directory, name);
        c = $fgetc(fd);
        if (c != "#")
            $fatal(1, "model parameters: %s does not start with its command line", name);
        c = $fgets(text, fd);
        open_table = fd;
    endfunction

    task automatic read_scalar(input integer fd, input string name, output real value);
        string key;
        integer count;
        count = $fscanf(fd, " %s %f", key, value);
        if (count != 2 || key != name)
            $fatal(1, "model parameters: main.txt holds '%s' where %s belongs", key, name);
        if (!finite(value))
            $fatal(1, "model parameters: %s is not finite", name);
    endtask

    task automatic read_row(input integer fd, input string name, input integer row, input integer columns);
        reg [8*4096-1:0] text;
        reg [8*64-1:0] extra;
        integer count;
        if ($fgets(text, fd) == 0)
            $fatal(1, "model parameters: %s ends before row %0d", name, row + 2);
        case (columns)
            2: count = $sscanf(text, "%f %f %s", row_value[0], row_value[1], extra);
            4: count = $sscanf(text, "%f %f %f %f %s", row_value[0], row_value[1], row_value[2],
                               row_value[3], extra);
            6: count = $sscanf(text, "%f %f %f %f %f %f %s", row_value[0], row_value[1], row_value[2],
                               row_value[3], row_value[4], row_value[5], extra);
            17: count = $sscanf(text, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s",
                                row_value[0], row_value[1], row_value[2], row_value[3], row_value[4],
                                row_value[5], row_value[6], row_value[7], row_value[8], row_value[9],
                                row_value[10], row_value[11], row_value[12], row_value[13], row_value[14],
                                row_value[15], row_value[16], extra);
            default: count = -1;
        endcase
        if (count != columns)
            $fatal(1, "model parameters: %s row %0d has %0d readable columns, not %0d", name, row + 2, count,
                   columns);
        for (int k = 0; k < columns; k++)
            if (!finite(row_value[k]))
                $fatal(1, "model parameters: %s row %0d holds a value that is not finite", name, row + 2);
    endtask

    task automatic close_table(input integer fd, input string name);
        reg [8*4096-1:0] text;
        if ($fgets(text, fd) != 0)
            $fatal(1, "model parameters: %s has rows past its end", name);
        $fclose(fd);
    endtask

    task automatic load_parameters();
        string directory, key;
        integer fd, count;
        real value;
        if (!$value$plusargs("params=%s", directory))
            $fatal(1, "model parameters: no +params=DIR");

        fd = open_table(directory, "main.txt");
        count = $fscanf(fd, " %s %s", key, corner);
        if (count != 2 || key != "corner")
            $fatal(1, "model parameters: main.txt does not start with the corner");
        read_scalar(fd, "vdd", vdd);
        read_scalar(fd, "vddq", vddq);
        read_scalar(fd, "ck800", ck800_period);
        read_scalar(fd, "line_dt", line_dt);
        read_scalar(fd, "line_t0", line_t0);
        read_scalar(fd, "line_samples", value);
        samples = $rtoi(value);
        read_scalar(fd, "line_ref_pu_code", value);
        ref_pu_code = $rtoi(value);
        read_scalar(fd, "line_ref_pd_code", value);
        ref_pd_code = $rtoi(value);
        read_scalar(fd, "line_level_high", level_high);
        read_scalar(fd, "line_level_low", level_low);
        read_scalar(fd, "tx_launch", tx_launch);
        read_scalar(fd, "tx_dqs_skew", tx_dqs_skew);
        read_scalar(fd, "rx_dq_delay_rise", dq_delay_rise);
        read_scalar(fd, "rx_dq_delay_fall", dq_delay_fall);
        read_scalar(fd, "rx_offset_r", offset_r);
        read_scalar(fd, "rx_offset_f", offset_f);
        read_scalar(fd, "rx_resolve", resolve);
        read_scalar(fd, "rx_wake", wake);
        read_scalar(fd, "dqs_wake", dqs_wake);
        read_scalar(fd, "rx_vref_step", vref_step);
        read_scalar(fd, "rx_vref_tau", vref_tau);
        read_scalar(fd, "rx_pin_cap", pin_cap);
        read_scalar(fd, "gate_rx_rst_hold", rx_rst_hold);
        read_scalar(fd, "gate_first_rclk", first_rclk);
        read_scalar(fd, "calibration_r_bench", r_bench);
        count = $fscanf(fd, " %s", key);
        if (count == 1)
            $fatal(1, "model parameters: main.txt has an unknown entry %s", key);
        $fclose(fd);
        if (samples < 2 || samples > MAX_SAMPLES || line_t0 < 0.0 || line_t0 > (samples - 2) * line_dt)
            $fatal(1, "model parameters: %0d step samples, not 2 to %0d", samples, MAX_SAMPLES);
        if (ref_pu_code < 0 || ref_pu_code > 127 || ref_pd_code < 0 || ref_pd_code > 127)
            $fatal(1, "model parameters: reference codes out of range");
        if (tx_launch - tx_dqs_skew <= 2.0 * ck800_period)
            $fatal(1, "model parameters: tx_launch %g s lies before ser8 takes its byte, half a word after the wclk edge",
                   tx_launch);
        if (vddq <= 0.0 || line_dt <= 0.0 || vref_tau <= 0.0 || r_bench <= 0.0 || resolve <= 0.0
            || level_high <= level_low || ck800_period <= 0.0)
            $fatal(1, "model parameters: a value that must be positive is not");

        fd = open_table(directory, "driver.txt");
        for (int row = 0; row < PAD_POINTS; row++) begin
            read_row(fd, "driver.txt", row, 17);
            pad_volts[row] = row_value[0];
            for (int k = 0; k < 8; k++) begin
                pu_table[k * PAD_POINTS + row] = row_value[1 + k];
                pd_table[k * PAD_POINTS + row] = row_value[9 + k];
            end
        end
        close_table(fd, "driver.txt");
        for (int row = 1; row < PAD_POINTS; row++)
            if (pad_volts[row] <= pad_volts[row - 1])
                $fatal(1, "model parameters: driver pad voltages do not rise");

        fd = open_table(directory, "line.txt");
        for (int row = 0; row < samples; row++) begin
            read_row(fd, "line.txt", row, 6);
            for (int k = 0; k < 6; k++)
                steps[k * MAX_SAMPLES + row] = row_value[k];
        end
        close_table(fd, "line.txt");

        fd = open_table(directory, "strobe.txt");
        for (int row = 0; row < 128; row++) begin
            read_row(fd, "strobe.txt", row, 4);
            strobe_rise[row] = row_value[0];
            strobe_fall[row] = row_value[1];
            strobe_rise[128 + row] = row_value[2];
            strobe_fall[128 + row] = row_value[3];
        end
        close_table(fd, "strobe.txt");

        fd = open_table(directory, "gate.txt");
        for (int row = 0; row < 8; row++) begin
            read_row(fd, "gate.txt", row, 2);
            open_offset[row] = row_value[0];
            open_offset[8 + row] = row_value[1];
        end
        close_table(fd, "gate.txt");
    endtask

    // step responses scaled to unit steps, and their settling windows

    // tau counts from the edge; the tables start t0 before it
    function real step_at(input int kind, input real tau);
        int k;
        real position;
        position = (tau + line_t0) / line_dt;
        k = position < 0.0 ? 0 : $rtoi(position);
        if (k >= samples - 1)
            step_at = steps[kind * MAX_SAMPLES + samples - 1];
        else if (position < 0.0)
            step_at = steps[kind * MAX_SAMPLES];
        else
            step_at = steps[kind * MAX_SAMPLES + k]
                     + (position - k) * (steps[kind * MAX_SAMPLES + k + 1] - steps[kind * MAX_SAMPLES + k]);
    endfunction

    task automatic normalise(input int kind, input bit falling);
        real first, last;
        first = steps[kind * MAX_SAMPLES];
        last = steps[kind * MAX_SAMPLES + samples - 1];
        if (last == first)
            $fatal(1, "model parameters: step response %0d does not move", kind);
        for (int k = 0; k < samples; k++)
            steps[kind * MAX_SAMPLES + k] = (steps[kind * MAX_SAMPLES + k] - first) / (last - first);
    endtask

    // last time at which a unit step is still further than tolerance from its end
    function automatic real settle_window(input int kind, input real final_value, input real tolerance);
        settle_window = 0.0;
        for (int k = samples - 1; k >= 0; k--)
            if (steps[kind * MAX_SAMPLES + k] - final_value > tolerance
                || final_value - steps[kind * MAX_SAMPLES + k] > tolerance) begin
                settle_window = (k + 1) * line_dt - line_t0;
                break;
            end
    endfunction

    function automatic real crossing(input int kind, input real level);
        crossing = -1.0;
        for (int k = 1; k < samples; k++)
            if (steps[kind * MAX_SAMPLES + k] >= level) begin
                crossing = (k - 1 + (level - steps[kind * MAX_SAMPLES + k - 1])
                            / (steps[kind * MAX_SAMPLES + k] - steps[kind * MAX_SAMPLES + k - 1])) * line_dt
                           - line_t0;
                break;
            end
        if (crossing < 0.0)
            $fatal(1, "model parameters: step response %0d never reaches %f of its swing", kind, level);
    endfunction

    function automatic real slope_at(input int kind, input real tau);
        slope_at = (step_at(kind, tau + line_dt) - step_at(kind, tau - line_dt)) / (2.0 * line_dt);
    endfunction

    task automatic derive();
        real swing_dqs, dqs_low;
        swing_ref = level_high - level_low;
        dqs_low = steps[DQS_RISE * MAX_SAMPLES];
        swing_dqs = steps[DQS_RISE * MAX_SAMPLES + samples - 1] - dqs_low;
        if (swing_dqs <= 0.0)
            $fatal(1, "model parameters: the strobe rise does not rise");
        dqs_threshold = -dqs_low / swing_dqs;
        if (dqs_threshold <= 0.05 || dqs_threshold >= 0.95)
            $fatal(1, "model parameters: the strobe steps do not cross zero");

        // falls are scaled to run from 0 to 1 as well
        normalise(RISE, 0);
        normalise(FALL, 1);
        normalise(DQS_RISE, 0);
        normalise(DQS_FALL, 1);

        // tails are dropped below 0.2 mV on dq, 0.1 mV of crosstalk and 0.2 % of the strobe swing
        dq_window = settle_window(RISE, 1.0, DQ_TOLERANCE / swing_ref);
        if (settle_window(FALL, 1.0, DQ_TOLERANCE / swing_ref) > dq_window)
            dq_window = settle_window(FALL, 1.0, DQ_TOLERANCE / swing_ref);
        xt_window = settle_window(XT_RISE, steps[XT_RISE * MAX_SAMPLES + samples - 1], XT_TOLERANCE);
        if (settle_window(XT_FALL, steps[XT_FALL * MAX_SAMPLES + samples - 1], XT_TOLERANCE) > xt_window)
            xt_window = settle_window(XT_FALL, steps[XT_FALL * MAX_SAMPLES + samples - 1], XT_TOLERANCE);
        dqs_window = settle_window(DQS_RISE, 1.0, 2e-3);
        if (settle_window(DQS_FALL, 1.0, 2e-3) > dqs_window)
            dqs_window = settle_window(DQS_FALL, 1.0, 2e-3);
        if (dq_window > (samples - 2) * line_dt - line_t0) dq_window = (samples - 2) * line_dt - line_t0;
        if (xt_window > (samples - 2) * line_dt - line_t0) xt_window = (samples - 2) * line_dt - line_t0;
        if (dqs_window > (samples - 2) * line_dt - line_t0) dqs_window = (samples - 2) * line_dt - line_t0;
        inverse_dt = 1.0 / line_dt;

        cross_rise = crossing(DQS_RISE, dqs_threshold);
        cross_fall = crossing(DQS_FALL, 1.0 - dqs_threshold);
        slope_rise = slope_at(DQS_RISE, cross_rise);
        slope_fall = slope_at(DQS_FALL, cross_fall);
        // the strobe pads count as undriven once the falling pad has gone 90 % of its way
        undriven_delay = crossing(FALL, 0.9);

        r_load = level_high / side_current(1'b1, ref_pu_code, level_high);
        if (!(r_load > 0.0) || !finite(r_load))
            $fatal(1, "model parameters: no termination fits level_high at the reference code");
        ref_high = node_voltage(0, 0, 0, 1, ref_pu_code, ref_pd_code, 1'b0, 1'b0, 1'b1, 1'b0);
        ref_low = node_voltage(0, 0, 0, 2, ref_pu_code, ref_pd_code, 1'b0, 1'b0, 1'b1, 1'b0);
    endtask

    // driver tables and the dc pad node

    function automatic real table_current(input bit pull_up, input int code, input int point);
        table_current = pull_up ? pu_table[point] : pd_table[point];
        for (int k = 0; k < 7; k++)
            if (code[k])
                table_current += pull_up ? pu_table[(k + 1) * PAD_POINTS + point]
                                         : pd_table[(k + 1) * PAD_POINTS + point];
    endfunction

    function automatic real side_current(input bit pull_up, input int code, input real volts);
        int k;
        k = 0;
        while (k < PAD_POINTS - 2 && volts > pad_volts[k + 1])
            k++;
        side_current = table_current(pull_up, code, k)
                       + (volts - pad_volts[k]) / (pad_volts[k + 1] - pad_volts[k])
                       * (table_current(pull_up, code, k + 1) - table_current(pull_up, code, k));
    endfunction

    // near and far: 0 off, 1 pull-up on, 2 pull-down on. The node is piecewise linear
    // between table points, so the root is exact within the table's own accuracy.
    function automatic real node_voltage(input int near, input int near_pu, input int near_pd,
                                         input int far, input int far_pu, input int far_pd,
                                         input bit bench, input bit bench_high,
                                         input bit near_odt, input bit far_odt);
        real volts, current, last_volts, last_current;
        node_voltage = pad_volts[PAD_POINTS - 1];
        for (int point = 0; point < PAD_POINTS; point++) begin
            volts = pad_volts[point];
            current = 0.0;
            if (near == 1) current += table_current(1'b1, near_pu, point);
            if (near == 2) current -= table_current(1'b0, near_pd, point);
            if (far == 1) current += table_current(1'b1, far_pu, point);
            if (far == 2) current -= table_current(1'b0, far_pd, point);
            if (bench) current += bench_high ? (vddq - volts) / r_bench : -volts / r_bench;
            if (near_odt) current -= volts / r_load;
            if (far_odt) current -= volts / r_load;
            if (point == 0 && current <= 0.0) begin
                node_voltage = volts;
                break;
            end
            if (point > 0 && current <= 0.0) begin
                node_voltage = last_volts + last_current * (volts - last_volts) / (last_current - current);
                break;
            end
            last_volts = volts;
            last_current = current;
        end
    endfunction

    // transmit side

    logic [LINES-1:0] ser_lines;
    logic ser_dqs, drive;

    souva_divider #(.START(DIVIDER_START)) divider (.ck800(ck800), .rst(rst), .wclk(wclk));

    souva_serialiser serialiser (
        .ck800(ck800), .wclk(wclk), .txd(txd), .lines_txd(lines_txd), .tx_en(tx_en), .dqs_en(dqs_en),
        .launch(tx_launch), .ck800_full(ck800_period), .dqs_skew(tx_dqs_skew), .lines(ser_lines), .dqs(ser_dqs),
        .drive(drive));

    assign link_out = {pd_code, pu_code, odt_en, drive, ser_dqs, ser_lines};

    // the partner's strobe as it leaves its serialiser

    real edge_time [0:HISTORY-1];
    bit edge_rise [0:HISTORY-1];
    int edge_head, edge_count;
    bit edge_level;

    task push_edge(input real time_s, input bit rising);
        edge_head = (edge_head + 1) % HISTORY;
        edge_time[edge_head] = time_s;
        edge_rise[edge_head] = rising;
        if (edge_count < HISTORY)
            edge_count++;
        edge_level = rising;
    endtask

    // strobe level at time t in units of its swing, 0 low and 1 high
    function real strobe_level(input real t);
        int index, k;
        real tau, tails, position, value;
        bit level;
        level = edge_level;
        tails = 0.0;
        index = edge_head;
        for (int n = 0; n < edge_count; n++) begin
            tau = t - edge_time[index];
            if (tau < 0.0) begin
                level = !edge_rise[index];
            end else if (tau >= dqs_window) begin
                break;
            end else begin
                position = (tau + line_t0) * inverse_dt;
                k = $rtoi(position);
                k = (edge_rise[index] ? DQS_RISE : DQS_FALL) * MAX_SAMPLES + k;
                value = steps[k] + (position - $rtoi(position)) * (steps[k + 1] - steps[k]);
                tails += edge_rise[index] ? value - 1.0 : 1.0 - value;
            end
            index = index == 0 ? HISTORY - 1 : index - 1;
        end
        strobe_level = level + tails;
    endfunction

    // The partner's serialiser moves all eight lines at once, so their edges are kept as
    // instants, each with the lines that rose and the lines that fell.

    real instant_time [0:HISTORY-1];
    logic [LINES-1:0] instant_rises [0:HISTORY-1];
    logic [LINES-1:0] instant_falls [0:HISTORY-1];
    int instant_head, instants;
    logic [LINES-1:0] line_levels;

    // lines set in each 8-bit mask, for the walk below
    int set_lines [0:256*LINES-1];
    int set_count [0:255];

    task list_set_lines();
        for (int mask = 0; mask < 256; mask++) begin
            set_count[mask] = 0;
            for (int line = 0; line < LINES; line++)
                if (mask[line]) begin
                    set_lines[mask * LINES + set_count[mask]] = line;
                    set_count[mask]++;
                end
        end
    endtask

    task push_instant(input real time_s, input logic [LINES-1:0] levels);
        // a line whose new level is unknown keeps its last edge
        if ((^levels) === 1'bx)
            for (int line = 0; line < LINES; line++)
                if (levels[line] === 1'bx)
                    levels[line] = line_levels[line];
        if (levels != line_levels) begin
            instant_head = (instant_head + 1) % HISTORY;
            instant_time[instant_head] = time_s;
            instant_rises[instant_head] = levels & ~line_levels;
            instant_falls[instant_head] = line_levels & ~levels;
            line_levels = levels;
            if (instants < HISTORY)
                instants++;
        end
    endtask

    // Every line's level in units of its swing, and the crosstalk it couples into the lines
    // beside it, at time t. This is the hot loop of the model, so an instant's steps are looked
    // up once for every line that moved. Each line's sums take only its own edges, newest
    // first, so that its result does not depend on what the other lines carry.
    real line_tails [0:LINES-1];
    // one zero either side, so that lines 0 and 7 add no crosstalk from beyond the byte
    real coupled [0:LINES+1];
    logic [LINES-1:0] levels_at;

    function void lines_at(input real t);
        int index, k, line, rises, falls, n, m;
        real reach, tau, position, fraction, rise_tail, fall_tail, rise_coupled, fall_coupled;
        reach = dq_window > xt_window ? dq_window : xt_window;
        levels_at = line_levels;
        for (line = 0; line < LINES; line++) begin
            line_tails[line] = 0.0;
            coupled[line + 1] = 0.0;
        end
        index = instant_head;
        for (n = 0; n < instants; n++) begin
            tau = t - instant_time[index];
            if (tau >= reach)
                break;
            if (tau < 0.0) begin
                levels_at = levels_at ^ instant_rises[index] ^ instant_falls[index];
            end else begin
                position = (tau + line_t0) * inverse_dt;
                k = $rtoi(position);
                fraction = position - k;
                if (tau < dq_window) begin
                    rise_tail = steps[RISE * MAX_SAMPLES + k]
                                + fraction * (steps[RISE * MAX_SAMPLES + k + 1] - steps[RISE * MAX_SAMPLES + k]) - 1.0;
                    fall_tail = 1.0 - (steps[FALL * MAX_SAMPLES + k]
                                + fraction * (steps[FALL * MAX_SAMPLES + k + 1] - steps[FALL * MAX_SAMPLES + k]));
                end else begin
                    rise_tail = 0.0;
                    fall_tail = 0.0;
                end
                if (tau < xt_window) begin
                    rise_coupled = steps[XT_RISE * MAX_SAMPLES + k] + fraction
                                   * (steps[XT_RISE * MAX_SAMPLES + k + 1] - steps[XT_RISE * MAX_SAMPLES + k]);
                    fall_coupled = steps[XT_FALL * MAX_SAMPLES + k] + fraction
                                   * (steps[XT_FALL * MAX_SAMPLES + k + 1] - steps[XT_FALL * MAX_SAMPLES + k]);
                end else begin
                    rise_coupled = 0.0;
                    fall_coupled = 0.0;
                end
                rises = instant_rises[index];
                for (m = rises * LINES; m < rises * LINES + set_count[rises]; m++) begin
                    line_tails[set_lines[m]] += rise_tail;
                    coupled[set_lines[m] + 1] += rise_coupled;
                end
                falls = instant_falls[index];
                for (m = falls * LINES; m < falls * LINES + set_count[falls]; m++) begin
                    line_tails[set_lines[m]] += fall_tail;
                    coupled[set_lines[m] + 1] += fall_coupled;
                end
            end
            index = index == 0 ? HISTORY - 1 : index - 1;
        end
    endfunction

    // levels at the partner's codes against the terminations now on

    real level_one, level_zero;
    int far_pu, far_pd;
    bit far_odt, far_drive;

    task update_levels();
        level_one = level_high + node_voltage(0, 0, 0, 1, far_pu, far_pd, 1'b0, 1'b0, odt_en === 1'b1, far_odt)
                    - ref_high;
        level_zero = level_low + node_voltage(0, 0, 0, 2, far_pu, far_pd, 1'b0, 1'b0, odt_en === 1'b1, far_odt)
                     - ref_low;
        if (!finite(level_one) || !finite(level_zero)) begin
            $error("model: the line levels are not numbers at codes %0d and %0d", far_pu, far_pd);
            failures++;
        end
    endtask

    // A line's pad as the partner drives it, volts, after lines_at. Every line's driver runs at
    // the partner's codes into the same terminations, so the lines share their levels. Lines 0
    // and 7 take the middle line's own steps of the three-line channel and the crosstalk of
    // their one neighbour.
    function real line_pad(input int line);
        line_pad = level_zero + (level_one - level_zero) * (levels_at[line] + line_tails[line])
                   + (level_one - level_zero) / swing_ref * (coupled[line] + coupled[line + 2]);
    endfunction

    // this slice's dq pad, line 3
    function real dq_pad(input real t);
        lines_at(t);
        dq_pad = line_pad(VICTIM);
        if (!finite(dq_pad)) begin
            $error("model: dq pad voltage is not a number at %g s", t);
            failures++;
            dq_pad = 0.0;
        end
    endfunction

    // every line's pad against one threshold at time t
    function logic [LINES-1:0] pads_above(input real t, input real threshold);
        real pad;
        lines_at(t);
        for (int line = 0; line < LINES; line++) begin
            pad = line_pad(line);
            if (!(pad > -1e300 && pad < 1e300)) begin
                $error("model: line %0d's pad voltage is not a number at %g s", line, t);
                failures++;
                pad = 0.0;
            end
            pads_above[line] = pad > threshold;
        end
    endfunction

    // calibration pad node, cached on its inputs
    logic [35:0] dc_key;
    real dc_volts;

    function real calibration_pad();
        logic [35:0] key;
        int near, far;
        near = tx_en !== 1'b1 ? 0 : ser_lines[VICTIM] ? 1 : 2;
        far = !far_drive ? 0 : link_in[VICTIM] ? 1 : 2;
        key = {near[1:0], far[1:0], pu_code, pd_code, far_pu[6:0], far_pd[6:0], zq_en, zq_hi, odt_en, far_odt};
        if (key !== dc_key) begin
            dc_key = key;
            dc_volts = node_voltage(near, pu_code, pd_code, far, far_pu, far_pd, zq_en === 1'b1, zq_hi === 1'b1,
                                    odt_en === 1'b1, far_odt);
            if (!finite(dc_volts)) begin
                $error("model: the calibration pad voltage is not a number");
                failures++;
                dc_volts = 0.0;
            end
        end
        calibration_pad = dc_volts;
    endfunction

    // vref ladder, settling after every code change
    real vref_from, vref_to, vref_since;

    function real vref_at(input real t);
        if (t <= vref_since)
            vref_at = vref_from;
        else
            vref_at = vref_to + (vref_from - vref_to) * $exp(-(t - vref_since) / vref_tau);
    endfunction

    always @(vref_code) begin
        if (loaded && !unknown(vref_code)) begin
            vref_from = vref_at(now());
            vref_since = now();
            vref_to = vref_code * vref_step;
        end
    end

    // preamplifier and dqs_rx wake
    real awake_from, dqs_awake_from;

    always @(rx_en)
        if (loaded) begin
            awake_from = rx_en === 1'b1 ? now() + wake : NEVER;
            dqs_awake_from = rx_en === 1'b1 ? now() + dqs_wake : NEVER;
        end

    // line 3's rise slicer in calibration, on the dc pad; a sleeping preamplifier gives x
    function logic calibration_decision(input real t);
        if (t < awake_from || rx_en !== 1'b1)
            calibration_decision = 1'bx;
        else
            calibration_decision = calibration_pad() > vref_at(t) + offset_r;
    endfunction

    // every line's slicer decision at a strobe clock edge, each line evaluated only here
    function logic [LINES-1:0] slicers(input real t, input bit rise_slicer);
        real threshold;
        logic [LINES-1:0] rise_samples, fall_samples;
        if (t < awake_from || rx_en !== 1'b1) begin
            slicers = 'x;
        end else begin
            threshold = vref_at(t) + (rise_slicer ? offset_r : offset_f);
            rise_samples = pads_above(t - dq_delay_rise, threshold);
            if (dq_delay_fall == dq_delay_rise) begin
                slicers = rise_samples;
            end else begin
                // unequal delays: a rising input reaches the slicer dq_delay_rise after the pad,
                // a falling one dq_delay_fall after it
                fall_samples = pads_above(t - dq_delay_fall, threshold);
                slicers = dq_delay_rise > dq_delay_fall ? (rise_samples & fall_samples)
                                                        : (rise_samples | fall_samples);
            end
            // calibration keeps line 3's pad at dc, with or without the bench resistor
            if (cal === 1'b1)
                slicers[VICTIM] = calibration_pad() > threshold;
        end
    endfunction

    // partner's lines, strobe and drive as they change

    logic seen_dqs;
    logic [16:0] seen_control;
    logic [LINES-1:0] lines_now;
    logic dqs_now;
    real strobe_edge [0:QUEUE-1];
    bit strobe_edge_rise [0:QUEUE-1];
    int strobe_head, strobe_tail;
    real drive_change [0:3];
    bit drive_state [0:3];
    int drive_head;

    task push_strobe(input real time_s, input bit rising);
        push_edge(time_s, rising);
        strobe_edge[strobe_tail] = time_s;
        strobe_edge_rise[strobe_tail] = rising;
        strobe_tail = (strobe_tail + 1) % QUEUE;
        if (strobe_tail == strobe_head)
            $fatal(1, "model: strobe queue overflow");
    endtask

    always @(link_in or odt_en) begin
        if (loaded) begin
            if ({link_in[24:9], odt_en} !== seen_control) begin
                seen_control = {link_in[24:9], odt_en};
                // levels move with the partner's codes and with either termination
                if ((^link_in[24:10]) !== 1'bx) begin
                    far_pd = link_in[24:18];
                    far_pu = link_in[17:11];
                    far_odt = link_in[10];
                    update_levels();
                end else if (link_in[9] === 1'b1) begin
                    $error("model: the partner drives lines 0 to 7 at unknown codes or termination");
                    failures++;
                end
                if (link_in[9] !== far_drive) begin
                    far_drive = link_in[9] === 1'b1;
                    drive_head = (drive_head + 1) % 4;
                    drive_change[drive_head] = now() + undriven_delay;
                    drive_state[drive_head] = far_drive;
                    if (far_drive && drive) begin
                        $error("model: both slices drive the byte's lines");
                        failures++;
                    end
                end
            end
            lines_now = far_drive ? link_in[LINES-1:0] : '0;
            if (lines_now !== line_levels)
                push_instant(now(), lines_now);
            dqs_now = far_drive & link_in[8];
            if (dqs_now !== seen_dqs && dqs_now !== 1'bx) begin
                seen_dqs = dqs_now;
                push_strobe(now(), dqs_now);
            end
        end
    end

    always @(posedge drive)
        if (loaded && far_drive) begin
            $error("model: both slices drive the byte's lines");
            failures++;
        end

    function bit driven_at(input real t);
        int index;
        driven_at = 1'b0;
        index = drive_head;
        for (int k = 0; k < 4; k++) begin
            if (drive_change[index] <= t) begin
                driven_at = drive_state[index];
                break;
            end
            index = (index + 3) % 4;
        end
    endfunction

    // dqs gate: openings and closings timed from the wclk edge that launched gate_en

    real last_wclk_edge;
    real open_time [0:OPENINGS-1];
    real close_time [0:OPENINGS-1];
    real rst_rise_time [0:OPENINGS-1];
    bit boundary_lost [0:OPENINGS-1];
    int opening_serial [0:OPENINGS-1];
    int opening, openings;
    real check_time [0:CHECKS-1];
    int check_opening [0:CHECKS-1];
    bit check_close [0:CHECKS-1];
    int check_head, check_tail;

    always @(posedge wclk)
        last_wclk_edge = now();

    task schedule_check(input real t, input int index, input bit closing);
        check_time[check_tail] = t;
        check_opening[check_tail] = index;
        check_close[check_tail] = closing;
        check_tail = (check_tail + 1) % CHECKS;
    endtask

    always @(gate_en) begin
        real offset;
        if (loaded && !unknown(gate_en)) begin
            if (now() - last_wclk_edge > ck800_now() * 2.0) begin
                $error("model: gate_en changed %g s after the wclk edge, past the falling edge that takes it",
                       now() - last_wclk_edge);
                failures++;
            end
            if (unknown(gate_delay) || band === 1'bx) begin
                $error("model: gate_delay or band unknown when gate_en changes");
                failures++;
                offset = open_offset[0];
            end else begin
                offset = open_offset[band * 8 + gate_delay];
            end
            if (gate_en) begin
                opening = (opening + 1) % OPENINGS;
                openings++;
                opening_serial[opening] = openings;
                open_time[opening] = last_wclk_edge + offset;
                close_time[opening] = NEVER;
                rst_rise_time[opening] = NEVER;
                boundary_lost[opening] = 1'b0;
                schedule_check(open_time[opening], opening, 1'b0);
            end else begin
                // rx_div is held in reset from rx_rst_hold after the gate closes; dqs_gate counts
                // that hold in ck800 half cycles, so it is scaled from full speed
                close_time[opening] = last_wclk_edge + offset;
                rst_rise_time[opening] = close_time[opening] + rx_rst_hold * ck800_now() / ck800_period;
                schedule_check(close_time[opening], opening, 1'b1);
                rclk <= #((rst_rise_time[opening] - now()) * 1e12) 1'b0;
            end
        end
    end

    // the strobe pads must be driven while the gate is open
    always begin
        wait (check_head != check_tail);
        if (check_time[check_head] > now())
            #((check_time[check_head] - now()) * 1e12);
        if (!check_close[check_head]) begin
            if (!driven_at(check_time[check_head])) begin
                $error("model: the dqs gate opened while the strobe pads were undriven");
                failures++;
                boundary_lost[check_opening[check_head]] = 1'b1;
            end
        end else begin
            for (int k = 0; k < 4; k++)
                if (!drive_state[k] && drive_change[k] > open_time[check_opening[check_head]]
                    && drive_change[k] < check_time[check_head]) begin
                    $error("model: the strobe pads went undriven %g s before the dqs gate closed",
                           check_time[check_head] - drive_change[k]);
                    failures++;
                    break;
                end
        end
        check_head = (check_head + 1) % CHECKS;
    end

    // delay code and bench clock period

    int dly_code;
    real ck_last, ck_period_now;

    function real ck800_now();
        ck800_now = ck_period_now;
    endfunction

    always @(posedge ck800) begin
        if (ck_last > 0.0)
            ck_period_now = now() - ck_last;
        ck_last = now();
    end

    always @(dly_units) begin
        int count;
        count = 0;
        for (int k = 0; k < 128; k++)
            if (dly_units[k] === 1'b1)
                count++;
        if (loaded && !unknown(dly_units) && dly_units != ({128{1'b1}} >> (128 - count)) && count != 128) begin
            $error("model: dly_units %h is not a thermometer word", dly_units);
            failures++;
        end
        dly_code = count > 127 ? 127 : count;
    end

    // strobe crossings at this pad, each found once its own step has reached the crossing

    real clock_time [0:QUEUE-1];
    bit clock_rise [0:QUEUE-1];
    int clock_head, clock_tail;
    bit gated_high;

    // one newton step from the lone edge's own crossing, with the slope of that edge
    function real strobe_crossing(input real t_edge, input bit rising);
        real t0, error, limit;
        limit = ck800_period / 8.0;
        t0 = t_edge + (rising ? cross_rise : cross_fall);
        error = strobe_level(t0) - dqs_threshold;
        if (error > 0.4 || error < -0.4) begin
            $error("model: a strobe edge found no crossing (%g of its swing off)", error);
            failures++;
        end
        if (!finite(error)) begin
            $error("model: the strobe waveform is not a number at %g s", t0);
            failures++;
            error = 0.0;
        end
        strobe_crossing = t0 + (rising ? -error / slope_rise : error / slope_fall);
        if (strobe_crossing > t0 + limit) strobe_crossing = t0 + limit;
        if (strobe_crossing < t0 - limit) strobe_crossing = t0 - limit;
    endfunction

    always begin
        real t_edge, t_cross, due;
        bit rising, open, asleep;
        int index;
        wait (strobe_head != strobe_tail);
        t_edge = strobe_edge[strobe_head];
        rising = strobe_edge_rise[strobe_head];
        due = t_edge + (rising ? cross_rise : cross_fall);
        if (due > now())
            #((due - now()) * 1e12);
        strobe_head = (strobe_head + 1) % QUEUE;
        t_cross = strobe_crossing(t_edge, rising);
        // dqs_rx is parked low with rx_en low and until its wake has passed, so the edge is lost
        asleep = t_cross < dqs_awake_from;
        if (asleep) begin
            $error("model: a strobe edge reached dqs_rx %g s before it woke", dqs_awake_from - t_cross);
            failures++;
        end

        open = 1'b0;
        for (int k = 0; k < OPENINGS; k++) begin
            if (open_time[k] - t_cross < GATE_GUARD && t_cross - open_time[k] < GATE_GUARD && !boundary_lost[k])
            begin
                $error("model: the dqs gate opened %g s from a strobe edge, byte boundary unknown",
                       t_cross - open_time[k]);
                failures++;
                boundary_lost[k] = 1'b1;
            end
            if (open_time[k] <= t_cross && t_cross < close_time[k])
                open = 1'b1;
        end
        // the gate changes only while its strobe is low
        if (cal !== 1'b1 && !asleep && (rising ? open : gated_high)) begin
            gated_high = rising;
            clock_time[clock_tail] = t_cross + (rising ? strobe_rise[band * 128 + dly_code]
                                                       : strobe_fall[band * 128 + dly_code]);
            clock_rise[clock_tail] = rising;
            clock_tail = (clock_tail + 1) % QUEUE;
            if (clock_tail == clock_head)
                $fatal(1, "model: slicer clock queue overflow");
        end
    end

    // slicers and deserialisers of every line, and rx_div, on the slicer clocks

    logic [LINES-1:0] q_rise, q_fall;
    logic [LINES-1:0] pending_bits;
    bit pending_rise, pending;
    real pending_time;
    logic [LINES-1:0] stream [0:STREAM-1];
    int stream_count;
    int divide_count;
    int counted_opening;
    bit boundary_unknown;

    // deserialiser stage k of every line in bits 8k+7..8k, the newest bit in stage 3
    logic [4*LINES-1:0] deser_rise, deser_fall;
    logic [4*LINES-1:0] even_bits, odd_bits;

    for (genvar line = 0; line < LINES; line++)
        for (genvar k = 0; k < 4; k++) begin : byte_order
            assign lines_rxd[8 * line + 2 * k] = even_bits[LINES * k + line];
            assign lines_rxd[8 * line + 2 * k + 1] = odd_bits[LINES * k + line];
        end

    assign rxd = lines_rxd[8 * VICTIM +: 8];

    // Every deser4 latch is a clocked inverter without a keeper, and in idle the strobe is parked,
    // so the bytes held before idle are lost. The first rclk edge after idle therefore carries an
    // unknown byte, which rx_fifo's write reset keeps from being read.
    bit stale_byte;

    always @(rx_en)
        if (loaded && rx_en === 1'b0) begin
            deser_rise = 'x;
            deser_fall = 'x;
            even_bits = 'x;
            odd_bits = 'x;
            stale_byte = 1'b1;
        end

    task clock_edge(input real t, input bit rising);
        logic [LINES-1:0] shifted;
        bit in_reset;
        int index;

        // rx_div leaves reset at the opening and counts clk_f rising edges from there
        in_reset = 1'b1;
        for (int k = 0; k < OPENINGS; k++) begin
            index = (opening + OPENINGS - k) % OPENINGS;
            if (open_time[index] <= t) begin
                if (opening_serial[index] != counted_opening) begin
                    counted_opening = opening_serial[index];
                    divide_count = 0;
                end
                boundary_unknown = boundary_lost[index];
                in_reset = t >= rst_rise_time[index];
                break;
            end
        end

        // the other slicer's decision stands if it resolved within its evaluation phase
        if (pending) begin
            if (t - pending_time >= resolve) begin
                if (pending_rise)
                    q_rise = pending_bits;
                else
                    q_fall = pending_bits;
            end
            stream[stream_count % STREAM] = pending_rise ? q_rise : q_fall;
            shifted = stream_count >= rx_latency ? stream[(stream_count - rx_latency) % STREAM] : '0;
            stream_count++;
            if (pending_rise) begin
                deser_rise = {shifted, deser_rise[4*LINES-1:LINES]};
                cmp = q_rise[VICTIM];
            end else begin
                deser_fall = {shifted, deser_fall[4*LINES-1:LINES]};
            end
        end

        if (!in_reset) begin
            if (rising) begin
                if (divide_count >= 4 && divide_count % 4 == 0)
                    even_bits = boundary_unknown ? 'x : deser_rise;
            end else begin
                if (divide_count >= 4 && divide_count % 4 == 0)
                    odd_bits = boundary_unknown ? 'x : deser_fall;
                divide_count++;
                if (divide_count % 4 == 0)
                    rclk <= #(first_rclk * 1e12) 1'b1;
                else if (divide_count % 4 == 1 && divide_count > 4)
                    rclk <= #(first_rclk * 1e12) 1'b0;
            end
        end else begin
            divide_count = 0;
        end

        pending_bits = slicers(t, rising);
        pending_rise = rising;
        pending_time = t;
        pending = 1'b1;
    endtask

    always begin
        wait (clock_head != clock_tail);
        if (clock_time[clock_head] > now())
            #((clock_time[clock_head] - now()) * 1e12);
        clock_edge(clock_time[clock_head], clock_rise[clock_head]);
        clock_head = (clock_head + 1) % QUEUE;
    end

    // calibration: clkbuf clocks the slicers from wclk and cmp carries the rise slicer

    logic decision;
    int zq_clocks;
    bit zq_reported;
    int edges_after_reset;

    always @(posedge wclk) begin
        if (loaded && cal === 1'b1) begin
            decision = calibration_decision(now());
            if (resolve < 2.0 * ck800_now()) begin
                q_rise[VICTIM] = decision;
                cmp <= #(resolve * 1e12) decision;
            end
        end
    end

    // assertions on the logic's side of the slice

    always @(posedge wclk or posedge rst) begin
        if (rst) begin
            edges_after_reset = 0;
        end else if (loaded) begin
            if (edges_after_reset < 1000000)
                edges_after_reset++;
            if (edges_after_reset > 4) begin
                if (unknown({tx_en, dqs_en, rx_en, gate_en, cal, zq_en, odt_en, band})) begin
                    $error("model: a control input is unknown");
                    failures++;
                end
                if (tx_en === 1'b1)
                    for (int line = 0; line < LINES; line++)
                        if (unknown(line == VICTIM ? txd : lines_txd[8 * line +: 8])) begin
                            $error("model: line %0d's byte unknown while tx_en is high", line);
                            failures++;
                        end
                if ((tx_en === 1'b1 || zq_en === 1'b1) && unknown({pu_code, pd_code})) begin
                    $error("model: driver codes unknown while the driver is on");
                    failures++;
                end
                if ((rx_en === 1'b1 || cal === 1'b1) && unknown({vref_code, dly_units})) begin
                    $error("model: vref_code or dly_units unknown while the receiver is on");
                    failures++;
                end
                if (cal === 1'b1 && unknown(cmp)) begin
                    $error("model: cmp unknown in calibration");
                    failures++;
                end
                if (unknown({rclk, wclk})) begin
                    $error("model: rclk unknown");
                    failures++;
                end
            end
            if (zq_en === 1'b1) begin
                zq_clocks++;
                if (zq_clocks > ZQ_PHASE_LIMIT && !zq_reported) begin
                    $error("model: a calibration phase has run %0d wclk, past its time-out", zq_clocks);
                    failures++;
                    zq_reported = 1'b1;
                end
            end
        end
    end

    always @(zq_en or zq_hi) begin
        zq_clocks = 0;
        zq_reported = 1'b0;
    end

    always @(posedge rclk)
        if (stale_byte)
            stale_byte = 1'b0;
        else if (loaded)
            for (int line = 0; line < LINES; line++)
                if (unknown(lines_rxd[8 * line +: 8])) begin
                    $error("model: line %0d's byte unknown at the rclk edge", line);
                    failures++;
                end

    initial begin
        loaded = 1'b0;
        failures = 0;
        rclk = 1'b0;
        cmp = 1'b0;
        q_rise = '0;
        q_fall = '0;
        pending = 1'b0;
        stream_count = 0;
        deser_rise = '0;
        deser_fall = '0;
        even_bits = '0;
        odd_bits = '0;
        stale_byte = 1'b0;
        divide_count = 0;
        counted_opening = -1;
        boundary_unknown = 1'b0;
        gated_high = 1'b0;
        strobe_head = 0;
        strobe_tail = 0;
        clock_head = 0;
        clock_tail = 0;
        check_head = 0;
        check_tail = 0;
        opening = 0;
        openings = 0;
        for (int k = 0; k < OPENINGS; k++) begin
            open_time[k] = NEVER;
            close_time[k] = NEVER;
            rst_rise_time[k] = NEVER;
            boundary_lost[k] = 1'b0;
            opening_serial[k] = 0;
        end
        edge_head = 0;
        edge_count = 0;
        edge_level = 1'b0;
        instant_head = 0;
        instants = 0;
        line_levels = '0;
        list_set_lines();
        coupled[0] = 0.0;
        coupled[LINES + 1] = 0.0;
        for (int k = 0; k < 4; k++) begin
            drive_change[k] = -1.0;
            drive_state[k] = 1'b0;
        end
        drive_head = 0;
        seen_dqs = 1'b0;
        far_drive = 1'b0;
        far_pu = 0;
        far_pd = 0;
        far_odt = 1'b0;
        seen_control = 'x;
        last_wclk_edge = 0.0;
        ck_last = -1.0;
        dc_key = 'x;
        zq_clocks = 0;
        zq_reported = 1'b0;
        edges_after_reset = 0;
        dly_code = 0;

        load_parameters();
        derive();
        ck_period_now = ck800_period;
        far_pu = ref_pu_code;
        far_pd = ref_pd_code;
        update_levels();
        // the ladder starts from ground at power-up
        vref_from = 0.0;
        vref_since = 0.0;
        vref_to = unknown(vref_code) ? 0.0 : vref_code * vref_step;
        awake_from = rx_en === 1'b1 ? wake : NEVER;
        dqs_awake_from = rx_en === 1'b1 ? dqs_wake : NEVER;
        loaded = 1'b1;
    end

    final
        $display("model %m: %0d assertion failures", failures);

endmodule

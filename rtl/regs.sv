module regs (
    input  logic        wclk,
    input  logic        rst,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // from training
    input  logic        zq_write,
    input  logic [6:0]  zq_pu,
    input  logic [6:0]  zq_pd,
    input  logic        eye_write,
    input  logic [6:0]  eye_dly,
    input  logic [4:0]  eye_vref,
    input  logic        latency_write,
    input  logic [7:0]  latency_found,

    // read only
    input  logic [15:0] status,
    input  logic [15:0] error_flags,
    input  logic [15:0] check_errors,
    input  logic [15:0] train_cycles,
    input  logic [6:0]  first_delay,
    input  logic [4:0]  vref_low,
    input  logic [4:0]  vref_high,
    input  logic [7:0]  eye_width,
    input  logic [7:0]  pd_steps,
    input  logic [7:0]  pu_steps,
    input  logic [7:0]  power,
    input  logic        idle_refused,

    output logic        idle,
    output logic        odt_off,
    output logic        calibrate_only,
    output logic [3:0]  burst_words,
    output logic [6:0]  pu_code,
    output logic [6:0]  pd_code,
    output logic [4:0]  vref_code,
    output logic [6:0]  dly_code,
    output logic [7:0]  latency,
    output logic [3:0]  gate_word_full,
    output logic [2:0]  gate_delay_full,
    output logic [3:0]  gate_word_half,
    output logic [2:0]  gate_delay_half
);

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
    localparam logic [4:0] TRAIN_CYCLES = 5'h0c;
    localparam logic [4:0] EYE_DELAY = 5'h0d;
    localparam logic [4:0] EYE_VREF = 5'h0e;
    localparam logic [4:0] EYE_WIDTH = 5'h0f;
    localparam logic [4:0] ZQ_STEPS = 5'h10;
    localparam logic [4:0] POWER = 5'h11;

    // burst and gate floors
    function automatic logic [3:0] at_least(input logic [3:0] value, input logic [3:0] floor);
        return (value < floor) ? floor : value;
    endfunction

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            idle <= 1'b0;
            odt_off <= 1'b0;
            calibrate_only <= 1'b0;
            burst_words <= 4'd8;
            pu_code <= 7'd64;
            pd_code <= 7'd64;
            vref_code <= 5'd8;
            dly_code <= 7'd0;
            latency <= 8'd0;
            // the gate opens (11 + gate_delay) ck800 half cycles after gate_en's word-clock edge,
            // in the middle of the preamble at typical
            gate_word_full <= 4'd2;
            gate_delay_full <= 3'd3;
            gate_word_half <= 4'd2;
            gate_delay_half <= 3'd2;
        end else begin
            if (zq_write) begin
                pu_code <= zq_pu;
                pd_code <= zq_pd;
            end
            if (eye_write) begin
                dly_code <= eye_dly;
                vref_code <= eye_vref;
            end
            if (latency_write)
                latency <= latency_found;
            // a refused idle request reads back as not asked for
            if (idle_refused)
                idle <= 1'b0;

            // host writes win over training
            if (we) begin
                case (addr)
                    MODE: {calibrate_only, odt_off, idle} <= wdata[2:0];
                    BURST_WORDS: burst_words <= at_least(wdata[3:0], 4'd2);
                    PU_CODE: pu_code <= wdata[6:0];
                    PD_CODE: pd_code <= wdata[6:0];
                    VREF_CODE: vref_code <= wdata[4:0];
                    DLY_CODE: dly_code <= wdata[6:0];
                    RX_LATENCY: latency <= wdata[7:0];
                    GATE_FULL: {gate_delay_full, gate_word_full} <= {wdata[6:4], at_least(wdata[3:0], 4'd1)};
                    GATE_HALF: {gate_delay_half, gate_word_half} <= {wdata[6:4], at_least(wdata[3:0], 4'd1)};
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (addr)
            MODE: rdata = {13'd0, calibrate_only, odt_off, idle};
            STATUS: rdata = status;
            ERROR_FLAGS: rdata = error_flags;
            CHECK_ERRORS: rdata = check_errors;
            BURST_WORDS: rdata = {12'd0, burst_words};
            PU_CODE: rdata = {9'd0, pu_code};
            PD_CODE: rdata = {9'd0, pd_code};
            VREF_CODE: rdata = {11'd0, vref_code};
            DLY_CODE: rdata = {9'd0, dly_code};
            RX_LATENCY: rdata = {8'd0, latency};
            GATE_FULL: rdata = {9'd0, gate_delay_full, gate_word_full};
            GATE_HALF: rdata = {9'd0, gate_delay_half, gate_word_half};
            TRAIN_CYCLES: rdata = train_cycles;
            EYE_DELAY: rdata = {9'd0, first_delay};
            EYE_VREF: rdata = {3'd0, vref_high, 3'd0, vref_low};
            EYE_WIDTH: rdata = {8'd0, eye_width};
            ZQ_STEPS: rdata = {pu_steps, pd_steps};
            POWER: rdata = {8'd0, power};
            default: rdata = 16'd0;
        endcase
    end

endmodule

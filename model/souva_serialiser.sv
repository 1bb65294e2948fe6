`timescale 1ps/1fs

module souva_serialiser (
    input  logic        ck800,
    input  logic        wclk,
    input  logic [7:0]  txd,
    input  logic [63:0] lines_txd,
    input  logic        tx_en,
    input  logic        dqs_en,
    input  real         launch,       // s, at full speed
    input  real         ck800_full,   // s
    input  real         dqs_skew,     // s
    output logic [7:0]  lines,        // lines 0 to 7 of the byte at the serialiser output
    output logic        dqs,
    output logic        drive
);

    localparam int VICTIM = 3;

    real ck_period;
    real ck_last;
    logic [7:0] next_lines;
    logic next_dqs;
    logic [63:0] bits;
    logic [7:0] level;
    real bit_time;
    real edge_time;

    // bit j of every line in bits 8j+7..8j, in the order the bits leave
    wire [63:0] launch_order;

    for (genvar line = 0; line < 8; line++)
        for (genvar j = 0; j < 8; j++) begin : bit_order
            if (line == VICTIM)
                assign launch_order[8 * j + line] = txd[j];
            else
                assign launch_order[8 * j + line] = lines_txd[8 * line + j];
        end

    initial begin
        ck_period = 1.25e-9;
        ck_last = -1.0;
        lines = 8'd0;
        dqs = 1'b0;
        drive = 1'b0;
        next_lines = 8'd0;
        next_dqs = 1'b0;
        edge_time = 0.0;
    end

    // bit period from the bench clock, so that half speed needs no setting
    always @(posedge ck800) begin
        if (ck_last >= 0.0)
            ck_period = $realtime * 1e-12 - ck_last;
        ck_last = $realtime * 1e-12;
    end

    // ser8's register takes them half a word after the edge that launches them
    always @(txd or tx_en or dqs_en)
        if ($realtime - edge_time > 2.0 * ck_period * 1e12)
            $error("model: a ser8 input changed %g s after the wclk edge, past the falling edge that takes it",
                   ($realtime - edge_time) * 1e-12);

    always @(posedge wclk)
        edge_time = $realtime;

    // ser8 takes tx_en, dqs_en and the byte into its register on the ck800 edge half a word after
    // the wclk edge at which the logic sets them, and the drivers follow the registered tx_en.
    // Bit 0 leaves six ck800 half periods after the edge plus gate delays, so the launch,
    // measured at full speed, grows by three of the longer periods at half speed. The bit clock
    // gate opens on the registered tx_en, so a byte taken with tx_en high leaves whole, and with
    // tx_en low nothing leaves and the mux holds its last bit.
    always @(negedge wclk) begin
        drive = (tx_en === 1'b1);
        if (tx_en === 1'b0 && (txd !== 8'h00 || dqs_en !== 1'b0))
            $error("model: a byte or strobe given to ser8 while tx_en is low, whose gated clock drops it");
        if (tx_en === 1'b1) begin
            bits = launch_order;
            for (int j = 0; j < 8; j++) begin
                bit_time = edge_time + (launch + 3.0 * (ck_period - ck800_full) + j * ck_period / 2.0) * 1e12
                           - $realtime;
                level = bits[8 * j +: 8];
                if (level !== next_lines) begin
                    next_lines = level;
                    lines <= #(bit_time) level;
                end
                if ((dqs_en === 1'b1 ? (j % 2 == 0) : 1'b0) !== next_dqs) begin
                    next_dqs = ~next_dqs;
                    dqs <= #(bit_time - dqs_skew * 1e12) next_dqs;
                end
            end
        end
    end

endmodule

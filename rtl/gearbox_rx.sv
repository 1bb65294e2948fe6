module gearbox_rx (
    input  logic        wclk,
    input  logic        rst,
    input  logic        restart,
    input  logic [7:0]  data,
    input  logic        valid,
    input  logic [3:0]  rotation,
    input  logic [15:0] marker,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        marker_found,
    output logic [7:0]  marker_position
);

    // a word that starts at bit 16 * j + rotation is complete on byte first + 2 * j, and lies
    // at offset 1 to 8 of the three-byte window there
    logic [5:0]  count;
    logic [15:0] previous;
    logic [23:0] window;
    logic [1:0]  first;
    logic [3:0]  offset;
    logic        complete;
    logic [15:0] rebuilt;
    logic        hit;
    logic [3:0]  hit_offset;

    assign window = {data, previous};
    assign first = (rotation == 4'd0) ? 2'd1 : (rotation <= 4'd8) ? 2'd2 : 2'd3;
    assign offset = (rotation == 4'd0) ? 4'd8 : (rotation <= 4'd8) ? rotation : rotation - 4'd8;
    assign complete = valid && (count >= 6'(first)) && (count[0] == first[0]) && (count != 6'd63);
    assign rebuilt = 16'(window >> offset);

    // marker search
    always_comb begin
        hit = 1'b0;
        hit_offset = '0;
        for (int o = 8; o >= 1; o--) begin
            if (16'(window >> o) == marker && (count >= 6'd2 || (count == 6'd1 && o == 8))) begin
                hit = 1'b1;
                hit_offset = 4'(o);
            end
        end
    end

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            count <= '0;
            previous <= '0;
            word <= '0;
            word_valid <= 1'b0;
            marker_found <= 1'b0;
            marker_position <= '0;
        end else if (restart) begin
            // the rest is written before it is read in each burst
            count <= '0;
            word_valid <= 1'b0;
            marker_found <= 1'b0;
        end else begin
            word_valid <= complete;
            if (complete)
                word <= rebuilt;
            if (valid) begin
                previous <= window[23:8];
                if (count != 6'd63)
                    count <= count + 6'd1;
                if (hit && !marker_found && count < 6'd32) begin
                    marker_found <= 1'b1;
                    marker_position <= {count[4:0], 3'b000} - 8'd16 + 8'(hit_offset);
                end
            end
        end
    end

endmodule

module prbs_check (
    input  logic        clk,
    input  logic        rst,
    input  logic        restart,
    input  logic [7:0]  data,
    input  logic        valid,
    output logic        locked,
    output logic [15:0] errors,
    output logic [15:0] compared
);

    // once locked, a free-running generator is compared instead of the prediction from the
    // received bits, so that a bit error is counted once
    logic [7:0]  byte_in;
    logic        byte_valid;
    logic [6:0]  history;
    logic [7:0]  hits, hits_before;
    logic [6:0]  generator;
    logic [14:0] window;
    logic [7:0]  expected;
    logic [6:0]  generator_next;
    logic [3:0]  wrong, wrong_count;
    logic        counting;

    // next byte and last seven bits, bit 0 newest
    function automatic logic [14:0] predict(input logic [6:0] from);
        logic [6:0] s;
        logic [7:0] out;
        s = from;
        for (int i = 0; i < 8; i++) begin
            out[i] = s[6] ^ s[5];
            s = {s[5:0], out[i]};
        end
        return {s, out};
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] value);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + 4'(value[i]);
        return count;
    endfunction

    // search: predict each bit from the seven before it
    assign window = {byte_in, history[0], history[1], history[2], history[3], history[4], history[5], history[6]};

    always_comb begin
        for (int i = 0; i < 8; i++)
            hits[i] = byte_in[i] == (window[i] ^ window[i + 1]);
    end

    assign {generator_next, expected} = predict(generator);
    assign wrong = ones(byte_in ^ expected);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            byte_in <= '0;
            byte_valid <= 1'b0;
            history <= '0;
            hits_before <= '0;
            generator <= '0;
            locked <= 1'b0;
            counting <= 1'b0;
            wrong_count <= '0;
            errors <= '0;
            compared <= '0;
        end else if (restart) begin
            // byte_in, generator and wrong_count are written before they are read in each burst
            byte_valid <= 1'b0;
            history <= '0;
            hits_before <= '0;
            locked <= 1'b0;
            counting <= 1'b0;
            errors <= '0;
            compared <= '0;
        end else begin
            byte_in <= data;
            byte_valid <= valid;

            // count
            counting <= byte_valid && locked;
            wrong_count <= wrong;
            if (counting) begin
                errors <= (errors > 16'hfff7) ? 16'hffff : errors + 16'(wrong_count);
                compared <= (compared > 16'hfff7) ? 16'hffff : compared + 16'd8;
            end

            if (byte_valid) begin
                history <= {byte_in[1], byte_in[2], byte_in[3], byte_in[4], byte_in[5], byte_in[6], byte_in[7]};
                hits_before <= hits;
                if (locked) begin
                    generator <= generator_next;
                end else if (&{hits, hits_before} && byte_in[7:1] != 7'd0) begin
                    locked <= 1'b1;
                    generator <= {byte_in[1], byte_in[2], byte_in[3], byte_in[4], byte_in[5], byte_in[6], byte_in[7]};
                end
            end
        end
    end

endmodule

module rx_burst #(
    parameter logic [6:0] SEED = 7'h7f,
    parameter logic [3:0] SCAN_WORDS = 4'd10,
    parameter logic [3:0] LOCK_WORDS = 4'd8
) (
    input  logic        wclk,
    input  logic        rst,
    input  logic        request,
    input  logic        request_prbs,
    input  logic        request_seed,
    input  logic        allowed,
    output logic        accepted,
    input  logic [3:0]  burst_words,
    input  logic [3:0]  gate_word,
    input  logic [7:0]  latency,
    input  logic [15:0] word_in,
    input  logic        word_in_valid,
    output logic        burst,
    output logic        burst_prbs,
    output logic        gate_en,
    output logic        odt_on,
    output logic        restart,
    output logic        busy,
    output logic        done,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    output logic [15:0] word_errors
);

    localparam logic [5:0] DRAIN = 6'd10;

    function automatic logic [6:0] after_word(input logic [6:0] from);
        logic [6:0] s;
        s = from;
        for (int i = 0; i < 16; i++)
            s = {s[5:0], s[6] ^ s[5]};
        return s;
    endfunction

    localparam logic [6:0] SEED_WORD1 = after_word(SEED);

    logic        prbs_mode;
    logic        seed_mode;
    logic [3:0]  words;
    logic        seed_next;
    logic [4:0]  words_checked;
    logic [5:0]  cycle;
    logic [5:0]  gate_open, gate_close, finish;
    logic [3:0]  gate_at;
    logic [4:0]  index;
    logic signed [4:0] lead;
    logic signed [6:0] sent_index;
    logic        in_burst;
    logic [15:0] expected;
    logic [15:0] difference;
    logic [4:0]  difference_count;
    logic [4:0]  words_wanted, wanted_next, wanted;
    logic signed [5:0] first_whole, last_whole, last_sent;
    logic        checking;
    logic [4:0]  check_count;

    assign accepted = !busy && request && allowed;
    // PRBS bursts are the trainer's, of its own lengths; user bursts have BURST_WORDS. The
    // length follows the burst's registered kind, which keeps the acceptance off the timing path
    // to the words wanted, so those are taken a wclk into the burst.
    assign words = !prbs_mode ? burst_words : seed_mode ? LOCK_WORDS : SCAN_WORDS;
    assign gate_at = (gate_word == 4'd0) ? 4'd1 : gate_word;
    assign gate_open = 6'(gate_at) - 6'd1;
    // gate_en falls with the partner's dqs_en, in the first postamble wclk, whatever the gate
    // word: the gate closes about 6.5 ns later (11.8 ns at half speed), after the last strobe
    // edge and before the partner's drivers turn off two wclk later
    assign gate_close = {1'b0, words, 1'b0} + 6'd4;
    assign finish = {1'b0, words, 1'b0} + 6'd6 + DRAIN;

    // word accounting
    assign lead = 5'(signed'(latency) >>> 4);
    assign sent_index = 7'(signed'({2'b00, index})) - 7'(lead);
    assign in_burst = (sent_index >= 0) && (sent_index < 7'(signed'({3'b000, words})));

    // a word that the latency pushes past the last received byte is not counted as an error,
    // but a burst must leave at least one whole word. The FIFO keeps 2W+1 bytes of a burst,
    // so the last word is whole up to a rotation of 8.
    assign first_whole = (lead < 0) ? 6'sd0 : 6'(lead);
    assign last_whole = $signed({2'b00, words}) - 6'sd1 - ((latency[3:0] > 4'd8) ? 6'sd1 : 6'sd0);
    assign last_sent = $signed({2'b00, words}) - 6'sd1 + 6'(lead);
    assign words_wanted = ((last_whole < last_sent ? last_whole : last_sent) >= first_whole)
                          ? 5'((last_whole < last_sent ? last_whole : last_sent) - first_whole + 6'sd1) : 5'd0;

    prbs_gen #(.WIDTH(16), .SEED(SEED)) reference (
        .clk(wclk), .rst(rst), .restart(accepted), .restart_state((lead < 0) ? SEED_WORD1 : SEED),
        .advance(word_in_valid && in_burst && busy), .bits(expected)
    );

    assign difference = word_in ^ expected;

    always_comb begin
        difference_count = '0;
        for (int i = 0; i < 16; i++)
            difference_count = difference_count + 5'(difference[i]);
    end

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            prbs_mode <= 1'b0;
            seed_mode <= 1'b0;
            cycle <= '0;
            burst <= 1'b0;
            burst_prbs <= 1'b0;
            seed_next <= 1'b0;
            gate_en <= 1'b0;
            odt_on <= 1'b0;
            restart <= 1'b1;
            busy <= 1'b0;
            done <= 1'b0;
            index <= '0;
            rx_word <= '0;
            rx_valid <= 1'b0;
            word_errors <= '0;
            words_checked <= '0;
            wanted <= '0;
            wanted_next <= '0;
            checking <= 1'b0;
            check_count <= '0;
        end else begin
            burst <= 1'b0;
            done <= 1'b0;
            rx_valid <= 1'b0;

            burst_prbs <= seed_next;
            seed_next <= 1'b0;
            wanted_next <= words_wanted;

            // request
            if (accepted) begin
                prbs_mode <= request_prbs;
                seed_mode <= request_seed;
                burst <= 1'b1;
                burst_prbs <= request_prbs;
                seed_next <= request_prbs && request_seed;
                odt_on <= 1'b1;
                busy <= 1'b1;
                cycle <= '0;
                index <= '0;
                word_errors <= '0;
                words_checked <= '0;
                checking <= 1'b0;
            end else if (busy) begin
                cycle <= cycle + 6'd1;
                if (cycle == 6'd1)
                    wanted <= wanted_next;
                if (cycle == gate_open && gate_open < gate_close) begin
                    gate_en <= 1'b1;
                    restart <= 1'b0;
                end
                if (cycle == gate_close)
                    gate_en <= 1'b0;
                if (cycle == finish - 6'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    odt_on <= 1'b0;
                    restart <= 1'b1;
                    if (wanted == 5'd0)
                        word_errors <= sum(word_errors, 9'd16);
                    else if (words_checked < wanted)
                        word_errors <= sum(word_errors, {wanted - words_checked, 4'b0000});
                end

                // word check
                checking <= word_in_valid && in_burst;
                check_count <= difference_count;
                if (checking) begin
                    words_checked <= words_checked + 5'd1;
                    word_errors <= sum(word_errors, 9'(check_count));
                end

                if (word_in_valid) begin
                    if (index != 5'd31)
                        index <= index + 5'd1;
                    if (in_burst) begin
                        rx_word <= word_in;
                        rx_valid <= !prbs_mode;
                    end
                end
            end
        end
    end

    function automatic logic [15:0] sum(input logic [15:0] a, input logic [8:0] b);
        return (a > 16'hffff - 16'(b)) ? 16'hffff : a + 16'(b);
    endfunction

    always @(posedge wclk) begin
        if (!rst && !busy)
            assert (!word_in_valid) else $error("rx_burst: word received outside a burst");
        if (!rst && busy && cycle == 6'd0)
            assert (gate_open < gate_close) else $error("rx_burst: gate word %0d is past the postamble", gate_at);
    end

endmodule

module gearbox_tx #(
    parameter logic [6:0] SEED = 7'h7f,
    parameter logic [3:0] SCAN_WORDS = 4'd10,
    parameter logic [3:0] LOCK_WORDS = 4'd8
) (
    input  logic        wclk,
    input  logic        rst,
    input  logic        peer_burst,
    input  logic        peer_burst_prbs,
    input  logic        allowed,
    input  logic [3:0]  burst_words,
    input  logic        cal,
    input  logic        cal_ones,
    input  logic [15:0] tx_word,
    input  logic        tx_valid,
    output logic        tx_ready,
    output logic [7:0]  txd,
    output logic        tx_en,
    output logic        dqs_en,
    output logic        busy
);

    typedef enum logic [2:0] {IDLE, PREAMBLE, LEAD, DATA, FLUSH, POSTAMBLE, RELEASE} state_t;

    state_t      state;
    logic        request, request_last;
    logic        prbs_mode;
    logic        high_next;
    logic [7:0]  high_byte;
    logic [3:0]  words_left;
    logic [7:0]  prbs_byte;
    logic        start, seeded;
    logic        load_word, load_byte;
    logic [15:0] word;

    // the request is registered once, so that the burst reaches the line a fixed two wclk
    // after the partner asked, and peer_burst_prbs held for a second wclk restarts the PRBS
    // words at the seed
    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            request <= 1'b0;
            request_last <= 1'b0;
            prbs_mode <= 1'b0;
        end else begin
            request <= peer_burst;
            request_last <= request;
            if (peer_burst && state == IDLE)
                prbs_mode <= peer_burst_prbs;
        end
    end

    // in PRBS bursts the lead byte carries the sequence too, so that a receive latency longer
    // than the gap between bursts puts no zero byte inside the eye scan's checked stream, and
    // a seeded burst starts one byte before the seed (119 bits on in the sequence)
    function automatic logic [6:0] byte_before(input logic [6:0] from);
        logic [6:0] s;
        s = from;
        for (int i = 0; i < 119; i++)
            s = {s[5:0], s[6] ^ s[5]};
        return s;
    endfunction

    localparam logic [6:0] LEAD_SEED = byte_before(SEED);

    assign start = (state == IDLE) && request && !request_last && allowed && !cal;
    assign seeded = start && prbs_mode && peer_burst_prbs;
    assign load_word = (state == LEAD) || (state == DATA && high_next == 1'b0 && words_left != 4'd0);
    assign load_byte = (state == PREAMBLE) || (state == LEAD) || (state == DATA);
    assign tx_ready = load_word && !prbs_mode;
    assign word = prbs_mode ? {8'h00, prbs_byte} : (tx_valid ? tx_word : 16'h0000);
    assign busy = (state != IDLE);

    prbs_gen #(.WIDTH(8), .SEED(SEED)) source (
        .clk(wclk), .rst(rst), .restart(seeded), .restart_state(LEAD_SEED),
        .advance(load_byte && prbs_mode), .bits(prbs_byte)
    );

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            state <= IDLE;
            txd <= '0;
            tx_en <= 1'b0;
            dqs_en <= 1'b0;
            high_next <= 1'b0;
            high_byte <= '0;
            words_left <= '0;
        end else begin
            case (state)
                IDLE: begin
                    dqs_en <= 1'b0;
                    txd <= cal && cal_ones ? 8'hff : 8'h00;
                    tx_en <= cal;
                    if (start) begin
                        tx_en <= 1'b1;
                        // PRBS bursts are the partner's training bursts, of their own lengths
                        words_left <= !prbs_mode ? burst_words : peer_burst_prbs ? LOCK_WORDS : SCAN_WORDS;
                        state <= PREAMBLE;
                    end
                end

                // the strobe starts one lead byte ahead of the first word, because the receiver's
                // strobe path is several UI longer than its data path and its first edges would
                // otherwise sample past the start of the data
                PREAMBLE: begin
                    dqs_en <= 1'b1;
                    txd <= prbs_mode ? prbs_byte : 8'h00;
                    state <= LEAD;
                end

                LEAD: begin
                    txd <= word[7:0];
                    high_byte <= word[15:8];
                    high_next <= 1'b1;
                    words_left <= words_left - 4'd1;
                    state <= DATA;
                end

                DATA: begin
                    if (high_next) begin
                        txd <= prbs_mode ? prbs_byte : high_byte;
                        high_next <= 1'b0;
                    end else if (words_left != 4'd0) begin
                        txd <= word[7:0];
                        high_byte <= word[15:8];
                        high_next <= 1'b1;
                        words_left <= words_left - 4'd1;
                    end else begin
                        txd <= prbs_mode ? prbs_byte : 8'h00;
                        state <= FLUSH;
                    end
                end

                // the last strobe edges of a PRBS burst sample the first postamble byte, because
                // the strobe lags the data by up to a byte. That byte carries the next one of the
                // sequence without advancing it, and the next burst's lead byte repeats it, so a
                // receive latency longer than a burst still sees an unbroken sequence.
                FLUSH: begin
                    dqs_en <= 1'b0;
                    txd <= prbs_mode ? prbs_byte : 8'h00;
                    state <= POSTAMBLE;
                end

                POSTAMBLE: begin
                    txd <= 8'h00;
                    state <= RELEASE;
                end

                RELEASE: begin
                    tx_en <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    always @(posedge wclk) begin
        if (!rst && state == PREAMBLE)
            assert (words_left >= 4'd2) else $error("gearbox_tx: burst of %0d words", words_left);
    end

endmodule

module prbs_gen #(
    parameter int WIDTH = 8,
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             restart,
    input  logic [6:0]       restart_state,
    input  logic             advance,
    output logic [WIDTH-1:0] bits
);

    // x^7 + x^6 + 1, bit 0 first on the line
    function automatic logic [WIDTH+6:0] run(input logic [6:0] from);
        logic [6:0] s;
        logic [WIDTH-1:0] out;
        s = from;
        out = '0;
        for (int i = 0; i < WIDTH; i++) begin
            out[i] = s[6];
            s = {s[5:0], s[6] ^ s[5]};
        end
        return {s, out};
    endfunction

    logic [6:0] state, next_state;

    assign {next_state, bits} = run(state);

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            state <= SEED;
        else if (restart)
            state <= (restart_state == 7'd0) ? SEED : restart_state;
        else if (advance)
            state <= next_state;
    end

endmodule

module reset_sync #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_in,
    output logic rst_out
);

    logic [STAGES-1:0] stages;

    always_ff @(posedge clk or posedge rst_in) begin
        if (rst_in)
            stages <= '1;
        else
            stages <= STAGES'(stages << 1);
    end

    assign rst_out = stages[STAGES-1];

endmodule

module vref_settle (
    input  logic       wclk,
    input  logic       rst,
    input  logic [4:0] vref_code,
    output logic       ready
);

    // single-code steps are left to the VREF sweep, which settles each point itself
    logic [4:0] last;
    logic [8:0] count;
    logic       jump;

    assign jump = (vref_code > last) ? (vref_code - last > 5'd1) : (last - vref_code > 5'd1);

    // last follows the code through reset too, so it needs no reset of its own
    always_ff @(posedge wclk)
        last <= vref_code;

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            count <= '0;
            ready <= 1'b0;
        end else if (jump) begin
            count <= '0;
            ready <= 1'b0;
        end else if (count == 9'd255) begin
            ready <= 1'b1;
        end else begin
            count <= count + 9'd1;
        end
    end

endmodule

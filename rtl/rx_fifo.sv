module rx_fifo (
    input  logic       rclk,
    input  logic [7:0] rxd,
    input  logic       wclk,
    input  logic       rst,
    input  logic       restart,
    output logic [7:0] data,
    output logic       valid
);

    logic [7:0] memory [4];
    logic       write_rst;
    logic [2:0] write_binary, write_gray;
    logic [2:0] write_sync1, write_sync2;
    logic [2:0] read_binary, read_gray;

    function automatic logic [2:0] to_gray(input logic [2:0] b);
        return b ^ (b >> 1);
    endfunction

    // restart must come straight from a flop that is set in reset, because it resets the rclk
    // side asynchronously. It falls while rx_div is held and rclk is stopped, so one stage
    // releases it. That stage also keeps the first rclk edge of a burst from writing, because
    // rxd still holds the last byte of the previous burst there.
    reset_sync #(.STAGES(1)) write_reset (.clk(rclk), .rst_in(restart), .rst_out(write_rst));

    // no full flag, because rclk and wclk both come from ck800 and a byte is read every wclk
    always_ff @(posedge rclk or posedge write_rst) begin
        if (write_rst) begin
            write_binary <= '0;
            write_gray <= '0;
        end else begin
            write_binary <= write_binary + 3'd1;
            write_gray <= to_gray(write_binary + 3'd1);
        end
    end

    // a byte is read only once its pointer has passed the synchroniser, so the store has no reset
    always_ff @(posedge rclk)
        memory[write_binary[1:0]] <= rxd;

    always_ff @(posedge wclk or posedge rst) begin
        if (rst) begin
            write_sync1 <= '0;
            write_sync2 <= '0;
            read_binary <= '0;
            read_gray <= '0;
        end else if (restart) begin
            write_sync1 <= '0;
            write_sync2 <= '0;
            read_binary <= '0;
            read_gray <= '0;
        end else begin
            write_sync1 <= write_gray;
            write_sync2 <= write_sync1;
            if (valid) begin
                read_binary <= read_binary + 3'd1;
                read_gray <= to_gray(read_binary + 3'd1);
            end
        end
    end

    assign valid = (read_gray != write_sync2);
    assign data = memory[read_binary[1:0]];

endmodule

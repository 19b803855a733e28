// Boost-duration counter

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] len,
    output logic       hold
);

    // First falling edge that can set hold, after the two synchroniser edges
    localparam logic [10:0] FIRST_EDGE = 11'd3;

    logic       sync_stage;
    logic       sync_rst_n;
    logic [9:0] count;
    logic       hold_reg;
    logic       done;

    // Reset synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_stage <= 1'b0;
            sync_rst_n <= 1'b0;
        end else begin
            sync_stage <= 1'b1;
            sync_rst_n <= sync_stage;
        end
    end

    // Edge count against len
    assign done = ({1'b0, count} + FIRST_EDGE) >= {1'b0, len};

    always_ff @(negedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            count    <= '0;
            hold_reg <= 1'b0;
        end else if (!hold_reg) begin
            if (done) hold_reg <= 1'b1;
            else      count    <= count + 10'd1;
        end
    end

    // len = 0 holds at all times, including reset
    assign hold = hold_reg | (len == 10'd0);

endmodule

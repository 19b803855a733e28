// Boost-duration counter

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [9:0] len,
    output logic       hold,
    output logic       pump_clk,
    output logic       discharge
);

    // First falling edge that can set hold, after the two synchroniser edges
    localparam logic [10:0] FIRST_EDGE = 11'd3;

    // First edge after the gate reopens with rst_n long released
    localparam logic [10:0] RESUME_EDGE = 11'd1;

    logic       en_stage;
    logic       sync_en;
    logic       sync_stage;
    logic       sync_rst_n;
    logic       resumed;
    logic       run_n;
    logic [9:0] count;
    logic       hold_reg;
    logic       done;

    // Enable synchroniser
    // en clears it at once, so discharge rises even if clk stops in the same period.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            en_stage <= 1'b0;
            sync_en  <= 1'b0;
        end else begin
            en_stage <= 1'b1;
            sync_en  <= en_stage;
        end
    end

    assign discharge = !sync_en;

    // Pump clock gate
    // The latch follows sync_en only while clk is low, so pump_clk has no runt pulse.
    // If clk stops high in the period where en falls, pump_clk stays high, and the
    // analog core holds its phases low from discharge instead.
    // Synthesis takes the kit's integrated clock gate, whose Liberty view carries the
    // gating checks that the flow and its clock tree builder recognise.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (sync_en),
        .GCLK (pump_clk)
    );
`else
    logic gate;

    always_latch begin
        if (!clk) gate = sync_en;
    end

    assign pump_clk = clk & gate;
`endif

    // Reset synchroniser
    // It advances only on falling edges of pump_clk, so its two edges are part of the
    // interval. A release still pending when the gate closes starts over.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_stage <= 1'b0;
            sync_rst_n <= 1'b0;
        end else if (sync_en) begin
            sync_stage <= 1'b1;
            sync_rst_n <= sync_stage;
        end else if (!sync_rst_n) begin
            sync_stage <= 1'b0;
        end
    end

    // Restart mark, set while the gate is closed with rst_n released
    // It changes only while the count is held, so it is stable through the interval.
    always_ff @(negedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) resumed <= 1'b0;
        else if (!sync_en) resumed <= 1'b1;
    end

    // Edge count against len, held while rst_n is low or the gate is closed
    assign run_n = sync_rst_n & sync_en;
    assign done = ({1'b0, count} + (resumed ? RESUME_EDGE : FIRST_EDGE)) >= {1'b0, len};

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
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

// Counter reset test
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real PERIOD = 5000.0;
    localparam real SETTLE = 0.001;
    localparam int COUNT = 6;
    localparam int SHOWN_UNKNOWNS = 20;

    // Cycle counts, the first run long enough for len 1023 to reach hold
    localparam int FIRST_RESET_CYCLES = 10;
    localparam int FIRST_RUN_CYCLES = 1100;
    localparam int SECOND_RESET_CYCLES = 10;
    localparam int SECOND_RUN_CYCLES = 300;

    // en falling and rising at offsets after a rising edge, first with rst_n high, then low
    localparam int EN_PHASES = 4;
    real en_offsets [EN_PHASES] = '{500.0, 2499.0, 2501.0, 4500.0};
    localparam int EN_LOW_CYCLES = 3;
    localparam int EN_HIGH_CYCLES = 6;
    localparam int LAST_RUN_CYCLES = 30;
    localparam int EN_CYCLES = 2 * EN_PHASES * (EN_LOW_CYCLES + EN_HIGH_CYCLES + 2) + LAST_RUN_CYCLES + 1;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             en = 1'b1;
    logic [9:0]       lengths [COUNT] = '{10'd0, 10'd1, 10'd2, 10'd3, 10'd500, 10'd1023};
    logic [COUNT-1:0] hold;
    logic [COUNT-1:0] pump_clk;
    logic [COUNT-1:0] discharge;

    bit checking = 1'b0;
    int unknowns = 0;
    int samples = 0;

    for (genvar index = 0; index < COUNT; index++) begin : counters
        counter dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .en        (en),
            .len       (lengths[index]),
            .hold      (hold[index]),
            .pump_clk  (pump_clk[index]),
            .discharge (discharge[index])
        );
    end

    always #(PERIOD / 2) clk = ~clk;

    // Count one output sample, and report it when unknown
    function automatic void sample(string name, logic value, int index);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            if (unknowns <= SHOWN_UNKNOWNS)
                $display("UNKNOWN %s is %b with len %0d, at %0.3f us",
                         name, value, lengths[index], $realtime / 1000.0);
            if (unknowns == SHOWN_UNKNOWNS)
                $display("further unknown samples are counted, not shown");
        end
    endfunction

    // Sample every output after each clock edge and each change of rst_n and en
    always @(clk or rst_n or en) begin
        #(SETTLE);
        if (checking) begin
            for (int index = 0; index < COUNT; index++) begin
                sample("hold", hold[index], index);
                sample("pump_clk", pump_clk[index], index);
                sample("discharge", discharge[index], index);
            end
        end
    end

    // Move to an offset after the next rising edge
    task automatic after_rising(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    // Drop en at each offset after a rising edge and raise it at the offsets in reverse
    task automatic sweep_en();
        foreach (en_offsets[phase]) begin
            after_rising(en_offsets[phase]);
            en = 1'b0;
            repeat (EN_LOW_CYCLES) @(posedge clk);
            after_rising(en_offsets[EN_PHASES - 1 - phase]);
            en = 1'b1;
            repeat (EN_HIGH_CYCLES) @(posedge clk);
        end
    endtask

    initial begin
        // Assert rst_n from an unreset state
        #(2.3 * PERIOD);
        rst_n = 1'b0;
        checking = 1'b1;
        $display("rst_n asserted at %0.3f us", $realtime / 1000.0);
        repeat (FIRST_RESET_CYCLES) @(posedge clk);

        // Release and count through every length
        after_rising(0.3 * PERIOD);
        rst_n = 1'b1;
        $display("rst_n released at %0.3f us", $realtime / 1000.0);
        repeat (FIRST_RUN_CYCLES) @(posedge clk);

        // Assert again, with the short lengths in hold
        after_rising(0.7 * PERIOD);
        rst_n = 1'b0;
        $display("rst_n asserted again at %0.3f us", $realtime / 1000.0);
        repeat (SECOND_RESET_CYCLES) @(posedge clk);

        // Release and run part of the way into the count
        after_rising(0.6 * PERIOD);
        rst_n = 1'b1;
        $display("rst_n released again at %0.3f us", $realtime / 1000.0);
        repeat (SECOND_RUN_CYCLES) @(posedge clk);

        // Drop and raise en at each offset with rst_n high
        sweep_en();
        $display("en dropped and raised at %0d phases with rst_n high", EN_PHASES);

        // The same with rst_n low, then release it
        after_rising(0.2 * PERIOD);
        rst_n = 1'b0;
        sweep_en();
        after_rising(0.3 * PERIOD);
        rst_n = 1'b1;
        $display("en dropped and raised at %0d phases with rst_n low, rst_n released at %0.3f us",
                 EN_PHASES, $realtime / 1000.0);
        repeat (LAST_RUN_CYCLES) @(posedge clk);
        #(SETTLE * 2);

        // Stop with an error when samples are missing, because a sampler that never ran would read as clean
        if (samples < 3 * 2 * COUNT * (FIRST_RESET_CYCLES + FIRST_RUN_CYCLES + SECOND_RESET_CYCLES
                                       + SECOND_RUN_CYCLES + EN_CYCLES))
            $fatal(1, "only %0d output samples were taken", samples);
        $display("checked %0d output samples", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule

// Pump model testbench

`timescale 1ns/1ps

module pump_tb;

    localparam real PERIOD_NS = 5000.0;
    localparam int  WINDOW = 10;

    logic clk = 0;
    logic hold = 0;
    logic en = 1;
    real  vout;

    int    periods = 1000;
    int    len = -1;
    int    off = -1;
    int    on = -1;
    int    restart = 0;
    real   vout0 = 0.0;
    real   off_time = -1.0;
    real   discharge_ns = -1.0;
    int    stop;
    string csv_name;
    int    csv = 0;
    real   boost_sum = 0.0;
    int    boost_samples = 0;

    pump dut (.clk, .hold, .en, .vout);

    // Time from en falling until vout is below 0.1 V
    always @(vout)
        if (en === 1'b0 && off_time >= 0.0 && discharge_ns < 0.0 && vout < 0.1)
            discharge_ns = $realtime - off_time;

    // Read one number from a plusarg, and stop on anything that is not a number
    function automatic real real_arg(string name, real default_value);
        string text, rest;
        real number;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%f%s", number, rest) != 1)
            $fatal(1, "pump_tb: +%s=%s is not a number", name, text);
        return number;
    endfunction

    function automatic int int_arg(string name, int default_value);
        string text, rest;
        int number;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%d%s", number, rest) != 1)
            $fatal(1, "pump_tb: +%s=%s is not a whole number", name, text);
        return number;
    endfunction

    // Record vout in the middle of a half period, clear of the edges
    task automatic sample(int period);
        if (csv) $fdisplay(csv, "%.6e,%.9f", $realtime * 1e-9, vout);
        if (len != 0 && period >= stop - WINDOW && period < stop) begin
            boost_sum += vout;
            boost_samples++;
        end
    endtask

    initial begin
        // Write the plusargs into the model. Parameters are fixed at
        // elaboration, so the model keeps working copies for this.
        dut.a[1] = real_arg("a1", dut.a[1]);
        dut.a[2] = real_arg("a2", dut.a[2]);
        dut.a[3] = real_arg("a3", dut.a[3]);
        dut.a[4] = real_arg("a4", dut.a[4]);
        dut.c = real_arg("c", dut.c);
        dut.vd0 = real_arg("vd0", dut.vd0);
        dut.vd = real_arg("vd", dut.vd);
        dut.vp = real_arg("vp", dut.vp);
        dut.cl = real_arg("cl", dut.cl);
        dut.io = real_arg("io", dut.io);
        dut.isink = real_arg("isink", dut.isink);
        dut.vknee = real_arg("vknee", dut.vknee);
        vout0 = real_arg("vout0", vout0);
        off = int_arg("off", off);
        on = int_arg("on", on);
        periods = int_arg("periods", periods);
        len = int_arg("len", len);
        dut.period = PERIOD_NS * 1e-9;

        // Check the values in range
        for (int node = 1; node <= 4; node++)
            if (!(dut.a[node] > 0.0 && dut.a[node] <= 1.0))
                $fatal(1, "pump_tb: a%0d = %g is outside 0 to 1", node, dut.a[node]);
        if (!(dut.c > 0.0 && dut.cl > 0.0)) $fatal(1, "pump_tb: c and cl must be positive");
        if (!(dut.isink > 0.0 && dut.vknee > 0.0)) $fatal(1, "pump_tb: isink and vknee must be positive");
        if (on >= 0 && !(off >= 0 && on > off)) $fatal(1, "pump_tb: on = %0d needs an earlier off", on);
        if (periods < 1) $fatal(1, "pump_tb: periods = %0d must be at least 1", periods);

        // Echo every value in use
        for (int node = 1; node <= 4; node++) $display("a%0d = %.9g", node, dut.a[node]);
        $display("c = %.9g", dut.c);
        $display("vd0 = %.9g", dut.vd0);
        $display("vd = %.9g", dut.vd);
        $display("vp = %.9g", dut.vp);
        $display("cl = %.9g", dut.cl);
        $display("io = %.9g", dut.io);
        $display("isink = %.9g", dut.isink);
        $display("vknee = %.9g", dut.vknee);
        $display("periods = %0d", periods);
        $display("len = %0d", len);
        $display("off = %0d", off);
        $display("on = %0d", on);
        $display("vout0 = %.9g", vout0);

        if ($value$plusargs("csv=%s", csv_name)) begin
            csv = $fopen(csv_name, "w");
            if (!csv) $fatal(1, "pump_tb: cannot write %s", csv_name);
            $fdisplay(csv, "time_s,vout_v");
        end

        // End the boost window where hold rises, en falls, or at the end of the run
        stop = (len > 0 && len < periods) ? len : periods;
        if (off >= 0 && off < stop) stop = off;
        hold = (len == 0);
        dut.v[5] = vout0;
        dut.vout = vout0;

        // Run with hold rising on the len-th falling edge after the start or the restart, as
        // the counter does, and the counter held in reset while en is low
        for (int period = 0; period < periods; period++) begin
            if (period == off) begin
                en = 0;
                hold = (len == 0);
                off_time = $realtime;
            end
            if (period == on) begin
                en = 1;
                restart = on;
            end
            #(PERIOD_NS / 4.0) sample(period);
            #(PERIOD_NS / 4.0) clk = 1;
            #(PERIOD_NS / 4.0) sample(period);
            #(PERIOD_NS / 4.0);
            if (en && period + 1 - restart == len) hold = 1;
            clk = 0;
        end
        #(PERIOD_NS / 4.0);

        // Print the figures
        if (csv) $fclose(csv);
        if (boost_samples) $display("boost_v = %.9g", boost_sum / boost_samples);
        $display("end_v = %.9g", vout);
        if (off >= 0 && discharge_ns >= 0.0) $display("discharge_us = %.9g", discharge_ns * 1e-3);
        $finish(0);
    end

endmodule

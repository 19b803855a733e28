// Counter wrapper for d_cosim

module counter_cosim (
    input  logic [12:0] pins,
    output logic [2:0]  outs
);

    // The ngspice shim maps d_cosim input 0 and output 0 to each vector's MSB,
    // so the bit order follows the SPICE port lists: inputs (clk, rst_n, en,
    // len9 ... len0) and outputs (hold, pump_clk, discharge).
    counter core (
        .clk       (pins[12]),
        .rst_n     (pins[11]),
        .en        (pins[10]),
        .len       (pins[9:0]),
        .hold      (outs[2]),
        .pump_clk  (outs[1]),
        .discharge (outs[0])
    );

endmodule

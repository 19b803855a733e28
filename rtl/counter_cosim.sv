// Counter wrapper for d_cosim

module counter_cosim (
    input  logic [11:0] pins,
    output logic [0:0]  outs
);

    // The ngspice shim feeds d_cosim input 0 to the vector's MSB, so the
    // bit order must follow the SPICE port list (clk, rst_n, len9 ... len0).
    counter core (
        .clk   (pins[11]),
        .rst_n (pins[10]),
        .len   (pins[9:0]),
        .hold  (outs[0])
    );

endmodule

// Dickson pump, real-number model

`timescale 1ns/1ps

// Dickson's analysis as given in Z. Sisman, "Design, implementation, manufacturing and
// measurements of Dickson charge pump circuits for capacitive micromachined sensor biasing",
// M.S. thesis, Bilkent University, 2019, section 3.2.
// In steady state, with a_k = C/(C + Cs_k) and D0's drop kept apart:
//   boost = (a1 + a2 + a3 + a4) Vp - 4 Io/(f(C + Cs)) - VD0 - 4 VD
//   hold  = (a2 + a3 + a4) Vp - 3 Io/(f(C + Cs)) - 4 VD
// With en low every phase rests low and the discharge switch sinks
//   i = ISINK                 above VKNEE (lower device saturated)
//   i = ISINK vout / VKNEE    below it (both devices in triode)
// from the output, which the chain follows down through its forward-biased diodes.

module pump #(
    parameter real A1     = 0.94,
    parameter real A2     = 0.94,
    parameter real A3     = 0.94,
    parameter real A4     = 0.94,
    parameter real C      = 1e-12,
    parameter real VD0    = 0.37,
    parameter real VD     = 0.49,
    parameter real VP     = 3.3,
    parameter real CL     = 10e-12,
    parameter real IO     = 10e-9,
    parameter real PERIOD = 5e-6,
    parameter real ISINK  = 10e-6,
    parameter real VKNEE  = 0.5
) (
    input  logic clk,
    input  logic hold,
    input  logic en,
    output real  vout
);

    localparam real TOLERANCE = 1e-9;
    localparam int  MAX_SWEEPS = 100000;
    localparam real STEP_NS = 5.0;

    // Working copies of the parameters. A testbench can overwrite them at
    // time 0, so that one build runs every case.
    real a [1:4] = '{A1, A2, A3, A4};
    real c       = C;
    real vd0     = VD0;
    real vd      = VD;
    real vp      = VP;
    real cl      = CL;
    real io      = IO;
    real period  = PERIOD;
    real isink   = ISINK;
    real vknee   = VKNEE;

    // Phases running, as en last stood
    bit running = 1'b1;

    // Node voltages: 0 is vss, 1 to 4 the pump nodes, 5 the output
    real v [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    function automatic real capacitance(int node);
        return node == 5 ? cl : c / a[node];
    endfunction

    function automatic real drop(int diode);
        return diode == 0 ? vd0 : vd;
    endfunction

    // vss, and node 1 while the bypass clamps it, are ideal sources
    function automatic bit ideal(int node);
        return node == 0 || (node == 1 && hold);
    endfunction

    // The balance elements across C3's two and C4's three units are the same device as the
    // transfer diodes. While a stack's clock is high and its node is still low, they conduct in
    // a string from the clock into the node, so node 3 stays within two drops of Vp and node 4
    // within three. This matters during start-up only.
    function automatic real string_floor(int node);
        bit clock_high = running && ((node % 2 == 1) == clk);
        if (!clock_high || node < 3) return -1.0e30;
        return vp - (node - 1) * vd;
    endfunction

    // Diode k from node k to node k+1 conducts until it is back at its drop,
    // with the charge on its two capacitances kept.
    task automatic conduct(int diode);
        real charge;
        int  anode = diode;
        int  cathode = diode + 1;

        if (ideal(anode)) begin
            v[cathode] = v[anode] - drop(diode);
        end else begin
            charge = capacitance(anode) * v[anode] + capacitance(cathode) * v[cathode];
            v[cathode] = (charge - capacitance(anode) * drop(diode))
                         / (capacitance(anode) + capacitance(cathode));
            v[anode] = v[cathode] + drop(diode);

            // an anode on its balance string is held there by the clock
            if (v[anode] < string_floor(anode)) begin
                v[anode] = string_floor(anode);
                v[cathode] = v[anode] - drop(diode);
            end
        end
    endtask

    // Share charge until no diode or balance string is forward-biased beyond its drops
    task automatic settle;
        bit moved;
        int sweeps = 0;

        do begin
            moved = 0;
            for (int diode = 0; diode <= 4; diode++)
                if (v[diode] - v[diode + 1] > drop(diode) + TOLERANCE) begin
                    conduct(diode);
                    moved = 1;
                end
            for (int node = 3; node <= 4; node++)
                if (v[node] < string_floor(node) - TOLERANCE) begin
                    v[node] = string_floor(node);
                    moved = 1;
                end
            sweeps++;
            if (sweeps > MAX_SWEEPS) $fatal(1, "pump: charge sharing did not settle at %t", $realtime);
        end while (moved);
    endtask

    // Take the load, pump both phases, share charge
    // phi1 (odd nodes) is high while clk is high, phi2 (even nodes) while it is low.
    // The load is taken as one step of Io T/2 at every edge, for the half period
    // just ended.
    always @(posedge clk or negedge clk) begin
        if (!$isunknown(clk) && running) begin
            v[5] -= io * period / 2.0 / cl;

            for (int node = 1; node <= 4; node++)
                if (!ideal(node))
                    v[node] += ((node % 2 == 1) == clk ? 1.0 : -1.0) * a[node] * vp;

            settle();
            vout = v[5];
        end
    end

    // Move every node on a phase that is high by one swing, down as power-down rests the
    // phases low, up as they resume
    task automatic step_phases(real direction);
        for (int node = 1; node <= 4; node++)
            if (!ideal(node) && ((node % 2 == 1) == clk))
                v[node] += direction * a[node] * vp;
    endtask

    // Follow en: the phases rest low while it is low and resume from where the clock stands
    always @(en) begin
        if (en === 1'b1 && !running) begin
            running = 1'b1;
            step_phases(1.0);
        end else if (en !== 1'b1 && running) begin
            running = 1'b0;
            step_phases(-1.0);
        end
        settle();
        vout = v[5];
    end

    // Drain the output through the switch in steps of STEP_NS while the phases rest
    always begin
        wait (!running);
        #(STEP_NS);
        if (!running) begin
            if (v[5] > vknee) v[5] -= (isink + io) * STEP_NS * 1e-9 / cl;
            else              v[5] = v[5] * $exp(-STEP_NS * 1e-9 * isink / (cl * vknee)) - io * STEP_NS * 1e-9 / cl;
            settle();
            vout = v[5];
        end
    end

    // Clamp node 1 to vss on hold
    always @(posedge hold) begin
        v[1] = 0.0;
        settle();
        vout = v[5];
    end

endmodule

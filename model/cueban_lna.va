// Two-port model of the Cueban low-noise amplifier in its package about its operating point.
`include "constants.vams"
`include "disciplines.vams"

module cueban_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout, a, b, g, s, x, well, cas, d, chip, il, is, ild, ichip;

    // INPUT
    parameter real cpin = 130f from [0:inf);        // RFIN pad and wiring to the chip's ground
    parameter real cdc = 3p from (0:inf);           // coupling capacitor
    parameter real cplga = 100f from [0:inf);       // LGA pad and wiring to the chip's ground
    parameter real rin = 30 from (0:inf);           // gate coil loss, bypass switch and gate resistance
    parameter real lin = 40n from (0:inf);          // gate coil
    parameter real cpg = 130f from [0:inf);         // G pad, gate to bulk and gate wiring to the chip's ground
    parameter real rbias = 65k from (0:inf);        // gate bias resistor
    parameter real noise_in = 0 from [0:inf);       // input noise voltage, V^2/Hz

    // INPUT DEVICE
    parameter real cgs = 0.25p from [0:inf);        // gate to source with Cex, the control voltage lies across it
    parameter real cgd = 25f from [0:inf);          // gate to M1's drain
    parameter real g1 = 10m;                        // A/V
    parameter real g3 = 0;                          // A/V^3
    parameter real gmb1 = 2m from [0:inf);          // A/V, bulk on the well
    parameter real gds1 = 0.5m from [0:inf);        // M1's output conductance
    parameter real cs = 150f from [0:inf);          // S pad and source junction to the chip's ground
    parameter real cxs = 8f from [0:inf);           // wiring from M1's drain to the source
    parameter real ls = 1.1n from [0:inf);          // source coil
    parameter real rls = 0.6 from [0:inf);          // source coil loss

    // WELL
    parameter real cwg = 30f from [0:inf);          // gate to the well
    parameter real cws = 120f from [0:inf);         // source and the dummies beside M1 to the well
    parameter real cwx = 50f from [0:inf);          // M1's drain to the well
    parameter real cw = 0.2p from [0:inf);          // well junction and the replica to the chip's ground

    // CASCODE
    parameter real gm2 = 10m from [0:inf);          // A/V
    parameter real gmb2 = 1m from [0:inf);          // A/V, bulk on the chip's ground
    parameter real gds2 = 0.5m from [0:inf);        // M2's output conductance
    parameter real cx = 0.1p from [0:inf);          // M1's drain node to the chip's ground
    parameter real cgs2 = 70f from [0:inf);         // M1's drain to the cascode's gate
    parameter real cgd2 = 25f from [0:inf);         // drain to the cascode's gate
    parameter real cdx = 8f from [0:inf);           // wiring from the drain to M1's drain
    parameter real ccas = 0.6p from [0:inf);        // cascode's gate to the source
    parameter real rcas = 2.5k from [0:inf);        // cascode's gate feed from the supply, 0 for a gate on the supply
    parameter real ccg = 30f from [0:inf);          // cascode's gate to the chip's ground
    parameter real noise_out = 0 from [0:inf);      // output noise current, A^2/Hz

    // OUTPUT
    parameter real cd = 0.2p from [0:inf);          // drain node and D pad to the chip's ground
    parameter real ld = 20n from (0:inf);           // load coil
    parameter real rld = 12 from [0:inf);           // load coil loss
    parameter real rsh = 4k from (0:inf);           // drain resistor to the supply
    parameter real cout = 0.6p from (0:inf);        // series arm of the output match
    parameter real cpout = 100f from [0:inf);       // RFOUT pad and wiring to the chip's ground

    // PACKAGE
    parameter real lgnd = 1n from [0:inf);          // chip ground bond
    parameter real rgnd = 0.1 from [0:inf);         // chip ground bond loss

    analog begin
        // CHIP GROUND
        // The pads and the chip's own capacitances return through the ground bond, which couples the
        // drain's swing back into the gate. The coils and the ports sit on the board's ground.
        I(chip) <+ V(ichip);
        I(ichip) <+ lgnd * ddt(V(ichip)) + rgnd * V(ichip) - V(chip);

        // INPUT NETWORK
        I(rfin, chip) <+ cpin * ddt(V(rfin, chip));
        I(rfin, a) <+ cdc * ddt(V(rfin, a));
        I(a, chip) <+ cplga * ddt(V(a, chip));
        I(a, b) <+ V(a, b) / rin + white_noise(noise_in / (rin * rin), "input");
        I(b, g) <+ V(il);
        I(il) <+ lin * ddt(V(il)) - V(b, g);
        I(g, chip) <+ cpg * ddt(V(g, chip)) + V(g, chip) / rbias;

        // INPUT DEVICE
        I(g, s) <+ cgs * ddt(V(g, s));
        I(g, x) <+ cgd * ddt(V(g, x));
        I(x, s) <+ g1 * V(g, s) + g3 * V(g, s) * V(g, s) * V(g, s) + gmb1 * V(well, s) + gds1 * V(x, s)
                   + cxs * ddt(V(x, s));
        I(s, chip) <+ cs * ddt(V(s, chip));
        I(s) <+ V(is);
        I(is) <+ ls * ddt(V(is)) + rls * V(is) - V(s);

        // WELL
        // The well follows the source and the gate through M1's own capacitances. Its bias divider is left
        // out, being hundreds of times the well's reactance at 1.4 GHz, and a 1 Gohm leak gives the node
        // its DC path.
        I(well, g) <+ cwg * ddt(V(well, g));
        I(well, s) <+ cws * ddt(V(well, s));
        I(well, x) <+ cwx * ddt(V(well, x));
        I(well, chip) <+ cw * ddt(V(well, chip)) + 1n * V(well, chip);

        // CASCODE
        // The cascode's gate swings with the drain and M1's drain through its own capacitances, and its
        // MIM to the source carries that current into the source coil.
        I(d, x) <+ gm2 * V(cas, x) + gmb2 * V(chip, x) + gds2 * V(d, x) + cdx * ddt(V(d, x));
        I(x, chip) <+ cx * ddt(V(x, chip));
        I(x, cas) <+ cgs2 * ddt(V(x, cas));
        I(d, cas) <+ cgd2 * ddt(V(d, cas));
        I(cas, s) <+ ccas * ddt(V(cas, s));
        I(cas, chip) <+ ccg * ddt(V(cas, chip));
        if (rcas > 0)
            I(cas) <+ V(cas) / rcas;
        else
            V(cas) <+ 0;

        // OUTPUT NETWORK
        I(d) <+ V(d) / rsh + V(ild) + white_noise(noise_out, "output");
        I(d, chip) <+ cd * ddt(V(d, chip));
        I(ild) <+ ld * ddt(V(ild)) + rld * V(ild) - V(d);
        I(d, rfout) <+ cout * ddt(V(d, rfout));
        I(rfout, chip) <+ cpout * ddt(V(rfout, chip));
    end
endmodule

// Two-port model of the Cueban low-noise amplifier in its package about its operating point.
`include "constants.vams"
`include "disciplines.vams"

module cueban_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout, a, b, g, e, c, il, is, d, ild, chip, ichip;

    // INPUT
    parameter real cpin = 130f from [0:inf);        // RFIN pad and wiring to the chip's ground
    parameter real cdc = 3p from (0:inf);           // coupling capacitor
    parameter real cplga = 100f from [0:inf);       // LGA pad and wiring to the chip's ground
    parameter real rin = 30 from (0:inf);           // gate coil loss, bypass switch and gate resistance
    parameter real lin = 40n from (0:inf);          // gate coil
    parameter real cpg = 130f from [0:inf);         // G pad, gate to bulk and gate wiring to the chip's ground
    parameter real rs = 20 from (0:inf);            // source coil loss and gm Ls / Cin
    parameter real ls = 1.1n from [0:inf);          // source coil
    parameter real cin = 0.3p from (0:inf);         // gate to source with M1's Miller part, the control voltage lies across it
    parameter real rbias = 65k from (0:inf);        // gate bias resistor
    parameter real noise_in = 0 from [0:inf);       // input noise voltage, V^2/Hz

    // TRANSCONDUCTANCE
    parameter real g1 = 10m;                        // A/V
    parameter real g3 = 0;                          // A/V^3
    parameter real noise_out = 0 from [0:inf);      // output noise current, A^2/Hz

    // OUTPUT
    parameter real rd = 100k from (0:inf);          // cascode output resistance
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
        I(g, e) <+ V(g, e) / rs;
        I(e, c) <+ V(is);
        I(is) <+ ls * ddt(V(is)) - V(e, c);
        I(c) <+ cin * ddt(V(c));

        // CUBIC TRANSCONDUCTANCE
        I(d) <+ g1 * V(c) + g3 * V(c) * V(c) * V(c) + white_noise(noise_out, "output");

        // OUTPUT NETWORK
        I(d) <+ V(d) / rd + V(d) / rsh + V(ild);
        I(d, chip) <+ cd * ddt(V(d, chip));
        I(ild) <+ ld * ddt(V(ild)) + rld * V(ild) - V(d);
        I(d, rfout) <+ cout * ddt(V(d, rfout));
        I(rfout, chip) <+ cpout * ddt(V(rfout, chip));
    end
endmodule

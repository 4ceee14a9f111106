// Behavioural model of lowpass: current gain Hi(s), input impedance Zin(s) and supply current.

`include "constants.vams"
`include "disciplines.vams"

module lowpass_va(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical yp, yn;

    // Defaults from designs/lowpass/sizing.py at tt and 27 C (held to it by tests/test_lowpass_model.py)
    parameter real f0 = 0.990e6 from (0:inf);       // natural frequency, Hz
    parameter real q = 0.7071 from (0:inf);         // quality factor
    parameter real gm = 55.44e-6 from (0:inf);      // transconductance of GR, one side, S
    parameter real isupply = 33.93e-6 from [0:inf); // current from vdd to vss, A
    parameter real vcm = 0.9;                       // common mode of the inputs and of y, V
    parameter real gcm = 40e-6 from (0:inf);        // common-mode conductance of each node, S
    parameter real gleak = 1e-9 from [0:inf);       // each output to vss, so that an open output has a DC level

    real w0, c2, c3, input_cm, y_cm;

    analog begin
        // Half circuit C = 2 C2, G = gm, L = 2 C3 / gm^2, so w0 = gm / (2 sqrt(C2 C3)) and Q = sqrt(C2 / C3)
        w0 = 2 * `M_PI * f0;
        c2 = q * gm / (2 * w0);
        c3 = gm / (2 * w0 * q);

        // SUPPLY
        I(vdd, vss) <+ isupply;

        // GR AND C2
        I(inp, vss) <+ gm / 2 * V(inp, inn);
        I(inn, vss) <+ gm / 2 * V(inn, inp);
        I(inp, inn) <+ c2 * ddt(V(inp, inn));

        // GYRATOR
        I(vss, yp) <+ gm / 2 * V(inp, inn);
        I(vss, yn) <+ gm / 2 * V(inn, inp);
        I(yp, yn) <+ c3 * ddt(V(yp, yn));
        I(inp, vss) <+ gm / 2 * V(yp, yn);
        I(inn, vss) <+ gm / 2 * V(yn, yp);

        // GO
        I(vss, outp) <+ gm / 2 * V(yp, yn);
        I(vss, outn) <+ gm / 2 * V(yn, yp);
        I(outp, vss) <+ gleak * V(outp, vss);
        I(outn, vss) <+ gleak * V(outn, vss);

        // COMMON MODE
        // Both nodes of a pair carry the same current, so the differential half circuit does not see gcm.
        input_cm = (V(inp, vss) + V(inn, vss)) / 2;
        y_cm = (V(yp, vss) + V(yn, vss)) / 2;
        I(inp, vss) <+ gcm * (input_cm - vcm);
        I(inn, vss) <+ gcm * (input_cm - vcm);
        I(yp, vss) <+ gcm * (y_cm - vcm);
        I(yn, vss) <+ gcm * (y_cm - vcm);
    end
endmodule

// Behavioural model of lowpass: current gain Hi(s), input impedance Zin(s) and supply current.
// It holds for vdd within 1.62 V to 1.98 V and the outputs held near 0.9 V. It does not model the supply's
// turn-on, the outputs' compliance or their output resistance.

`include "constants.vams"
`include "disciplines.vams"

module lowpass_va(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical yp, yn;

    // Defaults from designs/lowpass/sizing.py at tt and 27 C (held to it by tests/test_lowpass_model.py)
    parameter real f0 = 0.990e6 from (0:inf);       // natural frequency of Hi(s), Hz
    parameter real q = 0.7071 from (0:inf);         // quality factor of Hi(s)
    parameter real gm = 55.44e-6 from (0:inf);      // transconductance of GR, one side, S
    parameter real isupply = 33.93e-6 from [0:inf); // current from vdd to vss, A
    parameter real rloss = 452.0 from [0:inf);      // series loss of the gyrator's inductor, ohm
    parameter real itail = 4.937e-6 from (0:inf);   // tail current of each transconductor, A
    parameter real vcm = 0.9343;                    // common mode of the inputs and of y, V
    parameter real gcm = 11.83e-6 from (0:inf);     // common-mode conductance of each input, S
    parameter real gleak = 1e-9 from [0:inf);       // each output to vss, so that an open output has a DC level

    real w0, loss, k, inductance, capacitance, c2, c3, gy, input_cm, y_cm;

    analog begin
        // HALF CIRCUIT
        // C = 2 C2 and G = gm at the input, and L = 2 C3 / gm^2 in series with rloss, for which
        // Hi(s) = 1 / (s^2 L C + s (L G + rloss C) + 1 + rloss G). L and C are chosen so that its natural frequency
        // and Q are f0 and q.
        w0 = 2 * `M_PI * f0;
        loss = 1 + rloss * gm;
        k = loss / (w0 * q);
        inductance = (k + sqrt(k * k - 4 * gm * rloss * loss / (w0 * w0))) / (2 * gm);
        capacitance = loss / (w0 * w0 * inductance);
        c2 = capacitance / 2;
        c3 = inductance * gm * gm / 2;
        gy = rloss * gm * gm;

        // SUPPLY
        I(vdd, vss) <+ isupply;

        // GR AND C2
        // Each transconductor is a pair whose side current is limited to half its tail.
        I(inp, vss) <+ itail / 2 * tanh(gm * V(inp, inn) / itail);
        I(inn, vss) <+ itail / 2 * tanh(gm * V(inn, inp) / itail);
        I(inp, inn) <+ c2 * ddt(V(inp, inn));

        // GYRATOR
        I(vss, yp) <+ itail / 2 * tanh(gm * V(inp, inn) / itail);
        I(vss, yn) <+ itail / 2 * tanh(gm * V(inn, inp) / itail);
        I(yp, yn) <+ c3 * ddt(V(yp, yn)) + gy / 2 * V(yp, yn);
        I(inp, vss) <+ itail / 2 * tanh(gm * V(yp, yn) / itail);
        I(inn, vss) <+ itail / 2 * tanh(gm * V(yn, yp) / itail);

        // GO
        I(vss, outp) <+ itail / 2 * tanh(gm * V(yp, yn) / itail);
        I(vss, outn) <+ itail / 2 * tanh(gm * V(yn, yp) / itail);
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

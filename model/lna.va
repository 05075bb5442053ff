// ----------------------------------------------------------------------------
// lna.va  behavioural model of the 5.25 GHz amplifier
// ----------------------------------------------------------------------------
// A unilateral two-port with the IP's pins. Continuous-time only (OpenVAF:
// no absdelay, transition, cross or timer). The model bench (lna/model.py)
// fits every parameter at each corner from runs of the extracted amplifier,
// and `make model` writes the sets to model/lna_CORNER.mod; the defaults below
// are placeholders of the right size, not a corner.
//
//   noise      en in series at rfin, in = iu + Ycor en from rfin to vss
//              (two-port noise model: Rn, Gu, Ycor from NFmin, Rn and Yopt)
//   input      rfin - en - cp to vss beside series rin, lin, cin to vss;
//              the gate voltage vg is the voltage on cin
//   phase      x = vg (1 - s tau) / (1 + s tau), a first-order all-pass
//   gain       i = gm g f(x) out of the tank, f(x) = x + a3 x^3 + a5 x^5
//              up to the knee xm, the first zero of f'(x), and f(xm) beyond:
//              a3 sets IIP3, a5 the compression, and the output is bounded
//   output     tank of rt, ct, lt in parallel, series cs to rfout
//   power-down g = goff + (1 - goff) s, supply current ioff + (idd - ioff) s,
//              s follows pd's logic level through an RC of twake

`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, vdd, vss, pd);
    inout rfin, rfout, vdd, vss, pd;
    electrical rfin, rfout, vdd, vss, pd;
    electrical p, series, gate, lag, tank, coil, corr, state;

    // input: a shunt C beside a series R, L, C, fitted with the 50 ohm load attached
    parameter real cp = 0.4p from [0:inf);
    parameter real rin = 30 from (0:inf);
    parameter real lin = 2n from (0:inf);
    parameter real cin = 0.6p from (0:inf);

    // transconductance at 5.25 GHz (its sign holds 180 degrees) and the
    // all-pass time constant that gives the rest of its phase
    parameter real gm = 0.1;
    parameter real tau = 0 from [0:inf);

    // nonlinearity of the transconductance, per volt^2 and volt^4
    parameter real a3 = 0;
    parameter real a5 = 0;

    // output: series C into a tank of R, C and L in parallel
    parameter real cs = 0.6p from (0:inf);
    parameter real rt = 130 from (0:inf);
    parameter real ct = 1.4p from (0:inf);
    parameter real lt = 0.55n from (0:inf);

    // two-port noise at the input: noise resistance (ohm), uncorrelated
    // conductance (S), correlation admittance (S) at frequency fnoise
    parameter real rn = 0 from [0:inf);
    parameter real gu = 0 from [0:inf);
    parameter real gcor = 0;
    parameter real bcor = 0;
    parameter real fnoise = 5.25e9 from (0:inf);

    // supply and power-down: on and off supply current (A), off gain over on
    // gain, wake-up time constant (s), pd's switching width (V)
    parameter real idd = 4.5m from [0:inf);
    parameter real ioff = 0.1u from [0:inf);
    parameter real goff = 0.01 from [0:1];
    parameter real twake = 100n from (0:inf);
    parameter real vpdw = 0.03 from (0:inf);

    real vg, x, s2, xm, fx, on, g;

    analog begin
        // knee: f'(x) = 1 + 3 a3 x^2 + 5 a5 x^4 = 0 at x^2 = s2, the least
        // positive root; none leaves f unbounded (a fit never gives that)
        s2 = 1e6;
        if (a5 == 0) begin
            if (a3 < 0)
                s2 = -1 / (3 * a3);
        end else if (9 * a3 * a3 - 20 * a5 >= 0) begin
            if ((-3 * a3 - sqrt(9 * a3 * a3 - 20 * a5)) / (10 * a5) > 0)
                s2 = (-3 * a3 - sqrt(9 * a3 * a3 - 20 * a5)) / (10 * a5);
            if ((-3 * a3 + sqrt(9 * a3 * a3 - 20 * a5)) / (10 * a5) > 0
                && (-3 * a3 + sqrt(9 * a3 * a3 - 20 * a5)) / (10 * a5) < s2)
                s2 = (-3 * a3 + sqrt(9 * a3 * a3 - 20 * a5)) / (10 * a5);
        end
        xm = sqrt(s2);

        // noise: corr carries en (1 ohm, white current of 4 k T0 Rn)
        I(corr, vss) <+ V(corr, vss) + white_noise(4 * `P_K * 290 * rn, "en");
        V(rfin, p) <+ V(corr, vss);
        I(rfin, vss) <+ gcor * V(corr, vss) + bcor / (2 * `M_PI * fnoise) * ddt(V(corr, vss))
                        + white_noise(4 * `P_K * 290 * gu, "iu");

        // input: shunt C, then the loop
        I(p, vss)       <+ cp * ddt(V(p, vss));
        V(p, series)    <+ rin * I(p, series);
        V(series, gate) <+ lin * ddt(I(series, gate));
        I(gate, vss)    <+ cin * ddt(V(gate, vss));
        vg = V(gate, vss);

        // all-pass: lag = vg / (1 + s tau), x = 2 lag - vg
        I(lag, vss) <+ V(lag, vss) - vg + tau * ddt(V(lag, vss));
        x = 2 * V(lag, vss) - vg;

        // bounded nonlinearity
        if (x > xm)
            fx = xm + a3 * xm * xm * xm + a5 * xm * xm * xm * xm * xm;
        else if (x < -xm)
            fx = -(xm + a3 * xm * xm * xm + a5 * xm * xm * xm * xm * xm);
        else
            fx = x + a3 * x * x * x + a5 * x * x * x * x * x;

        // power-down: on is 1 with pd low, 0 with pd high; state follows it
        I(pd, vss) <+ 1e-12 * V(pd, vss);
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpdw));
        I(state, vss) <+ V(state, vss) - on + twake * ddt(V(state, vss));
        g = goff + (1 - goff) * V(state, vss);
        I(vdd, vss) <+ ioff + (idd - ioff) * V(state, vss);

        // controlled current out of the tank
        I(tank, vss) <+ gm * g * fx;

        // output network
        I(rfout, tank) <+ cs * ddt(V(rfout, tank));
        I(tank, vss)   <+ V(tank, vss) / rt + ct * ddt(V(tank, vss));
        V(tank, coil)  <+ lt * ddt(I(tank, coil));
        V(coil, vss)   <+ 0;
    end
endmodule

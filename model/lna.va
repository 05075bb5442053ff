// ----------------------------------------------------------------------------
// lna.va  behavioural model of the 5.25 GHz amplifier
// ----------------------------------------------------------------------------
// Continuous-time only (OpenVAF). The model bench fits every parameter at each
// corner from the extracted transistors and sets it on the instance line.

`include "disciplines.vams"

module lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical series, gate, tank, coil;

    // input impedance, series R L C
    (* type="instance" *) parameter real rin = 50 from (0:inf);
    (* type="instance" *) parameter real lin = 3n from (0:inf);
    (* type="instance" *) parameter real cin = 0.3p from (0:inf);

    // transconductance from the gate voltage into the tank, and its cubic term
    (* type="instance" *) parameter real gm = 0.05;
    (* type="instance" *) parameter real g3 = 0;

    // output network, a series C into a tank of R, C and L in parallel
    (* type="instance" *) parameter real cs = 0.65p from (0:inf);
    (* type="instance" *) parameter real rt = 150 from (0:inf);
    (* type="instance" *) parameter real ct = 1.7p from (0:inf);
    (* type="instance" *) parameter real lt = 0.45n from (0:inf);

    // input-referred noise voltage density, V^2/Hz
    (* type="instance" *) parameter real en2 = 0 from [0:inf);

    real vg;

    analog begin
        // input loop
        V(rfin, series) <+ rin * I(rfin, series) + white_noise(en2, "input");
        V(series, gate) <+ lin * ddt(I(series, gate));
        I(gate, vss)    <+ cin * ddt(V(gate, vss));

        // controlled current into the tank
        vg = V(gate, vss);
        I(tank, vss) <+ gm * vg + g3 * vg * vg * vg;

        // output network
        I(rfout, tank) <+ cs * ddt(V(rfout, tank));
        I(tank, vss)   <+ V(tank, vss) / rt + ct * ddt(V(tank, vss));
        V(tank, coil)  <+ lt * ddt(I(tank, coil));
        V(coil, vss)   <+ 0;
    end
endmodule

// Behavioural model of the neeband amplifier between its two 50-ohm ports.

`include "constants.vams"
`include "disciplines.vams"

module neeband(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical pole1, pole2;                    // open-circuit output voltage after each pole

    parameter real rin = 50 from (0:inf);       // input resistance (ohm)
    parameter real cin = 0 from [0:inf);        // input capacitance with the pad (F)
    parameter real rout = 50 from (0:inf);      // output resistance (ohm)
    parameter real cout = 0 from [0:inf);       // output capacitance with the pad (F)
    parameter real a1 = 0.1;                    // transconductance (A/V)
    parameter real a3 = 0;                      // third-order term (A/V^3)
    parameter real fp1 = 2e9 from (0:inf);      // first pole (Hz)
    parameter real fp2 = 20e9 from (0:inf);     // second pole (Hz)

    real x, y;

    analog begin
        // INPUT PORT
        I(rfin) <+ V(rfin) / rin + cin * ddt(V(rfin));

        // TRANSCONDUCTANCE
        x = V(rfin);
        y = a1 * x + a3 * x * x * x;

        // POLES
        // Each section solves v + dv/dt / (2 pi fp) = drive on a 1-siemens node,
        // so the node carries the output voltage that rout would develop unloaded.
        I(pole1) <+ V(pole1) - rout * y;
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * fp1);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * fp2);

        // OUTPUT PORT
        // The last pole drives rfout through rout, and a positive a1 does not invert.
        I(rfout) <+ V(rfout) / rout + cout * ddt(V(rfout)) - V(pole2) / rout;
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module buffer(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // differential gain and its odd terms
    parameter real a1 = 1.0;
    parameter real a3 = 0.0;
    parameter real a5 = 0.0;
    parameter real a7 = 0.0;

    // each output through rout, each input to ground
    parameter real rout = 1e3 from (0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real vcm = 1.0;

    real vin, vout;

    analog begin
        vin = V(inp, inn);
        vout = a1 * vin + a3 * pow(vin, 3) + a5 * pow(vin, 5) + a7 * pow(vin, 7);

        I(outp) <+ (V(outp) - vcm - 0.5 * vout) / rout;
        I(outn) <+ (V(outn) - vcm + 0.5 * vout) / rout;
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module gm_cell(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // transconductance and its odd terms
    parameter real gm = 250e-6 from (0:inf);
    parameter real g3 = 0.0;
    parameter real g5 = 0.0;
    parameter real g7 = 0.0;

    // excess phase as a transcapacitance, cm = -im(y21)/w
    parameter real cm = 0.0;

    // each output and each input to ground
    parameter real go = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real vcm = 1.0;

    // differential output noise 4kT gamma gm (1 + fcorner/f)
    parameter real gamma = 0.0 from [0:inf);
    parameter real fcorner = 0.0 from [0:inf);

    real vin, iout, density;

    analog begin
        vin = V(inp, inn);
        iout = gm * vin + g3 * pow(vin, 3) + g5 * pow(vin, 5) + g7 * pow(vin, 7) - cm * ddt(vin);

        // half the differential current leaves each output
        I(outp) <+ -0.5 * iout;
        I(outn) <+ 0.5 * iout;

        I(outp) <+ go * (V(outp) - vcm) + cout * ddt(V(outp));
        I(outn) <+ go * (V(outn) - vcm) + cout * ddt(V(outn));
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));

        // the two outputs carry independent halves of the density
        density = 2.0 * `P_K * $temperature * gamma * gm;
        I(outp) <+ white_noise(density, "white") + flicker_noise(density * fcorner, 1.0, "flicker");
        I(outn) <+ white_noise(density, "white") + flicker_noise(density * fcorner, 1.0, "flicker");
    end
endmodule

// Gurquad OTA macromodel, two half circuits around the operating point of the block runs

`include "disciplines.vams"
`include "constants.vams"

module gurquad_ota(in_p, in_n, out_p, out_n, vcm, vss);
    inout in_p, in_n, out_p, out_n, vcm, vss;
    electrical in_p, in_n, out_p, out_n, vcm, vss;
    electrical lag, first_p, first_n, zero_p, zero_n, pull;

    // input capacitance, each input to vss and between the inputs, and the DC input sinks
    parameter real cin_cm = 0 from [0:inf);
    parameter real cin_dm = 0 from [0:inf);
    parameter real sink_p = 0;
    parameter real sink_n = 0;

    // first stage: input transconductance with its lag, offset, output conductance, and the input
    // pair's gate-drain capacitance
    parameter real gm1 = 0.02 from (0:inf);
    parameter real f1 = 1e9 from (0:inf);
    parameter real offset = 0;
    parameter real g1 = 1e-3 from (0:inf);
    parameter real cgd1 = 0 from [0:inf);

    // Miller compensation, rz in series with cm
    parameter real rz = 1e3 from [0:inf);
    parameter real cm = 8e-12 from (0:inf);

    // output node: level and sourced current at the operating point, capacitance, and the CMFB's
    // sense resistors (one a side)
    parameter real out0 = 0.3;
    parameter real i0 = 0;
    parameter real co = 1e-12 from [0:inf);
    parameter real rs = 1e4 from (0:inf);

    // second stage, in the first stage's swing x and the output's swing v
    parameter real gm6 = 5e-3;
    parameter real gm6_x2 = 0;
    parameter real gm6_x3 = 0;
    parameter real gm6_v = 0;
    parameter real gm6_x2v = 0;
    parameter real gm6_v2 = 0;

    // pull-down, in the CMFB's swing c at its gate and the output's swing v
    parameter real gm8 = 2e-3;
    parameter real gm8_c2 = 0;
    parameter real gm8_c3 = 0;
    parameter real gm8_v = 0;
    parameter real gm8_c2v = 0;
    parameter real gm8_v2 = 0;

    // output conductance of the three devices together
    parameter real go = 1e-4;
    parameter real go_v2 = 0;
    parameter real go_v3 = 0;

    // CMFB: transconductance from the sensed common mode, its output conductance and capacitance,
    // the Miller capacitors from the pull-down gates to each output, and the sensed level at balance
    parameter real gmc = 1e-4 from (0:inf);
    parameter real gp = 1e-5 from (0:inf);
    parameter real cp = 0 from [0:inf);
    parameter real cmc = 0 from [0:inf);
    parameter real cm_offset = 0;

    real sense, c;

    // current a half circuit sinks at its output, from the swings of its first stage and output
    analog function real sunk;
        input x, c, v, gm6, gm6_x2, gm6_x3, gm6_v, gm6_x2v, gm6_v2,
              gm8, gm8_c2, gm8_c3, gm8_v, gm8_c2v, gm8_v2, go, go_v2, go_v3;
        real x, c, v, gm6, gm6_x2, gm6_x3, gm6_v, gm6_x2v, gm6_v2,
             gm8, gm8_c2, gm8_c3, gm8_v, gm8_c2v, gm8_v2, go, go_v2, go_v3;
        sunk = x*(gm6 + gm6_x2*x + gm6_x3*x*x + gm6_v*v + gm6_x2v*x*v + gm6_v2*v*v)
               + c*(gm8 + gm8_c2*c + gm8_c3*c*c + gm8_v*v + gm8_c2v*c*v + gm8_v2*v*v)
               + v*(go + go_v2*v + go_v3*v*v);
    endfunction

    analog begin
        // input side
        I(in_p, vss) <+ sink_p + cin_cm*ddt(V(in_p, vss));
        I(in_n, vss) <+ sink_n + cin_cm*ddt(V(in_n, vss));
        I(in_p, in_n) <+ cin_dm*ddt(V(in_p, in_n));

        // first stage: in_p rising lowers first_p, which lowers the current out_p sinks.
        // The gate-drain current enters first_p alone: the input admittance above already holds
        // what it draws from the input.
        I(lag, vss) <+ V(lag, vss) + ddt(V(lag, vss))/(2*`M_PI*f1) - (V(in_p, in_n) - offset);
        I(first_p, vss) <+ gm1*V(lag, vss)/2 + g1*V(first_p, vss) - cgd1*ddt(V(in_p, vss) - V(first_p, vss));
        I(first_n, vss) <+ -gm1*V(lag, vss)/2 + g1*V(first_n, vss) - cgd1*ddt(V(in_n, vss) - V(first_n, vss));

        // Miller compensation
        I(first_p, zero_p) <+ V(first_p, zero_p)/rz;
        I(zero_p, out_p) <+ cm*ddt(V(zero_p, out_p));
        I(first_n, zero_n) <+ V(first_n, zero_n)/rz;
        I(zero_n, out_n) <+ cm*ddt(V(zero_n, out_n));

        // CMFB, with V(pull) the swing of the pull-down gates
        sense = (V(out_p, vss) + V(out_n, vss))/2;
        c = V(pull, vss);
        I(pull, vss) <+ gp*c + cp*ddt(c) - gmc*(sense - V(vcm, vss) - cm_offset);
        I(pull, out_p) <+ cmc*ddt(V(pull, out_p));
        I(pull, out_n) <+ cmc*ddt(V(pull, out_n));

        // outputs
        I(out_p, vss) <+ -i0 + co*ddt(V(out_p, vss)) + sunk(V(first_p, vss), c, V(out_p, vss) - out0,
            gm6, gm6_x2, gm6_x3, gm6_v, gm6_x2v, gm6_v2, gm8, gm8_c2, gm8_c3, gm8_v, gm8_c2v, gm8_v2, go, go_v2, go_v3);
        I(out_n, vss) <+ -i0 + co*ddt(V(out_n, vss)) + sunk(V(first_n, vss), c, V(out_n, vss) - out0,
            gm6, gm6_x2, gm6_x3, gm6_v, gm6_x2v, gm6_v2, gm8, gm8_c2, gm8_c3, gm8_v, gm8_c2v, gm8_v2, go, go_v2, go_v3);
        I(out_p, out_n) <+ V(out_p, out_n)/(2*rs);
    end
endmodule

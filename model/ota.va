// Gurquad OTA macromodel: differential gain with the dominant pole and the RZ zero,
// the output pole, the pole of RZ and the feedforward zero,
// output limits around the common mode, a CMFB loop of its own gain and pole,
// input capacitance and the DC input sinks.

`include "disciplines.vams"
`include "constants.vams"

module gurquad_ota(in_p, in_n, out_p, out_n, vcm, vss);
    inout in_p, in_n, out_p, out_n, vcm, vss;
    electrical in_p, in_n, out_p, out_n, vcm, vss;
    electrical first, second, third, common;

    // differential gain, poles and zeros (Hz; a negative zero lies in the right half plane)
    parameter real gain = 1000 from (0:inf);
    parameter real pole1 = 1e5 from (0:inf);
    parameter real pole2 = 1e8 from (0:inf);
    parameter real pole3 = 1e9 from (0:inf);
    parameter real zero = 1e9 exclude 0;
    parameter real feedforward = -1e10 exclude 0;

    // swing of each output above and below its common mode before it limits
    parameter real swing_up = 0.5 from (0:inf);
    parameter real swing_down = 0.5 from (0:inf);
    parameter real sharpness = 1 from [1:inf);

    // CMFB loop gain and pole, and the common mode it settles at with vcm at zero
    parameter real cm_gain = 10 from (0:inf);
    parameter real cm_pole = 1e7 from (0:inf);
    parameter real cm_offset = 0;

    // input capacitance, each input to vss and between the inputs
    parameter real cin_cm = 0 from [0:inf);
    parameter real cin_dm = 0 from [0:inf);

    // DC sinks from each input
    parameter real sink_p = 0;
    parameter real sink_n = 0;

    real half, sense;

    // a tanh limit of adjustable sharpness: x (tanh(v)/v)^(1/n) with v = |x/swing|^n,
    // which is tanh itself at n = 1 and keeps the middle straighter above it
    analog function real limited;
        input x, up, down, sharpness;
        real x, up, down, sharpness;
        real swing, w, v;
        begin
            swing = (x > 0) ? up : down;
            w = x*x/(swing*swing);
            // pow() is kept away from zero, where its derivative is not finite
            if (w < 1e-12)
                limited = x;
            else begin
                v = pow(w, sharpness/2);
                limited = x*pow(tanh(v)/v, 1/sharpness);
            end
        end
    endfunction

    analog begin
        // input side
        I(in_p, vss) <+ sink_p + cin_cm*ddt(V(in_p, vss));
        I(in_n, vss) <+ sink_n + cin_cm*ddt(V(in_n, vss));
        I(in_p, in_n) <+ cin_dm*ddt(V(in_p, in_n));

        // poles and zeros, as unit-conductance state nodes
        I(first, vss) <+ V(first, vss) + ddt(V(first, vss))/(2*`M_PI*pole1) - gain*V(in_p, in_n);
        I(second, vss) <+ V(second, vss) + ddt(V(second, vss))/(2*`M_PI*pole2)
                          - V(first, vss) - ddt(V(first, vss))/(2*`M_PI*zero);
        I(third, vss) <+ V(third, vss) + ddt(V(third, vss))/(2*`M_PI*pole3)
                         - V(second, vss) - ddt(V(second, vss))/(2*`M_PI*feedforward);

        // CMFB on the sensed output common mode
        sense = (V(out_p, vss) + V(out_n, vss))/2;
        I(common, vss) <+ V(common, vss) + ddt(V(common, vss))/(2*`M_PI*cm_pole)
                          - cm_offset - cm_gain*(V(vcm, vss) - sense);

        // outputs, each limited on its own side of the common mode
        half = V(third, vss)/2;
        V(out_p, vss) <+ V(common, vss) + limited(half, swing_up, swing_down, sharpness);
        V(out_n, vss) <+ V(common, vss) + limited(-half, swing_up, swing_down, sharpness);
    end
endmodule

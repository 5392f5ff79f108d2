// Gurquad switch: a channel whose conductance against gate overdrive is
// g(V) = k s ln(1 + exp((V - vt)/s)), carrying G(Vg - Vs) - G(Vg - Vd)
// with G the integral of g, so the current keeps its square term in Vds.

`include "disciplines.vams"
`include "constants.vams"

module gurquad_switch(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter real k = 0.05 from (0:inf);
    parameter real vt = 0.4;
    parameter real slope = 0.05 from (0:inf);
    parameter real cchannel = 0 from [0:inf);
    parameter real coverlap = 0 from [0:inf);
    parameter real cjunction = 0 from [0:inf);

    // integral of ln(1 + exp(u)) from minus infinity to x, which is -Li2(-exp(x)).
    // For x below zero it is the Bernoulli series of Li2 in w = ln(1 + exp(x)), |w| < ln 2;
    // above zero it is reflected, so exp() never sees a large argument.
    analog function real softplus_integral;
        input x;
        real x;
        real w, lower;
        begin
            w = -ln(1 + exp(-abs(x)));
            lower = -(w - w*w/4 + pow(w, 3)/36 - pow(w, 5)/3600 + pow(w, 7)/211680
                      - pow(w, 9)/10886400);
            if (x > 0)
                softplus_integral = x*x/2 + `M_PI*`M_PI/6 - lower;
            else
                softplus_integral = lower;
        end
    endfunction

    analog begin
        I(d, s) <+ k*slope*slope*(softplus_integral((V(g, s) - vt)/slope)
                                  - softplus_integral((V(g, d) - vt)/slope));

        // channel charge, half to each end, with the same turn-on as the conductance
        I(g, s) <+ ddt(cchannel/2*slope*ln(1 + exp((V(g, s) - vt)/slope)));
        I(g, d) <+ ddt(cchannel/2*slope*ln(1 + exp((V(g, d) - vt)/slope)));
        I(g, s) <+ coverlap*ddt(V(g, s));
        I(g, d) <+ coverlap*ddt(V(g, d));
        I(d, b) <+ cjunction*ddt(V(d, b));
        I(s, b) <+ cjunction*ddt(V(s, b));
    end
endmodule

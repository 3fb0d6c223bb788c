// -----------------------------------------------------------------------------
// preamp.va  Behavioural model of the preamplifier channel
// -----------------------------------------------------------------------------
`include "disciplines.vams"

module preamp_va(in, out, rstb, bw0, bw1, vdd, vss);
    inout in, out, rstb, bw0, bw1, vdd, vss;
    electrical in, out, rstb, bw0, bw1, vdd, vss;

    // amplifier
    parameter real gm     = 15e-3   from (0:inf);   // S, In to Out
    parameter real a0     = 700     from (1:inf);   // open-loop gain
    parameter real co     = 2e-12   from (0:inf);   // F, Out to vss, Cf excluded
    parameter real vbase  = 0.35;                   // V, baseline

    // load law of Out
    parameter real vknee  = 0.45;                   // V, load leaves saturation
    parameter real wknee  = 0.2     from (0:inf);   // V, gain halves wknee above vknee
    parameter real sknee  = 0.01    from (0:inf);   // V, rounding of the knee
    parameter real vhi    = 0.95;                   // V, upper clip level
    parameter real khi    = 0.03    from (0:inf);   // V, width of the upper clip
    parameter real vlo    = 0.25;                   // V, lower clip level
    parameter real klo    = 0.005   from (0:inf);   // V, width of the lower clip

    // feedback and input
    parameter real cf     = 400e-15 from (0:inf);   // F, In to Out
    parameter real cin    = 2e-12   from [0:inf);   // F, In to vss

    // reset switch
    parameter real gon    = 2e-3    from (0:inf);   // S, rstb low
    parameter real goff   = 1e-12   from [0:inf);   // S, rstb high
    parameter real vsw    = 0.6;                    // V, rstb at half conductance
    parameter real vslope = 0.02    from (0:inf);   // V, logistic slope of the switch

    // bandwidth bits and supply
    parameter real cbw0   = 100e-15 from [0:inf);   // F, added by bw0 high
    parameter real cbw1   = 200e-15 from [0:inf);   // F, added by bw1 high
    parameter real vbw    = 0.6;                    // V, bw threshold
    parameter real idd    = 750e-6  from [0:inf);   // A, supply current

    real vin, vout, droop, droop0, grst, sel0, sel1;

    // Stable softplus, k*ln(1 + exp(x/k)), which bends x smoothly at 0.
    analog function real softplus;
        input x, k;
        real x, k;
        softplus = max(x, 0.0) + k*ln(1.0 + exp(-abs(x)/k));
    endfunction

    // Exponential continued by its tangent above 40, so a wild Newton step
    // at a clip level cannot overflow.
    analog function real boundexp;
        input x;
        real x;
        if (x < 40.0)
            boundexp = exp(x);
        else
            boundexp = exp(40.0)*(x - 39.0);
    endfunction

    // Excess load current over gm/a0, in volts of Out. Its slope is the
    // extra output conductance, so the open-loop gain is a0/(1 + slope).
    analog function real excess;
        input v, vknee, wknee, sknee, vhi, khi, vlo, klo;
        real v, vknee, wknee, sknee, vhi, khi, vlo, klo;
        excess = pow(softplus(v - vknee, sknee), 3)/(3.0*wknee*wknee)
               + khi*boundexp((v - vhi)/khi) - klo*boundexp((vlo - v)/klo);
    endfunction

    analog begin
        vin  = V(in, vss);
        vout = V(out, vss);

        // Out: input transconductance against the load law, pole on co
        droop  = excess(vout,  vknee, wknee, sknee, vhi, khi, vlo, klo);
        droop0 = excess(vbase, vknee, wknee, sknee, vhi, khi, vlo, klo);
        I(out, vss) <+ gm*(vin - vbase) + gm/a0*(vout - vbase + droop - droop0);
        I(out, vss) <+ co*ddt(vout);

        // feedback capacitor and input capacitance
        I(in, out) <+ cf*ddt(V(in, out));
        I(in, vss) <+ cin*ddt(vin);

        // reset conductance, on while rstb is low
        grst = goff + gon/(1.0 + exp((V(rstb, vss) - vsw)/vslope));
        I(in, out) <+ grst*V(in, out);

        // bandwidth capacitors
        sel0 = 1.0/(1.0 + exp(-(V(bw0, vss) - vbw)/vslope));
        sel1 = 1.0/(1.0 + exp(-(V(bw1, vss) - vbw)/vslope));
        I(out, vss) <+ ddt((cbw0*sel0 + cbw1*sel1)*vout);

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule

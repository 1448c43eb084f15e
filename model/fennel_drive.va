// fennel_drive behavioural model

`include "constants.vams"
`include "disciplines.vams"

module fennel_drive(vdd, vss, inp, inn, iout, vret, iref, pd);
inout vdd, vss, inp, inn, iout, vret, iref, pd;
electrical vdd, vss, inp, inn, iout, vret, iref, pd;
electrical e, d, z, x, out, s, zb;

// feedback resistor and DDA
parameter real rf = 1e3 from (0:inf);
parameter real gm1 = 0.24e-3 from (0:inf);
parameter real i1max = 0.13e-3 from (0:inf);
parameter real fz = 1e12 from (0:inf);
parameter real fp2 = 100e6 from (0:inf);
parameter real r1 = 1.5e6 from (0:inf);
parameter real cm = 0.5e-12 from (0:inf);
parameter real cg = 0.7e-12 from [0:inf);
parameter real ios = 0;
parameter real k2 = 0;
parameter real k3 = 0;

// class-AB output stage
parameter real gm2 = 6e-3 from (0:inf);
parameter real zo = 13e3 from (0:inf);
parameter real c2 = 0.8e-12 from [0:inf);
parameter real rzobel = 0.6e3 from (0:inf);
parameter real czobel = 10e-12 from [0:inf);
parameter real ciout = 50e-15 from [0:inf);
parameter real vlow = 5e-3 from [0:inf);
parameter real vdrop = 1.0 from [0:inf);

// electrode DC servo
parameter real g0 = 0.8e-3 from [0:inf);
parameter real fps = 400 from (0:inf);
parameter real isrv = 50e-6 from (0:inf);

// supply and pins
parameter real iq = 1.3e-3 from [0:inf);
parameter real ioff = 1e-9 from [0:inf);
parameter real riref = 100e3 from (0:inf);

// limiters and leaks, not calibrated
parameter real xmax = 0.5 from (0:inf);
parameter real vknee = 10e-3 from (0:inf);
parameter real gclamp = 1 from (0:inf);
parameter real gleak = 1e-12 from [0:inf);

real on, vin, verr, iservo, i1, idrive, isource, isink;

// smooth max(z, 0) with a knee of width k
analog function real ramp;
    input z, k;
    real z, k;
    begin
        ramp = max(z, 0) + k * ln(1 + exp(-abs(z) / k));
    end
endfunction

analog begin
    // enable, low while pd is low
    on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 50e-3));

    // servo: Ys = G0/(1 + jf/fp) on the electrode's DC error, limited to its range; power-down
    // holds its slow node at the null, as the transistors' does
    I(s, vss) <+ V(s, vss) - on * V(iout, vret) + ddt(V(s, vss)) / (`M_TWO_PI * fps);
    iservo = isrv * tanh(g0 * V(s, vss) / isrv);

    // DDA: input, bent by its second and third order terms, against the voltage across Rf,
    // with offset and servo referred through Rf
    vin = V(inp, inn);
    verr = vin * (1 + k2 * vin + k3 * vin * vin) - V(out, iout) + rf * (ios - iservo);

    // double second pole of the amplifier, placed at the DDA's output, and the lead zero of Cz across Rdeg
    I(e, vss) <+ V(e, vss) - verr + ddt(V(e, vss)) / (`M_TWO_PI * fp2);
    I(d, vss) <+ V(d, vss) - V(e, vss) + ddt(V(d, vss)) / (`M_TWO_PI * fp2);
    I(z, vss) <+ V(z, vss) - V(d, vss) - ddt(V(d, vss)) / (`M_TWO_PI * fz);
    i1 = i1max * tanh(gm1 * V(z, vss) / i1max);

    // first stage into r1, the gates' capacitance and the Miller capacitor, its node held within
    // +-xmax like the gates
    I(x, vss) <+ on * i1 + V(x, vss) / r1 + ddt(cg * V(x, vss));
    I(x, out) <+ ddt(cm * V(x, out));
    I(x, vss) <+ gclamp * (ramp(V(x, vss) - xmax, vknee) - ramp(-xmax - V(x, vss), vknee));

    // output stage: gm2 x sunk from out around vret, behind zo, sourced from vdd and sunk to vss
    idrive = on * (-gm2 * V(x, vss) - V(out, vret) / zo);
    isource = 0.5 * (idrive + sqrt(idrive * idrive + 1e-12)) - 0.5e-6;
    isink = isource - idrive;
    I(vdd, out) <+ isource;
    I(out, vss) <+ isink;
    I(out, vss) <+ ddt(c2 * V(out, vss)) + gleak * V(out, vss);

    // Zobel network from out to vss, opened in power-down
    I(out, zb) <+ V(out, zb) * (on / rzobel + gleak);
    I(zb, vss) <+ ddt(czobel * V(zb, vss));

    // output range: out held between vss + vlow and vdd - vdrop
    I(out, vss) <+ gclamp * ramp(V(out, vss) - (V(vdd, vss) - vdrop), vknee);
    I(vdd, out) <+ gclamp * ramp(vlow - V(out, vss), vknee);

    // Rf into the electrode, and the IP's own capacitance on iout
    I(out, iout) <+ V(out, iout) / rf;
    I(iout, vss) <+ ddt(ciout * V(iout, vss));

    // supply and reference pin
    I(vdd, vss) <+ on * iq + (1 - on) * ioff;
    I(iref, vss) <+ V(iref, vss) / riref;
end

endmodule

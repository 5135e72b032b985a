// joltkit_ldo behavioural view (Verilog-A, compiled with openvaf to OSDI; a view, never part of the block).
//
// Ports: vin, vout, vss as the block's pins; s is the model's loop state (the error integrator's output,
// brought out so benches that print the block's pass-gate node `pg` find a node: it is NOT a gate voltage).
// Parameters are written by blocks/ldo/model_fit.py from transistor-level runs (build/ldo/views/model.json);
// the defaults below are only placeholders that keep the module compilable.
//
// Equations (all smooth, so DC, AC and transient converge):
//   target    vt   = v0 + kline (VIN - vin0) + kl2 (VIN - vin0)^2            reference's line dependence
//   loop      tau ds/dt + s = a0 (1 + tz d/dt) (vt - VOUT)                  dominant pole 1/(2 pi tau), DC gain a0,
//                                                                           zero 1/(2 pi tz) (the node-1 network Rz Cz)
//   demand    idem = iscale * smooth max(s, 0)                              current the loop asks of the pass device
//   limit     ilim = ilo + glim w ln(1 + exp((VIN - vlim) / w))             the most the driver can make the pass
//                                                                           device carry (its gate swing ends
//                                                                           a fixed distance below VIN)
//   pass      Ip   = idem / (1 + (idem/ilim)^8)^(1/8) tanh(Vd / vsat) (1 + lam Vd),   Vd = VIN - VOUT
//   divider   VOUT / rdiv to vss                                            the block's own feedback divider
//   ground    Iq   = iq0 + iqv (VIN - vin0) + iqi Ip   from vin to vss      quiescent current vs VIN and load
`include "disciplines.vams"

module joltkit_ldo_va(vin, vout, vss, s);
    inout vin, vout, vss, s;
    electrical vin, vout, vss, s;

    parameter real v0 = 1.8;
    parameter real vin0 = 2.7 from (0:inf);
    parameter real kline = 0.0;
    parameter real kl2 = 0.0;
    parameter real a0 = 100.0 from (0:inf);
    parameter real tau = 1e-5 from (0:inf);
    parameter real tz = 0.0 from [0:inf);
    parameter real iscale = 0.02 from (0:inf);
    parameter real ilo = 0.01 from [0:inf);
    parameter real glim = 0.05 from [0:inf);
    parameter real vlim = 2.3;
    parameter real w = 0.05 from (0:inf);
    parameter real vsat = 0.2 from (0:inf);
    parameter real lam = 0.0 from [0:inf);
    parameter real ud = 1e-7 from (0:inf);
    parameter real rdiv = 1.9e6 from (0:inf);
    parameter real iq0 = 3e-6 from [0:inf);
    parameter real iqv = 0.0;
    parameter real iqi = 0.0;

    real vi, vo, vd, vt, x, idem, z, sp, ilim, imin, ip, iq;

    analog begin
        vi = V(vin, vss);
        vo = V(vout, vss);
        vd = vi - vo;
        vt = v0 + kline * (vi - vin0) + kl2 * (vi - vin0) * (vi - vin0);
        // state node (unit conductance and capacitance tau): tau ds/dt + s = a0 (1 + tz d/dt) (vt - vo)
        I(s, vss) <+ V(s, vss) - a0 * (vt - vo);
        I(s, vss) <+ -ddt(a0 * tz * (vt - vo));
        I(s, vss) <+ ddt(tau * V(s, vss));
        x = V(s, vss);
        idem = iscale * 0.5 * (x + sqrt(x * x + ud * ud));
        // softplus, written so that exp() cannot overflow
        z = (vi - vlim) / w;
        if (z > 30.0)
            sp = z;
        else
            sp = ln(1.0 + exp(z));
        ilim = ilo + glim * w * sp;
        // smooth min (p-norm, p = 8): >= 0, equal to idem well below the limit, to ilim well above it
        imin = idem / pow(1.0 + pow(idem / ilim, 8.0), 0.125);
        ip = imin * tanh(vd / vsat) * (1.0 + lam * vd);
        I(vin, vout) <+ ip;
        I(vout, vss) <+ vo / rdiv;
        iq = iq0 + iqv * (vi - vin0) + iqi * ip;
        I(vin, vss) <+ iq;
    end
endmodule

// joltkit_cp2x behavioural view (Verilog-A, compiled with openvaf to OSDI; a view, never part of the block).
//
// Ports as the block's pins: vdd, vout, vss, clk. A switched-capacitor doubler of two flying capacitors
// driven by the clock (so the output ripple and its dependence on load and clock frequency come out of
// the same charge balance as in the circuit), with ideal-ish switches of conductance 1/rsw controlled by
// a smooth phase of clk:
//   ph = 0.5 (1 + tanh((V(clk) - V(vdd)/2) / vw))
//   ph high: plate node pa driven to vdd, top ta -> vout; plate pb driven to vss, top tb <- vdd
//   ph low : the other way round.
// Each flying capacitor cf sits between its top and plate nodes; cout from vout to vss stands for the
// block's output capacitor; gleak from vout to vss is the block's own load at VOUT (keepers, leakage);
// iq0 from vdd to vss (scaled with VDD) is the clock path's supply current.
// Parameters are written by blocks/cp2x/model_fit.py from transistor-level runs; the defaults below only
// keep the module compilable.
`include "disciplines.vams"

module joltkit_cp2x_va(vdd, vout, vss, clk);
    inout vdd, vout, vss, clk;
    electrical vdd, vout, vss, clk;
    electrical ta, tb, pa, pb;

    parameter real cf = 10e-12 from (0:inf);
    parameter real cout = 30e-12 from (0:inf);
    parameter real rsw = 1e3 from (0:inf);
    parameter real rdrv = 10.0 from (0:inf);
    parameter real vw = 0.05 from (0:inf);
    parameter real gleak = 0.0 from [0:inf);
    parameter real iq0 = 10e-6 from [0:inf);
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real goff = 1e-12 from (0:inf);

    real ph, vd, gs;

    analog begin
        vd = V(vdd, vss);
        ph = 0.5 * (1.0 + tanh((V(clk, vss) - 0.5 * vd) / vw));
        gs = 1.0 / rsw;
        // plate drivers (the bottom-plate buffers): pa follows ph, pb its complement
        I(vdd, pa) <+ (ph / rdrv + goff) * V(vdd, pa);
        I(pa, vss) <+ ((1.0 - ph) / rdrv + goff) * V(pa, vss);
        I(vdd, pb) <+ ((1.0 - ph) / rdrv + goff) * V(vdd, pb);
        I(pb, vss) <+ (ph / rdrv + goff) * V(pb, vss);
        // flying capacitors
        I(ta, pa) <+ ddt(cf * V(ta, pa));
        I(tb, pb) <+ ddt(cf * V(tb, pb));
        // charge switches (vdd -> top while its plate is low) and output switches (top -> vout while high)
        I(vdd, ta) <+ ((1.0 - ph) * gs + goff) * V(vdd, ta);
        I(ta, vout) <+ (ph * gs + goff) * V(ta, vout);
        I(vdd, tb) <+ (ph * gs + goff) * V(vdd, tb);
        I(tb, vout) <+ ((1.0 - ph) * gs + goff) * V(tb, vout);
        // output capacitor, the block's own load, clock-path supply current
        I(vout, vss) <+ ddt(cout * V(vout, vss)) + gleak * V(vout, vss);
        I(vdd, vss) <+ iq0 * vd / vdd0;
    end
endmodule

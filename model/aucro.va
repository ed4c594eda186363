// AUCRO relaxation model: eight integrators of gain K in a loop, with a
// latch of hysteresis D between every pair of opposite nodes

`include "disciplines.vams"

module aucro(vdd, vss, iref, en, coarse4, coarse3, coarse2, coarse1, coarse0,
             fine3, fine2, fine1, fine0, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7);
    inout vdd, vss, iref, en, coarse4, coarse3, coarse2, coarse1, coarse0;
    inout fine3, fine2, fine1, fine0, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7;
    electrical vdd, vss, iref, en, coarse4, coarse3, coarse2, coarse1, coarse0;
    electrical fine3, fine2, fine1, fine0, ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7;
    electrical n0, n1, n2, n3, n4, n5, n6, n7;

    // integrator gain K (1/s) at coarse codes 0, 15 and 31, fine 8
    parameter real k0 = 1.2e9 from (0:inf);
    parameter real k15 = 2.4e9 from (0:inf);
    parameter real k31 = 3.4e9 from (0:inf);
    // hysteresis D (V) at coarse codes 0, 15 and 31, fine 8
    parameter real d0 = 2.4 from (0:inf);
    parameter real d15 = 2.4 from (0:inf);
    parameter real d31 = 2.4 from (0:inf);
    // hysteresis at coarse 15 with fine codes 0 and 15
    parameter real dfine0 = 2.3 from (0:inf);
    parameter real dfine15 = 2.5 from (0:inf);

    // node capacitance; the frequency does not depend on it
    parameter real cnode = 150e-15 from (0:inf);
    // input width of the latch inverters, from the latch block bench
    parameter real latch_width = 0.3 from (0:inf);
    // input width of the loop inverters, the rail roll-off and the output
    // comparators, small enough to act as the model's switches
    parameter real width = 0.05 from (0:inf);
    parameter real rail = 0.05 from (0:inf);
    parameter real compare = 0.02 from (0:inf);
    // reference: iref sees a resistor, and K scales with its current
    parameter real rref = 70e3 from (0:inf);
    parameter real iref_nominal = 10e-6 from (0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real gpark = 1e-3 from (0:inf);

    real supply, vsat, code, fine, k, d, dfine, alpha, drive, enabled, scale;
    real x0, x1, x2, x3, x4, x5, x6, x7;

    // starved inverter: current into its output, per unit of drive
    analog function real inverter;
        input vin, vout, supply, width, rail;
        real vin, vout, supply, width, rail;
        begin
            inverter = 0.5 * (1 - tanh((vin - supply / 2) / width)) * tanh((supply - vout) / rail)
                     - 0.5 * (1 + tanh((vin - supply / 2) / width)) * tanh(vout / rail);
        end
    endfunction

    // logic level of a trim pin, 0 to 1
    analog function real level;
        input v, supply;
        real v, supply;
        begin
            level = 0.5 * (1 + tanh((v - supply / 2) / 0.05));
        end
    endfunction

    // piecewise-linear through codes 0, 15 and 31
    analog function real through;
        input code, y0, y15, y31;
        real code, y0, y15, y31;
        begin
            if (code < 15)
                through = y0 + (y15 - y0) * code / 15;
            else
                through = y15 + (y31 - y15) * (code - 15) / 16;
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        vsat = supply / 2;

        // trim codes from the pins
        code = 16 * level(V(coarse4, vss), supply) + 8 * level(V(coarse3, vss), supply)
             + 4 * level(V(coarse2, vss), supply) + 2 * level(V(coarse1, vss), supply)
             + level(V(coarse0, vss), supply);
        fine = 8 * level(V(fine3, vss), supply) + 4 * level(V(fine2, vss), supply)
             + 2 * level(V(fine1, vss), supply) + level(V(fine0, vss), supply);

        // K from the coarse code, D from both codes
        I(iref, vss) <+ V(iref, vss) / rref;
        scale = V(iref, vss) / (rref * iref_nominal);
        k = scale * through(code, k0, k15, k31);
        if (fine < 8)
            dfine = dfine0 + (d15 - dfine0) * fine / 8;
        else
            dfine = d15 + (dfine15 - d15) * (fine - 8) / 7;
        d = through(code, d0, d15, d31) + dfine - d15;

        // latch strength over loop strength for that hysteresis
        alpha = (d - 2 * vsat) / (d + 2 * vsat);
        drive = cnode * k * vsat;
        enabled = level(V(en, vss), supply);

        x0 = V(n0, vss); x1 = V(n1, vss); x2 = V(n2, vss); x3 = V(n3, vss);
        x4 = V(n4, vss); x5 = V(n5, vss); x6 = V(n6, vss); x7 = V(n7, vss);

        // node charges: loop integrator from the node before, latch from the opposite node
        I(n0, vss) <+ ddt(cnode * x0) - enabled * drive * (inverter(x7, x0, supply, width, rail) + alpha * inverter(x4, x0, supply, latch_width, rail));
        I(n1, vss) <+ ddt(cnode * x1) - enabled * drive * (inverter(x0, x1, supply, width, rail) + alpha * inverter(x5, x1, supply, latch_width, rail));
        I(n2, vss) <+ ddt(cnode * x2) - enabled * drive * (inverter(x1, x2, supply, width, rail) + alpha * inverter(x6, x2, supply, latch_width, rail));
        I(n3, vss) <+ ddt(cnode * x3) - enabled * drive * (inverter(x2, x3, supply, width, rail) + alpha * inverter(x7, x3, supply, latch_width, rail));
        I(n4, vss) <+ ddt(cnode * x4) - enabled * drive * (inverter(x3, x4, supply, width, rail) + alpha * inverter(x0, x4, supply, latch_width, rail));
        I(n5, vss) <+ ddt(cnode * x5) - enabled * drive * (inverter(x4, x5, supply, width, rail) + alpha * inverter(x1, x5, supply, latch_width, rail));
        I(n6, vss) <+ ddt(cnode * x6) - enabled * drive * (inverter(x5, x6, supply, width, rail) + alpha * inverter(x2, x6, supply, latch_width, rail));
        I(n7, vss) <+ ddt(cnode * x7) - enabled * drive * (inverter(x6, x7, supply, width, rail) + alpha * inverter(x3, x7, supply, latch_width, rail));

        // parked while en is low: n1, n3, n4 and n6 high, the others low
        I(n0, vss) <+ (1 - enabled) * gpark * x0;
        I(n1, vss) <+ (1 - enabled) * gpark * (x1 - supply);
        I(n2, vss) <+ (1 - enabled) * gpark * x2;
        I(n3, vss) <+ (1 - enabled) * gpark * (x3 - supply);
        I(n4, vss) <+ (1 - enabled) * gpark * (x4 - supply);
        I(n5, vss) <+ (1 - enabled) * gpark * x5;
        I(n6, vss) <+ (1 - enabled) * gpark * (x6 - supply);
        I(n7, vss) <+ (1 - enabled) * gpark * x7;

        // ph[k] compares n[5k mod 8] with n[(5k + 4) mod 8]
        I(ph0, vss) <+ (V(ph0, vss) - supply * 0.5 * (1 + tanh((x0 - x4) / compare))) / rout;
        I(ph1, vss) <+ (V(ph1, vss) - supply * 0.5 * (1 + tanh((x5 - x1) / compare))) / rout;
        I(ph2, vss) <+ (V(ph2, vss) - supply * 0.5 * (1 + tanh((x2 - x6) / compare))) / rout;
        I(ph3, vss) <+ (V(ph3, vss) - supply * 0.5 * (1 + tanh((x7 - x3) / compare))) / rout;
        I(ph4, vss) <+ (V(ph4, vss) - supply * 0.5 * (1 + tanh((x4 - x0) / compare))) / rout;
        I(ph5, vss) <+ (V(ph5, vss) - supply * 0.5 * (1 + tanh((x1 - x5) / compare))) / rout;
        I(ph6, vss) <+ (V(ph6, vss) - supply * 0.5 * (1 + tanh((x6 - x2) / compare))) / rout;
        I(ph7, vss) <+ (V(ph7, vss) - supply * 0.5 * (1 + tanh((x3 - x7) / compare))) / rout;
    end
endmodule

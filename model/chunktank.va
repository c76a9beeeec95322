// chunktank: behavioural model of the two-band 1 GHz LC VCO, for a PLL's loop.
//
//   f(Vtune)  per band, f = 1 GHz / sqrt(c), c a monotone cubic (Steffen's) through
//             c = (1 GHz / f)^2 at five points (v1..v5, f?1..f?5) that the model bench
//             measures on the extracted core at the same corner, drawn against
//             u = tanh((Vtune - V0) / wu), V0 the middle of the steep part; c goes as the
//             tank's capacitance (the form chosen on 21-point curves: model/README.md)
//   phase     d(ph)/dt = f on the internal node ph (1 V = 1 cycle), integrated by ddt;
//             ph = 0 in the operating point
//   outputs   OUTP, OUTN = vcm +- (a/2) cos(2 pi ph), each through rout
//   EN, BAND  read as levels against VDD/2 (a smooth step 20 mV wide, no events)
//   supply    idd_run with EN high, idd_off with EN low; IREF sinks V(IREF)/riref
//
// Parameters come from the model bench (model/bench.py) as one .model card; the defaults
// below are the extracted core's tt figures and carry no meaning of their own.
`include "constants.vams"
`include "disciplines.vams"

module chunktank(VDD, VSS, IREF, EN, BAND, VTUNE, OUTP, OUTN);
    inout VDD, VSS, IREF, EN, BAND, VTUNE, OUTP, OUTN;
    electrical VDD, VSS, IREF, EN, BAND, VTUNE, OUTP, OUTN;
    electrical ph;

    // Vtune points (V), the same in both bands
    parameter real v1 = 0.1;
    parameter real v2 = 0.35;
    parameter real v3 = 0.6;
    parameter real v4 = 0.85;
    parameter real v5 = 1.1;
    // high band (BAND low): frequency at each point (Hz)
    parameter real fh1 = 1.14e9 from (0:inf);
    parameter real fh2 = 1.10e9 from (0:inf);
    parameter real fh3 = 0.99e9 from (0:inf);
    parameter real fh4 = 0.87e9 from (0:inf);
    parameter real fh5 = 0.86e9 from (0:inf);
    // low band (BAND high)
    parameter real fl1 = 0.89e9 from (0:inf);
    parameter real fl2 = 0.87e9 from (0:inf);
    parameter real fl3 = 0.81e9 from (0:inf);
    parameter real fl4 = 0.75e9 from (0:inf);
    parameter real fl5 = 0.74e9 from (0:inf);
    // differential peak at the outputs (V), each band, and the outputs' common mode (V)
    parameter real ah = 0.53 from [0:inf);
    parameter real al = 0.53 from [0:inf);
    parameter real vcm = 0.9;
    parameter real rout = 500 from (0:inf);      // the buffer's load resistor
    parameter real idd_run = 2.5e-3 from [0:inf);
    parameter real idd_off = 0.25e-3 from [0:inf);
    parameter real riref = 5e3 from (0:inf);     // V(IREF) / 100 uA at the bench's IREF

    // scale of the phase node: 1 pF, so that 1 GHz is 1 mA
    localparam real cph = 1e-12;
    // width of the EN and BAND level steps (V)
    localparam real vlevel = 0.02;
    // width of the warp u = tanh((Vtune - V0) / wu) (chosen on 21-point curves)
    localparam real wu = 0.20;
    // floor of c outside the five points (f at most 1000 GHz): keeps the square root real
    localparam real cmin = 1e-6;

    real vdd, en_on, band_lo, vt, fh, fl, f, a, run, gdc;

    // (1 GHz / f)^2: proportional to the tank's capacitance
    analog function real c;
        input fr;
        real fr;
        begin
            c = (1e9 / fr) * (1e9 / fr);
        end
    endfunction

    // Steffen's slope at an inner point from its two neighbouring intervals
    analog function real slope_in;
        input h0, d0, h1, d1;
        real h0, d0, h1, d1, p, lim;
        begin
            p = (d0 * h1 + d1 * h0) / (h0 + h1);
            lim = min(min(abs(d0), abs(d1)), 0.5 * abs(p));
            if (d0 * d1 <= 0)
                slope_in = 0;
            else if (d0 > 0)
                slope_in = 2 * lim;
            else
                slope_in = -2 * lim;
        end
    endfunction

    // Steffen's slope at an end point (h0, d0 the end interval, h1, d1 the next)
    analog function real slope_end;
        input h0, d0, h1, d1;
        real h0, d0, h1, d1, p;
        begin
            p = d0 * (1 + h0 / (h0 + h1)) - d1 * h0 / (h0 + h1);
            if (p * d0 <= 0)
                slope_end = 0;
            else if (abs(p) > 2 * abs(d0))
                slope_end = 2 * d0;
            else
                slope_end = p;
        end
    endfunction

    // cubic Hermite on [x0, x1] with values y0, y1 and slopes m0, m1
    analog function real hermite;
        input x, x0, x1, y0, y1, m0, m1;
        real x, x0, x1, y0, y1, m0, m1, h, t;
        begin
            h = x1 - x0;
            t = (x - x0) / h;
            hermite = (2*t*t*t - 3*t*t + 1) * y0 + (t*t*t - 2*t*t + t) * h * m0
                    + (-2*t*t*t + 3*t*t) * y1 + (t*t*t - t*t) * h * m1;
        end
    endfunction

    // y(x) through (x1..x5, y1..y5): Steffen's monotone cubic inside, the end slope's
    // line outside
    analog function real curve;
        input x, x1, x2, x3, x4, x5, y1, y2, y3, y4, y5;
        real x, x1, x2, x3, x4, x5, y1, y2, y3, y4, y5;
        real d1, d2, d3, d4, m1, m2, m3, m4, m5;
        begin
            d1 = (y2 - y1) / (x2 - x1);
            d2 = (y3 - y2) / (x3 - x2);
            d3 = (y4 - y3) / (x4 - x3);
            d4 = (y5 - y4) / (x5 - x4);
            m1 = slope_end(x2 - x1, d1, x3 - x2, d2);
            m2 = slope_in(x2 - x1, d1, x3 - x2, d2);
            m3 = slope_in(x3 - x2, d2, x4 - x3, d3);
            m4 = slope_in(x4 - x3, d3, x5 - x4, d4);
            m5 = slope_end(x5 - x4, d4, x4 - x3, d3);
            if (x <= x1)
                curve = y1 + m1 * (x - x1);
            else if (x <= x2)
                curve = hermite(x, x1, x2, y1, y2, m1, m2);
            else if (x <= x3)
                curve = hermite(x, x2, x3, y2, y3, m2, m3);
            else if (x <= x4)
                curve = hermite(x, x3, x4, y3, y4, m3, m4);
            else if (x <= x5)
                curve = hermite(x, x4, x5, y4, y5, m4, m5);
            else
                curve = y5 + m5 * (x - x5);
        end
    endfunction

    // V0, the middle of the curve's steep part as the five points show it: the secants'
    // midpoints weighted by the squared secants of c
    analog function real centre;
        input x1, x2, x3, x4, x5, y1, y2, y3, y4, y5;
        real x1, x2, x3, x4, x5, y1, y2, y3, y4, y5;
        real d1, d2, d3, d4, wsum;
        begin
            d1 = (y2 - y1) / (x2 - x1);
            d2 = (y3 - y2) / (x3 - x2);
            d3 = (y4 - y3) / (x4 - x3);
            d4 = (y5 - y4) / (x5 - x4);
            wsum = d1*d1 + d2*d2 + d3*d3 + d4*d4;
            if (wsum > 0)
                centre = 0.5 * (d1*d1 * (x1 + x2) + d2*d2 * (x2 + x3) + d3*d3 * (x3 + x4)
                                + d4*d4 * (x4 + x5)) / wsum;
            else
                centre = x3;
        end
    endfunction

    // one band's frequency at x: c through the five points against u = tanh((x - V0) / wu)
    analog function real band_f;
        input x, x1, x2, x3, x4, x5, f1, f2, f3, f4, f5;
        real x, x1, x2, x3, x4, x5, f1, f2, f3, f4, f5;
        real v0;
        begin
            v0 = centre(x1, x2, x3, x4, x5, c(f1), c(f2), c(f3), c(f4), c(f5));
            band_f = 1e9 / sqrt(max(curve(tanh((x - v0) / wu),
                                          tanh((x1 - v0) / wu), tanh((x2 - v0) / wu),
                                          tanh((x3 - v0) / wu), tanh((x4 - v0) / wu),
                                          tanh((x5 - v0) / wu),
                                          c(f1), c(f2), c(f3), c(f4), c(f5)), cmin));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        en_on = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / vlevel));
        band_lo = 0.5 * (1 + tanh((V(BAND, VSS) - 0.5 * vdd) / vlevel));
        vt = V(VTUNE, VSS);

        // the curve is drawn through c = (1 GHz / f)^2, which goes as the tank's
        // capacitance, against u = tanh((Vtune - V0) / wu)
        fh = band_f(vt, v1, v2, v3, v4, v5, fh1, fh2, fh3, fh4, fh5);
        fl = band_f(vt, v1, v2, v3, v4, v5, fl1, fl2, fl3, fl4, fl5);
        f = fh + (fl - fh) * band_lo;
        a = (ah + (al - ah) * band_lo) * en_on;

        // phase: held at 0 by gdc in the operating point ($abstime = 0), then d(ph)/dt = f
        // with no leak (ngspice's OSDI answers analysis() false in the operating point)
        if ($abstime > 0) begin
            run = 1;
            gdc = 0;
        end else begin
            run = 0;
            gdc = 1e-3;
        end
        I(ph) <+ cph * ddt(V(ph)) + gdc * V(ph) - run * cph * f;

        I(OUTP, VSS) <+ (V(OUTP, VSS) - (vcm + 0.5 * a * cos(`M_TWO_PI * V(ph)))) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - (vcm - 0.5 * a * cos(`M_TWO_PI * V(ph)))) / rout;
        I(VDD, VSS) <+ idd_off + (idd_run - idd_off) * en_on;
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
    end
endmodule

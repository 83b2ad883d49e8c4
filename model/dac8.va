`include "constants.vams"
`include "disciplines.vams"

`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / vlogic)))
`define LAG(first, second, pin, delay) \
        I(first, vss) <+ V(first, vss) - `LEVEL(pin); \
        I(first, vss) <+ ddt(0.5 * (delay) * V(first, vss)); \
        I(second, vss) <+ V(second, vss) - V(first, vss); \
        I(second, vss) <+ ddt(0.5 * (delay) * V(second, vss));
`define BLEND(mid, low) ((mid) + ((low) - (mid)) * weight)

// parameter defaults are the model bench's values at tt on the extracted core, with the
// systematic offset left out
module dac8(out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss);
    inout out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss;
    electrical out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss;
    electrical lad, fb, src, d2, v1, cz;
    electrical lag0, lag1, lag2, lag3, lag4, lag5, lag6, lag7;
    electrical bit0, bit1, bit2, bit3, bit4, bit5, bit6, bit7;

    // ladder
    parameter real rlad = 71.95k from (0:inf);
    parameter real clad = 85.77f from [0:inf);
    parameter real delay0 = 28.43n from [0:inf);
    parameter real delay1 = 25.06n from [0:inf);
    parameter real delay2 = 21.28n from [0:inf);
    parameter real delay3 = 17.39n from [0:inf);
    parameter real delay4 = 13.48n from [0:inf);
    parameter real delay5 = 9.554n from [0:inf);
    parameter real delay6 = 5.631n from [0:inf);
    parameter real delay7 = 1.707n from [0:inf);

    // gain network
    parameter real rtop = 71.9k from (0:inf);
    parameter real rbot = 71.98k from (0:inf);
    parameter real rbypass = 300 from (0:inf);
    parameter real ctop = 354.2f from [0:inf);
    parameter real cfb = 104.8f from [0:inf);

    // input pair and first stage, at mid-scale and at the bottom of the range
    parameter real cgs = 85.15f from [0:inf);
    parameter real cgb = 270.7f from [0:inf);
    parameter real alpha = 850m from [0:1];
    parameter real vos = 0;
    parameter real itail = 20.59u from (0:inf);
    parameter real ic = 2.86 from (0:inf);
    parameter real npair = 1.3 from (0:inf);
    parameter real ctail = 273.6f from [0:inf);
    parameter real vsd_ref = 788.2m from (0:inf);
    parameter real lambda_tail = 150.6m from [0:inf);
    parameter real vsat_tail = 108.4m from (0:inf);
    parameter real vsg_offset = 712.8m;
    parameter real vsg_slope = -159.1m;
    parameter real vsrc_mid = 299m;
    parameter real vsat_pair = 84.41m from (0:inf);
    parameter real d2q = 443.5m;
    parameter real gm1 = 147.7u from (0:inf);
    parameter real gm1_low = 153.6u from (0:inf);
    parameter real r1 = 218.5k from (0:inf);
    parameter real r1_low = 197.3k from (0:inf);
    parameter real c1 = 2.862p from [0:inf);
    parameter real c1_low = 2.261p from [0:inf);
    parameter real v1q = 416.4m from (0:inf);
    parameter real vtm = 41.28m from (0:inf);
    parameter real cm = 1.519p from [0:inf);
    parameter real vsatm = 50m from (0:inf);
    parameter real clmm = 338.6m;

    // miller branch
    parameter real cc = 2.169p from (0:inf);
    parameter real cgd6 = 153.1f;
    parameter real rz = 5.114k from [0:inf);
    parameter real rz_low = 5.459k from [0:inf);

    // second stage and output node
    parameter real i7 = 54.63u from (0:inf);
    parameter real clm7 = 141.7m;
    parameter real gm6 = 1.408m from (0:inf);
    parameter real gm6_low = 1.423m from (0:inf);
    parameter real r2 = 35.46k from (0:inf);
    parameter real vmid = 598m;
    parameter real c2 = 1.172p from [0:inf);
    parameter real c2_low = 860.2f from [0:inf);
    parameter real vsat6 = 35.98m from (0:inf);
    parameter real vsat7 = 100m from (0:inf);

    // output level of the bottom-of-range parameters
    parameter real vlow = 74.13m from (0:inf);

    // logic threshold width
    parameter real vlogic = 20m from (0:inf);

    real code, select, width, slope, knee, x, offset, drain, clm, i6q, vsd, source, ilad, ifb, diode, level, raw, weight, i6, isource;

    analog begin
        // each leg reaches the ladder output later the further it lies from it, two lags a bit
        `LAG(lag0, bit0, b0, delay0)
        `LAG(lag1, bit1, b1, delay1)
        `LAG(lag2, bit2, b2, delay2)
        `LAG(lag3, bit3, b3, delay3)
        `LAG(lag4, bit4, b4, delay4)
        `LAG(lag5, bit5, b5, delay5)
        `LAG(lag6, bit6, b6, delay6)
        `LAG(lag7, bit7, b7, delay7)
        code = V(bit0, vss) + 2 * V(bit1, vss) + 4 * V(bit2, vss) + 8 * V(bit3, vss)
             + 16 * V(bit4, vss) + 32 * V(bit5, vss) + 64 * V(bit6, vss) + 128 * V(bit7, vss);
        select = `LEVEL(range);
        knee = ln(exp(sqrt(ic)) - 1);

        // the second stage leaves saturation at the bottom of the range. its parameters move
        // from their mid-scale values to those at vlow with the triode shape of its output
        // conductance, and stop at 1.31 times that step below vlow so that none changes sign
        level = sqrt(V(out, vss) * V(out, vss) + 1e-6);
        raw = sinh(2 * vlow / vsat6) / sinh(min(2 * level / vsat6, 80));
        weight = tanh(raw) / tanh(1.0);

        // thevenin source of the r-2r ladder
        I(lad, vss) <+ (V(lad, vss) - V(vref, vss) * code / 256) / rlad;
        I(lad, vss) <+ ddt(clad * V(lad, vss));

        // divider in gain 2, bypass in gain 1
        I(out, fb) <+ V(out, fb) * (1 / rtop + (1 - select) / rbypass);
        I(out, fb) <+ ddt(ctop * V(out, fb));
        I(fb, vss) <+ V(fb, vss) * select / rbot;
        I(fb, vss) <+ ddt(cfb * V(fb, vss));

        // pair, each device in moderate inversion at its inversion coefficient ic, with the
        // gm1 that sets the balance width. at balance the common source sits level with the
        // gates, and vsg_offset brings it to the true source voltage
        width = 0.5 * itail / `BLEND(gm1, gm1_low);
        slope = 2 * npair * $vt;
        ilad = 0.5 * itail / ic * pow(ln(1 + limexp((V(src, lad) - vos) / slope + knee)), 2);
        ifb = 0.5 * itail / ic * pow(ln(1 + limexp(V(src, fb) / slope + knee)), 2);

        // each device leaves saturation as its drain (v1 or d2) nears the common source. near
        // the bottom of the range it has the least room, and its offset over the gates grows
        // toward the bottom because the pair's n-well sits at vdd
        offset = vsg_offset + vsg_slope * (V(src, vss) - vsrc_mid);
        drain = V(src, vss) + offset - V(v1, vss) - v1q;
        ilad = ilad * tanh(0.01 * ln(1 + limexp(drain / 0.01)) / vsat_pair);
        drain = V(src, vss) + offset - V(d2, vss) - d2q;
        ifb = ifb * tanh(0.01 * ln(1 + limexp(drain / 0.01)) / vsat_pair);

        // the tail source sags as the common source rises toward vdd, and its voltage is kept
        // from going negative
        vsd = 0.01 * ln(1 + limexp((V(vdd, src) - offset) / 0.01));
        source = itail * (1 + lambda_tail * (vsd - vsd_ref)) * tanh(vsd / vsat_tail)
               / tanh(vsd_ref / vsat_tail);
        I(src, vss) <+ ilad + ifb - source;
        I(src, vss) <+ ddt(ctail * V(src, vss));

        // 1 pS keeps the source and diode nodes defined while both their devices are off
        I(src, vss) <+ 1e-12 * V(src, vss);
        I(d2, vss) <+ 1e-12 * V(d2, vss);

        // gate charge against the true source voltage, src + offset. a part alpha of each
        // gate's capacitance stays when its device is cut off, the rest follows the device's
        // share of the tail current, taken from the gate voltages rather than the source node,
        // which would make the charge stiff
        I(lad, vss) <+ ddt(cgb * V(lad, vss));
        x = tanh(V(lad, fb) / (2 * width));
        I(lad, src) <+ ddt(cgs * (alpha + (1 - alpha) * (1 - x)) * (V(lad, src) - offset));
        I(fb, vss) <+ ddt(cgb * V(fb, vss));
        I(fb, src) <+ ddt(cgs * (alpha + (1 - alpha) * (1 + x)) * (V(fb, src) - offset));

        // mirror diode, counted from its quiescent level. it collapses while its side of the
        // pair is cut off and takes its gate charge back afterwards
        diode = 0.5 * itail * limexp(V(d2, vss) / vtm);
        I(d2, vss) <+ diode - ifb;
        I(d2, vss) <+ ddt(cm * V(d2, vss));

        // the mirror sinks from v1 until its drain nears vss, and more as its drain rises over
        // the diode's. v1 is counted from its quiescent level v1q, and the mismatch there is
        // the measured offset's
        I(v1, vss) <+ diode * tanh((V(v1, vss) + v1q) / vsatm) * (1 + clmm * V(v1, d2));
        I(v1, vss) <+ -ilad + V(v1, vss) * `BLEND(1 / r1, 1 / r1_low);
        I(v1, vss) <+ ddt(`BLEND(c1, c1_low) * V(v1, vss));

        I(v1, cz) <+ V(v1, cz) * `BLEND(1 / rz, 1 / rz_low);
        I(cz, out) <+ ddt(cc * V(cz, out));
        I(v1, out) <+ ddt(cgd6 * V(v1, out));

        // common-source stage in weak inversion against its current source, its slope gm6 at
        // its mid-scale current in gain 2, i6q. the output resistance r2 is split between the
        // two devices' channel-length modulation, the source's part measured on its own, so
        // that each part goes with its device's current
        i6q = i7 * tanh((V(vdd, vss) - vmid) / vsat7) - vmid / (rtop + rbot);
        clm = 1 / (r2 * i6q) - clm7 * i7 / i6q;
        i6 = i6q * limexp(`BLEND(gm6, gm6_low) * V(v1, vss) / i6q) * tanh(V(out, vss) / vsat6)
           * (1 + clm * (V(out, vss) - vmid));
        isource = i7 * tanh(V(vdd, out) / vsat7) * (1 - clm7 * (V(out, vss) - vmid));
        I(out, vss) <+ i6 - isource;
        I(out, vss) <+ ddt(`BLEND(c2, c2_low) * V(out, vss));
    end
endmodule

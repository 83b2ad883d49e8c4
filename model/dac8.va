`include "constants.vams"
`include "disciplines.vams"

`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / vlogic)))
`define LAG(first, second, pin, delay) \
        I(first, vss) <+ V(first, vss) - `LEVEL(pin); \
        I(first, vss) <+ ddt(0.5 * (delay) * V(first, vss)); \
        I(second, vss) <+ V(second, vss) - V(first, vss); \
        I(second, vss) <+ ddt(0.5 * (delay) * V(second, vss));
`define BLEND(mid, low) ((mid) + ((low) - (mid)) * weight)

module dac8(out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss);
    inout out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss;
    electrical out, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, vdd, vss;
    electrical lad, fb, v1, cz;
    electrical lag0, lag1, lag2, lag3, lag4, lag5, lag6, lag7;
    electrical bit0, bit1, bit2, bit3, bit4, bit5, bit6, bit7;

    // ladder
    parameter real rlad = 72k from (0:inf);
    parameter real clad = 0.15p from [0:inf);
    parameter real delay0 = 0 from [0:inf);
    parameter real delay1 = 0 from [0:inf);
    parameter real delay2 = 0 from [0:inf);
    parameter real delay3 = 0 from [0:inf);
    parameter real delay4 = 0 from [0:inf);
    parameter real delay5 = 0 from [0:inf);
    parameter real delay6 = 0 from [0:inf);
    parameter real delay7 = 0 from [0:inf);

    // gain network
    parameter real rtop = 72k from (0:inf);
    parameter real rbot = 72k from (0:inf);
    parameter real rbypass = 500 from (0:inf);
    parameter real ctop = 0.3p from [0:inf);
    parameter real cfb = 0.05p from [0:inf);

    // input pair and first stage, at mid-scale and at the bottom of the range
    parameter real cgs = 0.2p from [0:inf);
    parameter real cgb = 0.2p from [0:inf);
    parameter real vos = 0.0;
    parameter real itail = 20u from (0:inf);
    parameter real gm1 = 140u from (0:inf);
    parameter real gm1_low = 140u from (0:inf);
    parameter real r1 = 230k from (0:inf);
    parameter real r1_low = 230k from (0:inf);
    parameter real c1 = 4.7p from [0:inf);
    parameter real c1_low = 4.7p from [0:inf);
    parameter real v1q = 0.42 from (0:inf);
    parameter real vsatm = 50m from (0:inf);

    // miller branch
    parameter real cc = 2.15p from (0:inf);
    parameter real rz = 5.1k from [0:inf);
    parameter real rz_low = 5.1k from [0:inf);

    // second stage and output node
    parameter real i7 = 50u from (0:inf);
    parameter real gm6 = 1.4m from (0:inf);
    parameter real gm6_low = 1.4m from (0:inf);
    parameter real r2 = 30k from (0:inf);
    parameter real vmid = 0.6;
    parameter real c2 = 1.3p from [0:inf);
    parameter real c2_low = 1.3p from [0:inf);
    parameter real vsat6 = 50m from (0:inf);
    parameter real vsat7 = 100m from (0:inf);

    // output level of the bottom-of-range parameters
    parameter real vlow = 75m from (0:inf);

    // logic threshold width
    parameter real vlogic = 20m from (0:inf);

    real code, select, vd, x, width, tail, level, raw, weight, i6, isource;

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

        // pair and mirror, the mirror sinking from v1 until its drain nears vss. v1 is
        // counted from its quiescent level v1q
        vd = V(lad, fb) + vos;
        x = tanh(`BLEND(gm1, gm1_low) * vd / itail);

        // pair gate charge. the common source follows the lower of the two gates within the
        // pair's balance width, and each gate's charge scales with its device's share of the
        // tail current, so an input that is cut off kicks the ladder little
        width = 0.5 * itail / gm1;
        tail = -width * ln(exp(-V(lad, vss) / width) + exp(-V(fb, vss) / width));
        I(lad, vss) <+ ddt(cgb * V(lad, vss));
        I(lad, vss) <+ ddt(cgs * (1 - x) * (V(lad, vss) - tail));
        I(fb, vss) <+ ddt(cgb * V(fb, vss));
        I(fb, vss) <+ ddt(cgs * (1 + x) * (V(fb, vss) - tail));

        I(v1, vss) <+ 0.5 * itail * (1 + x) * tanh((V(v1, vss) + v1q) / vsatm);
        I(v1, vss) <+ -0.5 * itail * (1 - x) + V(v1, vss) * `BLEND(1 / r1, 1 / r1_low);
        I(v1, vss) <+ ddt(`BLEND(c1, c1_low) * V(v1, vss));

        I(v1, cz) <+ V(v1, cz) * `BLEND(1 / rz, 1 / rz_low);
        I(cz, out) <+ ddt(cc * V(cz, out));

        // common-source stage in weak inversion against its current source
        i6 = i7 * limexp(`BLEND(gm6, gm6_low) * V(v1, vss) / i7) * tanh(V(out, vss) / vsat6);
        isource = i7 * tanh(V(vdd, out) / vsat7);
        I(out, vss) <+ i6 - isource + (V(out, vss) - vmid) / r2;
        I(out, vss) <+ ddt(`BLEND(c2, c2_low) * V(out, vss));
    end
endmodule

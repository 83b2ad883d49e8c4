`include "constants.vams"
`include "disciplines.vams"

`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / vlogic)))
`define LEG(middle, node, pin, share, steps) \
        I(middle, vss) <+ (V(middle, vss) - V(vref, vss) * (share) * (steps) * `LEVEL(pin) * awake) / rlad; \
        I(middle, node) <+ V(middle, node) / rlad; \
        I(middle, vss) <+ ddt(cunit * V(middle, vss));
`define BLEND(mid, low) ((mid) + ((low) - (mid)) * blend)

// a factor kept from going negative, smooth and within 1e-10 of its value above 0.5
`define POSITIVE(y) (max((y), 0) + 0.02 * ln(1 + exp(-abs(y) / 0.02)))

// parameter defaults are the model bench's values at tt on the extracted core, with the
// systematic offset left out. fb and inn are apart, as in dac8_analog, so that a loop bench
// can break the buffer loop; an instance of the converter joins them. pd acts as the register
// does on the b pins and as the bias core and buffer do on the rest
module dac8(out, fb, inn, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, pd, vdd, vss);
    inout out, fb, inn, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, pd, vdd, vss;
    electrical out, fb, inn, vref, range, b0, b1, b2, b3, b4, b5, b6, b7, pd, vdd, vss;
    electrical lad, src, d2, v1, cz, remaining, idle;
    electrical n0, n1, n2, n3, n4, n5, n6, m0, m1, m2, m3, m4, m5, m6, m7, mt;

    // ladder
    parameter real rlad = 71.95k from (0:inf);
    parameter real cunit = 46.74f from [0:inf);
    parameter real clad = 483.4a from [0:inf);
    parameter real weight0 = 3.91m;
    parameter real weight1 = 7.817m;
    parameter real weight2 = 15.63m;
    parameter real weight3 = 31.26m;
    parameter real weight4 = 62.5m;
    parameter real weight5 = 125m;
    parameter real weight6 = 249.9m;
    parameter real weight7 = 499.8m;

    // gain network
    parameter real rtop = 71.9k from (0:inf);
    parameter real rbot = 71.98k from (0:inf);
    parameter real rbypass = 388.5 from (0:inf);
    parameter real ctop = 300.1f from [0:inf);
    parameter real cfb = 55.02f from [0:inf);
    parameter real cnet = 26.38f from [0:inf);

    // input pair and first stage, at mid-scale and at the bottom of the range
    parameter real cgs = 14.98f from [0:inf);
    parameter real cgb = 232.2f from [0:inf);
    parameter real qch = 18.04f from [0:inf);
    parameter real vos = 0;
    parameter real itail = 20.59u from (0:inf);
    parameter real ic = 2.803 from (0:inf);
    parameter real npair = 1.3 from (0:inf);
    parameter real ctail = 276.2f from [0:inf);
    parameter real vsd_ref = 788.3m from (0:inf);
    parameter real lambda_tail = 150.6m from [0:inf);
    parameter real vsat_tail = 108.4m from (0:inf);
    parameter real vsg_offset = 712.4m;
    parameter real vsg_slope = -158.8m;
    parameter real vsrc_mid = 299.2m;
    parameter real vsat_pair = 83.99m from (0:inf);
    parameter real d2q = 408.7m;
    parameter real gm1 = 148.6u from (0:inf);
    parameter real gm1_low = 156.1u from (0:inf);
    parameter real lambda_pair = 107.3m from [0:inf);
    parameter real c1 = 5.202p from [0:inf);
    parameter real c1_depth = 249.3m from (-1:1);
    parameter real c1_knee = 360m;
    parameter real c1_width = 114m from [0.01:inf);
    parameter real v1q = 387.6m from (0:inf);
    parameter real vtm = 40.78m from (0:inf);
    parameter real cm = 2.235p from [0:inf);
    parameter real vsatm = 50m from (0:inf);
    parameter real clmm = 313m;

    // miller branch
    parameter real cc = 2.643p from (0:inf);
    parameter real cgd6 = 324.1f;
    parameter real rz = 5.067k from [0:inf);
    parameter real rz_low = 5.408k from [0:inf);

    // second stage and output node
    parameter real i7 = 54.63u from (0:inf);
    parameter real clm7 = 141.7m;
    parameter real gm6 = 1.482m from (0:inf);
    parameter real gm6_low = 1.502m from (0:inf);
    parameter real r2 = 33.36k from (0:inf);
    parameter real vmid = 598.5m;
    parameter real c2 = 1.619p from [0:inf);
    parameter real c2_low = 1.406p from [0:inf);
    parameter real c2x = 823.2f from [0:inf);
    parameter real vsat6 = 34.95m from (0:inf);
    parameter real vsat7 = 100m from (0:inf);

    // output level of the bottom-of-range parameters
    parameter real vlow = 74.57m from (0:inf);

    // power-down: the out clamp's on-resistance, the level at which cz is held, and the bias
    // core's start after pd falls as a delay and a time constant of the mirrored current. the
    // core turns off within nanoseconds, which toff stands for. these defaults, c1's shape and
    // c2x come from the schematic at tt
    parameter real rclamp = 311.4 from (0:inf);
    parameter real vcz_off = 1.481;
    parameter real tdelay = 6.26n from [0:inf);
    parameter real tbias = 22.89n from (0:inf);
    parameter real toff = 2n from (0:inf);

    // logic threshold width
    parameter real vlogic = 20m from (0:inf);

    real asleep, awake, span, gate, state, select, width, slope, knee, x, offset, drain, clm, i6q, vsd, source, ilad, ifb, diode, level, gate6, raw, blend, i6, isource, channel;

    analog begin
        // pd counts only with the supply up, so that newton's first steps from 0 V do not meet
        // the power-down switches half on
        asleep = `LEVEL(pd) * 0.5 * (1 + tanh((V(vdd, vss) - 0.5) / 0.1));
        awake = 1 - asleep;
        select = `LEVEL(range);

        // bias state, 0 in power-down and 1 with the core running. the remaining node falls from
        // 1 after pd falls and crosses 0.5 at tdelay, which opens the gate to the state. idle is
        // 1 less the state. both nodes are at 0 with the core running, so that newton's first
        // step at an operating point starts with the currents on, and both are set to 1 within
        // toff while pd is high
        span = tdelay / ln(2);
        I(remaining, vss) <+ ddt(span * V(remaining, vss));
        I(remaining, vss) <+ awake * V(remaining, vss) - asleep * (1 - V(remaining, vss)) * (1 + span / toff);
        gate = awake * (1 + tanh((0.5 - V(remaining, vss)) / 0.05)) / (1 + tanh(0.5 / 0.05));
        I(idle, vss) <+ ddt(tbias * V(idle, vss));
        I(idle, vss) <+ (V(idle, vss) - 1 + gate) * (awake + asleep * tbias / toff);
        state = 1 - V(idle, vss);
        knee = ln(exp(sqrt(ic)) - 1);

        // the second stage leaves saturation at the bottom of the range. its parameters move
        // from their mid-scale values to those at vlow with the triode shape of its output
        // conductance, and stop at 1.31 times that step below vlow so that none changes sign
        level = sqrt(V(out, vss) * V(out, vss) + 1e-6);
        raw = sinh(2 * vlow / vsat6) / sinh(min(2 * level / vsat6, 80));
        blend = tanh(raw) / tanh(1.0);

        // r-2r ladder of units rlad with cunit split over their ends. each leg is two units
        // from its switch, whose level is scaled so that the bit gives its own weight of vref
        `LEG(m0, n0, b0, weight0, 256)
        `LEG(m1, n1, b1, weight1, 128)
        `LEG(m2, n2, b2, weight2, 64)
        `LEG(m3, n3, b3, weight3, 32)
        `LEG(m4, n4, b4, weight4, 16)
        `LEG(m5, n5, b5, weight5, 8)
        `LEG(m6, n6, b6, weight6, 4)
        `LEG(m7, lad, b7, weight7, 2)
        I(n0, mt) <+ V(n0, mt) / rlad;
        I(mt, vss) <+ V(mt, vss) / rlad;
        I(n0, n1) <+ V(n0, n1) / rlad;
        I(n1, n2) <+ V(n1, n2) / rlad;
        I(n2, n3) <+ V(n2, n3) / rlad;
        I(n3, n4) <+ V(n3, n4) / rlad;
        I(n4, n5) <+ V(n4, n5) / rlad;
        I(n5, n6) <+ V(n5, n6) / rlad;
        I(n6, lad) <+ V(n6, lad) / rlad;
        I(mt, vss) <+ ddt(cunit * V(mt, vss));
        I(n0, vss) <+ ddt(1.5 * cunit * V(n0, vss));
        I(n1, vss) <+ ddt(1.5 * cunit * V(n1, vss));
        I(n2, vss) <+ ddt(1.5 * cunit * V(n2, vss));
        I(n3, vss) <+ ddt(1.5 * cunit * V(n3, vss));
        I(n4, vss) <+ ddt(1.5 * cunit * V(n4, vss));
        I(n5, vss) <+ ddt(1.5 * cunit * V(n5, vss));
        I(n6, vss) <+ ddt(1.5 * cunit * V(n6, vss));
        I(lad, vss) <+ ddt((cunit + clad) * V(lad, vss));

        // divider in gain 2, bypass in gain 1
        I(out, fb) <+ V(out, fb) * (1 / rtop + (1 - select) / rbypass);
        I(out, fb) <+ ddt(ctop * V(out, fb));
        I(fb, vss) <+ V(fb, vss) * select / rbot;
        I(fb, vss) <+ ddt(cfb * V(fb, vss));
        I(out, vss) <+ ddt(cnet * V(out, vss));

        // pair, each device in moderate inversion at its inversion coefficient ic, with the
        // gm1 that sets the balance width. at balance the common source sits level with the
        // gates, and vsg_offset brings it to the true source voltage
        width = 0.5 * itail / `BLEND(gm1, gm1_low);
        slope = 2 * npair * $vt;
        ilad = 0.5 * itail / ic * pow(ln(1 + limexp((V(src, lad) - vos) / slope + knee)), 2);
        ifb = 0.5 * itail / ic * pow(ln(1 + limexp(V(src, inn) / slope + knee)), 2);

        // each device leaves saturation as its drain (v1 or d2) nears the common source. near
        // the bottom of the range it has the least room, and its offset over the gates grows
        // toward the bottom because the pair's n-well sits at vdd. in saturation each carries
        // its own channel-length modulation, counted from its quiescent drain voltage; the
        // device on v1 passes it to the diode's side through the common source
        offset = vsg_offset + vsg_slope * (V(src, vss) - vsrc_mid);
        drain = V(src, vss) + offset - V(v1, vss) - v1q;
        ilad = ilad * tanh(0.01 * ln(1 + limexp(drain / 0.01)) / vsat_pair)
             * `POSITIVE(1 + lambda_pair * (drain - vsrc_mid - vsg_offset + v1q));
        drain = V(src, vss) + offset - V(d2, vss) - d2q;
        ifb = ifb * tanh(0.01 * ln(1 + limexp(drain / 0.01)) / vsat_pair)
            * `POSITIVE(1 + lambda_pair * (drain - vsrc_mid - vsg_offset + d2q));

        // the tail source sags as the common source rises toward vdd, and its voltage is kept
        // from going negative
        vsd = 0.01 * ln(1 + limexp((V(vdd, src) - offset) / 0.01));
        source = state * itail * (1 + lambda_tail * (vsd - vsd_ref)) * tanh(vsd / vsat_tail)
               / tanh(vsd_ref / vsat_tail);
        I(src, vss) <+ ilad + ifb - source;
        I(src, vss) <+ ddt(ctail * V(src, vss));

        // 1 pS keeps the source, diode, v1 and cz nodes defined while their devices are off
        I(src, vss) <+ 1e-12 * V(src, vss);
        I(d2, vss) <+ 1e-12 * V(d2, vss);
        I(v1, vss) <+ 1e-12 * V(v1, vss);
        I(cz, vss) <+ 1e-12 * V(cz, vss);

        // gate charge: cgb to fixed nodes, cgs to the true source voltage, src + offset, and
        // the channel's charge, qch at balance, which follows the inversion charge at the
        // source for the device's share of the tail current. the share comes from the gate
        // voltages rather than the source node, which would make the charge stiff
        x = tanh(V(lad, inn) / (2 * width));
        channel = qch / (sqrt(ic + 0.25) - 0.5);
        I(lad, vss) <+ ddt(cgb * V(lad, vss));
        I(lad, src) <+ ddt(cgs * (V(lad, src) - offset));
        I(lad, src) <+ ddt(-channel * (sqrt(ic * (1 - x) + 0.25) - 0.5));
        I(inn, vss) <+ ddt(cgb * V(inn, vss));
        I(inn, src) <+ ddt(cgs * (V(inn, src) - offset));
        I(inn, src) <+ ddt(-channel * (sqrt(ic * (1 + x) + 0.25) - 0.5));

        // mirror diode, counted from its quiescent level. it collapses while its side of the
        // pair is cut off and takes its gate charge back afterwards
        diode = 0.5 * itail * limexp(V(d2, vss) / vtm);
        I(d2, vss) <+ diode - ifb;
        I(d2, vss) <+ ddt(cm * V(d2, vss));

        // the mirror sinks from v1 until its drain nears vss, and more as its drain rises over
        // the diode's. v1 is counted from its quiescent level v1q, and the mismatch there is
        // the measured offset's
        I(v1, vss) <+ diode * tanh((V(v1, vss) + v1q) / vsatm) * `POSITIVE(1 + clmm * V(v1, d2));
        I(v1, vss) <+ -ilad;
        // c1 is the small-signal fit's value at v1q. m6's gate holds less charge below its
        // threshold, so the capacitance follows 1 + c1_depth tanh((v - c1_knee) / c1_width),
        // scaled to c1 at v1q, and the charge is its integral
        // ln(cosh(u)) is written as |u| + ln(1 + exp(-2 |u|)) - ln(2), which cannot overflow
        // at the levels that newton's steps visit
        gate6 = abs(V(v1, vss) + v1q - c1_knee) / c1_width;
        I(v1, vss) <+ ddt(c1 * (V(v1, vss) + v1q + c1_depth * c1_width * (gate6 + ln(1 + exp(-2 * gate6)) - ln(2)))
                          / (1 + c1_depth * tanh((v1q - c1_knee) / c1_width)));

        // the nulling device's gate follows the replica's current
        I(v1, cz) <+ V(v1, cz) * state * `BLEND(1 / rz, 1 / rz_low);
        I(cz, out) <+ ddt(cc * V(cz, out));
        I(v1, out) <+ ddt(cgd6 * V(v1, out));

        // common-source stage in weak inversion against its current source, its slope gm6 at
        // its mid-scale current in gain 2, i6q. the output resistance r2 is split between the
        // two devices' channel-length modulation, the source's part measured on its own, so
        // that each part goes with its device's current
        i6q = i7 * tanh((V(vdd, vss) - vmid) / vsat7) - vmid / (rtop + rbot);
        clm = 1 / (r2 * i6q) - clm7 * i7 / i6q;
        i6 = i6q * limexp(`BLEND(gm6, gm6_low) * V(v1, vss) / i6q) * tanh(V(out, vss) / vsat6)
           * `POSITIVE(1 + clm * (V(out, vss) - vmid));
        isource = state * i7 * tanh(V(vdd, out) / vsat7) * `POSITIVE(1 - clm7 * (V(out, vss) - vmid));
        I(out, vss) <+ i6 - isource;

        // c2 is the output's capacitance in the small-signal fit, and c2x the part measured with
        // the second stage off. the rest is taken to go with m6's conduction and follows its
        // current, which gives the transistors' slew while m6 is off after power-down
        I(out, vss) <+ ddt(c2x * V(out, vss));
        I(out, vss) <+ tanh(i6 / i6q) / tanh(1.0) * ddt(`BLEND(c2 - c2x, c2_low - c2x) * V(out, vss));

        // power-down switches: out to vss through one finger and v1 through a device of a fifth
        // of its width, and cz through three fingers from vdd to vcz_off, a threshold below vdd,
        // so that cc brings v1 up at wake-up. v1 and cz are counted from v1q
        I(out, vss) <+ V(out, vss) * asleep / rclamp;
        I(cz, vss) <+ (V(cz, vss) + v1q - vcz_off) * 3 * asleep / rclamp;
        I(v1, vss) <+ (V(v1, vss) + v1q) * asleep / (5 * rclamp);
    end
endmodule

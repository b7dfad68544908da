// Postherm channel model
`include "disciplines.vams"
`include "constants.vams"

// logic level of a control line, smooth so that Newton sees a slope
`define LEVEL(v) (0.5 * (1.0 + tanh(((v) - 0.5 * vdd) / vlogic)))

module postherm_analog(VDD, VSS, VREF, PRESET, CAL, EQ, STROBE,
    T0, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15,
    T16, T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30,
    HALF, CMP, OUTP, OUTN, VSENSE);

    inout VDD, VSS, VREF, PRESET, CAL, EQ, STROBE;
    inout T0, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15;
    inout T16, T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30;
    inout HALF, CMP, OUTP, OUTN, VSENSE;
    electrical VDD, VSS, VREF, PRESET, CAL, EQ, STROBE;
    electrical T0, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15;
    electrical T16, T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30;
    electrical HALF, CMP, OUTP, OUTN, VSENSE;

    // amplifier virtual grounds, open-loop output, comparator latch and its output latch
    electrical vxp, vxn, amp, regenerate, latch;

    // Defaults are the model bench's fit at tt (0.8 V, 37 C), with ota, cmfb and trim_dac
    // extracted. A bench at another corner sets every fitted parameter.

    // sensing core: open-circuit voltage and source resistance against temperature and supply
    parameter real vsense0 = 0.1875 from (0:1);         // V at tsense0 and vsupply0
    parameter real tsense0 = 37.0;                      // C
    parameter real vsupply0 = 0.8 from (0:inf);         // V
    parameter real sense_slope = -0.7306e-3;            // V/C
    parameter real sense_curvature = -87.18e-9;         // V/C^2
    parameter real sense_cubic = 0.4233e-9;             // V/C^3
    parameter real sense_supply = 65.41e-3;             // V/V
    parameter real rsense0 = 230.2e3 from (0:inf);      // Ohm at tsense0
    parameter real rsense_tc = -4.146e-3;               // 1/C

    // feedback network
    parameter real r1 = 10.02e6 from (0:inf);           // Ohm
    parameter real r2 = 40.05e6 from (0:inf);           // Ohm
    parameter real rswitch = 13.08e3 from (0:inf);      // Ohm, calibration input short
    parameter real resistor_tc = -2.317e-3;             // 1/C, of r1 and r2 from tsense0

    // amplifier
    parameter real gain0 = 1294 from (1:inf);           // open-loop differential gain
    parameter real gbw = 253.6e3 from (0:inf);          // Hz, unity-gain frequency with the 2 pF loads
    parameter real offset = -0.1559e-3;                 // V, input-referred at code 15.5 without HALF, at tsense0
    parameter real trim_step = 0.6168e-3 from (0:inf);  // V per code, input-referred, at tsense0
    parameter real half_step = 0.3117e-3;               // V, shift when HALF is high, at tsense0
    parameter real offset_tc = -0.3374e-6;              // V/C
    parameter real trim_tc = 2.205e-3;                  // 1/C, of trim_step and half_step
    parameter real compression2 = 43.09e-6;             // V/V^2, extra input for an output vod, square term
    parameter real compression3 = 0.4067e-3 from [0:inf); // V/V^3, same, cube term
    parameter real ocm_offset = -1.507e-3;              // V, output common mode from VREF
    parameter real headroom = 0.1 from [0:inf);         // V, output swing stops this far from a rail
    parameter real rout = 10e3 from (0:inf);            // Ohm

    // comparator
    parameter real cmp_threshold = -0.1452e-3;          // V, differential at its inputs
    parameter real cmp_width = 0.1 from (0:inf);        // V, input that starts the latch at full swing
    parameter real cmp_tau = 0.4473e-9 from (0:inf);    // s, regeneration time constant
    parameter real cmp_latch_tau = 14.81e-9 from (0:inf); // s, output latch
    parameter real eq_tau = 0.5e-6 from (0:inf);        // s, output equaliser

    // supply
    parameter real idd0 = 0.9361e-6 from [0:inf);       // A at tsense0 and vsupply0
    parameter real idd_tc = 5.556e-3;                   // 1/C
    parameter real vlogic = 0.02 from (0:inf);          // V, width of a logic threshold

    real vdd, temp_c, vsense_open, rsense, input_resistor, feedback_resistor;
    real calibrating, equalising, strobing, feedback;
    real code, drift, trim, vos, vid, swing, vod, vocm;
    real latch_swing, settled, side, regeneration;

    analog begin
        vdd = V(VDD, VSS);
        temp_c = $temperature - `P_CELSIUS0;

        // sensing voltage behind the diode's own resistance
        vsense_open = vsense0 + sense_slope * (temp_c - tsense0)
            + sense_curvature * (temp_c - tsense0) * (temp_c - tsense0)
            + sense_cubic * (temp_c - tsense0) * (temp_c - tsense0) * (temp_c - tsense0)
            + sense_supply * (vdd - vsupply0);
        rsense = rsense0 * (1.0 + rsense_tc * (temp_c - tsense0));
        I(VSENSE, VSS) <+ (V(VSENSE, VSS) - vsense_open) / rsense;

        // control lines
        calibrating = `LEVEL(V(CAL, VSS));
        equalising = `LEVEL(V(EQ, VSS));
        strobing = `LEVEL(V(STROBE, VSS));
        feedback = 1.0 - calibrating;

        // input resistors, moved from VSENSE to VREF during calibration
        input_resistor = r1 * (1.0 + resistor_tc * (temp_c - tsense0));
        feedback_resistor = r2 * (1.0 + resistor_tc * (temp_c - tsense0));
        I(VSENSE, vxp) <+ feedback * V(VSENSE, vxp) / input_resistor;
        I(VREF, vxp) <+ calibrating * V(VREF, vxp) / input_resistor;
        I(VREF, vxn) <+ V(VREF, vxn) / input_resistor;

        // feedback resistors, open during calibration, and the input short
        I(vxp, OUTP) <+ feedback * V(vxp, OUTP) / feedback_resistor;
        I(vxn, OUTN) <+ feedback * V(vxn, OUTN) / feedback_resistor;
        I(vxp, vxn) <+ calibrating * V(vxp, vxn) / rswitch;

        // trim code from the thermometer lines
        code = `LEVEL(V(T0, VSS)) + `LEVEL(V(T1, VSS)) + `LEVEL(V(T2, VSS)) + `LEVEL(V(T3, VSS))
            + `LEVEL(V(T4, VSS)) + `LEVEL(V(T5, VSS)) + `LEVEL(V(T6, VSS)) + `LEVEL(V(T7, VSS))
            + `LEVEL(V(T8, VSS)) + `LEVEL(V(T9, VSS)) + `LEVEL(V(T10, VSS)) + `LEVEL(V(T11, VSS))
            + `LEVEL(V(T12, VSS)) + `LEVEL(V(T13, VSS)) + `LEVEL(V(T14, VSS)) + `LEVEL(V(T15, VSS))
            + `LEVEL(V(T16, VSS)) + `LEVEL(V(T17, VSS)) + `LEVEL(V(T18, VSS)) + `LEVEL(V(T19, VSS))
            + `LEVEL(V(T20, VSS)) + `LEVEL(V(T21, VSS)) + `LEVEL(V(T22, VSS)) + `LEVEL(V(T23, VSS))
            + `LEVEL(V(T24, VSS)) + `LEVEL(V(T25, VSS)) + `LEVEL(V(T26, VSS)) + `LEVEL(V(T27, VSS))
            + `LEVEL(V(T28, VSS)) + `LEVEL(V(T29, VSS)) + `LEVEL(V(T30, VSS));
        drift = 1.0 + trim_tc * (temp_c - tsense0);
        trim = drift * (trim_step * (code - 15.5) + half_step * `LEVEL(V(HALF, VSS)));

        // output swing
        swing = max(vdd - 2.0 * headroom, 1e-3);
        vod = swing * tanh(V(amp) / swing);

        // amplifier: one dominant pole, offset, trim and compression at the input
        // The compression terms take the output from the amplifier's own state, not from the
        // pins, so that EQ shorting the outputs does not feed back into the input.
        vos = offset + offset_tc * (temp_c - tsense0) + trim;
        vid = V(vxn, vxp) + vos - compression2 * vod * vod - compression3 * vod * vod * vod;
        I(amp) <+ V(amp) - gain0 * vid;
        I(amp) <+ ddt(gain0 / (`M_TWO_PI * gbw) * V(amp));

        // EQ shorts the outputs and the first stage, so the output state discharges
        I(amp) <+ equalising * gain0 / (`M_TWO_PI * gbw * eq_tau) * V(amp);

        // output common mode
        vocm = V(VREF, VSS) + ocm_offset;
        I(OUTP, VSS) <+ (V(OUTP, VSS) - (vocm + 0.5 * vod)) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - (vocm - 0.5 * vod)) / rout;

        // comparator latch: reset while STROBE is low, regenerates from STROBE's rise
        // The input stops driving the latch once it has decided, so a later change of the
        // input cannot turn the decision over, as in the transistor latch.
        latch_swing = max(0.5 * vdd, 1e-3);
        settled = tanh(V(regenerate) / (0.5 * latch_swing)) * tanh(V(regenerate) / (0.5 * latch_swing));
        regeneration = 2.0 * latch_swing * tanh(V(regenerate) / latch_swing) - V(regenerate)
            + (1.0 - settled) * latch_swing * (V(OUTP, OUTN) - cmp_threshold) / cmp_width;
        I(regenerate) <+ ddt(cmp_tau * V(regenerate));
        I(regenerate) <+ -strobing * regeneration;
        I(regenerate) <+ 10.0 * (1.0 - strobing) * V(regenerate);
        I(regenerate) <+ 1e-9 * V(regenerate);

        // output latch: set by a decided latch, held while STROBE is low, cleared by EQ
        side = 0.5 * (1.0 + tanh(V(regenerate) / (0.05 * latch_swing)));
        I(latch) <+ ddt(cmp_latch_tau * V(latch));
        I(latch) <+ strobing * settled * (V(latch) - vdd * side);
        I(latch) <+ equalising * (1.0 - strobing) * V(latch);
        I(latch) <+ 1e-9 * V(latch);
        I(CMP, VSS) <+ (V(CMP, VSS) - V(latch)) / rout;

        // supply current
        I(VDD, VSS) <+ idd0 * (1.0 + idd_tc * (temp_c - tsense0)) * min(vdd / vsupply0, 1.0);
    end
endmodule

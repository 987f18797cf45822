`include "disciplines.vams"
`include "constants.vams"

// Continuous-time only: OpenVAF compiles event functions (cross, timer,
// transition, idtmod, absdelay) but evaluates them wrongly, so the pins are
// read through a smooth threshold and the output settles through a pole.
`define SMOOTH 0.01

module thistle_dac(vdd, vss, vref, out, pd, code0, code1, code2, code3,
        code4, code5, code6, code7, code8, code9, trim6_0, trim6_1,
        trim6_2, trim6_3, trim6_4, trim7_0, trim7_1, trim7_2, trim7_3,
        trim7_4, trim8_0, trim8_1, trim8_2, trim8_3, trim8_4, trim9_0,
        trim9_1, trim9_2, trim9_3, trim9_4);
    inout vdd, vss, vref, out, pd, code0, code1, code2, code3, code4,
        code5, code6, code7, code8, code9, trim6_0, trim6_1, trim6_2,
        trim6_3, trim6_4, trim7_0, trim7_1, trim7_2, trim7_3, trim7_4,
        trim8_0, trim8_1, trim8_2, trim8_3, trim8_4, trim9_0, trim9_1,
        trim9_2, trim9_3, trim9_4;
    electrical vdd, vss, vref, out, pd, code0, code1, code2, code3, code4,
        code5, code6, code7, code8, code9, trim6_0, trim6_1, trim6_2,
        trim6_3, trim6_4, trim7_0, trim7_1, trim7_2, trim7_3, trim7_4,
        trim8_0, trim8_1, trim8_2, trim8_3, trim8_4, trim9_0, trim9_1,
        trim9_2, trim9_3, trim9_4;
    electrical settled;
    // BIT WEIGHTS AT TRIM WORD 16, AS FRACTIONS OF V(vref, vss)
    parameter real weight0 = 1.0 / 1024;
    parameter real weight1 = 2.0 / 1024;
    parameter real weight2 = 4.0 / 1024;
    parameter real weight3 = 8.0 / 1024;
    parameter real weight4 = 16.0 / 1024;
    parameter real weight5 = 32.0 / 1024;
    parameter real weight6 = 64.0 / 1024;
    parameter real weight7 = 128.0 / 1024;
    parameter real weight8 = 256.0 / 1024;
    parameter real weight9 = 512.0 / 1024;

    // TRIM STEPS, FRACTION OF V(vref, vss) PER WORD
    parameter real step6 = 0.25 / 1024;
    parameter real step7 = 0.25 / 1024;
    parameter real step8 = 0.25 / 1024;
    parameter real step9 = 0.25 / 1024;

    // OUTPUT
    parameter real offset = 0.0;
    parameter real pole = 1e6 from (0:inf);
    parameter real white = 1e-15 from [0:inf);
    parameter real flicker = 1e-13 from [0:inf);

    real threshold, fraction, on, target;
    real word6, word7, word8, word9;

    analog function real level;
        input pin, threshold;
        real pin, threshold;
        level = 0.5 * (1.0 + tanh((pin - threshold) / `SMOOTH));
    endfunction

    analog begin
        threshold = 0.5 * V(vdd, vss);

        // trim words
        word6 = level(V(trim6_0, vss), threshold) + 2 * level(V(trim6_1, vss), threshold)
            + 4 * level(V(trim6_2, vss), threshold) + 8 * level(V(trim6_3, vss), threshold)
            + 16 * level(V(trim6_4, vss), threshold);
        word7 = level(V(trim7_0, vss), threshold) + 2 * level(V(trim7_1, vss), threshold)
            + 4 * level(V(trim7_2, vss), threshold) + 8 * level(V(trim7_3, vss), threshold)
            + 16 * level(V(trim7_4, vss), threshold);
        word8 = level(V(trim8_0, vss), threshold) + 2 * level(V(trim8_1, vss), threshold)
            + 4 * level(V(trim8_2, vss), threshold) + 8 * level(V(trim8_3, vss), threshold)
            + 16 * level(V(trim8_4, vss), threshold);
        word9 = level(V(trim9_0, vss), threshold) + 2 * level(V(trim9_1, vss), threshold)
            + 4 * level(V(trim9_2, vss), threshold) + 8 * level(V(trim9_3, vss), threshold)
            + 16 * level(V(trim9_4, vss), threshold);

        // ladder
        fraction = weight0 * level(V(code0, vss), threshold)
            + weight1 * level(V(code1, vss), threshold)
            + weight2 * level(V(code2, vss), threshold)
            + weight3 * level(V(code3, vss), threshold)
            + weight4 * level(V(code4, vss), threshold)
            + weight5 * level(V(code5, vss), threshold)
            + (weight6 + step6 * (word6 - 16)) * level(V(code6, vss), threshold)
            + (weight7 + step7 * (word7 - 16)) * level(V(code7, vss), threshold)
            + (weight8 + step8 * (word8 - 16)) * level(V(code8, vss), threshold)
            + (weight9 + step9 * (word9 - 16)) * level(V(code9, vss), threshold);

        // buffer: offset, one pole, white and flicker noise
        // pd pulls the output to vss.
        on = 1.0 - level(V(pd, vss), threshold);
        target = on * (fraction * V(vref, vss) + offset);
        I(settled, vss) <+ V(settled, vss) - target;
        I(settled, vss) <+ ddt(V(settled, vss)) / (2 * `M_PI * pole);
        V(out, vss) <+ V(settled, vss) + white_noise(white, "white")
            + flicker_noise(flicker, 1, "flicker");
    end
endmodule

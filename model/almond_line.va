// almond-line distributed amplifier model
`include "disciplines.vams"

module almond_line(RF_IN, RF_OUT, VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3);
inout RF_IN, RF_OUT, VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3;
electrical RF_IN, RF_OUT, VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3;

// line and cell nodes
electrical g1, g2, g3, g4, gt, d1, d2, d3, d4, dt, dtb, vgb;
electrical gl0, gl1, gl2, gl3, gl4, dl0, dl1, dl2, dl3, dl4;
// lagged gate voltages and bias settling nodes
electrical c1, c2, c3, c4, s1, s2;
// gate nodes of the cells, behind their gate resistance
electrical i1, i2, i3, i4;

// lines
parameter real lg = 1n from (0:inf);
parameter real ld = 1n from (0:inf);
parameter real r_per_henry = 0 from [0:inf);

// gain cell
parameter real cgs = 0 from [0:inf);
parameter real r_gate = 1 from (0:inf);
parameter real cgd = 0 from [0:inf);
parameter real cds = 0 from [0:inf);
parameter real lambda_0 = 0 from [0:inf);
parameter real lambda_1 = 0 from [0:inf);
parameter real tau_cell = 0 from [0:inf);
parameter real i_spec = 1m from (0:inf);
parameter real v_th = 0.5;
parameter real v_slope = 0.1 from (0:inf);
parameter real i_max = 1 from (0:inf);

// drawn core around the cells
parameter real cpad_g = 0 from [0:inf);
parameter real cpad_d = 0 from [0:inf);
parameter real cwire_g1 = 0 from [0:inf);
parameter real cwire_g2 = 0 from [0:inf);
parameter real cwire_g3 = 0 from [0:inf);
parameter real cwire_g4 = 0 from [0:inf);
parameter real cwire_d1 = 0 from [0:inf);
parameter real cwire_d2 = 0 from [0:inf);
parameter real cwire_d3 = 0 from [0:inf);
parameter real cwire_d4 = 0 from [0:inf);
parameter real cwire_gt = 0 from [0:inf);
parameter real cwire_dt = 0 from [0:inf);

// terminations
parameter real rg = 50 from (0:inf);
parameter real cvgb = 10p from (0:inf);
parameter real g_bias = 1m from (0:inf);
parameter real rd = 50 from (0:inf);
parameter real cblock = 10p from (0:inf);

// bias: VGB at each trim code, its settling and the bias chain's own current
parameter real vgb_0 = 0.7;
parameter real vgb_1 = 0.7;
parameter real vgb_2 = 0.7;
parameter real vgb_3 = 0.7;
parameter real vgb_4 = 0.7;
parameter real vgb_5 = 0.7;
parameter real vgb_6 = 0.7;
parameter real vgb_7 = 0.7;
parameter real vgb_8 = 0.7;
parameter real vgb_9 = 0.7;
parameter real vgb_10 = 0.7;
parameter real vgb_11 = 0.7;
parameter real vgb_12 = 0.7;
parameter real vgb_13 = 0.7;
parameter real vgb_14 = 0.7;
parameter real vgb_15 = 0.7;
parameter real tau_bias = 10n from (0:inf);
parameter real i_bias = 0 from [0:inf);
parameter real v_switch = 0.02 from (0:inf);

// line sections
branch (RF_IN, gl0) lg0;
branch (g1, gl1) lg1;
branch (g2, gl2) lg2;
branch (g3, gl3) lg3;
branch (g4, gl4) lg4;
branch (dt, dl0) ld0;
branch (d1, dl1) ld1;
branch (d2, dl2) ld2;
branch (d3, dl3) ld3;
branch (d4, dl4) ld4;

real half_vdd, on, b0, b1, b2, b3, n0, n1, n2, n3, target;

// square law from weak to strong inversion, limited by a ceiling that the cascode sets
analog function real cell_current;
    input vg, i_spec, v_th, v_slope, i_max;
    real vg, i_spec, v_th, v_slope, i_max, x, overdrive, square;
    begin
        x = (vg - v_th) / v_slope;
        if (x > 40)
            overdrive = x;
        else
            overdrive = ln(1 + exp(x));
        square = i_spec * overdrive * overdrive;
        cell_current = square / (1 + square / i_max);
    end
endfunction

// output conductance, growing with the cell's current as the cascode runs out of headroom
analog function real drain_pull;
    input current, drop, i_max, lambda_0, lambda_1;
    real current, drop, i_max, lambda_0, lambda_1, share;
    begin
        share = current / i_max;
        drain_pull = current * (1 - (lambda_0 + lambda_1 * share * share) * drop);
    end
endfunction

analog begin
    // decode PD and TRIM against half the supply
    half_vdd = 0.5 * V(VDD, VSS);
    on = 1 / (1 + exp((V(PD, VSS) - half_vdd) / v_switch));
    b0 = 1 / (1 + exp(-(V(TRIM0, VSS) - half_vdd) / v_switch));
    b1 = 1 / (1 + exp(-(V(TRIM1, VSS) - half_vdd) / v_switch));
    b2 = 1 / (1 + exp(-(V(TRIM2, VSS) - half_vdd) / v_switch));
    b3 = 1 / (1 + exp(-(V(TRIM3, VSS) - half_vdd) / v_switch));
    n0 = 1 - b0;
    n1 = 1 - b1;
    n2 = 1 - b2;
    n3 = 1 - b3;

    // pick VGB from the code table
    target = n3 * n2 * n1 * n0 * vgb_0 + n3 * n2 * n1 * b0 * vgb_1
           + n3 * n2 * b1 * n0 * vgb_2 + n3 * n2 * b1 * b0 * vgb_3
           + n3 * b2 * n1 * n0 * vgb_4 + n3 * b2 * n1 * b0 * vgb_5
           + n3 * b2 * b1 * n0 * vgb_6 + n3 * b2 * b1 * b0 * vgb_7
           + b3 * n2 * n1 * n0 * vgb_8 + b3 * n2 * n1 * b0 * vgb_9
           + b3 * n2 * b1 * n0 * vgb_10 + b3 * n2 * b1 * b0 * vgb_11
           + b3 * b2 * n1 * n0 * vgb_12 + b3 * b2 * n1 * b0 * vgb_13
           + b3 * b2 * b1 * n0 * vgb_14 + b3 * b2 * b1 * b0 * vgb_15;

    // settle the bias through two equal RC stages
    I(s1, VSS) <+ V(s1, VSS) - on * target + ddt(tau_bias * V(s1, VSS));
    I(s2, VSS) <+ V(s2, VSS) - V(s1, VSS) + ddt(tau_bias * V(s2, VSS));
    I(vgb, VSS) <+ g_bias * (V(vgb, VSS) - V(s2, VSS)) + ddt(cvgb * V(vgb, VSS));
    I(VDD, VSS) <+ i_bias * on;

    // gate line
    V(lg0) <+ ddt(0.5 * lg * I(lg0));
    I(gl0, g1) <+ V(gl0, g1) / (0.5 * lg * r_per_henry);
    V(lg1) <+ ddt(lg * I(lg1));
    I(gl1, g2) <+ V(gl1, g2) / (lg * r_per_henry);
    V(lg2) <+ ddt(lg * I(lg2));
    I(gl2, g3) <+ V(gl2, g3) / (lg * r_per_henry);
    V(lg3) <+ ddt(lg * I(lg3));
    I(gl3, g4) <+ V(gl3, g4) / (lg * r_per_henry);
    V(lg4) <+ ddt(0.5 * lg * I(lg4));
    I(gl4, gt) <+ V(gl4, gt) / (0.5 * lg * r_per_henry);

    // drain line
    V(ld0) <+ ddt(0.5 * ld * I(ld0));
    I(dl0, d1) <+ V(dl0, d1) / (0.5 * ld * r_per_henry);
    V(ld1) <+ ddt(ld * I(ld1));
    I(dl1, d2) <+ V(dl1, d2) / (ld * r_per_henry);
    V(ld2) <+ ddt(ld * I(ld2));
    I(dl2, d3) <+ V(dl2, d3) / (ld * r_per_henry);
    V(ld3) <+ ddt(ld * I(ld3));
    I(dl3, d4) <+ V(dl3, d4) / (ld * r_per_henry);
    V(ld4) <+ ddt(0.5 * ld * I(ld4));
    I(dl4, RF_OUT) <+ V(dl4, RF_OUT) / (0.5 * ld * r_per_henry);

    // gain cells, each lagging its gate by the cascode node
    I(g1, i1) <+ V(g1, i1) / r_gate;
    I(g2, i2) <+ V(g2, i2) / r_gate;
    I(g3, i3) <+ V(g3, i3) / r_gate;
    I(g4, i4) <+ V(g4, i4) / r_gate;
    I(i1, VSS) <+ ddt(cgs * V(i1, VSS));
    I(i2, VSS) <+ ddt(cgs * V(i2, VSS));
    I(i3, VSS) <+ ddt(cgs * V(i3, VSS));
    I(i4, VSS) <+ ddt(cgs * V(i4, VSS));
    I(c1, VSS) <+ V(c1, i1) + ddt(tau_cell * V(c1, VSS));
    I(c2, VSS) <+ V(c2, i2) + ddt(tau_cell * V(c2, VSS));
    I(c3, VSS) <+ V(c3, i3) + ddt(tau_cell * V(c3, VSS));
    I(c4, VSS) <+ V(c4, i4) + ddt(tau_cell * V(c4, VSS));
    I(d1, VSS) <+ drain_pull(cell_current(V(c1, VSS), i_spec, v_th, v_slope, i_max),
                              V(VDD, d1), i_max, lambda_0, lambda_1);
    I(d2, VSS) <+ drain_pull(cell_current(V(c2, VSS), i_spec, v_th, v_slope, i_max),
                              V(VDD, d2), i_max, lambda_0, lambda_1);
    I(d3, VSS) <+ drain_pull(cell_current(V(c3, VSS), i_spec, v_th, v_slope, i_max),
                              V(VDD, d3), i_max, lambda_0, lambda_1);
    I(d4, VSS) <+ drain_pull(cell_current(V(c4, VSS), i_spec, v_th, v_slope, i_max),
                              V(VDD, d4), i_max, lambda_0, lambda_1);
    I(g1, d1) <+ ddt(cgd * V(g1, d1));
    I(g2, d2) <+ ddt(cgd * V(g2, d2));
    I(g3, d3) <+ ddt(cgd * V(g3, d3));
    I(g4, d4) <+ ddt(cgd * V(g4, d4));

    // node capacitance: pad and wiring, and the cell's own at the drain
    I(g1, VSS) <+ ddt((cpad_g + cwire_g1) * V(g1, VSS));
    I(g2, VSS) <+ ddt((cpad_g + cwire_g2) * V(g2, VSS));
    I(g3, VSS) <+ ddt((cpad_g + cwire_g3) * V(g3, VSS));
    I(g4, VSS) <+ ddt((cpad_g + cwire_g4) * V(g4, VSS));
    I(d1, VSS) <+ ddt((cds + cpad_d + cwire_d1) * V(d1, VSS));
    I(d2, VSS) <+ ddt((cds + cpad_d + cwire_d2) * V(d2, VSS));
    I(d3, VSS) <+ ddt((cds + cpad_d + cwire_d3) * V(d3, VSS));
    I(d4, VSS) <+ ddt((cds + cpad_d + cwire_d4) * V(d4, VSS));

    // terminations
    I(gt, VSS) <+ ddt(cwire_gt * V(gt, VSS));
    I(gt, vgb) <+ V(gt, vgb) / rg;
    I(dt, VSS) <+ ddt(cwire_dt * V(dt, VSS));
    I(dt, dtb) <+ V(dt, dtb) / rd;
    I(dtb, VSS) <+ ddt(cblock * V(dtb, VSS));
end
endmodule

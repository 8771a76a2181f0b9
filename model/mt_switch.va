`include "disciplines.vams"
`include "constants.vams"

// One RF device: channel, gate charge to each side, gate-to-body capacitance, the two
// junctions to its p-well and a fixed body-to-channel capacitance, split between the sides.
// Parameters come per path, so a stack uses one set for both devices.
`define DEVICE(d, g, s, b, vto, n, dibl, beta, theta, sat, cov, cch, vtc, vsm, cgb, cj, cbx) \
    I(d, s) <+ channel(V(g, b), V(d, b), V(s, b), vto, n, dibl, beta, theta, sat, $vt); \
    I(g, s) <+ ddt(gate_charge(V(g, s), cov, cch, vtc, vsm)); \
    I(g, d) <+ ddt(gate_charge(V(g, d), cov, cch, vtc, vsm)); \
    I(g, b) <+ ddt(cgb*V(g, b)); \
    I(b, d) <+ cj*junction_js*(limexp(V(b, d)/(junction_n*$vt)) - 1) \
        + ddt(junction_charge(V(b, d), cj, junction_vbi, junction_m)); \
    I(b, s) <+ cj*junction_js*(limexp(V(b, s)/(junction_n*$vt)) - 1) \
        + ddt(junction_charge(V(b, s), cj, junction_vbi, junction_m)); \
    I(b, d) <+ ddt(0.5*cbx*V(b, d)); \
    I(b, s) <+ ddt(0.5*cbx*V(b, s));

// Gate resistor to the static drive, p-well resistor to VPW at 0 V, and the p-well's
// capacitance to the deep n-well, which is held at VDD and so is ground to the signal.
`define BIAS(g, b, drive, rg, rb, cb) \
    I(g, vss) <+ (V(g, vss) - drive)/rg; \
    I(b, vss) <+ V(b, vss)/rb + ddt(cb*V(b, vss));

module mt_switch(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical rfa, rfb, line1, line2;
    electrical series_g, series_b;
    electrical term_t, term_mid, term_g1, term_g2, term_b1, term_b2;
    electrical shunt1_mid, shunt1_g1, shunt1_g2, shunt1_b1, shunt1_b2;
    electrical shunt2_mid, shunt2_g1, shunt2_g2, shunt2_b1, shunt2_b2;

    // STATE
    parameter integer en = 1 from [0:1];
    parameter real vdd = 1.8 from (0:inf);

    // JUNCTIONS, all paths
    parameter real junction_vbi = 0.7 from (0:inf);
    parameter real junction_m = 0.4 from (0:1);
    parameter real junction_js = 1e-4 from [0:inf);   // saturation current per farad of cj
    parameter real junction_n = 1.0 from (0:inf);

    // SERIES DEVICE
    parameter real series_vto = 0.6;
    parameter real series_n = 1.3 from [1:inf);
    parameter real series_dibl = 0.05 from [0:inf);
    parameter real series_beta = 0.1 from (0:inf);
    parameter real series_theta = 0.1 from [0:inf);
    parameter real series_sat = 1 from [0:inf);
    parameter real series_cov = 30f from [0:inf);
    parameter real series_cch = 150f from [0:inf);
    parameter real series_vtc = 0.45;
    parameter real series_vsm = 0.1 from (0:inf);
    parameter real series_cgb_on = 5f from [0:inf);
    parameter real series_cgb_off = 20f from [0:inf);
    parameter real series_cj = 60f from [0:inf);
    parameter real series_rg = 30k from (0:inf);
    parameter real series_rb = 2.6M from (0:inf);
    parameter real series_cb_on = 30f from [0:inf);
    parameter real series_cb_off = 30f from [0:inf);
    parameter real series_cbx_on = 0 from [0:inf);
    parameter real series_cbx_off = 0 from [0:inf);

    // TERMINATION
    parameter real term_rt = 40 from (0:inf);
    parameter real term_rd = 570k from (0:inf);
    parameter real term_vto = 0.6;
    parameter real term_n = 1.3 from [1:inf);
    parameter real term_dibl = 0.05 from [0:inf);
    parameter real term_beta = 0.1 from (0:inf);
    parameter real term_theta = 0.1 from [0:inf);
    parameter real term_sat = 1 from [0:inf);
    parameter real term_cov = 40f from [0:inf);
    parameter real term_cch = 200f from [0:inf);
    parameter real term_vtc = 0.45;
    parameter real term_vsm = 0.1 from (0:inf);
    parameter real term_cgb_on = 5f from [0:inf);
    parameter real term_cgb_off = 20f from [0:inf);
    parameter real term_cj = 80f from [0:inf);
    parameter real term_rg = 20k from (0:inf);
    parameter real term_rb1 = 2M from (0:inf);
    parameter real term_rb2 = 2M from (0:inf);
    parameter real term_1_cb_on = 30f from [0:inf);
    parameter real term_1_cb_off = 30f from [0:inf);
    parameter real term_1_cbx_on = 0 from [0:inf);
    parameter real term_1_cbx_off = 0 from [0:inf);
    parameter real term_2_cb_on = 30f from [0:inf);
    parameter real term_2_cb_off = 30f from [0:inf);
    parameter real term_2_cbx_on = 0 from [0:inf);
    parameter real term_2_cbx_off = 0 from [0:inf);

    // SHUNT SECTIONS, legs A and B taken together
    parameter real shunt1_rd = 285k from (0:inf);
    parameter real shunt1_vto = 0.6;
    parameter real shunt1_n = 1.3 from [1:inf);
    parameter real shunt1_dibl = 0.05 from [0:inf);
    parameter real shunt1_beta = 0.1 from (0:inf);
    parameter real shunt1_theta = 0.1 from [0:inf);
    parameter real shunt1_sat = 1 from [0:inf);
    parameter real shunt1_cov = 30f from [0:inf);
    parameter real shunt1_cch = 150f from [0:inf);
    parameter real shunt1_vtc = 0.45;
    parameter real shunt1_vsm = 0.1 from (0:inf);
    parameter real shunt1_cgb_on = 5f from [0:inf);
    parameter real shunt1_cgb_off = 20f from [0:inf);
    parameter real shunt1_cj = 60f from [0:inf);
    parameter real shunt1_rg = 30k from (0:inf);
    parameter real shunt1_rb1 = 2.6M from (0:inf);
    parameter real shunt1_rb2 = 2.6M from (0:inf);
    parameter real shunt1_1_cb_on = 30f from [0:inf);
    parameter real shunt1_1_cb_off = 30f from [0:inf);
    parameter real shunt1_1_cbx_on = 0 from [0:inf);
    parameter real shunt1_1_cbx_off = 0 from [0:inf);
    parameter real shunt1_2_cb_on = 30f from [0:inf);
    parameter real shunt1_2_cb_off = 30f from [0:inf);
    parameter real shunt1_2_cbx_on = 0 from [0:inf);
    parameter real shunt1_2_cbx_off = 0 from [0:inf);

    parameter real shunt2_rd = 285k from (0:inf);
    parameter real shunt2_vto = 0.6;
    parameter real shunt2_n = 1.3 from [1:inf);
    parameter real shunt2_dibl = 0.05 from [0:inf);
    parameter real shunt2_beta = 0.1 from (0:inf);
    parameter real shunt2_theta = 0.1 from [0:inf);
    parameter real shunt2_sat = 1 from [0:inf);
    parameter real shunt2_cov = 30f from [0:inf);
    parameter real shunt2_cch = 150f from [0:inf);
    parameter real shunt2_vtc = 0.45;
    parameter real shunt2_vsm = 0.1 from (0:inf);
    parameter real shunt2_cgb_on = 5f from [0:inf);
    parameter real shunt2_cgb_off = 20f from [0:inf);
    parameter real shunt2_cj = 60f from [0:inf);
    parameter real shunt2_rg = 30k from (0:inf);
    parameter real shunt2_rb1 = 2.6M from (0:inf);
    parameter real shunt2_rb2 = 2.6M from (0:inf);
    parameter real shunt2_1_cb_on = 30f from [0:inf);
    parameter real shunt2_1_cb_off = 30f from [0:inf);
    parameter real shunt2_1_cbx_on = 0 from [0:inf);
    parameter real shunt2_1_cbx_off = 0 from [0:inf);
    parameter real shunt2_2_cb_on = 30f from [0:inf);
    parameter real shunt2_2_cb_off = 30f from [0:inf);
    parameter real shunt2_2_cbx_on = 0 from [0:inf);
    parameter real shunt2_2_cbx_off = 0 from [0:inf);

    // WIRING, from the extracted netlist's capacitors
    parameter real wire_rfi = 0 from [0:inf);
    parameter real wire_rfa = 0 from [0:inf);
    parameter real wire_rfb = 0 from [0:inf);
    parameter real wire_rfi_rfa = 0 from [0:inf);
    parameter real wire_rfa_rfb = 0 from [0:inf);
    parameter real wire_rfi_rfb = 0 from [0:inf);
    parameter real wire_term_t = 0 from [0:inf);
    parameter real wire_term_mid = 0 from [0:inf);
    parameter real wire_shunt1_mid = 0 from [0:inf);
    parameter real wire_shunt2_mid = 0 from [0:inf);
    parameter real wire_term_rt = 0 from [0:inf);
    parameter real wire_term_top = 0 from [0:inf);
    parameter real wire_shunt1_top = 0 from [0:inf);
    parameter real wire_shunt2_top = 0 from [0:inf);

    // LINE INDUCTORS
    parameter real line_l = 0.75n from (0:inf);
    parameter real line_q = 10 from (0:inf);
    parameter real line_fq = 3G from (0:inf);  // frequency at which the Q holds

    real series_drive, shunt_drive, line_r;

    // ln(1 + exp(x)), written so that exp never overflows
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Symmetric charge-sheet channel with a constant slope factor: forward and reverse
    // normalised charges from the source and drain ends. DIBL acts on |vds|, rounded over
    // 0.1 V so that the current stays smooth through vds = 0. Mobility falls as the mean
    // charge rises, and velocity saturation acts on the charge difference, squared for the
    // same reason.
    analog function real channel;
        input vgb, vdb, vsb, vto, n, dibl, beta, theta, sat, ut;
        real vgb, vdb, vsb, vto, n, dibl, beta, theta, sat, ut;
        real lowering, vp, forward, reverse;
        begin
            lowering = dibl*(sqrt(pow(vdb - vsb, 2) + 0.01) - 0.1);
            vp = (vgb + lowering - vto)/n;
            forward = softplus((vp - vsb)/(2*ut));
            reverse = softplus((vp - vdb)/(2*ut));
            channel = 2*n*beta*ut*ut*(forward*forward - reverse*reverse)
                /(1 + theta*ut*(forward + reverse))
                /sqrt(1 + pow(2*sat*ut*(forward - reverse), 2));
        end
    endfunction

    // Overlap plus half the inversion charge, which turns on smoothly about vtc.
    analog function real gate_charge;
        input v, cov, cch, vtc, vsm;
        real v, cov, cch, vtc, vsm;
        begin
            gate_charge = cov*v + 0.5*cch*vsm*softplus((v - vtc)/vsm);
        end
    endfunction

    // Depletion charge, continued linearly past half the built-in voltage in forward bias.
    analog function real junction_charge;
        input v, cj, vbi, m;
        real v, cj, vbi, m;
        real knee;
        begin
            knee = 0.5*vbi;
            if (v < knee)
                junction_charge = cj*vbi/(1 - m)*(1 - pow(1 - v/vbi, 1 - m));
            else
                junction_charge = cj*vbi/(1 - m)*(1 - pow(0.5, 1 - m))
                    + cj*pow(0.5, -m)*(v - knee);
        end
    endfunction

    analog begin
        // STATIC GATE DRIVE
        series_drive = en ? vdd : 0.0;
        shunt_drive = en ? 0.0 : vdd;

        // LINE
        line_r = `M_TWO_PI*line_fq*line_l/line_q;
        V(rfa, line1) <+ line_l*ddt(I(rfa, line1));
        I(line1, rfb) <+ V(line1, rfb)/line_r;
        V(rfb, line2) <+ line_l*ddt(I(rfb, line2));
        I(line2, rf_out) <+ V(line2, rf_out)/line_r;

        // SERIES DEVICE
        `DEVICE(rf_in, series_g, rfa, series_b, series_vto, series_n, series_dibl, series_beta, series_theta, series_sat,
            series_cov, series_cch, series_vtc, series_vsm, (en ? series_cgb_on : series_cgb_off), series_cj,
            (en ? series_cbx_on : series_cbx_off))
        `BIAS(series_g, series_b, series_drive, series_rg, series_rb, (en ? series_cb_on : series_cb_off))

        // TERMINATION
        I(rf_in, term_t) <+ V(rf_in, term_t)/term_rt;
        I(term_t, term_mid) <+ V(term_t, term_mid)/term_rd;
        I(term_mid, vss) <+ V(term_mid, vss)/term_rd;
        `DEVICE(term_t, term_g1, term_mid, term_b1, term_vto, term_n, term_dibl, term_beta, term_theta, term_sat,
            term_cov, term_cch, term_vtc, term_vsm, (en ? term_cgb_off : term_cgb_on), term_cj,
            (en ? term_1_cbx_off : term_1_cbx_on))
        `DEVICE(term_mid, term_g2, vss, term_b2, term_vto, term_n, term_dibl, term_beta, term_theta, term_sat,
            term_cov, term_cch, term_vtc, term_vsm, (en ? term_cgb_off : term_cgb_on), term_cj,
            (en ? term_2_cbx_off : term_2_cbx_on))
        `BIAS(term_g1, term_b1, shunt_drive, term_rg, term_rb1, (en ? term_1_cb_off : term_1_cb_on))
        `BIAS(term_g2, term_b2, shunt_drive, term_rg, term_rb2, (en ? term_2_cb_off : term_2_cb_on))

        // SHUNT SECTION 1
        I(rfa, shunt1_mid) <+ V(rfa, shunt1_mid)/shunt1_rd;
        I(shunt1_mid, vss) <+ V(shunt1_mid, vss)/shunt1_rd;
        `DEVICE(rfa, shunt1_g1, shunt1_mid, shunt1_b1, shunt1_vto, shunt1_n, shunt1_dibl, shunt1_beta, shunt1_theta, shunt1_sat,
            shunt1_cov, shunt1_cch, shunt1_vtc, shunt1_vsm, (en ? shunt1_cgb_off : shunt1_cgb_on), shunt1_cj,
            (en ? shunt1_1_cbx_off : shunt1_1_cbx_on))
        `DEVICE(shunt1_mid, shunt1_g2, vss, shunt1_b2, shunt1_vto, shunt1_n, shunt1_dibl, shunt1_beta, shunt1_theta, shunt1_sat,
            shunt1_cov, shunt1_cch, shunt1_vtc, shunt1_vsm, (en ? shunt1_cgb_off : shunt1_cgb_on), shunt1_cj,
            (en ? shunt1_2_cbx_off : shunt1_2_cbx_on))
        `BIAS(shunt1_g1, shunt1_b1, shunt_drive, shunt1_rg, shunt1_rb1, (en ? shunt1_1_cb_off : shunt1_1_cb_on))
        `BIAS(shunt1_g2, shunt1_b2, shunt_drive, shunt1_rg, shunt1_rb2, (en ? shunt1_2_cb_off : shunt1_2_cb_on))

        // SHUNT SECTION 2
        I(rfb, shunt2_mid) <+ V(rfb, shunt2_mid)/shunt2_rd;
        I(shunt2_mid, vss) <+ V(shunt2_mid, vss)/shunt2_rd;
        `DEVICE(rfb, shunt2_g1, shunt2_mid, shunt2_b1, shunt2_vto, shunt2_n, shunt2_dibl, shunt2_beta, shunt2_theta, shunt2_sat,
            shunt2_cov, shunt2_cch, shunt2_vtc, shunt2_vsm, (en ? shunt2_cgb_off : shunt2_cgb_on), shunt2_cj,
            (en ? shunt2_1_cbx_off : shunt2_1_cbx_on))
        `DEVICE(shunt2_mid, shunt2_g2, vss, shunt2_b2, shunt2_vto, shunt2_n, shunt2_dibl, shunt2_beta, shunt2_theta, shunt2_sat,
            shunt2_cov, shunt2_cch, shunt2_vtc, shunt2_vsm, (en ? shunt2_cgb_off : shunt2_cgb_on), shunt2_cj,
            (en ? shunt2_2_cbx_off : shunt2_2_cbx_on))
        `BIAS(shunt2_g1, shunt2_b1, shunt_drive, shunt2_rg, shunt2_rb1, (en ? shunt2_1_cb_off : shunt2_1_cb_on))
        `BIAS(shunt2_g2, shunt2_b2, shunt_drive, shunt2_rg, shunt2_rb2, (en ? shunt2_2_cb_off : shunt2_2_cb_on))

        // WIRING
        I(rf_in, vss) <+ ddt(wire_rfi*V(rf_in, vss));
        I(rfa, vss) <+ ddt(wire_rfa*V(rfa, vss));
        I(rfb, vss) <+ ddt(wire_rfb*V(rfb, vss));
        I(rf_in, rfa) <+ ddt(wire_rfi_rfa*V(rf_in, rfa));
        I(rfa, rfb) <+ ddt(wire_rfa_rfb*V(rfa, rfb));
        I(rf_in, rfb) <+ ddt(wire_rfi_rfb*V(rf_in, rfb));
        I(term_t, vss) <+ ddt(wire_term_t*V(term_t, vss));
        I(term_mid, vss) <+ ddt(wire_term_mid*V(term_mid, vss));
        I(shunt1_mid, vss) <+ ddt(wire_shunt1_mid*V(shunt1_mid, vss));
        I(shunt2_mid, vss) <+ ddt(wire_shunt2_mid*V(shunt2_mid, vss));
        I(rf_in, term_t) <+ ddt(wire_term_rt*V(rf_in, term_t));
        I(term_t, term_mid) <+ ddt(wire_term_top*V(term_t, term_mid));
        I(rfa, shunt1_mid) <+ ddt(wire_shunt1_top*V(rfa, shunt1_mid));
        I(rfb, shunt2_mid) <+ ddt(wire_shunt2_top*V(rfb, shunt2_mid));
    end
endmodule

// Rolna LNA as its small equivalent circuit, for OpenVAF
//
// Every node voltage and branch current is the deviation from the operating
// point, which the parameters carry. The supply, the reference and the bias
// blocks are AC ground here, with the admittance that the mirror and the
// generator show at the difference frequency.

`include "disciplines.vams"
`include "constants.vams"

module rolna_lna(rfin, rfout, vce, gnd);
    inout rfin, rfout, gnd;
    output vce;
    electrical rfin, rfout, vce, gnd;
    electrical gin, b1, e1, x, c2, vcas, nd, vb1, vld;
    electrical lg_mid, le_mid, ld_mid, e1_int, x_int, loop_mid;
    electrical heat1, heat2;

    branch (rfin, lg_mid) lg_branch;
    branch (e1, le_mid) le_branch;
    branch (c2, ld_mid) ld_branch;
    branch (b1, gnd) b1_choke;
    branch (vcas, gnd) vcas_choke;
    branch (vcas, loop_mid) loop_branch;

    // coils
    parameter real lg = 1.8e-9 from (0:inf);
    parameter real rlg = 2.76 from [0:inf);
    parameter real le = 0.9e-9 from (0:inf);
    parameter real rle = 1.38 from [0:inf);
    parameter real ld = 4.0e-9 from (0:inf);
    parameter real rld = 6.13 from [0:inf);

    // amp passives and wiring, node to ground
    parameter real c_gin = 0.0 from [0:inf);
    parameter real c_b1 = 0.0 from [0:inf);
    parameter real c_e1 = 0.0 from [0:inf);
    parameter real c_x = 0.0 from [0:inf);
    parameter real c_c2 = 0.0 from [0:inf);
    parameter real c_rfout = 0.5e-12 from [0:inf);
    parameter real c_vcas = 3.0e-12 from [0:inf);
    parameter real c_nd = 0.0 from [0:inf);
    parameter real c_vb1 = 0.0 from [0:inf);
    parameter real c_vld = 9.6e-12 from [0:inf);

    // amp passives and wiring, between nodes
    parameter real c_gin_b1 = 20e-12 from [0:inf);
    parameter real c_b1_e1 = 1.35e-12 from [0:inf);
    parameter real c_c2_rfout = 0.7e-12 from [0:inf);
    parameter real c_vcas_nd = 3.0e-12 from [0:inf);
    parameter real c_b1_x = 0.0 from [0:inf);
    parameter real c_e1_x = 0.0 from [0:inf);
    parameter real c_x_c2 = 0.0 from [0:inf);
    parameter real c_gin_e1 = 0.0 from [0:inf);
    parameter real c_x_vcas = 0.0 from [0:inf);
    parameter real c_e1_vcas = 0.0 from [0:inf);
    parameter real c_c2_vcas = 0.0 from [0:inf);
    parameter real c_c2_nd = 0.0 from [0:inf);
    parameter real c_c2_vld = 0.0 from [0:inf);
    parameter real c_vcas_vld = 0.0 from [0:inf);
    parameter real r_b1_vb1 = 1.5e3 from (0:inf);
    parameter real r_nd = 10.0 from (0:inf);
    // Ld feed resistor, from vld to the supply
    parameter real r_vld = 33.0 from (0:inf);

    // mirror at vb1, at the difference frequency
    parameter real g_mirror = 1e-3 from [0:inf);
    parameter real c_mirror = 3e-12 from [0:inf);

    // generator at vcas: its devices at the tones, and the regulating loop
    // as a conductance that fades above the loop's corner
    parameter real g_generator = 1e-3 from [0:inf);
    parameter real c_generator = 0.1e-12 from [0:inf);
    parameter real r_loop = 150 from (0:inf);
    parameter real l_loop = 200e-9 from (0:inf);

    // HBT unit group (Q1 and Q2 are the same 17 units at the same density)
    parameter real nf = 1.02 from (0:inf);
    parameter real re = 0.2 from [0:inf);
    parameter real cje = 0.3e-12 from [0:inf);
    parameter real kje = 0.0;
    parameter real tf = 0.2e-12 from [0:inf);
    parameter real cbc_fixed = 0.08e-12 from [0:inf);
    parameter real cbc_junction = 0.05e-12 from [0:inf);
    parameter real phi_c = 0.56 from (0:inf);
    parameter real m_c = 0.12 from [0:1);
    parameter real avl_a = 2.4 from [0:inf);
    parameter real avl_b = 10.8 from [0:inf);
    parameter real ccs1 = 0.13e-12 from [0:inf);
    parameter real ccs2 = 0.13e-12 from [0:inf);

    // self-heating of a unit group, as the shift of ln(Ic) per watt
    // dissipated, with its thermal time constant
    parameter real thermal_gain = 0.0 from [0:inf);
    parameter real thermal_time = 5e-9 from (0:inf);

    // operating point
    parameter real ic1 = 3.4e-3 from (0:inf);
    parameter real beta1 = 800 from (0:inf);
    parameter real vbe1 = 0.75;
    parameter real vcb1 = 0.30;
    parameter real ic2 = 3.4e-3 from (0:inf);
    parameter real beta2 = 800 from (0:inf);
    parameter real vcb2 = 0.60;
    parameter real vce2 = 1.4;

    // nonlinear terms, 1 on and 0 linearised at the operating point
    parameter integer exponential = 1 from [0:1];
    parameter integer avalanche = 1 from [0:1];
    parameter integer cbc_charge = 1 from [0:1];
    parameter integer self_heating = 1 from [0:1];
    // 0 replaces Rb, the mirror and the generator by chokes, an ideal short
    // at the difference frequency and near open at the tones
    parameter integer bias_network = 1 from [0:1];
    parameter real choke = 1e-6 from (0:inf);

    real vt, vbe, vcb, it, ib, qbe, qbc, iavl, heat;
    real vbe2, vcb2x, it2, ib2, qbe2, qbc2, iavl2, heat2x;

    // collector-base depletion charge at reverse bias v
    analog function real qbc_total;
        input v, c_fixed, c_junction, phi, m;
        real v, c_fixed, c_junction, phi, m;
        qbc_total = c_fixed * v
                + c_junction * phi / (1 - m) * (pow(1 + v / phi, 1 - m) - 1);
    endfunction

    // avalanche multiplication M - 1 at reverse bias v
    analog function real multiplication;
        input v, a, b, phi, m;
        real v, a, b, phi, m;
        multiplication = a * (v + phi) * exp(-b * pow(v + phi, m - 1));
    endfunction

    analog begin
        vt = $vt;

        // input network
        V(lg_branch) <+ lg * ddt(I(lg_branch));
        I(lg_mid, gin) <+ V(lg_mid, gin) / max(rlg, 1e-6);
        V(le_branch) <+ le * ddt(I(le_branch));
        I(le_mid, gnd) <+ V(le_mid, gnd) / max(rle, 1e-6);

        // output tank, fed from the supply through Rld and decoupled at vld
        V(ld_branch) <+ ld * ddt(I(ld_branch));
        I(ld_mid, vld) <+ V(ld_mid, vld) / max(rld, 1e-6);
        I(vld, gnd) <+ V(vld, gnd) / r_vld;

        // passives and wiring
        I(gin, gnd) <+ c_gin * ddt(V(gin, gnd));
        I(b1, gnd) <+ c_b1 * ddt(V(b1, gnd));
        I(e1, gnd) <+ c_e1 * ddt(V(e1, gnd));
        I(x, gnd) <+ c_x * ddt(V(x, gnd));
        I(c2, gnd) <+ c_c2 * ddt(V(c2, gnd));
        I(rfout, gnd) <+ c_rfout * ddt(V(rfout, gnd));
        I(vcas, gnd) <+ c_vcas * ddt(V(vcas, gnd));
        I(nd, gnd) <+ c_nd * ddt(V(nd, gnd));
        I(vb1, gnd) <+ c_vb1 * ddt(V(vb1, gnd));
        I(vld, gnd) <+ c_vld * ddt(V(vld, gnd));
        I(gin, b1) <+ c_gin_b1 * ddt(V(gin, b1));
        I(b1, e1) <+ c_b1_e1 * ddt(V(b1, e1));
        I(c2, rfout) <+ c_c2_rfout * ddt(V(c2, rfout));
        I(vcas, nd) <+ c_vcas_nd * ddt(V(vcas, nd));
        I(b1, x) <+ c_b1_x * ddt(V(b1, x));
        I(e1, x) <+ c_e1_x * ddt(V(e1, x));
        I(c2, x) <+ c_x_c2 * ddt(V(c2, x));
        I(gin, e1) <+ c_gin_e1 * ddt(V(gin, e1));
        I(vcas, x) <+ c_x_vcas * ddt(V(vcas, x));
        I(e1, vcas) <+ c_e1_vcas * ddt(V(e1, vcas));
        I(c2, vcas) <+ c_c2_vcas * ddt(V(c2, vcas));
        I(c2, nd) <+ c_c2_nd * ddt(V(c2, nd));
        I(c2, vld) <+ c_c2_vld * ddt(V(c2, vld));
        I(vcas, vld) <+ c_vcas_vld * ddt(V(vcas, vld));
        I(nd, gnd) <+ V(nd, gnd) / r_nd;

        // bias feeds
        if (bias_network) begin
            I(b1, vb1) <+ V(b1, vb1) / r_b1_vb1;
            I(vb1, gnd) <+ g_mirror * V(vb1, gnd) + c_mirror * ddt(V(vb1, gnd));
            I(vcas, gnd) <+ g_generator * V(vcas, gnd) + c_generator * ddt(V(vcas, gnd));
            V(loop_branch) <+ l_loop * ddt(I(loop_branch));
            I(loop_mid, gnd) <+ V(loop_mid, gnd) / r_loop;
        end else begin
            V(b1_choke) <+ choke * ddt(I(b1_choke));
            V(vcas_choke) <+ choke * ddt(I(vcas_choke));
            I(vb1, gnd) <+ V(vb1, gnd) * 1e-3;
            I(loop_mid, gnd) <+ V(loop_mid, gnd) * 1e-3;
        end

        // Q1: transfer current, base current, charges, avalanche
        vbe = V(b1, e1_int);
        vcb = V(x, b1);
        heat = self_heating ? V(heat1, gnd) : 0;
        if (exponential)
            it = ic1 * (limexp(vbe / (nf * vt) + heat) - 1);
        else
            it = ic1 * (vbe / (nf * vt) + heat);
        ib = it / beta1;
        qbe = cje * (vbe + 0.5 * kje * vbe * vbe) + tf * it;
        if (cbc_charge)
            qbc = qbc_total(vcb1 + vcb, cbc_fixed, cbc_junction, phi_c, m_c)
                    - qbc_total(vcb1, cbc_fixed, cbc_junction, phi_c, m_c);
        else
            qbc = (cbc_fixed + cbc_junction * pow(1 + vcb1 / phi_c, -m_c)) * vcb;
        if (avalanche)
            iavl = multiplication(vcb1 + vcb, avl_a, avl_b, phi_c, m_c) * (ic1 + it)
                    - multiplication(vcb1, avl_a, avl_b, phi_c, m_c) * ic1;
        else
            iavl = 0;
        I(x, e1_int) <+ it;
        I(b1, e1_int) <+ ib + ddt(qbe);
        I(x, b1) <+ ddt(qbc) + iavl;
        I(e1_int, e1) <+ V(e1_int, e1) / max(re, 1e-6);

        // Q2: common base, the same terms at its own operating point
        vbe2 = V(vcas, x_int);
        vcb2x = V(c2, vcas);
        heat2x = self_heating ? V(heat2, gnd) : 0;
        if (exponential)
            it2 = ic2 * (limexp(vbe2 / (nf * vt) + heat2x) - 1);
        else
            it2 = ic2 * (vbe2 / (nf * vt) + heat2x);
        ib2 = it2 / beta2;
        qbe2 = cje * (vbe2 + 0.5 * kje * vbe2 * vbe2) + tf * it2;
        if (cbc_charge)
            qbc2 = qbc_total(vcb2 + vcb2x, cbc_fixed, cbc_junction, phi_c, m_c)
                    - qbc_total(vcb2, cbc_fixed, cbc_junction, phi_c, m_c);
        else
            qbc2 = (cbc_fixed + cbc_junction * pow(1 + vcb2 / phi_c, -m_c)) * vcb2x;
        if (avalanche)
            iavl2 = multiplication(vcb2 + vcb2x, avl_a, avl_b, phi_c, m_c) * (ic2 + it2)
                    - multiplication(vcb2, avl_a, avl_b, phi_c, m_c) * ic2;
        else
            iavl2 = 0;
        I(c2, x_int) <+ it2;
        I(vcas, x_int) <+ ib2 + ddt(qbe2);
        I(c2, vcas) <+ ddt(qbc2) + iavl2;
        I(x_int, x) <+ V(x_int, x) / max(re, 1e-6);

        // Thermal nodes carry the shift of ln(Ic), driven by the power
        // dissipated above the operating point's.
        I(heat1, gnd) <+ V(heat1, gnd) / max(thermal_gain, 1e-12)
                + thermal_time / max(thermal_gain, 1e-12) * ddt(V(heat1, gnd));
        I(heat1, gnd) <+ -((ic1 + it) * (vbe1 + vcb1 + V(x, e1_int)) - ic1 * (vbe1 + vcb1));
        I(heat2, gnd) <+ V(heat2, gnd) / max(thermal_gain, 1e-12)
                + thermal_time / max(thermal_gain, 1e-12) * ddt(V(heat2, gnd));
        I(heat2, gnd) <+ -((ic2 + it2) * (vce2 + V(c2, x_int)) - ic2 * vce2);

        // collector-substrate junctions
        I(x, gnd) <+ ccs1 * ddt(V(x, gnd));
        I(c2, gnd) <+ ccs2 * ddt(V(c2, gnd));

        // cascode VCE, absolute, for the peak
        V(vce, gnd) <+ vce2 + V(c2, x);
    end
endmodule

// One pseudo-resistor segment: two groups of unit pfets back to back, gates at m - vref
`include "constants.vams"
`include "disciplines.vams"

module pr_section(a, b, bias, vss);
    inout a, b, bias, vss;
    electrical a, b, bias, vss;
    electrical m;

    // bias carries Ibias in pA as a voltage and draws no current

    // channel, fitted at 27 C
    parameter real ratio = 0.04 from (0:inf);     // group over P_REF specific current
    parameter real slope = 1.5 from [1:inf);      // weak-inversion slope factor

    // drawn group: units in series from the outer terminal (its well) to m
    parameter integer group_units = 3 from [1:inf);
    parameter real inner_area_um2 = 0.0 from [0:inf);       // one shared inner diffusion
    parameter real inner_perimeter_um = 0.0 from [0:inf);   // gate edges excluded
    parameter real end_area_um2 = 0.0 from [0:inf);         // the diffusion at m
    parameter real end_perimeter_um = 0.0 from [0:inf);

    // kit pfet junction, BSIM4 with tempmod 0
    parameter real jss_a_per_um2 = 0.0 from [0:inf);
    parameter real jsws_a_per_um = 0.0 from [0:inf);
    parameter real njs = 1.0 from (0:inf);
    parameter real xtis = 3.0;
    parameter real tnom_c = 27.0;

    // kit n-well diode (ngspice diode, tlev 0)
    parameter real js_well_a_per_um2 = 0.0 from [0:inf);
    parameter real jsw_well_a_per_um = 0.0 from [0:inf);
    parameter real n_well = 1.0 from (0:inf);
    parameter real ns_well = 1.0 from (0:inf);
    parameter real eg_well_ev = 1.11 from (0:inf);
    parameter real xti_well = 3.0;
    parameter real tref_well_c = 27.0;

    // this section's share of the n-wells at its outer terminals
    parameter real well_a_area_um2 = 0.0 from [0:inf);
    parameter real well_a_perimeter_um = 0.0 from [0:inf);
    parameter real well_b_area_um2 = 0.0 from [0:inf);
    parameter real well_b_perimeter_um = 0.0 from [0:inf);

    // P_REF's well at vref and its drains at vss
    parameter real ref_well_area_um2 = 0.0 from [0:inf);
    parameter real ref_well_perimeter_um = 0.0 from [0:inf);
    parameter real ref_drain_area_um2 = 0.0 from [0:inf);
    parameter real ref_drain_perimeter_um = 0.0 from [0:inf);

    // capacitances (F): wells to substrate, m to ground, inner diffusions to the outer wells
    parameter real c_a = 0.0 from [0:inf);
    parameter real c_b = 0.0 from [0:inf);
    parameter real c_m = 0.0 from [0:inf);
    parameter real c_am = 0.0 from [0:inf);
    parameter real c_bm = 0.0 from [0:inf);

    // exp, continued as a straight line far beyond the operating range, for Newton's early steps
    // (limexp is not allowed inside the diffusions' loop)
    analog function real soft_exp;
        input x;
        real x;
        begin
            if (x < 40.0)
                soft_exp = exp(x);
            else
                soft_exp = exp(40.0) * (x - 39.0);
        end
    endfunction

    real phi_t, temp_k, nominal_k, reference_k, gap, gap_nominal;
    real pfet_scale, bottom_scale, side_scale;
    real is_inner, is_end, ref_leak, channel;
    real v_a, v_b, i_a, i_b, fraction;
    integer k;

    analog begin
        phi_t = $vt;
        temp_k = $temperature;

        // p+ junction saturation current, BSIM4 band gap and tnom
        nominal_k = tnom_c + `P_CELSIUS0;
        gap = 1.16 - 7.02e-4 * temp_k * temp_k / (temp_k + 1108.0);
        gap_nominal = 1.16 - 7.02e-4 * nominal_k * nominal_k / (nominal_k + 1108.0);
        pfet_scale = exp((gap_nominal / $vt(nominal_k) - gap / phi_t + xtis * ln(temp_k / nominal_k)) / njs);
        is_inner = (jss_a_per_um2 * inner_area_um2 + jsws_a_per_um * inner_perimeter_um) * pfet_scale;
        is_end = (jss_a_per_um2 * end_area_um2 + jsws_a_per_um * end_perimeter_um) * pfet_scale;

        // n-well saturation current, bottom and sidewall with their own emission coefficients
        reference_k = tref_well_c + `P_CELSIUS0;
        bottom_scale = exp((temp_k / reference_k - 1) * eg_well_ev / (n_well * phi_t))
                       * pow(temp_k / reference_k, xti_well / n_well);
        side_scale = exp((temp_k / reference_k - 1) * eg_well_ev / (ns_well * phi_t))
                     * pow(temp_k / reference_k, xti_well / ns_well);

        // P_REF's channel takes Ibias less its own saturated junctions
        ref_leak = js_well_a_per_um2 * ref_well_area_um2 * bottom_scale
                   + jsw_well_a_per_um * ref_well_perimeter_um * side_scale
                   + (jss_a_per_um2 * ref_drain_area_um2 + jsws_a_per_um * ref_drain_perimeter_um) * pfet_scale;
        channel = ratio * (1e-12 * V(bias) - ref_leak);

        // Each group's well is at its outer terminal and its drop v runs from there to m. The
        // channel conducts channel * (1 - exp(-v/phi_t)) and its gate drive grows with v. A
        // diffusion at k/group_units of the way sees that share of v and passes that share of its
        // current on to the terminals.
        v_a = V(a, m);
        v_b = V(b, m);
        i_a = channel * limexp(v_a / (slope * phi_t)) * (1 - limexp(-v_a / phi_t))
              + is_end * (1 - limexp(-v_a / (njs * phi_t)));
        i_b = channel * limexp(v_b / (slope * phi_t)) * (1 - limexp(-v_b / phi_t))
              + is_end * (1 - limexp(-v_b / (njs * phi_t)));
        for (k = 1; k < group_units; k = k + 1) begin
            fraction = k * 1.0 / group_units;
            i_a = i_a + fraction * is_inner * (1 - soft_exp(-fraction * v_a / (njs * phi_t)));
            i_b = i_b + fraction * is_inner * (1 - soft_exp(-fraction * v_b / (njs * phi_t)));
        end
        I(a, m) <+ i_a;
        I(b, m) <+ i_b;

        // n-well to substrate at the outer terminals, reverse biased
        I(a, vss) <+ js_well_a_per_um2 * well_a_area_um2 * bottom_scale * (1 - limexp(-V(a, vss) / (n_well * phi_t)))
                     + jsw_well_a_per_um * well_a_perimeter_um * side_scale * (1 - limexp(-V(a, vss) / (ns_well * phi_t)));
        I(b, vss) <+ js_well_a_per_um2 * well_b_area_um2 * bottom_scale * (1 - limexp(-V(b, vss) / (n_well * phi_t)))
                     + jsw_well_a_per_um * well_b_perimeter_um * side_scale * (1 - limexp(-V(b, vss) / (ns_well * phi_t)));

        I(a, vss) <+ c_a * ddt(V(a, vss));
        I(b, vss) <+ c_b * ddt(V(b, vss));
        I(m, vss) <+ c_m * ddt(V(m, vss));
        I(a, m) <+ c_am * ddt(V(a, m));
        I(b, m) <+ c_bm * ddt(V(b, m));
    end
endmodule

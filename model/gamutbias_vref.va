// -----------------------------------------------------------------------------
// gamutbias_vref.va    V_REF of one lambda code over temperature
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module gamutbias_vref(vrefp, vrefn, vptat, vss);
    inout vrefp, vrefn, vptat, vss;
    electrical vrefp, vrefn, vptat, vss;

    // Code
    parameter integer side  = 1       from [-1:1] exclude 0;  // +1 P ladder, -1 N ladder
    parameter real    tap   = 100.5e3 from [0:inf);           // tap height at 27 C, ohm
    parameter real    r_top = 8.0e6   from (0:inf);           // R_top with its switch at 27 C, ohm

    // PTAT core
    parameter real r2_over_r1 = 2.0;                          // vptat = (R2/R1) dVBE
    parameter real ln_ratio   = 2.0794 from (0:inf);          // ln of the emitter density ratio
    parameter real xti_split  = 0.0;                          // XTI of the unit less that of the eight
    parameter real v_offset   = 0.0;                          // residual offset across R1, V

    // Copies of the core current at 27 C
    parameter real i_p27 = 100e-9 from (0:inf);               // P chain
    parameter real i_n27 = 100e-9 from (0:inf);               // N chain
    parameter real i_d27 = 150e-9 from (0:inf);               // DTMOST feed

    // res_high_po
    parameter real r_p_side = 1383e3 from (0:inf);            // R_P and the P ladder at 27 C
    parameter real r_n_side = 325e3  from (0:inf);            // N ladder at 27 C
    parameter real res_tc1  = 0.0;
    parameter real res_tc2  = 0.0;

    // DTMOST
    parameter real vct_27   = 0.383  from (0:inf);            // V_CT at 27 C and i_dtm27
    parameter real i_dtm27  = 100e-9 from (0:inf);
    parameter real vct_g0   = 1.0;                            // V_CT extrapolated to 0 K
    parameter real vct_eta  = 0.0;                            // curvature, in units of kT/q
    parameter real n_dtm    = 1.3    from (0:inf);            // slope factor

    localparam real t_nom = 300.15;

    real t, ut, ut_nom, stretch, dvbe, dvbe_nom, scale;
    real i_p, i_n, i_d, i_chain, height, top, v_ct, i_div, i_dtm;
    integer pass;

    analog begin
        t       = $temperature;
        ut      = `P_K * t / `P_Q;
        ut_nom  = `P_K * t_nom / `P_Q;
        stretch = 1.0 + res_tc1 * (t - t_nom) + res_tc2 * (t - t_nom) * (t - t_nom);

        // Core
        dvbe     = ut * (ln_ratio + xti_split * ln(t / t_nom)) + v_offset;
        dvbe_nom = ut_nom * ln_ratio + v_offset;
        scale    = dvbe / dvbe_nom / stretch;

        i_p = i_p27 * scale;
        i_n = i_n27 * scale;
        i_d = i_d27 * scale;

        // Loaded summing network
        // I_div = (V_CT - I h)/(R_top + h), with V_CT taken at what the
        // DTMOST keeps of I_D. Four passes settle it well below a microvolt.
        i_chain = (side > 0) ? i_p : i_n;
        height  = tap * stretch;
        top     = r_top * stretch;
        i_div   = 0.0;
        for (pass = 0; pass < 4; pass = pass + 1) begin
            i_dtm = max(i_d - i_div, 1e-3 * i_d);
            v_ct  = vct_g0 - (vct_g0 - vct_27) * t / t_nom - vct_eta * ut * ln(t / t_nom)
                    + n_dtm * ut * ln(i_dtm / (i_dtm27 * t / t_nom));
            i_div = (v_ct - i_chain * height) / (top + height);
        end

        V(vrefp, vss) <+ i_p * r_p_side * stretch + ((side > 0) ? i_div * height : 0.0);
        V(vrefn, vss) <+ i_n * r_n_side * stretch + ((side < 0) ? i_div * height : 0.0);
        V(vptat, vss) <+ r2_over_r1 * dvbe;
    end
endmodule

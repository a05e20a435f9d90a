// =============================================================================
// mysardrive_amp.va    fully differential macromodel of the driver core
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module mysardrive_amp(vdd, vss, sump, sumn, outp, outn, sensep, sensen, spd);
    inout vdd, vss, sump, sumn, outp, outn, sensep, sensen, spd;
    electrical vdd, vss, sump, sumn, outp, outn, sensep, sensen, spd;
    electrical x, w, cm, hvdd, hvss, pvdd, pvss;

    // -------------------------------------------------------------------------
    // Parameters, fast and slow mode
    // -------------------------------------------------------------------------
    // a0       open-loop differential DC gain
    // gbw      open-loop gain-bandwidth product, Hz
    // fp2      non-dominant pole, Hz
    // fz       nulling zero, Hz (negative: right half plane)
    // ro       output resistance per side, ohm
    // sr       differential output slew rate, V/s
    // vsw      differential output swing, V
    // c3       third-order coefficient of the output, 1/V^2
    // fcm      common-mode loop unity-gain frequency, Hz
    // kvdd     input-referred VDD coupling at low frequency, V/V
    // fzvdd    zero of the VDD coupling, Hz (negative: right half plane)
    // fpvdd    pole of the VDD coupling, Hz
    // kvss, fzvss, fpvss    the same for ground
    parameter real a0_fast    = 2.0e4   from (1:inf);
    parameter real gbw_fast   = 50e6    from (0:inf);
    parameter real fp2_fast   = 150e6   from (0:inf);
    parameter real fz_fast    = 1e12;
    parameter real ro_fast    = 150     from (0:inf);
    parameter real sr_fast    = 100e6   from (0:inf);
    parameter real vsw_fast   = 2.5     from (0:inf);
    parameter real c3_fast    = 0;
    parameter real fcm_fast   = 20e6    from (0:inf);
    parameter real kvdd_fast  = 0;
    parameter real fzvdd_fast = 1e6;
    parameter real fpvdd_fast = 1e9     from (0:inf);
    parameter real kvss_fast  = 0;
    parameter real fzvss_fast = 1e6;
    parameter real fpvss_fast = 1e9     from (0:inf);

    parameter real a0_slow    = 2.0e4   from (1:inf);
    parameter real gbw_slow   = 15e6    from (0:inf);
    parameter real fp2_slow   = 50e6    from (0:inf);
    parameter real fz_slow    = 1e12;
    parameter real ro_slow    = 500     from (0:inf);
    parameter real sr_slow    = 25e6    from (0:inf);
    parameter real vsw_slow   = 2.5     from (0:inf);
    parameter real c3_slow    = 0;
    parameter real fcm_slow   = 5e6     from (0:inf);
    parameter real kvdd_slow  = 0;
    parameter real fzvdd_slow = 1e6;
    parameter real fpvdd_slow = 1e9     from (0:inf);
    parameter real kvss_slow  = 0;
    parameter real fzvss_slow = 1e6;
    parameter real fpvss_slow = 1e9     from (0:inf);

    // unit capacitance of the internal states, supply high-pass
    parameter real cstate = 1e-12;
    parameter real fhp    = 1.0     from (0:inf);
    parameter real ghp    = 1e-3    from (0:inf);

    real fast, a0, gbw, fp2, fz, ro, sr, vsw, c3, fcm;
    real kvdd, fzvdd, fpvdd, kvss, fzvss, fpvss;
    real gm, vlim, r1, r2, y, vod, vid, bend;
    real svdd, svss, evdd, evss, xlim;

    // linear up to about half the limit, then a sharp knee
    analog function real softclip;
        input u, limit, order;
        real u, limit, order;
        softclip = u / pow(1 + pow(abs(u) / limit, order), 1 / order);
    endfunction

    analog begin
        // Mode, from the VDD-domain speed line. Zeros blend as 1/f, so a zero
        // that changes side between the modes passes through infinity, not 0.
        fast = 0.5 * (1 + tanh(20 * (V(spd, vss) / max(V(vdd, vss), 0.1) - 0.5)));
        a0    = a0_slow    + fast * (a0_fast    - a0_slow);
        gbw   = gbw_slow   + fast * (gbw_fast   - gbw_slow);
        fp2   = fp2_slow   + fast * (fp2_fast   - fp2_slow);
        fz    = 1 / (1 / fz_slow + fast * (1 / fz_fast - 1 / fz_slow));
        ro    = ro_slow    + fast * (ro_fast    - ro_slow);
        sr    = sr_slow    + fast * (sr_fast    - sr_slow);
        vsw   = vsw_slow   + fast * (vsw_fast   - vsw_slow);
        c3    = c3_slow    + fast * (c3_fast    - c3_slow);
        fcm   = fcm_slow   + fast * (fcm_fast   - fcm_slow);
        kvdd  = kvdd_slow  + fast * (kvdd_fast  - kvdd_slow);
        fzvdd = 1 / (1 / fzvdd_slow + fast * (1 / fzvdd_fast - 1 / fzvdd_slow));
        fpvdd = fpvdd_slow + fast * (fpvdd_fast - fpvdd_slow);
        kvss  = kvss_slow  + fast * (kvss_fast  - kvss_slow);
        fzvss = 1 / (1 / fzvss_slow + fast * (1 / fzvss_fast - 1 / fzvss_slow));
        fpvss = fpvss_slow + fast * (fpvss_fast - fpvss_slow);

        // Supply coupling: high-passed supplies through a zero and a pole.
        // The high-pass nodes sit on 1 mS so that a solver's node shunt
        // (1 pS) cannot leave a DC part of the supply on them.
        I(hvdd) <+ ghp / (2 * `M_PI * fhp) * ddt(V(hvdd)) - (V(vdd) - V(hvdd)) * ghp;
        I(hvss) <+ ghp / (2 * `M_PI * fhp) * ddt(V(hvss)) - (V(vss) - V(hvss)) * ghp;
        svdd = V(vdd) - V(hvdd);
        svss = V(vss) - V(hvss);
        I(pvdd) <+ cstate * ddt(V(pvdd)) - (svdd - V(pvdd)) * 2 * `M_PI * fpvdd * cstate;
        I(pvss) <+ cstate * ddt(V(pvss)) - (svss - V(pvss)) * 2 * `M_PI * fpvss * cstate;
        evdd = kvdd * (V(pvdd) + fpvdd / fzvdd * (svdd - V(pvdd)));
        evss = kvss * (V(pvss) + fpvss / fzvss * (svss - V(pvss)));
        vid = V(sump, sumn) + evdd + evss;

        // input stage into the dominant pole. The slew comes from a current
        // limit behind a linear transconductance, as in the transistors,
        // whose 1 MHz distortion a tanh pair overstates by some 15 dB.
        gm = 2 * `M_PI * gbw * cstate;
        vlim = sr / (2 * `M_PI * gbw);
        r1 = a0 / gm;
        xlim = 1.5 * vsw;
        I(x) <+ -gm * softclip(vid, vlim, 4) + V(x) / r1 + cstate * ddt(V(x))
                + 1e-3 * (V(x) - softclip(V(x), xlim, 8));

        // non-dominant pole and nulling zero
        r2 = 1 / (2 * `M_PI * fp2 * cstate);
        I(w) <+ (V(w) - V(x)) / r2 + cstate * ddt(V(w));
        y = V(w) + fp2 / fz * (V(x) - V(w));

        // Third-order term and swing, inverting from SUMP to OUTP. The term
        // is y (1 + 2 |c3| y^2)^(-+1/2), which is y - c3 y^3 near zero and
        // stays monotonic at any swing, where a plain cubic folds back.
        bend = y * pow(1 + 2 * abs(c3) * y * y, c3 >= 0 ? -0.5 : 0.5);
        vod = -softclip(bend, vsw, 8);

        // common-mode loop on the sense pins, to the supplies' midpoint
        I(cm) <+ -2 * `M_PI * fcm * cstate * ((V(vdd) + V(vss)) / 2
                 - (V(sensep) + V(sensen)) / 2) + cstate * ddt(V(cm));

        // outputs behind the output resistance
        I(outp) <+ (V(outp) - V(cm) - vod / 2) / ro;
        I(outn) <+ (V(outn) - V(cm) + vod / 2) / ro;
    end
endmodule

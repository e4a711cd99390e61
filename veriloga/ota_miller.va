// ==============================================================================
//  ota_miller.va    Behavioural model of the fully differential Miller OTA
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ota_miller_va(inp, inn, outp, outn, vcm, cms, cmi, ibias, vdd, vss);
    inout inp, inn, outp, outn, vcm, cms, cmi, ibias, vdd, vss;
    electrical inp, inn, outp, outn, vcm, cms, cmi, ibias, vdd, vss;
    electrical noise_in, pole1, pole2, cm1, cm2;

    // differential gain, poles and zero
    parameter real gain        = 1000   from (0:inf);
    parameter real pole1_hz    = 1e4    from (0:inf);
    parameter real pole2_hz    = 1e9    from (0:inf);
    parameter real zero_tau    = 0;
    // common-mode loop to vcm
    parameter real cm_gain     = 1000   from (0:inf);
    parameter real cm_pole1_hz = 1e4    from (0:inf);
    parameter real cm_pole2_hz = 1e9    from (0:inf);
    parameter real cm_zero_tau = 0;
    // input capacitance, each input to vss
    parameter real cin         = 0      from [0:inf);
    // output swing: each output stays this far inside its rail
    parameter real margin_low  = 0.1    from [0:inf);
    parameter real margin_high = 0.1    from [0:inf);
    // input-referred differential noise, V^2/Hz, flicker at 1 Hz
    parameter real noise_white   = 0    from [0:inf);
    parameter real noise_flicker = 0    from [0:inf);
    parameter real flicker_exp   = 1    from (0:3);
    // input offset
    parameter real offset      = 0;
    // current from vdd, bias reference excluded
    parameter real supply      = 0      from [0:inf);
    // output resistance, bias input and sense node
    parameter real rout        = 10     from (0:inf);
    parameter real rbias       = 60e3   from (0:inf);
    parameter real rsense      = 1e3    from (0:inf);
    parameter real csense      = 1e-15  from [0:inf);
    // corner of the smooth output limit
    parameter real knee        = 0.01   from (0:inf);

    real tau1, tau2, cm_tau1, cm_tau2, vdiff, vcom, high, low, wanted_p, wanted_n;

    // ln(1 + exp(x)), taken as x where exp would overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real limited;
        input x, low, high, knee;
        real x, low, high, knee;
        begin
            limited = x - knee * softplus((x - high) / knee)
                        + knee * softplus((low - x) / knee);
        end
    endfunction

    analog begin
        tau1    = 1 / (`M_TWO_PI * pole1_hz);
        tau2    = 1 / (`M_TWO_PI * pole2_hz);
        cm_tau1 = 1 / (`M_TWO_PI * cm_pole1_hz);
        cm_tau2 = 1 / (`M_TWO_PI * cm_pole2_hz);

        // input noise across a 1 ohm node
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(noise_white, "white");
        I(noise_in) <+ flicker_noise(noise_flicker, flicker_exp, "flicker");

        // differential path: dominant pole, then second pole with the zero
        I(pole1) <+ V(pole1) + tau1 * ddt(V(pole1))
                    - gain * (V(inp, inn) + offset + V(noise_in));
        I(pole2) <+ V(pole2) + tau2 * ddt(V(pole2))
                    - V(pole1) - zero_tau * ddt(V(pole1));

        // common-mode loop: the error at cmi against vcm
        I(cm1) <+ V(cm1) + cm_tau1 * ddt(V(cm1)) + cm_gain * V(cmi, vcm);
        I(cm2) <+ V(cm2) + cm_tau2 * ddt(V(cm2))
                  - V(cm1) - cm_zero_tau * ddt(V(cm1));

        // Outputs limited inside the rails. The difference is limited to the
        // full swing first, as stage one limits it, so that the common-mode
        // loop needs no more than the swing to hold the other output.
        low   = margin_low;
        high  = V(vdd, vss) - margin_high;
        vdiff = limited(V(pole2), low - high, high - low, knee);
        vcom  = V(vcm, vss) + V(cm2);
        wanted_p = limited(vcom + vdiff / 2, low, high, knee);
        wanted_n = limited(vcom - vdiff / 2, low, high, knee);
        I(outp, vss) <+ (V(outp, vss) - wanted_p) / rout;
        I(outn, vss) <+ (V(outn, vss) - wanted_n) / rout;

        // sense midpoint, sense input and bias input
        I(cms, vss) <+ (V(cms, vss) - (wanted_p + wanted_n) / 2) / rsense;
        I(cmi, vss) <+ csense * ddt(V(cmi, vss));
        I(ibias, vss) <+ V(ibias, vss) / rbias;

        // inputs and supply
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(vdd, vss) <+ supply;
    end
endmodule

`include "disciplines.vams"
`include "constants.vams"

module bitreg_model(vin, vout, vss, trim0, trim1, trim2, trim3);
    inout vin, vout, vss;
    input trim0, trim1, trim2, trim3;
    electrical vin, vout, vss, trim0, trim1, trim2, trim3;
    electrical ref, lp, ss, x, ea, rc, pg;

    // reference and soft start
    parameter real vref = 1.224 from (0:inf);
    parameter real vin_on = 0.7972 from (0:inf);
    parameter real tau_ref = 4.339e-06 from (0:inf);
    parameter real tau_ss = 8.095e-06 from (0:inf);

    // supply paths of the reference and the soft start: vref's dc slope, its
    // kick through one pole, taken apart for falling and rising supply, and
    // the direct coupling into ss
    parameter real vin_fit = 3.3 from (0:inf);
    parameter real vref_vin = 0.0002728;
    parameter real tau_vref_fall = -1.483e-07;
    parameter real tau_vref_rise = -1.699e-07;
    parameter real tau_vref_pole = 5.495e-07 from (0:inf);
    parameter real ss_vin = 0.001893;

    // error amplifier: transconductance with one pole, saturation, output
    // conductance and capacitance split between vin and vss, and the rz-cc
    // network to vin
    parameter real gm_ea = 7.205e-05 from (0:inf);
    parameter real isat_ea = 7.234e-06 from (0:inf);
    parameter real f_ea = 8.159e+06 from (0:inf);
    parameter real go_vss = -2.436e-08;
    parameter real go_vin = 4.272e-08;
    parameter real ea_mid = 0.841;
    parameter real ea_low = 0.05;
    parameter real ea_high = 0.05;
    parameter real rz = 2.349e+05 from (0:inf);
    parameter real cc = 2.617e-10 from (0:inf);
    parameter real cea_vss = -1.288e-14;
    parameter real cea_vin = 1.007e-13;

    // pmos follower: bias source from vin, pull-down by its own law, with its
    // drain conductance as a shift of the gate drive against pg - pg_fit
    parameter real ibias_sf = 5.353e-05 from (0:inf);
    parameter real go_sf = 1.702e-06 from [0:inf);
    parameter real ispec_sf = 1.483e-05 from (0:inf);
    parameter real vt_sf = 0.876;
    parameter real n_sf = 1.29 from (0:inf);
    parameter real sigma_sf = 0.01975;
    parameter real pg_fit = 2.504;
    parameter real cpg_vin = 5.553e-12 from (0:inf);
    parameter real cpg_vss = 1.952e-12;

    // pass array, source only
    parameter real ispec_pass = 0.005116 from (0:inf);
    parameter real vt_pass = 0.972;
    parameter real n_pass = 1.79 from (0:inf);
    parameter real lambda_pass = 0.338 from [0:inf);

    // divider: vout over fb at the mid code, relative step per code
    parameter real ratio = 1.47 from (0:inf);
    parameter real step = 0.006142;
    parameter real rdiv = 1.892e+05 from (0:inf);
    parameter real vth_trim = 0.9;

    real code, fb, i_ota, i_sink, i_source, i_sf, i_pass, on, kick, tau_kick, line;

    // interpolated long-channel law, weak to strong inversion
    analog function real ekv;
        input vov, ispec, n, phit;
        real vov, ispec, n, phit, u;
        begin
            u = vov / (2 * n * phit);
            if (u > 40)
                ekv = ispec * u * u;
            else
                ekv = ispec * pow(ln(1 + exp(u)), 2);
        end
    endfunction

    analog function real level;
        input v, vth;
        real v, vth;
        begin
            level = 0.5 * (1 + tanh((v - vth) / 0.02));
        end
    endfunction

    // smooth 0 to 1 as the headroom u opens
    analog function real room;
        input u;
        real u;
        begin
            room = 0.5 * (1 + tanh(u / 0.05));
        end
    endfunction

    analog begin
        // reference with its start-up lag, then the soft start
        on = 0.5 * (1 + tanh((V(vin, vss) - vin_on) / 0.1));
        I(ref, vss) <+ V(ref, vss) - vref * on;
        I(ref, vss) <+ ddt(tau_ref * V(ref, vss));

        // supply paths into ss; the kick's time constant moves between its
        // falling and rising values over 10 mV of the high-passed supply
        I(lp, vss) <+ V(lp, vss) - V(vin, vss);
        I(lp, vss) <+ ddt(tau_vref_pole * V(lp, vss));
        kick = V(vin, vss) - V(lp, vss);
        tau_kick = 0.5 * (tau_vref_rise + tau_vref_fall)
                 + 0.5 * (tau_vref_rise - tau_vref_fall) * tanh(kick / 0.01);
        line = on * (vref_vin * (V(vin, vss) - vin_fit) + tau_kick / tau_vref_pole * kick);
        I(ss, vss) <+ V(ss, vss) - V(ref, vss) - line;
        I(ss, vss) <+ ddt(tau_ss * (V(ss, vss) - ss_vin * V(vin, vss)));

        // divider and trim code
        code = -8 * level(V(trim3, vss), vth_trim) + 4 * level(V(trim2, vss), vth_trim)
             + 2 * level(V(trim1, vss), vth_trim) + level(V(trim0, vss), vth_trim);
        fb = V(vout, vss) / (ratio * (1 + step * code));
        I(vout, vss) <+ V(vout, vss) / rdiv;

        // input stage pole
        I(x, vss) <+ V(x, vss) - (V(ss, vss) - fb);
        I(x, vss) <+ ddt(V(x, vss)) / (`M_TWO_PI * f_ea);

        // ota output: a positive difference sinks current from ea
        i_ota = isat_ea * tanh(gm_ea * V(x, vss) / isat_ea);
        i_sink = 0.5 * (i_ota + abs(i_ota)) * room(V(ea, vss) - ea_low);
        i_source = 0.5 * (abs(i_ota) - i_ota) * room(V(vin, ea) - ea_high);
        I(ea, vss) <+ i_sink;
        I(vin, ea) <+ i_source;
        I(ea, vss) <+ go_vss * (V(ea, vss) - ea_mid);
        I(ea, vin) <+ go_vin * (V(ea, vin) - ea_mid + vin_fit);
        I(ea, vss) <+ ddt(cea_vss * V(ea, vss));
        I(ea, vin) <+ ddt(cea_vin * V(ea, vin));
        I(ea, rc) <+ V(ea, rc) / rz;
        I(rc, vin) <+ ddt(cc * V(rc, vin));

        // follower
        I(vin, pg) <+ (ibias_sf + go_sf * V(vin, pg)) * tanh(V(vin, pg) / 0.1);
        i_sf = ekv(V(pg, ea) - vt_sf + sigma_sf * (V(pg, vss) - pg_fit), ispec_sf, n_sf, $vt);
        I(pg, vss) <+ i_sf;
        I(vin, pg) <+ ddt(cpg_vin * V(vin, pg));
        I(pg, vss) <+ ddt(cpg_vss * V(pg, vss));

        // pass array
        i_pass = ekv(V(vin, pg) - vt_pass, ispec_pass, n_pass, $vt)
               * (1 + lambda_pass * V(vin, vout)) * tanh(max(V(vin, vout), 0) / 0.05);
        I(vin, vout) <+ i_pass;
    end
endmodule

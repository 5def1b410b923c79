`include "disciplines.vams"
`include "constants.vams"

module bitreg_model(vin, vout, vss, trim0, trim1, trim2, trim3);
    inout vin, vout, vss;
    input trim0, trim1, trim2, trim3;
    electrical vin, vout, vss, trim0, trim1, trim2, trim3;
    electrical ref, ss, x, ea, rc, pg;

    // reference and soft start
    parameter real vref = 1.224 from (0:inf);
    parameter real vin_on = 0.7973 from (0:inf);
    parameter real tau_ref = 4.29e-06 from (0:inf);
    parameter real tau_ss = 8.095e-06 from (0:inf);

    // error amplifier: transconductance with one pole, saturation, output
    // conductance about its balance point, and the rz-cc network to vin
    parameter real gm_ea = 7.192e-05 from (0:inf);
    parameter real isat_ea = 7.22e-06 from (0:inf);
    parameter real f_ea = 8.147e+06 from (0:inf);
    parameter real go_ea = 1.833e-08 from [0:inf);
    parameter real ea_mid = 0.8415;
    parameter real ea_low = 0.05;
    parameter real ea_high = 0.05;
    parameter real rz = 234800 from (0:inf);
    parameter real cc = 2.617e-10 from (0:inf);
    parameter real cea = 1.363e-13 from (0:inf);

    // pmos follower: bias source from vin, pull-down by its own law
    parameter real ibias_sf = 5.342e-05 from (0:inf);
    parameter real go_sf = 1.7e-06 from [0:inf);
    parameter real ispec_sf = 1.469e-05 from (0:inf);
    parameter real vt_sf = 0.882;
    parameter real n_sf = 1.26 from (0:inf);
    parameter real cpg = 7.504e-12 from (0:inf);

    // pass array, source only
    parameter real ispec_pass = 0.005116 from (0:inf);
    parameter real vt_pass = 0.972;
    parameter real n_pass = 1.79 from (0:inf);
    parameter real lambda_pass = 0.338 from [0:inf);

    // divider: vout over fb at the mid code, relative step per code
    parameter real ratio = 1.47 from (0:inf);
    parameter real step = 0.006142;
    parameter real rdiv = 189200 from (0:inf);
    parameter real vth_trim = 0.9;

    real code, fb, vd, i_ota, i_sink, i_source, i_sf, i_pass, on;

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
        I(ss, vss) <+ V(ss, vss) - V(ref, vss);
        I(ss, vss) <+ ddt(tau_ss * V(ss, vss));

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
        I(ea, vss) <+ go_ea * (V(ea, vss) - ea_mid);
        I(ea, vss) <+ ddt(cea * V(ea, vss));
        I(ea, rc) <+ V(ea, rc) / rz;
        I(rc, vin) <+ ddt(cc * V(rc, vin));

        // follower
        I(vin, pg) <+ (ibias_sf + go_sf * V(vin, pg)) * tanh(V(vin, pg) / 0.1);
        i_sf = ekv(V(pg, ea) - vt_sf, ispec_sf, n_sf, $vt);
        I(pg, vss) <+ i_sf;
        I(vin, pg) <+ ddt(cpg * V(vin, pg));

        // pass array
        i_pass = ekv(V(vin, pg) - vt_pass, ispec_pass, n_pass, $vt)
               * (1 + lambda_pass * V(vin, vout)) * tanh(max(V(vin, vout), 0) / 0.05);
        I(vin, vout) <+ i_pass;
    end
endmodule

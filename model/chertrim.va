// ------------------------------------------------------------------------------
// chertrim.va    Behavioural model of the trimmed regulator
// ------------------------------------------------------------------------------
// The model bench (benches/commands/model_bench.tcl) takes every parameter from a block
// simulation at the corner it runs at and writes them on a model card. The
// defaults are its figures at tt.

`include "disciplines.vams"
`include "constants.vams"

module chertrim_va(vin, vss, vref, vout, vsense, cal, trim5, trim4, trim3, trim2, trim1, trim0, cmp);
    inout vin, vss, vref, vout, vsense, cal, trim5, trim4, trim3, trim2, trim1, trim0, cmp;
    electrical vin, vss, vref, vout, vsense, cal, trim5, trim4, trim3, trim2, trim1, trim0, cmp;
    electrical amp, eo, drv, miller, gate;

    // smooth ramp max(x, 0) with a corner of width w
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 30)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // ------------------------------------------------------------ error amplifier
    parameter real gm_ea  = 165.46e-6 from (0:inf);  // model_ea.sp, gain over output impedance at 1 Hz
    parameter real ro_ea  = 22.903e6  from (0:inf);  // model_ea.sp, output impedance at drv at 1 Hz
    parameter real c_eo   = 0.51e-15  from [0:inf);  // model_ea.sp, drv admittance at 10 kHz less c_m
    parameter real f_p2   = 20.19e6   from (0:inf);  // model_ea.sp, phase of gain over impedance at 2 MHz
    parameter real i_max  = 12.106e-6 from (0:inf);  // model_ea_limits.sp, drv current with fb 100 mV off
    parameter real v_eo0  = 0.8955;                  // model_ea.sp, drv with the servo holding 5 mA
    parameter real vos    = 0.24494e-3;              // model_ea.sp, fb - vref at code 32
    parameter real v_trip = 1.1889;                  // model_ea_limits.sp, decision trip, eo forced

    // ------------------------------------------------------------ trim
    parameter real lsb    = 0.52681e-3;              // model_ea.sp, fb - vref at codes 31 and 33
    parameter real half   = -0.50039;                // model_ea.sp, spare unit steered in, in LSB

    // ------------------------------------------------------------ follower and pass device
    parameter real c_m    = 10.8e-12  from (0:inf);  // model_pass.sp, drv to vout with the pass device off
    parameter real r_z    = 16e3      from (0:inf);  // model_pass.sp, resistance in series with c_m
    parameter real c_sl   = 7.2e-12   from (0:inf);  // model_pass.sp, vout into the folding node
    parameter real c_ff   = 12.6e-12  from (0:inf);  // model_pass.sp, vin into the folding node
    parameter real a_sf   = 0.874     from (0:inf);  // model_pass.sp, gate over drv at 5 mA
    parameter real v_sf   = -0.050856;               // model_pass.sp, drv - gate at 5 mA
    parameter real v_sfop = 0.89553;                 // model_pass.sp, drv at 5 mA
    parameter real f_sf   = 84.148e6  from (0:inf);  // model_pass.sp, -3 dB of gate over drv at 5 mA
    parameter real i_1    = 0.49998e-3 from (0:inf); // model_pass.sp, low load current
    parameter real vsg_1  = 0.68617   from (0:inf);  // model_pass.sp, source-gate voltage at i_1
    parameter real gm_1   = 7.6773e-3 from (0:inf);  // model_pass.sp, transconductance at i_1
    parameter real gds_1  = 0.92646e-3 from (0:inf); // model_pass.sp, output conductance at i_1
    parameter real i_2    = 4.9999e-3 from (0:inf);  // model_pass.sp, high load current
    parameter real vsg_2  = 0.8526    from (0:inf);  // model_pass.sp, source-gate voltage at i_2
    parameter real gm_2   = 55.395e-3 from (0:inf);  // model_pass.sp, transconductance at i_2
    parameter real gds_2  = 6.9256e-3 from (0:inf);  // model_pass.sp, output conductance at i_2
    parameter real vsd_op = 0.44944   from (0:inf);  // model_pass.sp, source-drain voltage, both points
    parameter real c_out  = 4.41e-12  from (0:inf);  // model_pass.sp, vout admittance at 100 kHz less c_m, pass device off

    // ------------------------------------------------------------ divider
    parameter real k_div  = 0.33333   from (0:1);    // model_divider.sp, fb over vsense
    parameter real r_div  = 270.03e3  from (0:inf);  // model_divider.sp, vsense to vss

    // ------------------------------------------------------------ fixed, not fitted
    // Switch conductances, clamps and logic thresholds are set from the
    // circuit's sizes, not from a block run. The eo to drv switch stays in the
    // loop in regulation, where its pole with c_eo lies near 3 GHz.
    localparam real w_logic = 0.02;      // logic input transition width
    localparam real w_dec   = 0.02;      // decision stage transition width on eo
    localparam real g_sw    = 1e-3;      // eo to drv switch, lvt pair
    localparam real g_hold  = 1e-4;      // drv clamp in calibration
    localparam real v_hold  = 0.55;      // drv held below vin in calibration
    localparam real g_clamp = 1e-3;      // eo swing limit at the rails
    localparam real v_edge  = 0.15;      // eo swing limit from each rail
    localparam real w_edge  = 0.01;      // width of the swing limit
    localparam real r_cmp   = 1e3;       // cmp output resistance
    localparam real g_norm  = 1e-3;      // gate node normalising conductance
    localparam real v_soft  = 0.005;     // pass overdrive smoothing below threshold

    real supply, s_cal, code, vos_code, vfb, vin_amp, i_amp;
    real n_pass, vth_pass, beta_pass, vsg, overdrive, i_channel;
    real m_lambda, lambda, i_pass, gate_target, hi_edge, lo_edge;

    analog begin
        supply = V(vin, vss);

        // logic inputs
        s_cal = 0.5 * (1 + tanh((V(cal, vss) - supply / 2) / w_logic));
        code  = 32 * 0.5 * (1 + tanh((V(trim5, vss) - supply / 2) / w_logic))
              + 16 * 0.5 * (1 + tanh((V(trim4, vss) - supply / 2) / w_logic))
              +  8 * 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / w_logic))
              +  4 * 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / w_logic))
              +  2 * 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / w_logic))
              +  1 * 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / w_logic));

        // offset held by the code
        vos_code = vos + lsb * (code - 32) + half * lsb * s_cal;

        // divider
        I(vsense, vss) <+ V(vsense, vss) / r_div;
        vfb = k_div * V(vsense, vss);

        // amplifier input: fb in regulation, vref on both gates in calibration
        vin_amp = (1 - s_cal) * vfb + s_cal * V(vref, vss) - V(vref, vss) - vos_code;

        // transconductance with its limit, the supply's feed-forward current
        // and the output's slope current, then the folding-node pole
        i_amp = i_max * tanh(gm_ea * vin_amp / i_max);
        I(amp, vss) <+ V(amp, vss) - i_amp - ddt(c_ff * V(vin, vss)) - ddt(c_sl * V(vout, vss));
        I(amp, vss) <+ ddt(V(amp, vss)) / (`M_TWO_PI * f_p2);

        // output node, its swing limit and the decision stage
        hi_edge = supply - v_edge;
        lo_edge = v_edge;
        I(eo, vss) <+ -V(amp, vss);
        I(eo, vss) <+ (V(eo, vss) - v_eo0) / ro_ea;
        I(eo, vss) <+ g_clamp * softplus(V(eo, vss) - hi_edge, w_edge);
        I(eo, vss) <+ -g_clamp * softplus(lo_edge - V(eo, vss), w_edge);
        I(eo, vss) <+ ddt(c_eo * V(eo, vss));
        I(cmp, vss) <+ (V(cmp, vss) - supply * 0.5 * (1 - tanh((V(eo, vss) - v_trip) / w_dec))) / r_cmp;

        // output switch and the calibration hold of drv
        I(eo, drv) <+ g_sw * (1 - s_cal) * V(eo, drv);
        I(drv, vss) <+ g_hold * s_cal * (V(drv, vss) - (supply - v_hold));

        // Miller capacitor and its series resistor
        I(drv, miller) <+ V(drv, miller) / r_z;
        I(miller, vout) <+ ddt(c_m * V(miller, vout));

        // native follower with the pass gate as its load, pulled up in calibration
        gate_target = (1 - s_cal) * (V(drv, vss) - v_sf + (a_sf - 1) * (V(drv, vss) - v_sfop))
                    + s_cal * supply;
        I(gate, vss) <+ g_norm * (V(gate, vss) - gate_target);
        I(gate, vss) <+ ddt(V(gate, vss)) * g_norm / (`M_TWO_PI * f_sf);

        // pass device, a power law through its two operating points
        n_pass    = (vsg_2 - vsg_1) / (i_2 / gm_2 - i_1 / gm_1);
        vth_pass  = vsg_1 - n_pass * i_1 / gm_1;
        beta_pass = i_1 / pow(vsg_1 - vth_pass, n_pass);
        vsg       = V(vin, gate);
        overdrive = softplus(vsg - vth_pass, v_soft);
        i_channel = beta_pass * pow(overdrive, n_pass);

        // output conductance, a power law in current through the same points
        m_lambda = ln((gds_2 / i_2) / (gds_1 / i_1)) / ln(i_2 / i_1);
        lambda   = (gds_1 / i_1) * pow((i_channel + 1e-12) / i_1, m_lambda);
        i_pass   = i_channel * (1 + lambda * (V(vin, vout) - vsd_op));
        I(vin, vout) <+ i_pass;

        // output capacitance of the pass stage, the slope capacitor's included
        I(vout, vss) <+ ddt(c_out * V(vout, vss));
    end
endmodule

// Pixel channel behavioural model
`include "constants.vams"
`include "disciplines.vams"

module channel_model(in, hit, vth, vbl, vcal, inj, b0, b1, b2, b3, en, iref, vdd, vss, out, vthr, vdisc);
    inout in, hit, vth, vbl, vcal, inj, b0, b1, b2, b3, en, iref, vdd, vss, out, vthr, vdisc;
    electrical in, hit, vth, vbl, vcal, inj, b0, b1, b2, b3, en, iref, vdd, vss, out, vthr, vdisc;

    // State nodes, each a voltage whose time derivative is set below
    electrical held_charge, input_lag, csa_signal, leakage, threshold, first_stage, second_stage, boost;

    // Defaults are the typical corner as the model bench fits them, written into this file by
    // make model-defaults from the card of signoff sim signoff/channel.toml model --corner tt

    // Input and leakage servo
    parameter real v_input = 0.5507 from (0:inf);           // V, level at which in is held
    parameter real r_input = 1e3 from (0:inf);              // ohm, impedance that the detector sees
    parameter real tau_leakage = 1e-3 from (0:inf);         // s, servo time constant on the DC input current

    // Charge-sensitive amplifier
    parameter real cf = 4.824e-15 from (0:inf);             // F, feedback capacitance, charge gain 1/cf
    parameter real tau_input = 1.966e-9 from (0:inf);       // s, input node lag
    parameter real tau_rise = 26.09e-9 from (0:inf);        // s, output rise time constant
    parameter real i_reset = 4.83e-9 from (0:inf);          // A, constant reset current
    parameter real v_reset_smooth = 0.1092 from (0:inf);    // V, out swing over which the reset current turns on
    parameter real v_baseline = 1.717e-3;                   // V, out above vbl at rest

    // Injection
    parameter real c_inject = 5.101e-15 from [0:inf);       // F, injection capacitor

    // Threshold and trim DAC
    parameter real r_threshold = 80e3 from (0:inf);         // ohm, R_t from vth to vthr
    parameter real i_lsb = 41.35e-9 from [0:inf);           // A, unit sink current
    parameter real tau_threshold = 160e-9 from (0:inf);     // s, R_t times the vthr filter

    // Discriminator trip
    parameter real v_trip = -2.953e-3;                      // V, trip offset referred to out, set on the 50% point
    parameter real v_hysteresis = 6.071e-3 from [0:inf);    // V, threshold drop while hit is high
    (* type="instance" *) parameter real voffset = 0;       // V, pixel offset referred to out, positive raises the threshold

    // Discriminator delay
    parameter real v_pair = 0.1192 from (0:inf);            // V, overdrive that steers tanh(1) of the tail's difference
    parameter real slew_first = 50.91e6 from (0:inf);       // 1/s, first stage rate in half swings
    parameter real knee_first = 0.7285 from (0:inf);        // first stage output knee, in half swings
    parameter real level_trip = -0.1095 from (-1:1);        // first stage level at which the second stage switches
    parameter real t_second = 2.371e-9 from (0:inf);        // s, second stage and output delay

    // Supply currents
    parameter real i_disc_static = 1.746e-6 from [0:inf);   // A, discriminator at rest, from vdisc
    parameter real i_boost = 2.067e-6 from [0:inf);         // A, K-mirror boost when fully steered
    parameter real v_boost_onset = 0.08261;                 // V, out above vthr at half the boost
    parameter real v_boost_width = 0.02286 from (0:inf);    // V, width of the boost onset
    parameter real tau_boost = 786.5e-9 from (0:inf);       // s, lag of the K mirror
    parameter real i_disc_hit = 174.8e-9 from [0:inf);      // A, second stage pull-up and hysteresis while hit is high
    parameter real i_channel = 5.575e-6 from [0:inf);       // A, CSA, bias and injection from vdd
    parameter real r_reference = 6e6 from (0:inf);          // ohm, iref pin load

    // Logic inputs
    parameter real v_logic = 0.05 from (0:inf);             // V, width of the logic thresholds around vdd/2

    // Scales of the state nodes, which set their currents only
    localparam real g_state = 1e-3;
    localparam real c_state = 1e-9;

    // Switching widths, in state units
    localparam real width_switch = 0.003;
    localparam real width_hit = 0.02;

    real supply, enable, injecting, code;
    real input_current, electrons, injected, reset;
    real difference, drive, switching, level_hit;
    real first_rate, boost_target;

    analog function real logic_level;
        input voltage, supply, width;
        real voltage, supply, width;
        logic_level = (1 + tanh((voltage - supply / 2) / width)) / 2;
    endfunction

    analog begin
        // Read the logic pins
        supply = V(vdd, vss);
        enable = logic_level(V(en, vss), supply, v_logic);
        injecting = logic_level(V(inj, vss), supply, v_logic);
        code = 8 * logic_level(V(b3, vss), supply, v_logic) + 4 * logic_level(V(b2, vss), supply, v_logic)
             + 2 * logic_level(V(b1, vss), supply, v_logic) + logic_level(V(b0, vss), supply, v_logic);

        // Hold the input and remove its DC current
        I(in, vss) <+ (V(in, vss) - v_input) / r_input;
        input_current = (V(in, vss) - v_input) / r_input;
        I(leakage) <+ (V(leakage) - input_current * r_input) / r_input + ddt(tau_leakage / r_input * V(leakage));
        electrons = -(input_current - V(leakage) / r_input);

        // Inject from the bottom plate, at vcal with inj low and at vss with inj high
        injected = -enable * c_inject * ddt((1 - injecting) * V(vcal, vss));

        // Integrate on cf and reset with a constant current
        reset = i_reset * tanh(V(csa_signal) / v_reset_smooth);
        I(held_charge) <+ ddt(cf * V(held_charge)) - (electrons + injected - reset);
        I(input_lag) <+ g_state * (V(input_lag) - V(held_charge) + ddt(tau_input * V(input_lag)));
        I(csa_signal) <+ g_state * (V(csa_signal) - V(input_lag) + ddt(tau_rise * V(csa_signal)));
        V(out, vss) <+ enable * (V(vbl, vss) + v_baseline + V(csa_signal));

        // Lower the threshold by the trim code
        I(threshold) <+ g_state * (V(threshold) - (V(vth, vss) - r_threshold * i_lsb * enable * code)
                                   + ddt(tau_threshold * V(threshold)));
        V(vthr, vss) <+ V(threshold);
        I(vth, vss) <+ enable * 15 * i_lsb;

        // Steer the first stage by the overdrive
        level_hit = (1 + tanh((V(second_stage) - 0.5) / width_hit)) / 2;
        difference = V(out, vss) - V(vthr, vss) - v_trip - voffset + v_hysteresis * level_hit;
        drive = tanh(difference / v_pair);
        first_rate = slew_first * ((1 + drive) / 2 * tanh((1 - V(first_stage)) / knee_first)
                                 - (1 - drive) / 2 * tanh((1 + V(first_stage)) / knee_first));
        I(first_stage) <+ c_state * (ddt(V(first_stage)) - first_rate);

        // Switch the second stage when the first passes its trip level
        // The lag reaches half of its step t_second after the switch
        switching = (1 + tanh((V(first_stage) - level_trip) / width_switch)) / 2;
        I(second_stage) <+ g_state * (V(second_stage) - switching + ddt(t_second / `M_LN2 * V(second_stage)));
        V(hit, vss) <+ enable * supply * level_hit;

        // Boost the tail as out nears and passes vthr
        boost_target = (1 + tanh((V(out, vss) - V(vthr, vss) - v_boost_onset) / v_boost_width)) / 2;
        I(boost) <+ g_state * (V(boost) - boost_target + ddt(tau_boost * V(boost)));

        // Draw the supply currents
        I(vdisc, vss) <+ enable * (i_disc_static + i_boost * V(boost) + i_disc_hit * level_hit);
        I(vdd, vss) <+ enable * i_channel;
        I(iref, vss) <+ enable * V(iref, vss) / r_reference + 1e-12 * V(iref, vss);
    end
endmodule

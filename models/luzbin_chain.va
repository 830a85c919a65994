// ----------------------------------------------------------------------------
// luzbin_chain.va  continuous-time model of the luzbin channel
// ----------------------------------------------------------------------------
// OpenVAF compiles cross, timer, transition and absdelay but simulates them
// wrongly, so every block here is a linear state equation and the
// comparators are tanh stages with a first-order lag.

`include "disciplines.vams"
`include "constants.vams"

module luzbin_chain(in, plate_hi, plate_lo, inject, noise, csa, sh,
                    hit1, hit2, hit3, hit4);
    inout in;
    input plate_hi, plate_lo, inject, noise;
    output csa, sh, hit1, hit2, hit3, hit4;
    electrical in, plate_hi, plate_lo, inject, noise, csa, sh;
    electrical hit1, hit2, hit3, hit4;
    electrical front, rise, shaping, shaping_slope, ota, ota_slope, noise_band;
    electrical state1, state2, state3, state4;

    // ------------------------------------------------------------ CSA
    parameter real feedback_resistance = 20e6     from (0:inf);   // R_f, Ohm
    parameter real feedback_tau        = 2e-6     from (0:inf);   // R_f C_f, s
    parameter real rise_tau            = 1e-9     from (0:inf);   // closed loop, s
    parameter real csa_rest            = 1.0;                     // V

    // ------------------------------------------------------------ injector
    parameter real injection_cap       = 53e-15   from [0:inf);   // F, sensor-referred
    parameter real strobe_width        = 0.05     from (0:inf);   // V, tanh scale

    // ------------------------------------------------------------ shaper
    parameter real shaper_dc_gain      = 0.12     from (0:inf);   // R_i / (R_pz + R_s)
    parameter real zero_tau            = 2e-6     from (0:inf);   // R_pz C_pz, s
    parameter real shaping_tau         = 35e-9    from (0:inf);   // CR-RC pole pair, s
    parameter real shaping_q           = 0.6      from (0:inf);
    parameter real ota_tau             = 3e-9     from (0:inf);   // OTA pole pair, s
    parameter real ota_q               = 0.5      from (0:inf);
    parameter real baseline            = 0.70;                    // V
    parameter real noise_tau           = 40e-9    from (0:inf);   // s

    // ------------------------------------------------------------ comparators
    parameter real threshold1          = 0.67;                    // V, trip centre
    parameter real threshold2          = 0.61;
    parameter real threshold3          = 0.54;
    parameter real threshold4          = 0.45;
    parameter real hysteresis1         = 0.01     from [0:inf);   // V
    parameter real hysteresis2         = 0.01     from [0:inf);
    parameter real hysteresis3         = 0.01     from [0:inf);
    parameter real hysteresis4         = 0.01     from [0:inf);
    parameter real comparator_tau      = 20e-9    from (0:inf);   // delay / ln 2, s
    parameter real comparator_width    = 1e-3     from (0:inf);   // V, tanh scale
    parameter real supply              = 1.8      from (0:inf);   // V

    // ------------------------------------------------------------ offset and trim
    // Each comparator's input offset and its trim move its trip centre, in
    // volts at the comparator input. Code 16 is no trim, and trim_lsb takes
    // either sign, so the model follows whichever way the circuit trims.
    parameter real offset1             = 0.0;                     // V
    parameter real offset2             = 0.0;
    parameter real offset3             = 0.0;
    parameter real offset4             = 0.0;
    parameter integer trim1            = 16       from [0:31];
    parameter integer trim2            = 16       from [0:31];
    parameter integer trim3            = 16       from [0:31];
    parameter integer trim4            = 16       from [0:31];
    parameter real trim_lsb            = 0.0;                     // V per code

    // ------------------------------------------------------------ input
    // `in` is a virtual ground through 1 Ohm, so the current that the bench
    // draws out of it is the signal current.
    parameter real input_resistance    = 1.0      from (0:inf);

    real signal_current, plate, pulse;
    real trip1, trip2, trip3, trip4;

    analog begin
        trip1 = threshold1 + offset1 + (trim1 - 16) * trim_lsb;
        trip2 = threshold2 + offset2 + (trim2 - 16) * trim_lsb;
        trip3 = threshold3 + offset3 + (trim3 - 16) * trim_lsb;
        trip4 = threshold4 + offset4 + (trim4 - 16) * trim_lsb;

        // input and test charge
        plate = V(plate_hi) - (V(plate_hi) - V(plate_lo))
              * 0.5 * (1 + tanh((V(inject) - 0.5 * supply) / strobe_width));
        I(in) <+ V(in) / input_resistance;
        signal_current = -V(in) / input_resistance
                       - injection_cap * ddt(plate);

        // CSA: R_f C_f return, then the closed-loop rise
        I(front) <+ V(front) + ddt(feedback_tau * V(front))
                  - feedback_resistance * signal_current;
        I(rise) <+ V(rise) + ddt(rise_tau * V(rise)) - V(front);
        V(csa) <+ csa_rest + V(rise);

        // The CR and RC poles interact through the OTA's summing node, so
        // they are one pole pair with its own Q, and so is the OTA's loop.
        I(shaping) <+ ddt(shaping_tau * V(shaping)) - V(shaping_slope);
        I(shaping_slope) <+ ddt(shaping_tau * V(shaping_slope)) + V(shaping)
                          + V(shaping_slope) / shaping_q
                          - shaper_dc_gain * V(rise);
        I(ota) <+ ddt(ota_tau * V(ota)) - V(ota_slope);
        I(ota_slope) <+ ddt(ota_tau * V(ota_slope)) + V(ota)
                      + V(ota_slope) / ota_q - V(shaping);

        // The pole-zero network's zero is read from the last pair's slope,
        // since d(ota)/dt = ota_slope / ota_tau. A node that is a pure
        // derivative stalled the time step on trains of test charges.
        pulse = V(ota) + zero_tau * V(ota_slope) / ota_tau;

        // The bench's noise is white sample-and-hold, so it is band-limited
        // here to the shaper's own correlation time before it reaches sh.
        I(noise_band) <+ V(noise_band) + ddt(noise_tau * V(noise_band)) - V(noise);
        V(sh) <+ baseline - pulse + V(noise_band);

        // comparators: hit high while sh is below the trip centre
        I(state1) <+ V(state1) - 0.5 * (1 + tanh((trip1 - V(sh)
                    + hysteresis1 * (V(state1) - 0.5)) / comparator_width))
                    + ddt(comparator_tau * V(state1));
        I(state2) <+ V(state2) - 0.5 * (1 + tanh((trip2 - V(sh)
                    + hysteresis2 * (V(state2) - 0.5)) / comparator_width))
                    + ddt(comparator_tau * V(state2));
        I(state3) <+ V(state3) - 0.5 * (1 + tanh((trip3 - V(sh)
                    + hysteresis3 * (V(state3) - 0.5)) / comparator_width))
                    + ddt(comparator_tau * V(state3));
        I(state4) <+ V(state4) - 0.5 * (1 + tanh((trip4 - V(sh)
                    + hysteresis4 * (V(state4) - 0.5)) / comparator_width))
                    + ddt(comparator_tau * V(state4));
        V(hit1) <+ supply * V(state1);
        V(hit2) <+ supply * V(state2);
        V(hit3) <+ supply * V(state3);
        V(hit4) <+ supply * V(state4);
    end
endmodule

// ---------------------------------------------------------------------------
// dhatu_drive.va  behavioural model of the 60 GHz driver amplifier
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module dhatu_drive(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical first, first_q, second, second_q, envelope;

  // small signal
  parameter real gain_db     = 22.3   from (-inf:inf);  // transducer gain at reference_hz, tnom
  parameter real reference_hz = 60e9  from (0:inf);
  parameter real centre1_hz  = 55e9   from (0:inf);     // staggered resonator pair
  parameter real q1          = 2.0    from (0:inf);
  parameter real centre2_hz  = 65e9   from (0:inf);
  parameter real q2          = 2.0    from (0:inf);
  parameter real r_input     = 100    from (0:inf);     // differential
  parameter real r_output    = 100    from (0:inf);

  // large signal
  parameter real held_limit  = 1.0    from (0:inf);     // open-circuit output limit, bias held
  parameter real knee        = 2.0    from [0.5:20];    // sharpness of the limit
  parameter real bias_lift   = 0.0    from [0:10];      // most the adaptive bias adds, over held_limit
  parameter real bias_tau    = 0.1e-9 from (0:inf);     // adaptive-bias filter
  parameter integer adaptive = 1      from [0:1];       // 0 holds the bias at its trimmed point

  // temperature
  parameter real tnom        = 27     from [-273.15:inf); // C, where gain_db and held_limit hold
  parameter real gain_tc     = 0.0    from (-inf:inf);  // dB/K
  parameter real limit_tc    = 0.0    from (-inf:inf);  // dB/K, of held_limit

  real omega1, omega2, ratio1, ratio2, peak_gain, warm, gain, limit_held, drive;
  real linear, limit;

  analog begin
    omega1 = `M_TWO_PI * centre1_hz;
    omega2 = `M_TWO_PI * centre2_hz;
    ratio1 = reference_hz / centre1_hz;
    ratio2 = reference_hz / centre2_hz;

    // unit-peak resonators, scaled so that the pair passes gain at reference_hz
    peak_gain = sqrt((1 + pow(q1 * (ratio1 - 1 / ratio1), 2))
                     * (1 + pow(q2 * (ratio2 - 1 / ratio2), 2)));
    warm = $temperature - `P_CELSIUS0 - tnom;
    gain = pow(10.0, (gain_db + gain_tc * warm) / 20.0) * peak_gain;
    limit_held = held_limit * pow(10.0, limit_tc * warm / 20.0);
    drive = V(inp, inn);

    // input port
    I(inp, inn) <+ drive / r_input;

    // H(s) = (w/Q) s / (s^2 + (w/Q) s + w^2), twice
    I(first)    <+ ddt(V(first)) / omega1 + V(first) / q1 + V(first_q) - drive / q1;
    I(first_q)  <+ ddt(V(first_q)) / omega1 - V(first);
    I(second)   <+ ddt(V(second)) / omega2 + V(second) / q2 + V(second_q) - V(first) / q2;
    I(second_q) <+ ddt(V(second_q)) / omega2 - V(second);

    // open-circuit output before limiting, twice the gain into a matched load
    linear = 2.0 * gain * V(second);

    // envelope of the linear output, held by the adaptive bias's filter
    I(envelope) <+ bias_tau * ddt(V(envelope)) + V(envelope) - abs(linear);

    // the limit climbs with the envelope while the bias adapts, up to
    // (1 + bias_lift) held
    limit = limit_held * (1 + adaptive * bias_lift * tanh(V(envelope) / limit_held));

    // output port, Thevenin source behind r_output, the linear output
    // limited smoothly at +-limit
    I(outp, outn) <+ (V(outp, outn)
                      - linear / pow(1.0 + pow(abs(linear) / limit, 2.0 * knee), 0.5 / knee))
                     / r_output;
  end

endmodule

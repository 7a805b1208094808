// ---------------------------------------------------------------------------
// dhatu_drive.va  behavioural model of the 60 GHz driver amplifier
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module dhatu_drive(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical resonant, quadrature, envelope;

  // small signal
  parameter real gain_db     = 22.3   from (-inf:inf);  // transducer gain at centre_hz
  parameter real centre_hz   = 60e9   from (0:inf);
  parameter real q_loaded    = 1.25   from (0:inf);     // centre over 3-dB bandwidth
  parameter real r_input     = 100    from (0:inf);     // differential
  parameter real r_output    = 100    from (0:inf);

  // large signal
  parameter real held_limit  = 1.0    from (0:inf);     // open-circuit output limit, bias held
  parameter real knee        = 2.0    from [0.5:20];    // sharpness of the limit
  parameter real bias_lift   = 0.0    from [0:inf);     // limit added per volt of envelope
  parameter real bias_tau    = 1e-9   from (0:inf);     // adaptive-bias filter
  parameter integer adaptive = 1      from [0:1];       // 0 holds the bias at its trimmed point

  real gain, omega, drive, linear, limit;

  analog begin
    gain  = pow(10.0, gain_db / 20.0);
    omega = `M_TWO_PI * centre_hz;
    drive = V(inp, inn);

    // input port
    I(inp, inn) <+ drive / r_input;

    // band-pass of unit peak: resonant = H(s) drive, H = (w/Q) s / (s^2 + (w/Q) s + w^2)
    I(resonant)   <+ ddt(V(resonant)) / omega + V(resonant) / q_loaded + V(quadrature)
                     - drive / q_loaded;
    I(quadrature) <+ ddt(V(quadrature)) / omega - V(resonant);

    // open-circuit output before limiting, twice the gain into a matched load
    linear = 2.0 * gain * V(resonant);

    // envelope of the linear output, held by the adaptive bias's filter
    I(envelope) <+ bias_tau * ddt(V(envelope)) + V(envelope) - abs(linear);

    // the limit rises with the envelope only while the bias adapts
    limit = held_limit + adaptive * bias_lift * V(envelope);

    // output port, Thevenin source behind r_output, the linear output
    // limited smoothly at +-limit
    I(outp, outn) <+ (V(outp, outn)
                      - linear / pow(1.0 + pow(abs(linear) / limit, 2.0 * knee), 0.5 / knee))
                     / r_output;
  end

endmodule

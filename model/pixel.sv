// Timed model of one pixel, from its photocurrent to its ON and OFF requests.

`timescale 1ns / 1ps

module pixel_model #(
  // light levels of the block runs, dark current included (A)
  parameter real LEVEL_10P = 0.0,
  parameter real LEVEL_1N  = 0.0,
  parameter real LEVEL_10N = 0.0,

  // log conversion: dV_buf / d ln I (V)
  parameter real GAIN_10P = 0.0,
  parameter real GAIN_1N  = 0.0,
  parameter real GAIN_10N = 0.0,

  // time constants (s)
  parameter real TAU_PR_10P    = 0.0,   // photoreceptor
  parameter real TAU_PR_1N     = 0.0,
  parameter real TAU_PR_10N    = 0.0,
  parameter real TAU_STACK     = 0.0,   // stack and follower
  parameter real TAU_DIFF      = 0.0,   // differencing amplifier, closed loop
  parameter real TAU_ADAPT     = 0.0,   // bias cell

  // differencing stage
  parameter real DIFF_GAIN  = 0.0,      // -dV_diff / dV_buf
  parameter real LEAK       = 0.0,      // relaxation of V_diff's signal through the leak across C2 (1/s)
  parameter real OFFSET_10P = 0.0,      // V_diff just after a release, from the reset level (V)
  parameter real OFFSET_1N  = 0.0,
  parameter real OFFSET_10N = 0.0,
  parameter real DRIFT_10P  = 0.0,      // dV_diff / dt after a release at constant light (V/s)
  parameter real DRIFT_1N   = 0.0,
  parameter real DRIFT_10N  = 0.0,

  // comparators
  parameter real TRIP_ON   = 0.0,       // below the reset level (V)
  parameter real TRIP_OFF  = 0.0,       // above the reset level (V)
  parameter real DELAY_ON  = 0.0,       // s
  parameter real DELAY_OFF = 0.0,

  parameter real STEP = 20e-9           // integration step (s)
) (
  input  real  light,           // photocurrent (A)
  input  real  mean_light,      // mean photocurrent of the bias cell's array (A)
  input  logic reset,           // pix_rst
  output logic on,
  output logic off,
  output real  front_end_tau    // photoreceptor, stack and differencing stage at this light (s)
);

  localparam real X_10P = $ln(LEVEL_10P);
  localparam real X_1N  = $ln(LEVEL_1N);
  localparam real X_10N = $ln(LEVEL_10N);

  initial begin
    if (!(LEVEL_10P > 0.0 && LEVEL_1N > LEVEL_10P && LEVEL_10N > LEVEL_1N))
      $fatal(1, "light levels must be positive and rising");
    if (!(GAIN_10P > 0.0 && GAIN_1N > 0.0 && GAIN_10N > 0.0 && DIFF_GAIN > 0.0))
      $fatal(1, "gains must be positive");
    if (!(TAU_PR_10P > 0.0 && TAU_PR_1N > 0.0 && TAU_PR_10N > 0.0 && TAU_STACK > 0.0
          && TAU_DIFF > 0.0 && TAU_ADAPT > 0.0))
      $fatal(1, "time constants must be positive");
    if (LEAK < 0.0)
      $fatal(1, "the leak must not be negative");
    if (!(TRIP_ON > 0.0 && TRIP_OFF > 0.0 && DELAY_ON >= 0.0 && DELAY_OFF >= 0.0))
      $fatal(1, "trips must be positive and delays not negative");
  end

  // LIGHT DEPENDENCE
  // Linear in ln I between the three levels, held beyond them.
  function automatic real across(input real x, input real at_10p, input real at_1n,
                                 input real at_10n);
    if (x <= X_10P) return at_10p;
    if (x <= X_1N)  return at_10p + (at_1n - at_10p) * (x - X_10P) / (X_1N - X_10P);
    if (x <= X_10N) return at_1n + (at_10n - at_1n) * (x - X_1N) / (X_10N - X_1N);
    return at_10n;
  endfunction

  // The photoreceptor's time constant goes as a power of 1/I between two levels, so
  // ln(tau) is linear in ln I, and the end pieces carry on beyond the levels.
  function automatic real photoreceptor_tau(input real x);
    if (x <= X_1N)
      return $exp($ln(TAU_PR_10P) + $ln(TAU_PR_1N / TAU_PR_10P) * (x - X_10P) / (X_1N - X_10P));
    return $exp($ln(TAU_PR_1N) + $ln(TAU_PR_10N / TAU_PR_1N) * (x - X_1N) / (X_10N - X_1N));
  endfunction

  function automatic real gain(input real x);
    return across(x, GAIN_10P, GAIN_1N, GAIN_10N);
  endfunction

  // V_buf(x) - V_buf(ln 1 nA), the integral of the gain over ln I: a trapezoid on each
  // piece where the gain is linear, and a straight line beyond the levels.
  localparam real BELOW = -(X_1N - X_10P) * (GAIN_10P + GAIN_1N) / 2.0;   // at X_10P
  localparam real ABOVE = (X_10N - X_1N) * (GAIN_1N + GAIN_10N) / 2.0;    // at X_10N

  function automatic real conversion(input real x);
    if (x <= X_10P) return BELOW - (X_10P - x) * GAIN_10P;
    if (x <= X_1N)  return -(X_1N - x) * (gain(x) + GAIN_1N) / 2.0;
    if (x <= X_10N) return (x - X_1N) * (GAIN_1N + gain(x)) / 2.0;
    return ABOVE + (x - X_10N) * GAIN_10N;
  endfunction

  function automatic real lag(input real state, input real target, input real tau);
    return state + (target - state) * (1.0 - $exp(-STEP / tau));
  endfunction

  // STATE
  real intensity, mean;       // ln I of the pixel and of the array
  real x_pr;                  // photoreceptor output, in ln I
  real m_pr;                  // replica photoreceptor in the bias cell
  real m;                     // level that the bias cell has adapted to
  real v_buf;                 // vbuf, from its level at the adapted mean (V)
  real v_amp;                 // vbuf as the differencing amplifier follows it
  real v_last;                // v_amp one step earlier
  real signal;                // V_diff's part that C1 brings from vbuf (V)
  real x_release;             // ln I at the release
  real t_release;             // s
  real vdiff;                 // from the reset level (V)
  real tau_pr;
  logic on_request, off_request;

  logic started = 1'b0;

  initial begin
    on_request  = 1'b0;
    off_request = 1'b0;
    on  = 1'b0;
    off = 1'b0;
  end

  always #(STEP * 1e9) begin
    if (!(light > 0.0 && mean_light > 0.0))
      $fatal(1, "light %g A and mean light %g A must be positive", light, mean_light);
    intensity = $ln(light);
    mean      = $ln(mean_light);

    // START AT REST
    if (!started) begin
      x_pr      = intensity;
      m_pr      = mean;
      m         = mean;
      v_buf     = conversion(x_pr) - conversion(m);
      v_amp     = v_buf;
      signal    = 0.0;
      x_release = intensity;
      t_release = $realtime * 1e-9;
      started   = 1'b1;
    end

    // PHOTORECEPTOR AND BIAS CELL
    // The bias cell's replica sees the array mean through a photoreceptor of its own, and
    // its loop settles on that with one time constant: a high-pass on the mean.
    tau_pr = photoreceptor_tau(intensity);
    front_end_tau = tau_pr + TAU_STACK + TAU_DIFF;

    x_pr = lag(x_pr, intensity, tau_pr);
    m_pr = lag(m_pr, mean, photoreceptor_tau(mean));
    m    = lag(m, m_pr, TAU_ADAPT);

    // LOG CONVERSION, STACK AND FOLLOWER
    v_buf = lag(v_buf, conversion(x_pr) - conversion(m), TAU_STACK);

    // DIFFERENCING STAGE
    // After a release C1 brings vbuf's change to vdiff, times DIFF_GAIN, and the leak across
    // C2 lets that signal relax. The reset offset and the drift add to it.
    v_last = v_amp;
    if (reset) begin
      v_amp     = v_buf;
      signal    = 0.0;
      x_release = intensity;
      t_release = $realtime * 1e-9;
      vdiff     = 0.0;
    end else begin
      v_amp  = lag(v_amp, v_buf, TAU_DIFF);
      signal = signal * $exp(-LEAK * STEP) - DIFF_GAIN * (v_amp - v_last);
      vdiff  = across(x_release, OFFSET_10P, OFFSET_1N, OFFSET_10N)
               + across(x_release, DRIFT_10P, DRIFT_1N, DRIFT_10N) * ($realtime * 1e-9 - t_release)
               + signal;
    end

    // COMPARATORS
    on_request  = !reset && vdiff <= -TRIP_ON;
    off_request = !reset && vdiff >= TRIP_OFF;
  end

  always @(on_request)  on  <= #(DELAY_ON * 1e9) on_request;
  always @(off_request) off <= #(DELAY_OFF * 1e9) off_request;

endmodule

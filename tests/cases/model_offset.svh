// Pixel model parameters of a test case, written by make_cases.py.
`define PIXEL_PARAMETERS \
  .LEVEL_10P(1e-11), \
  .LEVEL_1N(1e-09), \
  .LEVEL_10N(1e-08), \
  .GAIN_10P(0.09), \
  .GAIN_1N(0.09), \
  .GAIN_10N(0.09), \
  .TAU_PR_10P(2e-06), \
  .TAU_PR_1N(2e-06), \
  .TAU_PR_10N(2e-06), \
  .OFFSET_10P(0.005), \
  .OFFSET_1N(0.005), \
  .OFFSET_10N(0.005), \
  .DRIFT_10P(0), \
  .DRIFT_1N(0), \
  .DRIFT_10N(0), \
  .TAU_STACK(1e-06), \
  .TAU_DIFF(1e-06), \
  .DIFF_GAIN(10), \
  .LEAK(0), \
  .TRIP_ON(0.045), \
  .TRIP_OFF(0.05), \
  .DELAY_ON(0), \
  .DELAY_OFF(0), \
  .TAU_ADAPT(0.00019)

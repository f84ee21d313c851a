// Four pixel models on ramps, on steps and on global changes of light, with the column's readout.

`timescale 1ns / 1ps

`include "pixel_parameters.svh"

module model_tb;

  localparam int NPIX = 64;           // pixels served by the bias cell
  localparam real CLOCK = 20e-9;      // readout clock period (s)
  localparam real STEP = 50e-9;       // model and light update (s)

  // RUN SETTINGS
  string mode;                        // ramp: bench reset; step, global: the readout resets them
  real level;                         // photocurrent of every pixel before the ramp or step (A)
  real dark;                          // dark current added to every pixel (A)
  real rate;                          // ramp of ln I (1/s)
  real start;                         // ramp start (s)
  real release_at;                    // bench release (s); 0 leaves it to release_taus
  real release_taus;                  // front-end time constants tracked before a release or step
  real release_floor;                 // least time tracked before a release or step (s)
  real after;                         // run time after the release or the step (s)
  real change;                        // global: relative step of every pixel's light
  real hold;                          // global: time from the step back to level (s); 0 stays
  logic stepping = 1'b0;
  logic global_change = 1'b0;
  logic configured = 1'b0;

  // PIXELS
  real light [4];
  real mean_light;
  real tau [4];
  logic [3:0] on, off, pixel_reset;
  logic [3:0] bench_reset = '1;

  for (genvar p = 0; p < 4; p++) begin : g_pixel
    real own_light;
    real own_tau;
    always @* own_light = light[p];
    always @* tau[p] = own_tau;
    pixel_model #(`PIXEL_PARAMETERS, .STEP(STEP)) model (
      .light         (own_light),
      .mean_light    (mean_light),
      .reset         (pixel_reset[p]),
      .on            (on[p]),
      .off           (off[p]),
      .front_end_tau (own_tau)
    );
  end

  // READOUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] out_v;
  logic       ev_valid, ev_sign;
  logic [1:0] ev_addr;
  logic [3:0] pix_rst;

  readout_cosim readout (
    .in_v  ({1'b1, off, on, rst_n, clk}),
    .out_v (out_v)
  );

  assign {pix_rst, ev_sign, ev_addr, ev_valid} = out_v;
  assign pixel_reset = stepping ? pix_rst : bench_reset;

  // The clock runs in the step runs alone, because it would cost most of a ramp run's time.
  initial begin
    wait (configured);
    if (stepping)
      forever #(CLOCK * 1e9 / 2) clk = !clk;
  end

  always @(ev_valid, ev_addr, ev_sign)
    if (ev_valid && stepping)
      $display("readout %0d %s %.9e", ev_addr, ev_sign ? "ON" : "OFF", now());

  // LIGHT
  // ramp: pixels 0 and 2 ramp ln I up from start, 1 and 3 down. step: pixel 0 steps up by
  // 20 % and pixel 1 down by 20 % at step_time, so the array mean stays. global: every pixel
  // of the array steps by change at step_time, and back to level hold later.
  real step_time = 1.0;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real ramp(input real direction);
    real since;
    since = now() - start;
    return level * $exp(direction * rate * (since > 0.0 ? since : 0.0));
  endfunction

  function automatic real global_scale();
    if (now() < step_time || hold > 0.0 && now() >= step_time + hold)
      return 1.0;
    return 1.0 + change;
  endfunction

  task automatic update_light();
    real rest;
    rest = level + dark;
    if (!stepping) begin
      light[0] = ramp(1.0) + dark;
      light[1] = ramp(-1.0) + dark;
      light[2] = light[0];
      light[3] = light[1];
    end else if (global_change) begin
      rest = global_scale() * level + dark;
      for (int p = 0; p < 4; p++)
        light[p] = rest;
    end else begin
      light[0] = (now() >= step_time ? 1.2 : 1.0) * level + dark;
      light[1] = (now() >= step_time ? 0.8 : 1.0) * level + dark;
      light[2] = level + dark;
      light[3] = level + dark;
    end
    mean_light = (light[0] + light[1] + light[2] + light[3] + (NPIX - 4) * rest) / NPIX;
  endtask

  // Light moves half a step away from the models' updates, so that neither races the other.
  initial begin
    wait (configured);
    #(STEP * 1e9 / 2);
    forever begin
      update_light();
      #(STEP * 1e9);
    end
  end

  // EVENTS AT THE COMPARATOR OUTPUTS
  // the first ON and OFF of each pixel after its release
  logic [3:0] seen_on = '0, seen_off = '0;

  for (genvar p = 0; p < 4; p++) begin : g_watch
    always @(posedge on[p])
      if (!stepping && !bench_reset[p] && !seen_on[p]) begin
        seen_on[p] = 1'b1;
        $display("event %0d ON %.9e %.9e", p, now(), light[p]);
      end
    always @(posedge off[p])
      if (!stepping && !bench_reset[p] && !seen_off[p]) begin
        seen_off[p] = 1'b1;
        $display("event %0d OFF %.9e %.9e", p, now(), light[p]);
      end
  end

  // SEQUENCE
  real front_end, tracked;

  initial begin
    if (!$value$plusargs("mode=%s", mode)
        || !(mode == "ramp" || mode == "step" || mode == "global"))
      $fatal(1, "+mode=ramp, +mode=step or +mode=global is needed");
    if (!$value$plusargs("level=%g", level) || !$value$plusargs("dark=%g", dark)
        || !$value$plusargs("after=%g", after))
      $fatal(1, "+level, +dark and +after are needed");
    if (!$value$plusargs("rate=%g", rate)) rate = 0.0;
    if (!$value$plusargs("start=%g", start)) start = 0.0;
    if (!$value$plusargs("release=%g", release_at)) release_at = 0.0;
    if (!$value$plusargs("release_taus=%g", release_taus)) release_taus = 5.0;
    if (!$value$plusargs("release_floor=%g", release_floor)) release_floor = 50e-6;
    if (!$value$plusargs("change=%g", change)) change = 0.0;
    if (!$value$plusargs("hold=%g", hold)) hold = 0.0;
    global_change = (mode == "global");
    if (global_change && !(change > -1.0 && change != 0.0 && hold >= 0.0 && hold < after))
      $fatal(1, "+mode=global needs +change above -1 and not 0, and +hold from 0 to below +after");
    stepping = (mode == "step" || global_change);
    update_light();
    configured = 1'b1;

    #(3 * STEP * 1e9);
    front_end = tau[0];
    tracked = (release_taus * front_end > release_floor) ? release_taus * front_end : release_floor;
    $display("front_end_tau %.9e", front_end);

    if (!stepping) begin
      if (release_at == 0.0)
        release_at = start + tracked;
      #((release_at - now()) * 1e9);
      bench_reset = '0;
      for (int p = 0; p < 4; p++)
        $display("release %0d %.9e %.9e", p, now(), light[p]);
    end else begin
      // rst_n, then the readout's start-up hold, then the pixels settle before the step
      #1000 rst_n = 1'b1;
      wait (pix_rst == 4'b0000);
      #(tracked * 1e9);
      step_time = now();
      $display("step %.9e", step_time);
      if (global_change && hold > 0.0) begin
        #(hold * 1e9);
        $display("step %.9e", now());
        after = after - hold;
      end
    end
    #(after * 1e9);
    $display("end %.9e", now());
    $finish(0);
  end

endmodule

// Self-checking testbench of the column readout among timed pixel models driven by random scenes.

`timescale 1ns / 1ps

module readout_scene_tb;

  parameter int N      = 4;
  parameter int SEED   = 1;
  parameter int SCENES = 100;
  parameter int GAP_MIN_US = 5;      // quiet time after a scene, drawn between the two
  parameter int GAP_MAX_US = 25;
  parameter int MIN_EVENTS = 150;    // coverage floor
  parameter int RESET_CYCLES = 400;  // the column's; 150 is the least the readout takes
  localparam int    STARTUP_CYCLES = 2000;
  localparam int    ARRAY          = 64;    // pixels on the bias cell
  localparam int    ADDR_WIDTH     = (N > 1) ? $clog2(N) : 1;
  localparam int    MAX_REPORT     = 20;
  localparam real   STEP           = 50e-9;
  localparam real   CLOCK          = 20e-9;
  localparam real   DIM            = 10e-12;
  localparam real   BRIGHT         = 10e-9;

  if (N < 2 || (N & (N - 1)) != 0) begin : g_size_check
    $error("N must be a power of two, so that the spread below is a permutation");
  end

  // PIXEL TIMING
  // The timing of each model is stimulus for the readout, not a claim about the pixel. Each
  // value is spread over the pixels between the two bounds, and every range holds the values of
  // the recorded model bench at tt on the extracted pixel (signoff sim signoff/shrelo.toml model
  // --corner tt, commit a845feb): photoreceptor 134 us at 10 pA, 1.62 us at 1 nA and 0.78 us at
  // 10 nA, stack 3.04 us, differencing stage 2.49 us, comparator delays 0.597 us (ON) and
  // 1.50 us (OFF). The other parameters are that run's, rounded.
  //
  // A request must fall before the edge that samples it RESET_CYCLES + 1 cycles after its grant
  // (the reset and one synchroniser stage), because the next sample reaches the arbiter unmasked
  // and would be granted again. The model sees its reset up to one step after the grant, and the
  // grant edge lies 5 to 45 ns before that step, so the delays stop 54.5 ns short of that edge
  // (2965.5 ns at 150 cycles, 7965.5 ns at 400), which lets the slowest pixel's request outlast
  // its reset by up to 10.5 ns into the masked tail.
  // Every delay ends in half a nanosecond, so that no request edge meets a clock edge.
  localparam real DELAY_LOW  = 100e-9;
  localparam real DELAY_HIGH = (RESET_CYCLES + 1) * CLOCK - STEP - 4.5e-9;

  function automatic real spread(input int pixel, input int salt, input real low, input real high);
    int rank;
    rank = (pixel * (2 * salt + 1) + 7 * salt) % N;
    return low * $exp($ln(high / low) * rank / (N - 1.0));
  endfunction

  function automatic real half_ns(input real seconds);
    return ($floor(seconds * 1e9) + 0.5) * 1e-9;
  endfunction

  function automatic real delay_on(input int pixel);
    return half_ns(spread(pixel, 6, DELAY_LOW, DELAY_HIGH));
  endfunction

  function automatic real delay_off(input int pixel);
    return half_ns(spread(pixel, 7, DELAY_LOW, DELAY_HIGH));
  endfunction

  // CLOCK
  // Rising edges at 20k + 5 ns, away from the model steps at multiples of 50 ns.
  logic clk = 1'b0;

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #10 clk = 1'b0;
      #10;
    end
  end

  // READOUT
  logic                  rst_n = 1'b1;
  logic                  ev_ready = 1'b1;
  logic [N-1:0]          on, off;
  logic                  ev_valid, ev_sign;
  logic [ADDR_WIDTH-1:0] ev_addr;
  logic [N-1:0]          pix_rst;

  readout #(
    .N              (N),
    .RESET_CYCLES   (RESET_CYCLES),
    .STARTUP_CYCLES (STARTUP_CYCLES)
  ) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .req_on   (on),
    .req_off  (off),
    .ev_ready (ev_ready),
    .ev_valid (ev_valid),
    .ev_addr  (ev_addr),
    .ev_sign  (ev_sign),
    .pix_rst  (pix_rst)
  );

  // PIXELS
  real          light [N];
  real          rest_light;          // the rest of the bias cell's array
  real          mean_light;
  logic [N-1:0] handed = '0;         // model reset follows pix_rst, else the model runs free
  logic [N-1:0] blind = '0;          // model reset held past pix_rst
  logic [N-1:0] model_reset;
  int           blind_token [N];

  assign model_reset = handed & (pix_rst | blind);

  for (genvar p = 0; p < N; p++) begin : g_pixel
    real own_light;
    real own_tau;

    always @* own_light = light[p];

    pixel_model #(
      .LEVEL_10P  (1.00e-11),
      .LEVEL_1N   (1.00e-9),
      .LEVEL_10N  (1.00e-8),
      .GAIN_10P   (0.0936),
      .GAIN_1N    (0.0991),
      .GAIN_10N   (0.112),
      .TAU_PR_10P (spread(p, 1, 40e-6, 250e-6)),
      .TAU_PR_1N  (spread(p, 2, 0.5e-6, 5e-6)),
      .TAU_PR_10N (spread(p, 3, 0.25e-6, 2.5e-6)),
      .TAU_STACK  (spread(p, 4, 1e-6, 8e-6)),
      .TAU_DIFF   (spread(p, 5, 1e-6, 6e-6)),
      .TAU_ADAPT  (124e-6),
      .DIFF_GAIN  (9.82),
      .LEAK       (4.87),
      .OFFSET_10P (1.12e-3),
      .OFFSET_1N  (1.47e-3),
      .OFFSET_10N (1.40e-3),
      .DRIFT_10P  (2.73),
      .DRIFT_1N   (-0.928),
      .DRIFT_10N  (-0.785),
      .TRIP_ON    (49.5e-3),
      .TRIP_OFF   (58.0e-3),
      .DELAY_ON   (delay_on(p)),
      .DELAY_OFF  (delay_off(p)),
      .STEP       (STEP)
    ) model (
      .light         (own_light),
      .mean_light    (mean_light),
      .reset         (model_reset[p]),
      .on            (on[p]),
      .off           (off[p]),
      .front_end_tau (own_tau)
    );
  end

  // FAILURES AND CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic good, input string message);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= MAX_REPORT)
        $display("N=%0d %0t: %s", N, $realtime, message);
    end
  endtask

  // REFRACTORY TIME
  // After a pixel's reset falls its model stays in reset for a random time, half of the
  // resets none and the others up to 20 us, in steps of 10 ns so that the release never meets
  // a model step.
  int blind_seed = SEED + 101;

  task automatic end_blind(input int pixel, input int token);
    int length_ns;
    length_ns = ($unsigned($random(blind_seed)) % 2) ? 10 * ($unsigned($random(blind_seed)) % 2001) : 0;
    #(length_ns);
    if (blind_token[pixel] == token)
      blind[pixel] = 1'b0;
  endtask

  for (genvar p = 0; p < N; p++) begin : g_blind
    always @(posedge pix_rst[p]) begin
      blind_token[p]++;
      blind[p] = 1'b1;
    end

    always @(negedge pix_rst[p]) begin
      blind_token[p]++;
      fork
        end_blind(p, blind_token[p]);
      join_none
    end
  end

  // CROSSINGS
  // A rising request edge while the pixel's reset is low opens a crossing of that sign, which
  // only a handshake at that pixel or rst_n closes. A request that rises inside a reset is
  // never to be reported.
  int           edge_index = 0;
  logic [N-1:0] open_on = '0, open_off = '0;
  int           rise_on [N], rise_off [N];
  int           crossings = 0, reset_rises = 0, withdrawn = 0, refires = 0;
  int           served = 0, dropped = 0;     // crossings closed by a handshake and by rst_n
  int           reset_end_edge [N]; // last edge at which the model left its reset
  int           hold_requests = 0, tail_requests = 0;

  for (genvar p = 0; p < N; p++) begin : g_crossing
    always @(posedge on[p]) begin
      if (pix_rst[p] !== 1'b0) begin
        reset_rises++;
      end else if (!open_on[p]) begin
        open_on[p] = 1'b1;
        rise_on[p] = edge_index;
        crossings++;
        if (edge_index - reset_end_edge[p] < 500) refires++;
      end
    end

    always @(posedge off[p]) begin
      if (pix_rst[p] !== 1'b0) begin
        reset_rises++;
      end else if (!open_off[p]) begin
        open_off[p] = 1'b1;
        rise_off[p] = edge_index;
        crossings++;
        if (edge_index - reset_end_edge[p] < 500) refires++;
      end
    end

    always @(negedge model_reset[p])
      reset_end_edge[p] = edge_index;

    // requests still up when the reset falls, which the mask must hold back
    always @(negedge pix_rst[p])
      if (rst_n && (on[p] || off[p])) tail_requests++;
  end

  // REFERENCE AND CHECKS AT EVERY RISING EDGE
  // The reference samples the requests through two stages as the readout does, masks a pixel
  // while its pix_rst is high and for two cycles after, and masks the presented pixel. At a
  // load it expects the lowest pending address, ON before OFF. Every value below is read
  // before the edge's own updates.
  logic [N-1:0]          meta_on = '0, meta_off = '0, sync_on = '0, sync_off = '0;
  logic [N-1:0]          reset_1 = '1, reset_2 = '1;     // pix_rst one and two cycles back
  logic                  want_valid = 1'b0, want_sign = 1'b0;
  logic [ADDR_WIDTH-1:0] want_addr = '0;
  int                    handshake_edge [N];
  int                    reset_start [N];
  int                    events = 0, on_events = 0, off_events = 0;
  int                    simultaneous = 0, held_cycles = 0, both_signs = 0;
  int                    release_edge = 0;               // first edge that samples rst_n high
  int                    last_handshake = -1;
  logic                  in_hold = 1'b1;

  always @(posedge clk) begin
    logic [N-1:0] mask, pending;
    logic         handshake, good;
    int           lowest;
    string        message;

    edge_index++;

    // start-up hold
    if (!rst_n) begin
      release_edge = 0;
      in_hold = 1'b1;
    end else if (release_edge == 0) begin
      release_edge = edge_index;
    end
    if (in_hold) begin
      check(pix_rst === '1, $sformatf("pix_rst %b inside the start-up hold", pix_rst));
      check(ev_valid === 1'b0, "event presented inside the start-up hold");
      if (on !== '0 || off !== '0) hold_requests++;
      if (release_edge != 0 && edge_index == release_edge + STARTUP_CYCLES + 1)
        in_hold = 1'b0;
    end else if (edge_index == release_edge + STARTUP_CYCLES + 2) begin
      check(pix_rst === '0, $sformatf("pix_rst %b at the end of the start-up hold", pix_rst));
    end

    // presented event against the reference
    if (!in_hold) begin
      good = ev_valid === want_valid && (!want_valid || (ev_addr === want_addr && ev_sign === want_sign));
      if (good)
        message = "";
      else if (ev_valid === 1'b1 && want_valid && ev_addr > want_addr)
        message = $sformatf("pixel %0d passed over for pixel %0d", want_addr, ev_addr);
      else
        message = $sformatf("event %b %0d %s, expected %b %0d %s", ev_valid, ev_addr, ev_sign ? "ON" : "OFF",
                            want_valid, want_addr, want_sign ? "ON" : "OFF");
      check(good, message);
    end

    if (rst_n && !in_hold && last_handshake >= 0)
      check(pix_rst[last_handshake] === 1'b1, $sformatf("pixel %0d not reset after its handshake", last_handshake));
    last_handshake = -1;

    // handshake against the crossings
    handshake = rst_n && ev_valid === 1'b1 && ev_ready;
    if (handshake) begin
      check(ev_sign ? open_on[ev_addr] : open_off[ev_addr],
            $sformatf("%s event at pixel %0d without a crossing", ev_sign ? "ON" : "OFF", ev_addr));
      served += open_on[ev_addr] + open_off[ev_addr];
      open_on[ev_addr]        = 1'b0;
      open_off[ev_addr]       = 1'b0;
      handshake_edge[ev_addr] = edge_index;
      last_handshake          = ev_addr;
      events++;
      if (ev_sign) on_events++;
      else         off_events++;
    end
    if (ev_valid === 1'b1 && !ev_ready) held_cycles++;

    // next event
    mask = pix_rst | reset_1 | reset_2;
    if (ev_valid === 1'b1) mask[ev_addr] = 1'b1;
    pending = (sync_on | sync_off) & ~mask;
    if (!rst_n) begin
      want_valid = 1'b0;
    end else if (ev_valid !== 1'b1 || ev_ready) begin
      lowest = -1;
      for (int i = 0; i < N && lowest < 0; i++)
        if (pending[i]) lowest = i;
      want_valid = lowest >= 0;
      if (want_valid) begin
        want_addr = ADDR_WIDTH'(lowest);
        want_sign = sync_on[lowest];
        check(want_sign ? open_on[lowest] : open_off[lowest],
              $sformatf("request at pixel %0d reached the arbiter without a crossing", lowest));
        if ($countones(pending) > 1) simultaneous++;
        if (sync_on[lowest] && sync_off[lowest]) both_signs++;
      end
    end

    reset_2  = reset_1;
    reset_1  = pix_rst;
    sync_on  = meta_on;
    sync_off = meta_off;
    meta_on  = on;
    meta_off = off;
  end

  // PIXEL RESETS
  // Each reset starts at its pixel's handshake and lasts RESET_CYCLES exactly.
  for (genvar p = 0; p < N; p++) begin : g_reset
    always @(posedge pix_rst[p]) begin
      reset_start[p] = edge_index;
      if (rst_n && !in_hold)
        check(handshake_edge[p] == edge_index, $sformatf("pixel %0d reset without a handshake", p));
    end

    always @(negedge pix_rst[p])
      if (rst_n && reset_start[p] > release_edge + STARTUP_CYCLES + 1)
        check(edge_index - reset_start[p] == RESET_CYCLES,
              $sformatf("pixel %0d reset lasted %0d cycles", p, edge_index - reset_start[p]));
  end

  // CONSUMER
  // ev_ready changes at falling edges: always high, 70 % or 30 % of cycles, or held low, in
  // stretches of 200 to 1000 cycles. A scene can also hold it low for a while, so that the
  // requests that it raises meet at the arbiter, or high.
  int   ready_seed = SEED + 202;
  int   ready_percent = 100;
  int   stall = 0;
  int   rush = 0;
  logic consumer_on = 1'b1;

  initial begin
    forever begin
      ready_percent = (($unsigned($random(ready_seed)) % 4) == 0) ? 0
                      : 100 - 35 * ($unsigned($random(ready_seed)) % 3);
      repeat (200 + $unsigned($random(ready_seed)) % 801) begin
        @(negedge clk);
        if (!consumer_on) begin
          ev_ready = 1'b1;
        end else if (stall > 0) begin
          ev_ready = 1'b0;
          stall--;
        end else if (rush > 0) begin
          ev_ready = 1'b1;
          rush--;
        end else begin
          ev_ready = $unsigned($random(ready_seed)) % 100 < ready_percent;
        end
      end
    end
  end

  // LIGHT
  // Light and the mean change half a step after the models' updates.
  int scene_seed = SEED;

  function automatic int pick(input int range);
    return $unsigned($random(scene_seed)) % range;
  endfunction

  task automatic tick(input int steps);
    repeat (steps) #(STEP * 1e9);
  endtask

  // back to 25 ns past a model step
  task automatic align();
    #((75 - $rtoi($realtime) % 50) % 50);
  endtask

  task automatic update_mean();
    real sum;
    sum = (ARRAY - N) * rest_light;
    for (int p = 0; p < N; p++) sum += light[p];
    mean_light = sum / ARRAY;
  endtask

  // a step of ratio up or down, turned round where it would leave 10 pA to 10 nA
  task automatic step_pixel(input int pixel, input real ratio, input logic up);
    if (up && light[pixel] * ratio > BRIGHT) up = 1'b0;
    if (!up && light[pixel] / ratio < DIM) up = 1'b1;
    light[pixel] = up ? light[pixel] * ratio : light[pixel] / ratio;
  endtask

  function automatic real step_ratio();
    case (pick(4))
      0: return 1.08;
      1: return 1.15;
      2: return 1.3;
      default: return 1.6;
    endcase
  endfunction

  // SCENES
  int global_steps = 0, bursts = 0, groups = 0, singles = 0, reversals = 0;

  task automatic local_scene();
    int   count;
    real  ratio;
    logic up;
    count = 1 + pick(N < 8 ? N : 8);
    ratio = step_ratio();
    up    = pick(2);
    if (count > 1) groups++;
    else           singles++;
    if (count > 1 && pick(2)) stall = 500 + pick(500);
    for (int i = 0; i < count; i++)
      step_pixel(pick(N), ratio, pick(3) == 0 ? !up : up);
    update_mean();
  endtask

  task automatic burst_scene();
    int   pixel;
    logic up;
    pixel = pick(N);
    up    = pick(2);
    bursts++;
    if (pick(2)) begin
      step_pixel(pixel, 2.5, up);
      update_mean();
    end else begin
      repeat (3 + pick(3)) begin
        step_pixel(pixel, 1.1, up);
        update_mean();
        tick(40 + pick(120));
      end
    end
  endtask

  task automatic global_scene();
    logic up;
    real  ratio;
    up    = pick(2);
    ratio = pick(2) ? 1.25 : 1.5;
    global_steps++;
    if (up && rest_light * ratio > BRIGHT) up = 1'b0;
    if (!up && rest_light / ratio < DIM) up = 1'b1;
    rest_light = up ? rest_light * ratio : rest_light / ratio;
    for (int p = 0; p < N; p++)
      light[p] = up ? light[p] * ratio : light[p] / ratio;
    update_mean();
  endtask

  // A pixel steps just past one threshold while another pixel's event is held, then far back
  // past the other before its slower request has fallen, so that both of its requests reach
  // the arbiter together. This needs delays at least 2 us apart, the slower comparator first,
  // and a light between 300 pA and 1.4 nA, which the pixel is first brought to if need be.
  function automatic real delay_gap(input int pixel);
    return delay_on(pixel) > delay_off(pixel) ? delay_on(pixel) - delay_off(pixel)
                                              : delay_off(pixel) - delay_on(pixel);
  endfunction

  task automatic reversal_scene();
    int   pixel, other, waited;
    logic up;
    pixel = pick(N);
    for (int i = 0; i < 4 * N && delay_gap(pixel) < 2e-6; i++) pixel = pick(N);
    other = (pixel + 1 + pick(N - 1)) % N;
    up    = delay_on(pixel) > delay_off(pixel);
    reversals++;
    if (light[pixel] < 300e-12 || light[pixel] > 1.4e-9) begin
      light[pixel] = 1e-9;
      update_mean();
      tick(800);
    end
    stall = 2000;
    step_pixel(other, 1.3, pick(2));
    update_mean();
    for (waited = 0; waited < 400 && (ev_valid !== 1'b1 || model_reset[pixel]); waited++) tick(1);
    step_pixel(pixel, 1.08, up);
    update_mean();
    for (waited = 0; waited < 400 && (up ? on[pixel] : off[pixel]) !== 1'b1; waited++) tick(1);
    step_pixel(pixel, 6.0, !up);
    update_mean();
    for (waited = 0; waited < 200 && (on[pixel] & off[pixel]) !== 1'b1; waited++) tick(1);
    tick(1);
    stall = 0;
    rush  = 200;
  endtask

  task automatic run_scene(input int scene);
    if (scene % 10 == 4)      global_scene();
    else if (scene % 10 == 7) reversal_scene();
    else if (scene % 5 == 2)  burst_scene();
    else                      local_scene();
    tick(20 * (GAP_MIN_US + pick(GAP_MAX_US - GAP_MIN_US + 1)));
  endtask

  // POWER-UP
  // The models run free while rst_n is low and through most of the hold, so that they
  // request through it, and they take pix_rst as their reset RESET_CYCLES before the hold
  // ends, as after a grant.
  task automatic power_up();
    handed = '0;
    #3 rst_n = 1'b0;
    #1;
    check(pix_rst === '1 && ev_valid === 1'b0, "outputs not in reset at once after rst_n");
    dropped += $countones(open_on) + $countones(open_off);
    open_on  = '0;
    open_off = '0;
    align();
    tick(20);
    local_scene();
    tick(200);
    @(negedge clk) rst_n = 1'b1;
    wait (release_edge != 0);
    while (edge_index < release_edge + STARTUP_CYCLES + 1 - RESET_CYCLES) @(negedge clk);
    handed = '1;
    while (in_hold) @(negedge clk);
    align();
  endtask

  // SEQUENCE
  real start_light;

  initial begin
    rest_light = 1e-9;
    for (int p = 0; p < N; p++) begin
      start_light = DIM * $exp($ln(BRIGHT / DIM) * (0.1 + 0.8 * pick(1000) / 999.0));
      light[p] = start_light;
      reset_end_edge[p] = -1000;
      handshake_edge[p] = -1;
      reset_start[p] = 0;
    end
    update_mean();

    power_up();

    for (int scene = 0; scene < SCENES; scene++) begin
      if (scene == SCENES / 2) begin
        // asynchronous reset with traffic in flight, then a second hold
        power_up();
      end
      run_scene(scene);
    end

    // drain with the consumer always ready
    consumer_on = 1'b0;
    repeat (1000 + 4 * N) @(negedge clk);
    for (int p = 0; p < N; p++) begin
      check(!(open_on[p] && on[p] && rise_on[p] < edge_index - 2 * N - 4),
            $sformatf("ON crossing at pixel %0d lost", p));
      check(!(open_off[p] && off[p] && rise_off[p] < edge_index - 2 * N - 4),
            $sformatf("OFF crossing at pixel %0d lost", p));
      if ((open_on[p] && !on[p]) || (open_off[p] && !off[p])) withdrawn++;
    end

    // coverage
    check(events >= MIN_EVENTS, $sformatf("%0d events, fewer than %0d", events, MIN_EVENTS));
    check(on_events > 0 && off_events > 0, "events of one sign only");
    check(simultaneous > 0, "no grant among simultaneous requests");
    check(held_cycles > 0, "no event held by the consumer");
    check(global_steps >= 2, "fewer than two global steps");
    check(both_signs > 0, "no grant with both requests up");
    check(refires > 0, "no pixel fired again soon after its reset");
    check(tail_requests > 0, "no request outlasted its reset");
    check(hold_requests > 0, "no request inside a start-up hold");

    $display("N=%0d: %0d events (%0d ON, %0d OFF), %0d crossings: %0d served, %0d dropped by rst_n, %0d open at the end (%0d withdrawn), %0d rises inside a reset",
             N, events, on_events, off_events, crossings, served, dropped,
             $countones(open_on) + $countones(open_off), withdrawn, reset_rises);
    $display("N=%0d: %0d simultaneous grants, %0d with both signs, %0d held cycles, %0d refires, %0d requests past a reset, %0d hold cycles with requests",
             N, simultaneous, both_signs, held_cycles, refires, tail_requests, hold_requests);
    $display("N=%0d: %0d scenes (%0d single, %0d group, %0d burst, %0d reversal, %0d global), %0d cycles",
             N, SCENES, singles, groups, bursts, reversals, global_steps, edge_index);
    $display("events = %0d", events);
    $display("simultaneous = %0d", simultaneous);
    $display("held_cycles = %0d", held_cycles);
    $display("global_steps = %0d", global_steps);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

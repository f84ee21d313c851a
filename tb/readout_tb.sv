// Self-checking testbench of the column readout around a behavioural pixel model.

`timescale 1ns / 1ps

module readout_harness #(
  parameter int N              = 4,
  parameter int RESET_CYCLES   = 150,
  parameter int STARTUP_CYCLES = 0,       // 0 leaves the module default
  parameter int SEED           = 1,
  parameter int RANDOM_CYCLES  = 20000
) (
  input  logic clk,
  output logic done,
  output int   failures,
  output int   unknowns
);

  localparam int ADDR_WIDTH = (N > 1) ? $clog2(N) : 1;
  localparam int R          = RESET_CYCLES;
  localparam int S          = STARTUP_CYCLES ? STARTUP_CYCLES : 150000;
  localparam int NONE       = -1000000;
  localparam int MAX_LOG    = 64;
  localparam int MAX_REPORT = 20;

  // DUT

  logic                  rst_n;
  logic                  ev_ready;
  logic [N-1:0]          req_on, req_off;
  logic                  ev_valid, ev_sign;
  logic [ADDR_WIDTH-1:0] ev_addr;
  logic [N-1:0]          pix_rst;

  // The product's hold is the module default, so that column leaves it unset
  // and the hold checks below measure the default itself.
  if (STARTUP_CYCLES == 0) begin : g_default_hold
    readout #(
      .N            (N),
      .RESET_CYCLES (R)
    ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .req_on   (req_on),
      .req_off  (req_off),
      .ev_ready (ev_ready),
      .ev_valid (ev_valid),
      .ev_addr  (ev_addr),
      .ev_sign  (ev_sign),
      .pix_rst  (pix_rst)
    );
  end else begin : g_set_hold
    readout #(
      .N              (N),
      .RESET_CYCLES   (R),
      .STARTUP_CYCLES (S)
    ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .req_on   (req_on),
      .req_off  (req_off),
      .ev_ready (ev_ready),
      .ev_valid (ev_valid),
      .ev_addr  (ev_addr),
      .ev_sign  (ev_sign),
      .pix_rst  (pix_rst)
    );
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORT)
      $display("N=%0d %0t: %s", N, $realtime, message);
  endtask

  // The d_cosim wrapper runs beside the N = 4 readout and must match it bit for bit.
  if (N == 4 && R == 400 && S == 400) begin : g_cosim
    logic [7:0] out_v;

    readout_cosim wrapper (
      .in_v  ({ev_ready, req_off, req_on, rst_n, clk}),
      .out_v (out_v)
    );

    always @(negedge clk)
      if (out_v !== {pix_rst, ev_sign, ev_addr, ev_valid})
        fail($sformatf("wrapper out_v %b, readout %b", out_v,
                       {pix_rst, ev_sign, ev_addr, ev_valid}));
  end

  // MODEL STATE

  int                    edge_index;
  int                    release_edge;      // first edge that samples rst_n high
  int                    on_edge [N], off_edge [N];
  int                    reset_start [N];
  int                    reset_last [N];    // last edge of the current reset
  logic [N-1:0]          in_hold;           // current reset is the start-up hold
  logic                  expected_valid, expected_sign;
  logic [ADDR_WIDTH-1:0] expected_addr;
  logic [N-1:0]          expected_pix_rst;
  logic                  model_ready;

  int                    log_count;
  int                    log_addr [MAX_LOG];
  logic                  log_sign [MAX_LOG];
  int                    want_addr [MAX_LOG];
  logic                  want_sign [MAX_LOG];

  int                    stale_count, glitch_count, hold_stale_count;
  int                    concurrent_count, overlap_count, both_count, hold_count, event_count;

  // PIXEL MODEL

  // A genuine request stays high until its pixel has been reset for a few
  // nanoseconds to cycles (linger). Stale and glitch pulses only ever occur
  // while the pixel is held in reset, so the readout must never report them.
  logic [N-1:0] genuine_on, genuine_off;   // raised and not yet handshaken
  logic [N-1:0] level_on, level_off;       // genuine request levels
  logic [N-1:0] stale_on, stale_off;       // pulses inside a reset
  logic [N-1:0] hold_on, hold_off;         // long requests inside the start-up hold
  real          linger [N];
  real          linger_override [N];       // next linger, negative for a random one
  int           seed;
  logic         stale_enable;

  assign req_on  = level_on | stale_on | hold_on;
  assign req_off = level_off | stale_off | hold_off;

  function automatic int pick(input int range);
    pick = $unsigned($random(seed)) % range;
  endfunction

  for (genvar j = 0; j < N; j++) begin : g_pixel
    always @(posedge pix_rst[j]) begin
      #(linger[j]);
      level_on[j]  = 1'b0;
      level_off[j] = 1'b0;
    end

    // stale request that ends half a cycle after the reset falls, at the end
    // of every start-up hold and of a third of the pixel resets
    always @(negedge clk) begin
      if (stale_enable && rst_n && pix_rst[j] && edge_index == reset_last[j] - 1
          && (in_hold[j] || pick(3) == 0)) begin
        if (in_hold[j]) hold_stale_count++;
        #3;
        if (pick(2) == 0) stale_on[j] = 1'b1;
        else              stale_off[j] = 1'b1;
        @(posedge clk);
        @(posedge clk);
        #5;
        if (pix_rst[j] !== 1'b0)
          fail($sformatf("pixel %0d reset still high at its expected end", j));
        stale_on[j]  = 1'b0;
        stale_off[j] = 1'b0;
        stale_count++;
      end
    end

    // short glitches well inside a reset
    always @(negedge clk) begin
      if (stale_enable && rst_n && pix_rst[j] && edge_index >= reset_start[j]
          && edge_index < reset_last[j] - 3 && pick(64) == 0) begin
        #(1 + pick(8));
        stale_on[j]  = pick(2);
        stale_off[j] = !stale_on[j];
        #(1 + pick(30));
        stale_on[j]  = 1'b0;
        stale_off[j] = 1'b0;
        glitch_count++;
      end
    end
  end

  task automatic fire(input int pixel, input logic on, input logic off);
    if (pix_rst[pixel] !== 1'b0 || level_on[pixel] || level_off[pixel]) begin
      fail($sformatf("stimulus fired pixel %0d while busy", pixel));
    end else begin
      if (on) begin
        level_on[pixel]    = 1'b1;
        genuine_on[pixel] = 1'b1;
      end
      if (off) begin
        level_off[pixel]    = 1'b1;
        genuine_off[pixel] = 1'b1;
      end
    end
  endtask

  // ON request at a pixel that already has its OFF request up
  task automatic raise_on(input int pixel);
    level_on[pixel]    = 1'b1;
    genuine_on[pixel] = 1'b1;
  endtask

  // REFERENCE MODEL

  // A request first sampled at edge e leaves the synchroniser for the arbiter
  // at edge e + 2.
  function automatic logic visible(input int first_edge, input int now);
    visible = first_edge != 0 && first_edge + 2 <= now;
  endfunction

  always @(posedge clk) begin
    logic handshake;
    logic found;
    edge_index++;

    if (!rst_n) begin
      release_edge = 0;
    end else if (release_edge == 0) begin
      release_edge = edge_index;
    end

    if (!rst_n || edge_index <= release_edge + 1) begin
      expected_valid   = 1'b0;
      expected_addr    = '0;
      expected_sign    = 1'b0;
      expected_pix_rst = '1;
      for (int j = 0; j < N; j++) begin
        genuine_on[j]  = 1'b0;
        genuine_off[j] = 1'b0;
        on_edge[j]     = 0;
        off_edge[j]    = 0;
        reset_start[j] = release_edge ? release_edge + 1 : NONE;
        reset_last[j]  = reset_start[j] + S - 1;
        in_hold[j]     = 1'b1;
      end
    end else begin
      for (int j = 0; j < N; j++) begin
        if (genuine_on[j] && on_edge[j] == 0)   on_edge[j]  = edge_index;
        if (genuine_off[j] && off_edge[j] == 0) off_edge[j] = edge_index;
      end

      handshake = ev_valid && ev_ready;
      if (handshake) begin
        if (!(genuine_on[ev_addr] || genuine_off[ev_addr]))
          fail($sformatf("event at pixel %0d without a request", ev_addr));
        if (log_count < MAX_LOG) begin
          log_addr[log_count] = ev_addr;
          log_sign[log_count] = ev_sign;
        end
        log_count++;
        event_count++;
        if ((pix_rst & ~(1 << ev_addr)) != 0) concurrent_count++;
        genuine_on[ev_addr]  = 1'b0;
        genuine_off[ev_addr] = 1'b0;
        on_edge[ev_addr]     = 0;
        off_edge[ev_addr]    = 0;
        reset_start[ev_addr] = edge_index;
        reset_last[ev_addr]  = edge_index + R - 1;
        in_hold[ev_addr]     = 1'b0;
        linger[ev_addr]      = linger_override[ev_addr] >= 0.0 ? linger_override[ev_addr]
                                                               : 0.3 + pick(70);
        linger_override[ev_addr] = -1.0;
      end

      if (!ev_valid || ev_ready) begin
        found = 1'b0;
        for (int j = 0; j < N && !found; j++) begin
          if ((genuine_on[j] && visible(on_edge[j], edge_index))
              || (genuine_off[j] && visible(off_edge[j], edge_index))) begin
            found    = 1'b1;
            expected_addr = ADDR_WIDTH'(j);
            expected_sign = genuine_on[j] && visible(on_edge[j], edge_index);
            if (genuine_off[j] && visible(off_edge[j], edge_index) && expected_sign)
              both_count++;
          end
        end
        expected_valid = found;
      end else begin
        expected_valid = ev_valid;
        expected_addr  = ev_addr;
        expected_sign  = ev_sign;
        hold_count++;
      end

      for (int j = 0; j < N; j++)
        expected_pix_rst[j] = edge_index >= reset_start[j] && edge_index <= reset_last[j];
    end

    model_ready = 1'b1;
  end

  // CHECKS

  int run_length [N];
  logic [N-1:0] run_from_handshake;
  logic [N-1:0] last_pix_rst;

  function automatic int count_unknown(input logic [ADDR_WIDTH+N+1:0] bits);
    count_unknown = $countbits(bits, 1'bx, 1'bz);
  endfunction

  always @(negedge clk) begin
    unknowns += count_unknown({ev_valid, ev_sign, ev_addr, pix_rst});

    if (model_ready) begin
      if (ev_valid !== expected_valid)
        fail($sformatf("ev_valid %b, expected %b", ev_valid, expected_valid));
      else if (expected_valid && (ev_addr !== expected_addr || ev_sign !== expected_sign))
        fail($sformatf("event %0d/%b, expected %0d/%b", ev_addr, ev_sign, expected_addr, expected_sign));
      if (pix_rst !== expected_pix_rst)
        fail($sformatf("pix_rst %b, expected %b", pix_rst, expected_pix_rst));
    end

    if (rst_n && edge_index > release_edge + 1 + S && $countones(pix_rst) >= 2)
      overlap_count++;

    for (int j = 0; j < N; j++) begin
      if (pix_rst[j] === 1'b1) begin
        if (last_pix_rst[j] !== 1'b1) begin
          run_length[j]         = 0;
          run_from_handshake[j] = rst_n && edge_index > release_edge + 1;
        end
        run_length[j]++;
      end else if (last_pix_rst[j] === 1'b1 && run_from_handshake[j] && run_length[j] != R) begin
        fail($sformatf("pixel %0d reset lasted %0d cycles", j, run_length[j]));
      end
      if (!rst_n) run_from_handshake[j] = 1'b0;
    end
    last_pix_rst = pix_rst;
  end

  // START-UP HOLD

  // Every pixel must stay in reset from rst_n until exactly S cycles after the
  // synchronised release (the edge after the first one that samples rst_n high),
  // then leave it at once, and nothing may be presented meanwhile.
  int   hold_length;
  logic hold_open;
  int   hold_checks;

  always @(negedge clk) begin
    if (!rst_n || release_edge == 0 || edge_index <= release_edge) begin
      hold_length = 0;
      hold_open   = 1'b1;
    end else if (hold_open) begin
      if (ev_valid !== 1'b0)
        fail("event presented during the start-up hold");
      if (pix_rst === '1) begin
        hold_length++;
      end else begin
        hold_open = 1'b0;
        hold_checks++;
        if (hold_length != S)
          fail($sformatf("start-up hold lasted %0d cycles, expected %0d", hold_length, S));
        if (pix_rst !== '0)
          fail($sformatf("pix_rst %b at the end of the start-up hold", pix_rst));
      end
    end
  end

  // STIMULUS HELPERS

  task automatic settle();
    #(3 + pick(5));
  endtask

  task automatic wait_quiet(input string label, input int extra = 0);
    int cycles;
    cycles = 0;
    while ((genuine_on | genuine_off | pix_rst | level_on | level_off) != 0 || ev_valid) begin
      @(negedge clk);
      cycles++;
      if (cycles > extra + 4 * R + 100) begin
        fail($sformatf("%s: readout did not go quiet", label));
        return;
      end
    end
    repeat (4) @(negedge clk);
  endtask

  task automatic expect_log(input string label, input int count);
    if (log_count != count) begin
      fail($sformatf("%s: %0d events, expected %0d", label, log_count, count));
    end else begin
      for (int i = 0; i < count; i++)
        if (log_addr[i] != want_addr[i] || log_sign[i] != want_sign[i])
          fail($sformatf("%s: event %0d is %0d/%b, expected %0d/%b", label, i,
                         log_addr[i], log_sign[i], want_addr[i], want_sign[i]));
    end
    log_count = 0;
  endtask

  task automatic expect_event_within(input int pixel, input int cycles);
    int waited;
    waited = 0;
    while (!(ev_valid && ev_addr == pixel)) begin
      @(negedge clk);
      waited++;
      if (waited > cycles) begin
        fail($sformatf("pixel %0d not presented within %0d cycles", pixel, cycles));
        return;
      end
    end
  endtask

  // Release rst_n with requests through the start-up hold: a long one at every
  // pixel that starts before the release, glitches, and a stale one across the end.
  task automatic release_reset();
    stale_enable = 1'b1;
    for (int j = 0; j < N; j++) begin
      hold_on[j]  = j % 2;
      hold_off[j] = !(j % 2) || j == 1;
    end
    @(negedge clk); settle();
    rst_n = 1'b1;
    while (release_edge == 0 || edge_index < release_edge + S / 2) @(negedge clk);
    settle();
    hold_on  = '0;
    hold_off = '0;
    wait_quiet("start-up hold", S);
    stale_enable = 1'b0;
    expect_log("start-up hold", 0);
  endtask

  // SEQUENCES

  int   ready_percent;

  initial begin
    seed         = SEED;
    done         = 1'b0;
    failures     = 0;
    unknowns     = 0;
    model_ready  = 1'b0;
    stale_enable = 1'b0;
    edge_index   = 0;
    release_edge = 0;
    log_count    = 0;
    level_on      = '0;
    level_off     = '0;
    stale_on     = '0;
    stale_off    = '0;
    hold_on      = '0;
    hold_off     = '0;
    hold_checks  = 0;
    in_hold      = '0;
    genuine_on   = '0;
    genuine_off  = '0;
    last_pix_rst = '0;
    for (int j = 0; j < N; j++) begin
      linger[j]          = 1.0;
      linger_override[j] = -1.0;
      reset_start[j]     = NONE;
      reset_last[j]      = NONE;
    end
    ev_ready = 1'b1;
    rst_n    = 1'b1;

    // asynchronous reset before the first clock edge
    #1 rst_n = 1'b0;
    #1;
    if (pix_rst !== '1 || ev_valid !== 1'b0)
      fail("outputs not in reset before the first clock edge");
    unknowns += count_unknown({ev_valid, ev_sign, ev_addr, pix_rst});
    repeat (4) @(negedge clk);
    release_reset();

    // two pixels at once, lowest first
    @(negedge clk); settle();
    fire(N - 1, 1, 0);
    fire(0, 0, 1);
    wait_quiet("two at once");
    want_addr[0] = 0;     want_sign[0] = 0;
    want_addr[1] = N - 1; want_sign[1] = 1;
    expect_log("two at once", 2);

    // both signs at one pixel, ON first
    @(negedge clk); settle();
    fire(1, 1, 1);
    wait_quiet("both signs");
    want_addr[0] = 1; want_sign[0] = 1;
    expect_log("both signs", 1);

    // OFF before ON in the same cycle still reports ON
    @(negedge clk); settle();
    fire(1, 0, 1);
    #1 raise_on(1);
    wait_quiet("both signs, OFF first");
    want_addr[0] = 1; want_sign[0] = 1;
    expect_log("both signs, OFF first", 1);

    // a presented OFF event is held while ON arrives
    @(negedge clk); settle();
    ev_ready = 1'b0;
    fire(2 % N, 0, 1);
    repeat (6) @(negedge clk);
    if (!(ev_valid && ev_addr == 2 % N && ev_sign == 1'b0))
      fail("held OFF event not presented");
    settle();
    raise_on(2 % N);
    repeat (6) @(negedge clk);
    if (!(ev_valid && ev_addr == 2 % N && ev_sign == 1'b0))
      fail("held OFF event changed");
    settle();
    ev_ready = 1'b1;
    wait_quiet("held event");
    want_addr[0] = 2 % N; want_sign[0] = 0;
    expect_log("held event", 1);

    // every pixel at once under back-pressure, in address order
    @(negedge clk); settle();
    ev_ready = 1'b0;
    for (int j = N - 1; j >= 0; j--) fire(j, j % 2, !(j % 2));
    repeat (8) @(negedge clk);
    settle();
    ev_ready = 1'b1;
    wait_quiet("all at once");
    for (int j = 0; j < N; j++) begin
      want_addr[j] = j;
      want_sign[j] = j % 2;
    end
    expect_log("all at once", N);

    // staggered in reverse order under back-pressure: the first one is held
    @(negedge clk); settle();
    ev_ready = 1'b0;
    for (int j = N - 1; j >= 0; j--) begin
      fire(j, 1, 0);
      @(negedge clk); settle();
    end
    repeat (4) @(negedge clk);
    settle();
    ev_ready = 1'b1;
    wait_quiet("reverse order");
    want_addr[0] = N - 1; want_sign[0] = 1;
    for (int j = 0; j < N - 1; j++) begin
      want_addr[j + 1] = j;
      want_sign[j + 1] = 1;
    end
    expect_log("reverse order", N);

    // grants while other pixels are in reset
    @(negedge clk); settle();
    for (int j = 0; j < N && j < 3; j++) begin
      fire(j, 0, 1);
      expect_event_within(j, 4);
      repeat (10) @(negedge clk);
      settle();
    end
    if ($countones(pix_rst) < (N < 3 ? N : 3))
      fail("pixel resets do not overlap");
    wait_quiet("concurrent");
    for (int j = 0; j < 3; j++) begin
      want_addr[j] = j;
      want_sign[j] = 0;
    end
    expect_log("concurrent", N < 3 ? N : 3);

    // stale request at the end of a reset, then a genuine one
    @(negedge clk); settle();
    fire(0, 1, 0);
    linger_override[0] = 69.0;
    @(negedge clk);
    while (!pix_rst[0]) @(negedge clk);
    while (edge_index != reset_start[0] + R - 2) @(negedge clk);
    #3 stale_off[0] = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #5 stale_off[0] = 1'b0;
    @(negedge clk);
    settle();
    fire(0, 1, 0);
    wait_quiet("stale then genuine");
    want_addr[0] = 0; want_sign[0] = 1;
    want_addr[1] = 0; want_sign[1] = 1;
    expect_log("stale then genuine", 2);

    // asynchronous reset with an event held and pixels in reset
    @(negedge clk); settle();
    ev_ready = 1'b0;
    fire(N - 1, 1, 0);
    fire(0, 0, 1);
    repeat (5) @(negedge clk);
    settle();
    ev_ready = 1'b1;
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1;
    if (pix_rst !== '1 || ev_valid !== 1'b0)
      fail("asynchronous reset did not take effect at once");
    repeat (2) @(negedge clk);
    log_count = 0;
    release_reset();

    // random traffic with a slowly changing consumer
    stale_enable  = 1'b1;
    ready_percent = 100;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      if (cycle % 500 == 0)
        case (pick(4))
          0: ready_percent = 100;
          1: ready_percent = 70;
          2: ready_percent = 30;
          default: ready_percent = 0;
        endcase
      settle();
      ev_ready = pick(100) < ready_percent;
      for (int j = 0; j < N; j++) begin
        if (pix_rst[j] === 1'b0 && !level_on[j] && !level_off[j]) begin
          case (pick(200))
            0, 1, 2, 3, 4: fire(j, 1, 0);
            5, 6, 7, 8, 9: fire(j, 0, 1);
            10:            fire(j, 1, 1);
            default: ;
          endcase
        end
      end
    end
    stale_enable = 1'b0;
    ev_ready     = 1'b1;
    wait_quiet("random");
    log_count = 0;

    // coverage
    if (event_count < 100)   fail($sformatf("only %0d events", event_count));
    if (concurrent_count == 0) fail("no grant while another pixel was in reset");
    if (overlap_count == 0)  fail("no overlapping pixel resets");
    if (both_count == 0)     fail("no pixel with both requests");
    if (hold_count == 0)     fail("no event held by the consumer");
    if (stale_count == 0)    fail("no stale request at a reset end");
    if (glitch_count == 0)   fail("no glitch inside a reset");
    if (hold_checks != 2)    fail($sformatf("%0d start-up holds checked, expected 2", hold_checks));
    if (hold_stale_count != 2 * N)
      fail($sformatf("%0d stale requests at a hold end, expected %0d", hold_stale_count, 2 * N));

    $display("N=%0d: start-up hold %0d cycles, checked %0d times, %0d stale at its end",
             N, S, hold_checks, hold_stale_count);
    $display("N=%0d: %0d events, %0d concurrent grants, %0d both-sign, %0d held cycles, %0d stale, %0d glitches",
             N, event_count, concurrent_count, both_count, hold_count, stale_count, glitch_count);
    done = 1'b1;
  end

endmodule

module readout_tb;

  logic done_4, done_3, done_8;
  int   failures_4, failures_3, failures_8;
  int   unknowns_4, unknowns_3, unknowns_8;

  // A column's clock stops low once its sequence is done, so the two short
  // columns do not idle through the product-length holds of column_8.
  logic clk_4 = 1'b0, clk_3 = 1'b0, clk_8 = 1'b0;

  always #10 begin   // 50 MHz
    clk_4 = !clk_4 && !done_4;
    clk_3 = !clk_3 && !done_3;
    clk_8 = !clk_8 && !done_8;
  end

  readout_harness #(.N(4), .RESET_CYCLES(400), .STARTUP_CYCLES(400), .SEED(11)) column_4 (
    .clk (clk_4), .done (done_4), .failures (failures_4), .unknowns (unknowns_4)
  );

  readout_harness #(.N(3), .RESET_CYCLES(151), .STARTUP_CYCLES(1000), .SEED(23)) column_3 (
    .clk (clk_3), .done (done_3), .failures (failures_3), .unknowns (unknowns_3)
  );

  readout_harness #(.N(8), .RESET_CYCLES(150), .SEED(37)) column_8 (
    .clk (clk_8), .done (done_8), .failures (failures_8), .unknowns (unknowns_8)
  );

  int failures, unknowns;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    fork
      wait (done_4 && done_3 && done_8);
      #20ms;
    join_any
    failures = failures_4 + failures_3 + failures_8;
    unknowns = unknowns_4 + unknowns_3 + unknowns_8;
    if (!(done_4 && done_3 && done_8)) failures++;
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    if (failures != 0 || unknowns != 0)
      $fatal(1, "readout testbench failed");
    $finish(0);
  end

endmodule

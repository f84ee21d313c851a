// Reset test of the column readout from unknown inputs, counting unknown outputs.

`timescale 1ns / 1ps

module reset_column #(
  parameter int N              = 4,
  parameter int RESET_CYCLES   = 150,
  parameter int STARTUP_CYCLES = 0,       // 0 leaves the module default
  parameter bit COSIM          = 0,       // the d_cosim wrapper in place of the readout
  parameter int SEED           = 1,
  parameter int TRAFFIC_CYCLES = 4000
) (
  input  logic clk,
  input  logic rst_n,
  input  logic counting,                  // from 1 ns after rst_n falls
  output logic done,
  output int   unknowns,
  output int   samples,
  output int   events
);

  localparam int ADDR_WIDTH = (N > 1) ? $clog2(N) : 1;

  // READOUT
  logic [N-1:0]          req_on = 'x, req_off = 'x;
  logic                  ev_ready = 1'bx;
  logic                  ev_valid, ev_sign;
  logic [ADDR_WIDTH-1:0] ev_addr;
  logic [N-1:0]          pix_rst;

  if (COSIM) begin : g_cosim
    readout_cosim dut (
      .in_v  ({ev_ready, req_off, req_on, rst_n, clk}),
      .out_v ({pix_rst, ev_sign, ev_addr, ev_valid})
    );
  end else if (STARTUP_CYCLES == 0) begin : g_default_hold
    readout #(
      .N            (N),
      .RESET_CYCLES (RESET_CYCLES)
    ) dut (
      .clk, .rst_n, .req_on, .req_off, .ev_ready, .ev_valid, .ev_addr, .ev_sign, .pix_rst
    );
  end else begin : g_set_hold
    readout #(
      .N              (N),
      .RESET_CYCLES   (RESET_CYCLES),
      .STARTUP_CYCLES (STARTUP_CYCLES)
    ) dut (
      .clk, .rst_n, .req_on, .req_off, .ev_ready, .ev_valid, .ev_addr, .ev_sign, .pix_rst
    );
  end

  // UNKNOWN OUTPUTS
  // Sampled 1 ns after rst_n falls and at every falling clock edge. Note that the arbiter's if
  // statements read an unknown request as no request, so this finds registers that reset
  // leaves unknown, not an unknown request past the mask, which the scene bench covers.
  function automatic int unknown_bits();
    return $countbits({ev_valid, ev_sign, ev_addr, pix_rst}, 1'bx, 1'bz);
  endfunction

  initial begin
    unknowns = 0;
    samples  = 0;
  end

  always @(posedge counting) begin
    unknowns += unknown_bits();
    samples++;
  end

  always @(negedge clk)
    if (counting) begin
      unknowns += unknown_bits();
      samples++;
    end

  // TRAFFIC
  // The requests and ev_ready stay unknown until the falling edge after the start-up hold
  // ends. The readout masks the last unknown sample for the synchroniser's depth, so that
  // is the latest they can become known. Each pixel then requests at random and drops its
  // request 1 to 100 cycles after its reset rises.
  int seed = SEED;
  int drop_in [N];

  initial begin
    done   = 1'b0;
    events = 0;
    wait (counting);
    wait (rst_n === 1'b1);
    @(negedge clk);
    while (pix_rst !== '0) @(negedge clk);
    req_on   = '0;
    req_off  = '0;
    ev_ready = 1'b1;
    for (int p = 0; p < N; p++) drop_in[p] = 0;
    repeat (TRAFFIC_CYCLES) begin
      @(negedge clk);
      ev_ready = $unsigned($random(seed)) % 2;
      for (int p = 0; p < N; p++) begin
        if (pix_rst[p] && (req_on[p] || req_off[p])) begin
          if (drop_in[p] == 0) drop_in[p] = 1 + $unsigned($random(seed)) % 100;
          drop_in[p]--;
          if (drop_in[p] == 0) begin
            req_on[p]  = 1'b0;
            req_off[p] = 1'b0;
          end
        end else if (!pix_rst[p] && !req_on[p] && !req_off[p]
                     && $unsigned($random(seed)) % 64 == 0) begin
          req_on[p]  = $unsigned($random(seed)) % 2;
          req_off[p] = !req_on[p] || $unsigned($random(seed)) % 4 == 0;
        end
      end
    end
    done = 1'b1;
  end

  always @(posedge clk)
    if (counting && ev_valid === 1'b1 && ev_ready === 1'b1) events++;

endmodule

module readout_reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic counting = 1'b0;

  logic done_4, done_64, done_cosim;
  int   unknowns_4, unknowns_64, unknowns_cosim;
  int   events_4, events_64, events_cosim;
  int   samples_4, samples_64, samples_cosim;

  // A column's clock stops low once its traffic is done, so that the array column does not
  // idle through the product column's hold.
  logic clk_4, clk_64, clk_cosim;

  assign clk_4     = done_4 === 1'b1 ? 1'b0 : clk;
  assign clk_64    = done_64 === 1'b1 ? 1'b0 : clk;
  assign clk_cosim = done_cosim === 1'b1 ? 1'b0 : clk;

  // The product column keeps the module's own hold of 150000 cycles; the array column has a
  // shorter one to keep the run short.
  reset_column #(.N(4), .SEED(3)) column_4 (
    .clk (clk_4), .rst_n, .counting, .done (done_4), .unknowns (unknowns_4), .samples (samples_4),
    .events (events_4)
  );

  reset_column #(.N(64), .STARTUP_CYCLES(1000), .SEED(5)) column_64 (
    .clk (clk_64), .rst_n, .counting, .done (done_64), .unknowns (unknowns_64), .samples (samples_64),
    .events (events_64)
  );

  reset_column #(.N(4), .RESET_CYCLES(400), .STARTUP_CYCLES(400), .COSIM(1), .SEED(7)) column_cosim (
    .clk (clk_cosim), .rst_n, .counting, .done (done_cosim), .unknowns (unknowns_cosim), .samples (samples_cosim),
    .events (events_cosim)
  );

  int unknowns, failures;

  initial begin
    // every input unknown, then rst_n asserted with the clock still unknown
    #100 rst_n = 1'b0;
    #1 counting = 1'b1;
    #9 clk = 1'b0;
    fork
      forever #10 clk = !clk;   // 50 MHz
    join_none

    repeat (10) @(negedge clk);
    rst_n = 1'b1;

    wait (done_4 && done_64 && done_cosim);
    unknowns = unknowns_4 + unknowns_64 + unknowns_cosim;
    failures = 0;
    if (events_4 == 0 || events_64 == 0 || events_cosim == 0) begin
      $display("no event in one column: %0d, %0d, %0d", events_4, events_64, events_cosim);
      failures++;
    end
    $display("columns N=4, N=64, d_cosim wrapper: %0d, %0d, %0d unknown output bits, %0d, %0d, %0d events",
             unknowns_4, unknowns_64, unknowns_cosim, events_4, events_64, events_cosim);
    $display("unknowns = %0d", unknowns);
    $display("checks = %0d", samples_4 + samples_64 + samples_cosim);
    $display("failures = %0d", failures);
    if (unknowns != 0 || failures != 0)
      $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule

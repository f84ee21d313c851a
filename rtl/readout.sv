// Column readout that grants pixel requests by fixed priority and resets the granted pixel.

module readout #(
  parameter int N              = 4,
  parameter int RESET_CYCLES   = 150,
  parameter int STARTUP_CYCLES = 150000   // 3 ms at 50 MHz, 1.5 times the bias settling limit
) (
  input  logic                                 clk,
  input  logic                                 rst_n,
  input  logic [N-1:0]                         req_on,
  input  logic [N-1:0]                         req_off,
  input  logic                                 ev_ready,
  output logic                                 ev_valid,
  output logic [(N > 1 ? $clog2(N) : 1)-1:0]   ev_addr,
  output logic                                 ev_sign,
  output logic [N-1:0]                         pix_rst
);

  localparam int ADDR_WIDTH    = (N > 1) ? $clog2(N) : 1;
  localparam int COUNT_WIDTH   = $clog2(RESET_CYCLES);
  localparam int STARTUP_WIDTH = $clog2(STARTUP_CYCLES);
  localparam int SYNC_DEPTH    = 2;

  localparam logic [COUNT_WIDTH-1:0]   COUNT_START   = COUNT_WIDTH'(RESET_CYCLES - 1);
  localparam logic [STARTUP_WIDTH-1:0] STARTUP_START = STARTUP_WIDTH'(STARTUP_CYCLES - 1);

  if (RESET_CYCLES < 150) begin : g_reset_cycles_check
    $error("RESET_CYCLES must be 150 or more");
  end

  if (STARTUP_CYCLES < RESET_CYCLES) begin : g_startup_cycles_check
    $error("STARTUP_CYCLES must be RESET_CYCLES or more");
  end

  if (N < 1) begin : g_size_check
    $error("N must be 1 or more");
  end

  // RESET SYNCHRONISER

  logic [1:0] reset_sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset = !reset_sync[1];

  // REQUEST SYNCHRONISERS

  logic [N-1:0] on_meta, on_sync;
  logic [N-1:0] off_meta, off_sync;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      on_meta  <= '0;
      on_sync  <= '0;
      off_meta <= '0;
      off_sync <= '0;
    end else begin
      on_meta  <= req_on;
      on_sync  <= on_meta;
      off_meta <= req_off;
      off_sync <= off_meta;
    end
  end

  // MASK

  // A request sampled while its pixel was in reset, or in the start-up hold, is
  // still in the synchroniser for SYNC_DEPTH cycles after pix_rst falls, so the
  // pixel stays masked that long.
  logic [SYNC_DEPTH-1:0] reset_tail [N];
  logic [N-1:0]          presented;
  logic [N-1:0]          masked;
  logic [N-1:0]          pending;

  always_comb begin
    for (int i = 0; i < N; i++) begin
      presented[i] = ev_valid && (ev_addr == ADDR_WIDTH'(i));
      masked[i]    = pix_rst[i] || (|reset_tail[i]) || presented[i];
    end
  end

  assign pending = (on_sync | off_sync) & ~masked;

  // ARBITER

  logic                  grant_found;
  logic [ADDR_WIDTH-1:0] grant_addr;
  logic                  grant_sign;

  always_comb begin
    grant_found = 1'b0;
    grant_addr  = '0;
    grant_sign  = 1'b0;
    for (int i = N - 1; i >= 0; i--) begin
      if (pending[i]) begin
        grant_found = 1'b1;
        grant_addr  = ADDR_WIDTH'(i);
        grant_sign  = on_sync[i];
      end
    end
  end

  // EVENT REGISTER

  logic handshake;
  logic load;

  assign handshake = ev_valid && ev_ready;
  assign load      = !ev_valid || ev_ready;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      ev_valid <= 1'b0;
      ev_addr  <= '0;
      ev_sign  <= 1'b0;
    end else if (load) begin
      ev_valid <= grant_found;
      if (grant_found) begin
        ev_addr <= grant_addr;
        ev_sign <= grant_sign;
      end
    end
  end

  // START-UP HOLD

  // One shared count keeps every pixel in reset after rst_n until the bias
  // cell has settled, because a pixel released earlier fires on the drift.
  logic                     startup;
  logic [STARTUP_WIDTH-1:0] startup_count;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      startup       <= 1'b1;
      startup_count <= STARTUP_START;
    end else if (startup) begin
      if (startup_count == '0)
        startup <= 1'b0;
      else
        startup_count <= startup_count - 1'b1;
    end
  end

  // PIXEL RESET

  logic [N-1:0]           pixel_reset;
  logic [COUNT_WIDTH-1:0] reset_count [N];

  // The synchronised reset also drives pix_rst directly, so the pixels are held
  // in reset while rst_n is low even before any clock or reset edge has been simulated.
  assign pix_rst = pixel_reset | {N{reset || startup}};

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      for (int i = 0; i < N; i++) begin
        pixel_reset[i] <= 1'b0;
        reset_count[i] <= '0;
        reset_tail[i]  <= '1;
      end
    end else begin
      for (int i = 0; i < N; i++) begin
        reset_tail[i] <= {reset_tail[i][SYNC_DEPTH-2:0], pixel_reset[i] || startup};
        if (handshake && ev_addr == ADDR_WIDTH'(i)) begin
          pixel_reset[i] <= 1'b1;
          reset_count[i] <= COUNT_START;
        end else if (pixel_reset[i]) begin
          if (reset_count[i] == '0)
            pixel_reset[i] <= 1'b0;
          else
            reset_count[i] <= reset_count[i] - 1'b1;
        end
      end
    end
  end

endmodule

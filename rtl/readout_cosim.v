// Readout with one input and one output vector for ngspice d_cosim.

module readout_cosim (
  input  wire [10:0] in_v,   // {ev_ready, req_off, req_on, rst_n, clk}
  output wire [7:0]  out_v   // {pix_rst, ev_sign, ev_addr, ev_valid}
);

  // vlnggen maps d_cosim nodes to ports in the order of Verilator's model
  // header, which need not be the declaration order, so the ports are packed
  // into one vector each way and the bit order is fixed here.
  readout #(
    .N              (4),
    .RESET_CYCLES   (400),
    .STARTUP_CYCLES (400)   // benches start with the bias settled and run 0.4 ms at most
  ) u_readout (
    .clk      (in_v[0]),
    .rst_n    (in_v[1]),
    .req_on   (in_v[5:2]),
    .req_off  (in_v[9:6]),
    .ev_ready (in_v[10]),
    .ev_valid (out_v[0]),
    .ev_addr  (out_v[2:1]),
    .ev_sign  (out_v[3]),
    .pix_rst  (out_v[7:4])
  );

endmodule

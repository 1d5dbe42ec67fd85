// The arm drivers invert, so every arm input here is active low.
// Both requests at once decode to isolate, which never joins tx to rx.
module arundo_ctrl (
  input  logic tx_en,
  input  logic rx_en,
  output logic series_tx_n,
  output logic series_rx_n,
  output logic shunt_tx_n,
  output logic shunt_rx_n
);

  logic transmit;
  logic receive;

  assign transmit = tx_en & ~rx_en;
  assign receive  = rx_en & ~tx_en;

  assign series_tx_n = ~transmit;
  assign series_rx_n = ~receive;
  assign shunt_tx_n  = transmit;
  assign shunt_rx_n  = receive;

endmodule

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

  // break before make: a series enable falls only once the other one has risen,
  // because the enable being released rises more slowly than the other falls
  arundo_ctrl_interlock tx_interlock (.request(transmit), .other_n(series_rx_n), .enable_n(series_tx_n));
  arundo_ctrl_interlock rx_interlock (.request(receive), .other_n(series_tx_n), .enable_n(series_rx_n));

  assign shunt_tx_n = transmit;
  assign shunt_rx_n = receive;

endmodule

// Kept as its own module through synthesis. Flattened first, the loop is
// logically redundant and Yosys removes it.
(* keep_hierarchy *)
module arundo_ctrl_interlock (
  input  logic request,
  input  logic other_n,
  output logic enable_n
);

  assign enable_n = ~(request & other_n);

endmodule

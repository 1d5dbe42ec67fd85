`timescale 1ns / 1ps

module logic_tb;

  localparam real SETTLE = 40.0;

  logic tx_en;
  logic rx_en;
  wire series_tx_n;
  wire series_rx_n;
  wire shunt_tx_n;
  wire shunt_rx_n;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int joins = 0;
  int responses = 0;
  real last_input = 0.0;
  real response_min = -1.0;
  real joined_since = -1.0;
  bit powering_up = 1;
  string step = "power-up";
  real skews[4];

  arundo_ctrl dut (
    .tx_en(tx_en),
    .rx_en(rx_en),
    .series_tx_n(series_tx_n),
    .series_rx_n(series_rx_n),
    .shunt_tx_n(shunt_tx_n),
    .shunt_rx_n(shunt_rx_n)
  );

  // mode table, active-low enables in the order series tx, series rx, shunt tx, shunt rx
  function automatic logic [3:0] expected(input logic [1:0] request);
    case (request)
      2'b10:   return 4'b0110;
      2'b01:   return 4'b1001;
      default: return 4'b1100;
    endcase
  endfunction

  function automatic string mode_name(input logic [1:0] request);
    case (request)
      2'b10:   return "transmit";
      2'b01:   return "receive";
      2'b00:   return "isolate (00)";
      2'b11:   return "isolate (11)";
      default: return $sformatf("%b", request);
    endcase
  endfunction

  function automatic string output_name(input int bit_index);
    case (bit_index)
      3:       return "series_tx_n";
      2:       return "series_rx_n";
      1:       return "shunt_tx_n";
      default: return "shunt_rx_n";
    endcase
  endfunction

  task automatic drive(input logic [1:0] request);
    if (request !== {tx_en, rx_en}) step = $sformatf("%b to %b", {tx_en, rx_en}, request);
    {tx_en, rx_en} = request;
    last_input = $realtime;
  endtask

  task automatic check_settled(input logic [1:0] request, input string label);
    logic [3:0] outputs;
    logic [3:0] wanted;
    outputs = {series_tx_n, series_rx_n, shunt_tx_n, shunt_rx_n};
    wanted = expected(request);
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      checks++;
      if (outputs[bit_index] !== wanted[bit_index]) begin
        failures++;
        $display("FAIL %s: %s is %b, want %b in %s at %.3f ns", label, output_name(bit_index),
                 outputs[bit_index], wanted[bit_index], mode_name(request), $realtime);
      end
    end
  endtask

  // tx joined to rx: both series enables low for a nonzero time
  // A zero-width overlap inside one time step is an event-ordering artefact of
  // the zero-delay RTL and is not counted.
  always @(series_tx_n, series_rx_n) begin
    if (joined_since >= 0.0 && $realtime > joined_since) begin
      joins++;
      failures++;
      $display("FAIL tx joined to rx from %.3f to %.3f ns in %s", joined_since, $realtime, step);
    end
    joined_since = (series_tx_n === 1'b0 && series_rx_n === 1'b0) ? $realtime : -1.0;
  end

  // response time of every output, to show that the netlist has delays
  always @(series_tx_n, series_rx_n, shunt_tx_n, shunt_rx_n) begin
    if (!powering_up) begin
      responses++;
      if (response_min < 0.0 || $realtime - last_input < response_min)
        response_min = $realtime - last_input;
    end
  end

  initial begin
    string sdf;

    skews[0] = 0.005;
    skews[1] = 0.02;
    skews[2] = 0.08;
    skews[3] = 0.3;

    if ($value$plusargs("sdf=%s", sdf)) begin
`ifdef GATE
      $sdf_annotate(sdf, dut);
`else
      $display("FAIL +sdf given to the RTL");
      failures++;
`endif
    end

    // power-up: unknown requests that become defined, together or one after the other
    for (int state = 0; state < 4; state++) begin
      for (int order = 0; order < 3; order++) begin
        logic [1:0] request;
        logic [3:0] outputs;
        request = state[1:0];
        powering_up = 1;
        tx_en = 1'bx;
        rx_en = 1'bx;
        #(SETTLE);
        case (order)
          0: {tx_en, rx_en} = request;
          1: begin tx_en = request[1]; #(skews[1]); rx_en = request[0]; end
          2: begin rx_en = request[0]; #(skews[1]); tx_en = request[1]; end
        endcase
        #(SETTLE);
        outputs = {series_tx_n, series_rx_n, shunt_tx_n, shunt_rx_n};
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
          if ($isunknown(outputs[bit_index])) begin
            unknown_outputs++;
            $display("UNKNOWN %s after power-up to %s (order %0d)", output_name(bit_index),
                     mode_name(request), order);
          end
        end
        check_settled(request, "power-up");
      end
    end
    powering_up = 0;

    // every change of state, both inputs at once where both change
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (to != from) begin
          drive(from[1:0]);
          #(SETTLE);
          check_settled(from[1:0], step);
          drive(to[1:0]);
          #(SETTLE);
          check_settled(to[1:0], step);
        end
      end
    end

    // two changes closer than a gate delay: from, a short stay in middle, then to
    foreach (skews[skew]) begin
      for (int from = 0; from < 4; from++) begin
        for (int middle = 0; middle < 4; middle++) begin
          for (int to = 0; to < 4; to++) begin
            if (middle != from && to != middle) begin
              drive(from[1:0]);
              #(SETTLE);
              drive(middle[1:0]);
              #(skews[skew]);
              drive(to[1:0]);
              step = $sformatf("%b to %b to %b, %.0f ps apart", from[1:0], middle[1:0], to[1:0],
                               1000 * skews[skew]);
              #(SETTLE);
              check_settled(to[1:0], step);
            end
          end
        end
      end
    end

    // final overlap still open at the end
    if (joined_since >= 0.0 && $realtime > joined_since) begin
      joins++;
      failures++;
      $display("FAIL tx joined to rx from %.3f ns to the end", joined_since);
    end

`ifdef GATE
    if (responses == 0 || response_min <= 0.0) begin
      failures++;
      $display("FAIL the gate-level netlist responds with no delay");
    end
`endif

    $display("checks = %0d", checks);
    $display("joins = %0d", joins);
    $display("response_min_ps = %0d", (response_min < 0.0) ? 0 : $rtoi(1000 * response_min + 0.5));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

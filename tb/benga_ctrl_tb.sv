// Self-checking bench of benga_ctrl, run on the RTL and on the gate netlist.
`timescale 1ns/10ps

module benga_ctrl_tb;

  logic rst_n;
  logic en;
  logic range_lo;
  wire  on;
  wire  on_n;
  wire  bank;
  wire  clear;

  int checks = 0;
  int failures = 0;

  benga_ctrl dut (
    .rst_n    (rst_n),
    .en       (en),
    .range_lo (range_lo),
    .on       (on),
    .on_n     (on_n),
    .bank     (bank),
    .clear    (clear)
  );

  // REFERENCE
  // Outputs as {on, on_n, bank, clear}, from the port description: only a
  // released reset with en high powers the filter, and only then can range_lo
  // select the low range.
  localparam logic [3:0] POWER_DOWN = 4'b0101;
  localparam logic [3:0] HIGH_RANGE = 4'b1001;
  localparam logic [3:0] LOW_RANGE  = 4'b1010;

  function automatic logic [3:0] expected(logic [2:0] state);
    case (state)
      3'b110:  return HIGH_RANGE;
      3'b111:  return LOW_RANGE;
      default: return POWER_DOWN;
    endcase
  endfunction

  // CHECK
  // The case inequality makes an x or z output a failure as well.
  task automatic check(string label, logic [3:0] want);
    logic [3:0] got;
    #1;
    got = {on, on_n, bank, clear};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: rst_n=%b en=%b range_lo=%b gives on=%b on_n=%b bank=%b clear=%b, want %b %b %b %b",
               label, rst_n, en, range_lo, got[3], got[2], got[1], got[0],
               want[3], want[2], want[1], want[0]);
    end
  endtask

  task automatic apply(logic [2:0] state);
    {rst_n, en, range_lo} = state;
  endtask

  function automatic string input_name(int index);
    case (index)
      2:       return "rst_n";
      1:       return "en";
      default: return "range_lo";
    endcase
  endfunction

  logic [2:0] state;
  int         order [3];
  logic       levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};
  string      label;

  initial begin

    // TOGGLE ORDERS
    // From every input state, each input is toggled once, in all six orders.
    for (int start = 0; start < 8; start++) begin
      for (int first = 0; first < 3; first++) begin
        for (int second = 0; second < 3; second++) begin
          if (second == first) continue;
          order = '{first, second, 3 - first - second};
          state = start[2:0];
          label = $sformatf("from %b toggling %s, %s, %s", state, input_name(order[0]),
                            input_name(order[1]), input_name(order[2]));
          apply(state);
          check({label, ": start"}, expected(state));
          foreach (order[step]) begin
            state[order[step]] = ~state[order[step]];
            apply(state);
            check({label, ": after ", input_name(order[step])}, expected(state));
          end
        end
      end
    end

    // RESET WITH UNKNOWN INPUTS
    // rst_n falls from every state, then en and range_lo take every mix of
    // 0, 1, x and z while it stays low.
    for (int start = 0; start < 8; start++) begin
      for (int en_level = 0; en_level < 4; en_level++) begin
        for (int range_level = 0; range_level < 4; range_level++) begin
          apply(start[2:0]);
          #1;
          rst_n = 1'b0;
          check($sformatf("reset from %b", start[2:0]), POWER_DOWN);
          en = levels[en_level];
          range_lo = levels[range_level];
          check($sformatf("reset from %b, en=%b range_lo=%b", start[2:0], en, range_lo),
                POWER_DOWN);
        end
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

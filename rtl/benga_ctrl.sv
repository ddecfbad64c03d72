// Power-down and range switch decode for the Benga filter.
module benga_ctrl (
  input  logic rst_n,
  input  logic en,
  input  logic range_lo,
  output logic on,
  output logic on_n,
  output logic bank,
  output logic clear
);

  // Keep rst_n as an AND term, never a mux select, because 0 & x is 0 in a
  // 4-state simulator and the power-down state then holds with x on en or range_lo.
  assign on    = rst_n & en;
  assign on_n  = ~(rst_n & en);
  assign bank  = rst_n & en & range_lo;
  assign clear = ~(rst_n & en & range_lo);

endmodule

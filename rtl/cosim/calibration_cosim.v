// Flat-vector wrapper for d_cosim, which matches ports by position.
module calibration_cosim (
  input  wire [2:0] inputs,   // {clk, rst_n, decision}
  output wire [9:0] outputs   // {code[4:0], autozero, reset, integrate, strobe, done}
);

  calibration core (
    .clk       (inputs[2]),
    .rst_n     (inputs[1]),
    .decision  (inputs[0]),
    .code      (outputs[9:5]),
    .autozero  (outputs[4]),
    .reset     (outputs[3]),
    .integrate (outputs[2]),
    .strobe    (outputs[1]),
    .done      (outputs[0])
  );

endmodule

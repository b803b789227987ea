// Flat-vector wrapper for d_cosim, which matches ports by position.
module calibration_cosim (
  input  wire [4:0]  inputs,   // {clk, rst_n, decision, recal, pd}
  output wire [16:0] outputs   // {code[4:0], trial[4:0], sleep, autozero, reset, integrate, strobe, busy, done}
);

  calibration core (
    .clk       (inputs[4]),
    .rst_n     (inputs[3]),
    .decision  (inputs[2]),
    .recal     (inputs[1]),
    .pd        (inputs[0]),
    .code      (outputs[16:12]),
    .trial     (outputs[11:7]),
    .sleep     (outputs[6]),
    .autozero  (outputs[5]),
    .reset     (outputs[4]),
    .integrate (outputs[3]),
    .strobe    (outputs[2]),
    .busy      (outputs[1]),
    .done      (outputs[0])
  );

endmodule

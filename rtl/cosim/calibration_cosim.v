// Flat-vector wrapper for d_cosim, which matches ports by position.
module calibration_cosim (
  input  wire [5:0]  inputs,   // {clk, rst_n, decision, recal, range, pd}
  output wire [17:0] outputs   // {code[4:0], trial[4:0], half, sleep, autozero, reset, integrate, strobe, busy, done}
);

  calibration core (
    .clk       (inputs[5]),
    .rst_n     (inputs[4]),
    .decision  (inputs[3]),
    .recal     (inputs[2]),
    .range     (inputs[1]),
    .pd        (inputs[0]),
    .code      (outputs[17:13]),
    .trial     (outputs[12:8]),
    .half      (outputs[7]),
    .sleep     (outputs[6]),
    .autozero  (outputs[5]),
    .reset     (outputs[4]),
    .integrate (outputs[3]),
    .strobe    (outputs[2]),
    .busy      (outputs[1]),
    .done      (outputs[0])
  );

endmodule

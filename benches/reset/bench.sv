`timescale 1ns / 1ps

module bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision = 1'b0;
  logic [4:0] code;
  logic       autozero, reset, integrate, strobe, done;

  calibration dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .decision  (decision),
    .code      (code),
    .autozero  (autozero),
    .reset     (reset),
    .integrate (integrate),
    .strobe    (strobe),
    .done      (done)
  );

  // 4 MHz, first rising edge at 125 ns
  always #125 clk = ~clk;

  // COMPARATOR
  always @(posedge strobe) decision <= ~decision;

  task automatic sample(input string name);
    $display("sample %s code %b autozero %b reset %b integrate %b strobe %b done %b",
             name, code, autozero, reset, integrate, strobe, done);
  endtask

  initial begin
    // POWER-UP WITHOUT RESET
    repeat (4) @(posedge clk);
    #60;
    sample("powerup");

    // ASSERTED BETWEEN EDGES
    rst_n = 1'b0;
    #5;
    sample("asserted");
    repeat (3) @(posedge clk);

    // RELEASED, PAST THE FIRST DECISION
    #125;
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #60;
    sample("released");
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision = 1'b0;
  logic       recal = 1'b0;
  logic       range = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] code, trial;
  logic       half, sleep, autozero, reset, integrate, strobe, busy, done;

  calibration dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .decision  (decision),
    .recal     (recal),
    .range     (range),
    .pd        (pd),
    .code      (code),
    .trial     (trial),
    .half      (half),
    .sleep     (sleep),
    .autozero  (autozero),
    .reset     (reset),
    .integrate (integrate),
    .strobe    (strobe),
    .busy      (busy),
    .done      (done)
  );

  // 4 MHz, first rising edge at 125 ns
  always #125 clk = ~clk;

  // COMPARATOR
  always @(posedge strobe) decision <= ~decision;

  task automatic sample(input string name);
    $display("sample %s code %b trial %b half %b sleep %b autozero %b reset %b integrate %b strobe %b busy %b done %b",
             name, code, trial, half, sleep, autozero, reset, integrate, strobe, busy, done);
  endtask

  initial begin
    // POWER-UP
    // Clock edges before the reset could make outputs known through the simulator's X
    // handling, so every sample in reset comes before the first edge.
    #60;
    sample("powerup");

    // ASSERTED
    rst_n = 1'b0;
    #5;
    sample("asserted");

    // PD AND RANGE RAISED IN RESET
    pd = 1'b1;
    range = 1'b1;
    #5;
    sample("asleep");
    repeat (2) @(posedge clk);
    #20;
    pd = 1'b0;
    repeat (3) @(posedge clk);

    // RELEASED, PAST THE FIRST DECISION
    #125;
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #60;
    sample("released");
    $finish;
  end

endmodule

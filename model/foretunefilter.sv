// Real-number model of the filter and its calibration, with parameters read at start-up.
`timescale 1ns / 1ps

module foretunefilter #(
  parameter real STEP_NS = 0.1  // fixed time step, small against the OTAs' poles (5 ns and up)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic recal,
  input  logic range,
  input  logic pd,
  input  real  in,     // V
  input  real  vcm,
  input  real  vstep,
  input  real  vthr,
  output real  out,
  output logic busy,
  output logic done
);

  localparam int  Codes = 32;
  localparam int  Ranges = 2;
  localparam string Plusargs [Ranges] = '{"parameters", "parameters_half"};  // by half
  localparam real Pi    = 3.141592653589793;
  localparam real Step  = STEP_NS * 1e-9;  // s

  // PARAMETERS
  // One set for each value of half, read from the files named by +parameters=FILE and
  // +parameters_half=FILE. Node voltages are taken from vcm.
  real c1 [Ranges], c2 [Ranges], cr [Ranges];  // F, whole node
  real offset [Ranges];                        // V, the comparator's, at its ramp input
  real gm1 [Ranges][Codes], gm2 [Ranges][Codes], gm3 [Ranges][Codes], gm4 [Ranges][Codes];  // S
  real fp1 [Ranges][Codes], fp2 [Ranges][Codes], fp3 [Ranges][Codes], fp4 [Ranges][Codes];  // Hz
  real g1 [Ranges][Codes], g2 [Ranges][Codes];  // S, at v1 and out
  real gmr [Ranges][Codes], fpr [Ranges][Codes], gr [Ranges][Codes];  // replica: ramp gm, pole, load
  bit  loaded [Ranges] = '{1'b0, 1'b0};
  bit  ready = 1'b0;                           // the files given are read

  // STATE
  real v1 = 0.0, vout = 0.0, ramp = 0.0;  // V, from vcm
  real i1 = 0.0, i2 = 0.0, i3 = 0.0, i4 = 0.0, ir = 0.0;   // A, each OTA past its pole
  real vthr_held = 0.0;
  logic decision = 1'b0;

  // CALIBRATION LOGIC
  logic [4:0] code, trial;
  logic       half, sleep, autozero, reset, integrate, strobe;

  calibration logic_core (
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

  // One-pole current toward its target over one step, exact for a target held over the step.
  function automatic real toward(real current, real target, real pole_hz);
    return current + (target - current) * (1.0 - $exp(-2.0 * Pi * pole_hz * Step));
  endfunction

  // BIQUAD AND REPLICA
  //   C1 dv1/dt   = i1 - i2 - g1 v1,      i1 -> gm1 vin,   i2 -> gm2 vout
  //   C2 dvout/dt = i3 - i4 - g2 vout,    i3 -> gm3 v1,    i4 -> gm4 vout
  //   Cr dramp/dt = ir - gr ramp,         ir -> gmr (vstep - vcm) while integrating
  // The biquad's tables follow code and the replica's follow trial, both at the logic's half.
  // The replica is auto-zeroed in reset, so its ramp starts from vcm at the fall of reset.
  always #(STEP_NS) if (ready && !$isunknown({code, trial, half, sleep})) begin
    real vin, drive;
    int  h, k, r;
    h     = int'(half);
    k     = int'(code);
    r     = int'(trial);
    vin   = in - vcm;
    drive = integrate ? vstep - vcm : 0.0;

    // With sleep high no OTA has a tail current, so v1 and out hold where they are, and the
    // replica is in reset.
    if (sleep) begin
      i1 = 0.0;
      i2 = 0.0;
      i3 = 0.0;
      i4 = 0.0;
      ir = 0.0;
      ramp = 0.0;
    end else begin
      if (!loaded[h])
        $fatal(1, "model: half is %0d, but no +%s=FILE was read", h, Plusargs[h]);
      i1 = toward(i1, gm1[h][k] * vin, fp1[h][k]);
      i2 = toward(i2, gm2[h][k] * vout, fp2[h][k]);
      i3 = toward(i3, gm3[h][k] * v1, fp3[h][k]);
      i4 = toward(i4, gm4[h][k] * vout, fp4[h][k]);
      ir = toward(ir, gmr[h][r] * drive, fpr[h][r]);

      v1   += (i1 - i2 - g1[h][k] * v1) * Step / c1[h];
      vout += (i3 - i4 - g2[h][k] * vout) * Step / c2[h];
      ramp = reset ? 0.0 : ramp + (ir - gr[h][r] * ramp) * Step / cr[h];
    end

    // Cv follows vthr while reset is high and holds it through the strobe.
    if (reset) vthr_held = vthr - vcm;
  end

  assign out = vcm + vout;

  // COMPARATOR
  always @(posedge strobe) decision <= ramp - vthr_held > offset[half];

  // PARAMETER FILES
  // Lines are `KEY VALUE` for c1, c2, cr and offset, and `KEY CODE VALUE` for the tables.
  task automatic read_parameters(input int h, input string path);
    string line, key;
    int    file, code_index, fields;
    real   value;
    bit    seen [string];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);

    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s", key);
      if (key inside {"c1", "c2", "cr", "offset"}) begin
        fields = $sscanf(line, "%s %g", key, value);
        if (fields != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
        code_index = -1;
        case (key)
          "c1":     c1[h] = value;
          "c2":     c2[h] = value;
          "cr":     cr[h] = value;
          default:  offset[h] = value;
        endcase
      end else begin
        fields = $sscanf(line, "%s %d %g", key, code_index, value);
        if (fields != 3 || code_index < 0 || code_index >= Codes)
          $fatal(1, "model: garbled line in %s: %s", path, line);
        case (key)
          "gm1": gm1[h][code_index] = value;
          "gm2": gm2[h][code_index] = value;
          "gm3": gm3[h][code_index] = value;
          "gm4": gm4[h][code_index] = value;
          "fp1": fp1[h][code_index] = value;
          "fp2": fp2[h][code_index] = value;
          "fp3": fp3[h][code_index] = value;
          "fp4": fp4[h][code_index] = value;
          "g1":  g1[h][code_index] = value;
          "g2":  g2[h][code_index] = value;
          "gmr": gmr[h][code_index] = value;
          "fpr": fpr[h][code_index] = value;
          "gr":  gr[h][code_index] = value;
          default: $fatal(1, "model: unknown key %s in %s", key, path);
        endcase
      end
      if (value != value) $fatal(1, "model: %s is not a number in %s", key, path);
      if (!(value > 0.0) && key != "offset" && key != "g1" && key != "g2" && key != "gr")
        $fatal(1, "model: %s must be positive in %s: %s", key, path, line);
      if (seen.exists($sformatf("%s %0d", key, code_index)))
        $fatal(1, "model: %s repeats %s", path, line);
      seen[$sformatf("%s %0d", key, code_index)] = 1'b1;
    end
    $fclose(file);

    // 4 scalars and 13 tables of every code
    if (seen.size() != 4 + 13 * Codes)
      $fatal(1, "model: %s has %0d entries, expected %0d", path, seen.size(), 4 + 13 * Codes);
    loaded[h] = 1'b1;
  endtask

  initial begin
    string path;
    for (int h = 0; h < Ranges; h++)
      if ($value$plusargs({Plusargs[h], "=%s"}, path)) read_parameters(h, path);
    if (!loaded[0] && !loaded[1]) $fatal(1, "model: no +parameters=FILE or +parameters_half=FILE");
    ready = 1'b1;
  end

endmodule

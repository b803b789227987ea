// Real-number model of the filter and its calibration, with parameters read at start-up.
`timescale 1ns / 1ps

module foretunefilter #(
  parameter real STEP_NS = 0.1  // fixed time step, small against the OTAs' poles (5 ns and up)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic recal,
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
  localparam real Pi    = 3.141592653589793;
  localparam real Step  = STEP_NS * 1e-9;  // s

  // PARAMETERS
  // Read from the file named by +parameters=FILE. Node voltages are taken from vcm.
  real c1, c2, cr;                        // F, whole node
  real offset;                            // V, the comparator's, at its ramp input
  real gm1 [Codes], gm2 [Codes], gm3 [Codes], gm4 [Codes];   // S
  real fp1 [Codes], fp2 [Codes], fp3 [Codes], fp4 [Codes];   // Hz
  real g1 [Codes], g2 [Codes];            // S, at v1 and out
  real gmr [Codes], fpr [Codes], gr [Codes];  // replica: ramp transconductance, pole, load
  bit  loaded = 1'b0;

  // STATE
  real v1 = 0.0, vout = 0.0, ramp = 0.0;  // V, from vcm
  real i1 = 0.0, i2 = 0.0, i3 = 0.0, i4 = 0.0, ir = 0.0;   // A, each OTA past its pole
  real vthr_held = 0.0;
  logic decision = 1'b0;

  // CALIBRATION LOGIC
  logic [4:0] code, trial;
  logic       sleep, autozero, reset, integrate, strobe;

  calibration logic_core (
    .clk       (clk),
    .rst_n     (rst_n),
    .decision  (decision),
    .recal     (recal),
    .pd        (pd),
    .code      (code),
    .trial     (trial),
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
  // The biquad's tables follow code and the replica's follow trial. The replica is
  // auto-zeroed in reset, so its ramp starts from vcm at the fall of reset.
  always #(STEP_NS) if (loaded && !$isunknown({code, trial, sleep})) begin
    real vin, drive;
    int  k, r;
    k     = int'(code);
    r     = int'(trial);
    vin   = in - vcm;
    drive = integrate ? vstep - vcm : 0.0;

    // With sleep high no OTA has a tail current, so v1 and out hold where they are.
    if (sleep) begin
      i1 = 0.0;
      i2 = 0.0;
      i3 = 0.0;
      i4 = 0.0;
      ir = 0.0;
    end else begin
      i1 = toward(i1, gm1[k] * vin, fp1[k]);
      i2 = toward(i2, gm2[k] * vout, fp2[k]);
      i3 = toward(i3, gm3[k] * v1, fp3[k]);
      i4 = toward(i4, gm4[k] * vout, fp4[k]);
      ir = toward(ir, gmr[r] * drive, fpr[r]);

      v1   += (i1 - i2 - g1[k] * v1) * Step / c1;
      vout += (i3 - i4 - g2[k] * vout) * Step / c2;
    end
    ramp = reset ? 0.0 : ramp + (ir - gr[r] * ramp) * Step / cr;

    // Cv follows vthr while reset is high and holds it through the strobe.
    if (reset) vthr_held = vthr - vcm;
  end

  assign out = vcm + vout;

  // COMPARATOR
  always @(posedge strobe) decision <= ramp - vthr_held > offset;

  // PARAMETER FILE
  // Lines are `KEY VALUE` for c1, c2, cr and offset, and `KEY CODE VALUE` for the tables.
  initial begin
    string path, line, key;
    int    file, code_index, fields;
    real   value;
    bit    seen [string];
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=FILE");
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
          "c1":     c1 = value;
          "c2":     c2 = value;
          "cr":     cr = value;
          default:  offset = value;
        endcase
      end else begin
        fields = $sscanf(line, "%s %d %g", key, code_index, value);
        if (fields != 3 || code_index < 0 || code_index >= Codes)
          $fatal(1, "model: garbled line in %s: %s", path, line);
        case (key)
          "gm1": gm1[code_index] = value;
          "gm2": gm2[code_index] = value;
          "gm3": gm3[code_index] = value;
          "gm4": gm4[code_index] = value;
          "fp1": fp1[code_index] = value;
          "fp2": fp2[code_index] = value;
          "fp3": fp3[code_index] = value;
          "fp4": fp4[code_index] = value;
          "g1":  g1[code_index] = value;
          "g2":  g2[code_index] = value;
          "gmr": gmr[code_index] = value;
          "fpr": fpr[code_index] = value;
          "gr":  gr[code_index] = value;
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
    loaded = 1'b1;
  end

endmodule

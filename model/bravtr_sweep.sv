// ==============================================================================
// bravtr_sweep.sv    Temperature sweep of the Bravtr model to CSV
// ==============================================================================
`timescale 1ns/1ps

module bravtr_sweep;

  localparam real STEP  = 1e-6;
  localparam int  FIRST = -40;
  localparam int  LAST  = 125;

  real        temperature, vdd, vref;
  logic [4:0] trim;
  logic       enable;

  bravtr_model #(.STEP(STEP)) model (
    .temperature (temperature),
    .vdd         (vdd),
    .trim        (trim),
    .enable      (enable),
    .vref        (vref)
  );

  string  params, out;
  integer code;
  real    supply, settle;
  real    level [LAST - FIRST + 1];
  int     fd;

  initial begin
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "bravtr_sweep: give the parameter file as +params=FILE");
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "bravtr_sweep: give the output file as +out=FILE");
    code   = 16;
    supply = 3.6;
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("vdd=%f", supply));
    if ($isunknown(code) || code < 0 || code > 31)
      $fatal(1, "bravtr_sweep: code must be 0 to 31");

    temperature = FIRST;
    vdd         = supply;
    trim        = code;
    enable      = 1'b1;

    // The model reads its file and takes its first step at time 0, and the
    // sweep acts half a step off its grid.
    #(1.5 * STEP * 1e9);
    settle = 20.0 * model.tau;
    if (settle < 2.0 * STEP) settle = 2.0 * STEP;
    #((model.t_delay + settle) * 1e9);

    // temperature points
    for (int temp = FIRST; temp <= LAST; temp++) begin
      if (temp != FIRST) begin
        temperature = temp;
        #(settle * 1e9);
      end
      if (vref != vref)
        $fatal(1, "bravtr_sweep: VREF is not a number at %0d C, %g V, code %0d", temp, supply, code);
      level[temp - FIRST] = vref;
    end

    // written only once every point is a number
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "bravtr_sweep: cannot write %s", out);
    $fdisplay(fd, "temp_c,vref_v");
    for (int temp = FIRST; temp <= LAST; temp++)
      $fdisplay(fd, "%.9e,%.9e", real'(temp), level[temp - FIRST]);
    $fclose(fd);
    $finish;
  end

endmodule

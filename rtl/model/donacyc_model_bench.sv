`timescale 1ns/1fs

// Donacyc model testbench: calibration, then a record of conversions

module donacyc_model_bench;

  localparam real PERIOD = 1000.0 / 3.0;
  localparam real PI     = 3.14159265358979;

  // Reference and calibration input as the converter benches apply them, at 1.2 V
  localparam real MID  = 0.6;
  localparam real VREF = 0.5;
  localparam real VCAL = 0.125;

  real        VINP  = MID;
  real        VINN  = MID;
  real        VREFP = MID + VREF / 2.0;
  real        VREFN = MID - VREF / 2.0;
  real        VCALP = MID + VCAL / 2.0;
  real        VCALN = MID - VCAL / 2.0;
  logic       CLK = 1'b0;
  logic       RESET_N = 1'b0;
  logic       PD = 1'b0;
  logic       CAL = 1'b0;
  logic [2:0] CAL_AVG;
  logic [9:0] CODE;
  logic       VALID;
  logic       READY;
  logic       CAL_ERR;

  donacyc_model dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Settings from plusargs, each required
  string  record_path;
  string  levels_path;
  string  stimulus;
  integer average;
  integer samples;
  real    amplitude;
  real    frequency;
  real    ramp_from;
  real    ramp_to;
  real    ramp_time;

  real    levels [$];

  integer record;
  integer written = 0;
  integer started = 0;
  real    record_start = -1.0;
  real    sample_times [$];
  real    last_rise = 0.0;

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "donacyc_model_bench: +%s=VALUE is required", name);
    return value;
  endfunction

  // Differential input at time t (ns)
  function automatic real input_at(input real t);
    real start;
    start = (record_start < 0.0) ? t : record_start;
    if (stimulus == "sine")
      return amplitude * $sin(2.0 * PI * frequency * (t - start) * 1.0e-9);
    if (t <= start)
      return ramp_from;
    if (t >= start + ramp_time)
      return ramp_to;
    return ramp_from + (ramp_to - ramp_from) * (t - start) / ramp_time;
  endfunction

  // Read the DC levels, one a line, one for each recorded conversion
  task automatic read_levels(input string path);
    integer file;
    string  line;
    string  extra;
    real    value;
    integer fields;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "donacyc_model_bench: cannot open levels file %s", path);
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%g %s", value, extra);
      if (fields <= 0)
        continue;
      if (fields != 1)
        $fatal(1, "donacyc_model_bench: %s: unreadable level '%s'", path, line);
      levels.push_back(value);
    end
    $fclose(file);
  endtask

  // Set the input half a cycle ahead of the rising edge where the model samples it. With DC
  // levels, the conversion that is sampling takes its own level.
  always @(negedge CLK) begin
    real v;
    if (stimulus == "levels")
      v = levels[(started == 0) ? 0 : started - 1];
    else
      v = input_at($realtime + PERIOD / 2.0);
    VINP = MID + v / 2.0;
    VINN = MID - v / 2.0;
  end

  // A conversion's input is sampled at the rising edge that ends its sample cycle
  always @(posedge CLK) begin
    last_rise = $realtime;
    if (dut.sample === 1'b1 && dut.calsel !== 1'b1) begin
      sample_times.push_back($realtime + PERIOD);
      if (record_start >= 0.0 && $realtime + PERIOD > record_start && started < samples)
        started = started + 1;
    end
  end

  // Each VALID belongs to the oldest conversion still open
  always @(negedge CLK) begin
    real t;
    if (VALID === 1'b1) begin
      if (sample_times.size() == 0)
        $fatal(1, "donacyc_model_bench: VALID at %0.3f ns without a sample", last_rise);
      t = sample_times.pop_front();
      if (READY === 1'b1 && record_start >= 0.0 && t > record_start && written < samples) begin
        $fdisplay(record, "code %0.3f %0d", t, CODE);
        written = written + 1;
      end
    end
    if (dut.u_logic.u_engine.commit_strobe === 1'b1) begin
      $fdisplay(record, "commit %0.3f %.6f %.6f %0d", last_rise,
                4194304.0 / dut.u_logic.u_engine.recip_c,
                1.0 * dut.u_logic.u_engine.weight_c / dut.u_logic.u_engine.recip_c,
                dut.u_logic.u_engine.rounds);
      $fflush(record);
    end
    if (dut.u_logic.u_engine.fail_strobe === 1'b1) begin
      $fdisplay(record, "calerr %0.3f", last_rise);
      $fflush(record);
    end
  end

  initial begin
    integer cycles;

    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "donacyc_model_bench: +record=FILE is required");
    if (!$value$plusargs("stimulus=%s", stimulus) || !(stimulus == "sine" || stimulus == "ramp" || stimulus == "levels"))
      $fatal(1, "donacyc_model_bench: +stimulus=sine, ramp or levels is required");
    if (!$value$plusargs("cal_avg=%d", average) || average < 0 || average > 7)
      $fatal(1, "donacyc_model_bench: +cal_avg=0..7 is required");
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "donacyc_model_bench: +samples=N is required");
    if (stimulus == "sine") begin
      amplitude = required_real("amplitude");
      frequency = required_real("frequency");
    end else if (stimulus == "ramp") begin
      ramp_from = required_real("from");
      ramp_to   = required_real("to");
      ramp_time = samples * 12.0 * PERIOD;
    end else begin
      if (!$value$plusargs("levels=%s", levels_path))
        $fatal(1, "donacyc_model_bench: +levels=FILE is required");
      read_levels(levels_path);
      if (levels.size() < samples)
        $fatal(1, "donacyc_model_bench: %0d levels for %0d samples", levels.size(), samples);
    end
    CAL_AVG = average[2:0];
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "donacyc_model_bench: cannot write %s", record_path);

    // Calibrate from reset
    $display("calibration, CAL_AVG %0d", average);
    repeat (2) @(posedge CLK);
    #10 RESET_N = 1'b1;
    cycles = 0;
    while (READY !== 1'b1 && CAL_ERR !== 1'b1 && cycles < 20000) begin
      @(posedge CLK);
      cycles++;
    end
    if (READY !== 1'b1) begin
      $fclose(record);
      $fatal(1, "donacyc_model_bench: no calibration committed after %0d cycles", cycles);
    end
    $display("committed after %0d cycles", cycles);

    // Start the record with the next conversion
    @(negedge CLK);
    record_start = $realtime + PERIOD / 2.0;
    while (written < samples) begin
      @(posedge CLK);
      if (READY !== 1'b1 || CAL_ERR === 1'b1) begin
        $fclose(record);
        $fatal(1, "donacyc_model_bench: the set was lost during the record");
      end
    end
    $display("%0d codes recorded", written);
    $fclose(record);
    $finish;
  end

endmodule

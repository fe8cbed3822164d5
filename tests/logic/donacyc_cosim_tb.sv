`timescale 1ns/1ps

// Donacyc cosim wrapper test

module donacyc_cosim_tb;

  localparam real PERIOD = 1000.0 / 3.0;
  localparam real VREF   = 0.5;

  logic [8:0]  din;
  logic [19:0] dout;

  donacyc_cosim cosim (.din(din), .dout(dout));

  logic clk = 1'b0;
  logic h = 1'b0;
  logic l = 1'b0;
  logic stuck = 1'b0;
  real  vin = 0.2;
  real  residue = 0.0;

  always #(PERIOD / 2.0) clk = ~clk;

  assign din[0] = clk;
  assign din[7] = h;
  assign din[8] = l;

  // Ideal loop, alpha 2 and beta 1, run from the output vector alone
  logic m_run;
  logic m_sample;
  logic m_calsel;
  logic m_calneg;
  logic m_warm;
  logic m_force;
  logic m_fval;

  always @(posedge clk) begin
    {m_fval, m_force, m_warm, m_calneg, m_calsel, m_sample, m_run} = dout[19:13];
    if (m_sample)
      residue = m_calsel ? (m_calneg ? -VREF / 4.0 : VREF / 4.0) : vin;
  end

  always @(negedge clk) begin
    integer d;
    if (m_run && !m_sample && !m_warm) begin
      d = m_force ? (m_fval ? 1 : 0) : ((residue > VREF / 4.0) ? 1 : ((residue > -VREF / 4.0) ? 0 : -1));
      h <= #2 !stuck && (residue > VREF / 4.0);
      l <= #2 !stuck && (residue > -VREF / 4.0);
      residue = 2.0 * residue - d * VREF;
    end
  end

  integer passed = 0;
  integer failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("  pass  %-34s %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("  FAIL  %-34s %s", name, detail);
    end
  endtask

  task automatic tick(input integer n);
    repeat (n) @(posedge clk);
    #10;
  endtask

  // Output vector against the ports of the logic inside
  integer map_errors = 0;
  always @(negedge clk) begin
    #20;
    if (dout !== {cosim.dut.FVAL, cosim.dut.FORCE, cosim.dut.WARM, cosim.dut.CALNEG, cosim.dut.CALSEL, cosim.dut.SAMPLE,
                  cosim.dut.RUN, cosim.dut.CAL_ERR, cosim.dut.READY, cosim.dut.VALID, cosim.dut.CODE})
      map_errors = map_errors + 1;
  end

  initial begin
    integer file;
    integer fields;
    integer code;
    integer samples;
    integer valids;
    integer commits;
    integer calerrs;
    integer rounds;
    integer powerdowns;
    integer releases;
    integer order_ok;
    integer time_errors;
    integer code_errors;
    real    t;
    real    alpha;
    real    beta;
    real    last_conv;
    real    before_conv;
    string  line;
    string  kind;
    string  word;
    string  passes;

    $display("Donacyc cosim wrapper test");

    // RESET_N, PD, CAL, CAL_AVG
    din[1] = 1'b0;
    din[2] = 1'b0;
    din[3] = 1'b0;
    din[6:4] = 3'd0;
    tick(3);
    check("input vector order", (cosim.dut.RESET_N === 1'b0) && (cosim.dut.CLK === clk), "");
    din[6:4] = 3'd5;
    #1;
    check("CAL_AVG bits", cosim.dut.CAL_AVG === 3'd5, $sformatf("CAL_AVG %b", cosim.dut.CAL_AVG));
    din[6:4] = 3'd0;
    din[1] = 1'b1;

    // Calibrate, convert, power down and wake
    wait (dout[11]);
    tick(60);
    din[2] = 1'b1;
    tick(20);
    din[2] = 1'b0;
    tick(60);

    // A failed calibration, with the comparators stuck from its first pass on
    din[3] = 1'b1;
    tick(1);
    din[3] = 1'b0;
    wait (dout[15]);
    stuck = 1'b1;
    wait (dout[12]);
    tick(5);
    stuck = 1'b0;

    check("output vector order", map_errors == 0, $sformatf("%0d mismatches", map_errors));

    // Read the log back
    samples = 0;
    valids = 0;
    commits = 0;
    calerrs = 0;
    powerdowns = 0;
    releases = 0;
    time_errors = 0;
    code_errors = 0;
    passes = "";
    last_conv = -1.0e6;
    before_conv = -1.0e6;
    file = $fopen("logic.log", "r");
    if (file == 0) begin
      check("logic.log readable", 1'b0, "");
    end else begin
      while ($fgets(line, file) != 0) begin
        fields = $sscanf(line, "%s %f", word, t);
        if (fields != 2)
          continue;
        if (word == "sample") begin
          void'($sscanf(line, "%s %f %s", word, t, kind));
          samples = samples + 1;
          if (kind != "conv") begin
            passes = {passes, kind, " "};
          end else begin
            before_conv = last_conv;
            last_conv = t;
          end
        end else if (word == "valid") begin
          void'($sscanf(line, "%s %f %d", word, t, code));
          valids = valids + 1;
          // The next conversion has sampled one cycle before this VALID
          if (!(((t - last_conv) / PERIOD > 12.99) && ((t - last_conv) / PERIOD < 13.01))
              && !(((t - before_conv) / PERIOD > 12.99) && ((t - before_conv) / PERIOD < 13.01)))
            time_errors = time_errors + 1;
          if (code != 717)
            code_errors = code_errors + 1;
        end else if (word == "commit") begin
          if ($sscanf(line, "%s %f %f %f %d", word, t, alpha, beta, rounds) != 5)
            rounds = -1;
          commits = commits + 1;
        end else if (word == "calerr") begin
          calerrs = calerrs + 1;
        end else if (word == "powerdown") begin
          powerdowns = powerdowns + 1;
        end else if (word == "release") begin
          releases = releases + 1;
        end
      end
      $fclose(file);
    end

    check("log: passes in order", passes == "pass0 pass1 passn pass0 pass1 passn ", passes);
    check("log: one commit of 2 and 1", (commits == 1) && (alpha > 1.9999) && (alpha < 2.0001) && (beta > 0.9999) && (beta < 1.0001)
          && (rounds == 1), $sformatf("%0d commits, alpha %.6f beta %.6f, %0d rounds", commits, alpha, beta, rounds));
    check("log: VALID 13 cycles after sample", (valids > 5) && (time_errors == 0),
          $sformatf("%0d VALIDs, %0d timing errors", valids, time_errors));
    check("log: codes", code_errors == 0, $sformatf("%0d wrong codes of %0d", code_errors, valids));
    check("log: power-down and release", (powerdowns == 1) && (releases == 1), $sformatf("%0d and %0d", powerdowns, releases));
    check("log: calerr", calerrs == 1, $sformatf("%0d", calerrs));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "cosim wrapper test failed");
    $finish;
  end

endmodule

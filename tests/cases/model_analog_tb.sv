`timescale 1ns/1ps

// Analog model testbench: thresholds, residue, hold and sampled noise against numbers by hand

module model_analog_tb;

  localparam real PERIOD = 1000.0 / 3.0;
  localparam real KT = 1.380649e-23 * 398.15;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic RUN = 1'b0;
  logic SAMPLE = 1'b0;
  logic CALSEL = 1'b0;
  logic CALNEG = 1'b0;
  logic WARM = 1'b0;
  logic FORCE = 1'b0;
  logic FVAL = 1'b0;
  real  VINP = 0.6;
  real  VINN = 0.6;
  real  VREFP = 0.85;
  real  VREFN = 0.35;
  real  VCALP = 0.6625;
  real  VCALN = 0.5375;
  logic H;
  logic L;

  donacyc_analog_model dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  integer failures = 0;
  integer passed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("ok   %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Sample x in one cycle, then make one decision; returns after the decision's falling edge
  task automatic convert_one(input real x, input logic forced, input logic value);
    @(negedge CLK);
    VINP = 0.6 + x / 2.0;
    VINN = 0.6 - x / 2.0;
    RUN = 1'b1;
    SAMPLE = 1'b1;
    FORCE = 1'b0;
    @(negedge CLK);
    SAMPLE = 1'b0;
    FORCE = forced;
    FVAL = value;
    @(negedge CLK);
    #5;
  endtask

  initial begin
    real expected;
    real sum;
    real squares;
    real sigma;
    integer count;

    if (dut.noise_on)
      $display("analog model testbench, noise on");
    else
      $display("analog model testbench, noise off");

    if (!dut.noise_on) begin
      // Thresholds at +Vref/4 + 10 mV and -Vref/4 - 20 mV
      convert_one(0.130, 1'b0, 1'b0);
      check("high below its threshold", H === 1'b0, $sformatf("H %b at 130 mV", H));
      convert_one(0.140, 1'b0, 1'b0);
      check("high above its threshold", H === 1'b1, $sformatf("H %b at 140 mV", H));
      convert_one(-0.140, 1'b0, 1'b0);
      check("low above its threshold", L === 1'b1, $sformatf("L %b at -140 mV", L));
      convert_one(-0.150, 1'b0, 1'b0);
      check("low below its threshold", L === 1'b0, $sformatf("L %b at -150 mV", L));

      // Residue of D = +1: ((1 + 1.02) 0.2 - 1.02 * 0.5) / (1 + 1 / (1000 * 0.5))
      convert_one(0.2, 1'b0, 1'b0);
      expected = (2.02 * 0.2 - 1.02 * 0.5) / 1.002;
      check("residue of D = +1", magnitude(dut.residue - expected) < 1.0e-6,
            $sformatf("%.6f V, by hand %.6f V", dut.residue, expected));

      // Forced D = 0 on the same input
      convert_one(0.2, 1'b1, 1'b0);
      expected = 2.02 * 0.2 / 1.002;
      check("residue of forced D = 0", magnitude(dut.residue - expected) < 1.0e-6,
            $sformatf("%.6f V, by hand %.6f V", dut.residue, expected));

      // Forced D = +1 on a low input, then the hold: residue / (1 + 1 / (1000 * 0.8))
      convert_one(-0.05, 1'b1, 1'b1);
      expected = (2.02 * -0.05 - 1.02 * 0.5) / 1.002;
      check("residue of forced D = +1", magnitude(dut.residue - expected) < 1.0e-6,
            $sformatf("%.6f V, by hand %.6f V", dut.residue, expected));
      @(posedge CLK);
      #1;
      check("hold of the residue", magnitude(dut.held - expected / 1.00125) < 1.0e-6,
            $sformatf("%.6f V, by hand %.6f V", dut.held, expected / 1.00125));

      // Noise of each event: 2kT/C with Ch = 500 fF, and Cs + Cf = 500 fF with 100 uV of OTA
      check("sample noise", magnitude(dut.sigma_sample - $sqrt(2.0 * KT / 500.0e-15)) < 1.0e-9,
            $sformatf("%.2f uV", 1.0e6 * dut.sigma_sample));
      check("hold noise", magnitude(dut.sigma_hold - $sqrt(2.0 * KT / 500.0e-15 + 1.0e-8)) < 1.0e-9,
            $sformatf("%.2f uV", 1.0e6 * dut.sigma_hold));
    end else begin
      // The first hold of 2000 samples of one input
      @(negedge CLK);
      RUN = 1'b1;
      VINP = 0.65;
      VINN = 0.55;
      sum = 0.0;
      squares = 0.0;
      count = 0;
      repeat (2000) begin
        SAMPLE = 1'b1;
        @(negedge CLK);
        SAMPLE = 1'b0;
        @(posedge CLK);
        #1;
        sum += dut.held;
        squares += dut.held * dut.held;
        count++;
        @(negedge CLK);
      end
      sigma = $sqrt(squares / count - (sum / count) ** 2);
      check("sampled noise spread", magnitude(sigma / $sqrt(2.0 * KT / 500.0e-15) - 1.0) < 0.05,
            $sformatf("%.2f uV against %.2f uV by hand", 1.0e6 * sigma, 1.0e6 * $sqrt(2.0 * KT / 500.0e-15)));
      check("sampled noise mean", magnitude(sum / count - 0.1) < 10.0e-6,
            $sformatf("%.2f uV from the input", 1.0e6 * (sum / count - 0.1)));
    end

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passed, failures);
    if (failures != 0)
      $fatal(1, "analog model testbench failed");
    $finish;
  end

endmodule

`timescale 1ns/1ps

// Donacyc logic activity dump

module donacyc_logic_vcd;

  string  path;
  integer codes = 20;
  integer seen = 0;

  // Dump the logic from reset through the first calibration and the conversions that follow it,
  // then stop the testbench beside this module
  initial begin
    if (!$value$plusargs("vcd=%s", path))
      $fatal(1, "give the dump's path as +vcd=PATH");
    void'($value$plusargs("codes=%d", codes));
    $dumpfile(path);
    $dumpvars(0, donacyc_logic_bench_tb.dut.u_logic);
  end

  always @(posedge donacyc_logic_bench_tb.CLK) begin
    if (donacyc_logic_bench_tb.VALID) begin
      seen = seen + 1;
      if (seen == codes) begin
        $display("activity: %0d codes by %0.1f us, dump closed", seen, $realtime / 1000.0);
        $dumpflush;
        $finish;
      end
    end
  end

endmodule

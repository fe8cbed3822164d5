`timescale 1ns/1ps

// Donacyc logic for d_cosim
//
// din:
//   [0]   CLK
//   [1]   RESET_N
//   [2]   PD
//   [3]   CAL
//   [6:4] CAL_AVG[2:0]
//   [7]   H
//   [8]   L
//
// dout:
//   [9:0] CODE[9:0]
//   [10]  VALID
//   [11]  READY
//   [12]  CAL_ERR
//   [13]  RUN
//   [14]  SAMPLE
//   [15]  CALSEL
//   [16]  CALNEG
//   [17]  WARM
//   [18]  FORCE
//   [19]  FVAL
//
// d_cosim lists each vector from its highest bit down.

module donacyc_cosim (din, dout);

  input  logic [8:0]  din;
  output logic [19:0] dout;

  logic [9:0] code;
  logic       valid;
  logic       ready;
  logic       cal_err;
  logic       run;
  logic       sample;
  logic       calsel;
  logic       calneg;
  logic       warm;
  logic       force_decision;
  logic       fval;

  donacyc_logic dut (
    .CLK     (din[0]),
    .RESET_N (din[1]),
    .PD      (din[2]),
    .CAL     (din[3]),
    .CAL_AVG (din[6:4]),
    .H       (din[7]),
    .L       (din[8]),
    .CODE    (code),
    .VALID   (valid),
    .READY   (ready),
    .CAL_ERR (cal_err),
    .RUN     (run),
    .SAMPLE  (sample),
    .CALSEL  (calsel),
    .CALNEG  (calneg),
    .WARM    (warm),
    .FORCE   (force_decision),
    .FVAL    (fval)
  );

  assign dout = {fval, force_decision, warm, calneg, calsel, sample, run, cal_err, ready, valid, code};

`ifndef SYNTHESIS

  // Event log for the benches, appended to logic.log in the working folder

  integer log_file;
  real    last_rise;
  logic   pd_seen;

  initial begin
    log_file  = $fopen("logic.log", "a");
    last_rise = 0.0;
    pd_seen   = 1'bx;
  end

  // Sample cycles start at the rising edge, where the mode bits are settled
  always @(posedge din[0]) begin
    last_rise = $realtime;
    if (sample === 1'b1) begin
      if (!calsel)
        $fdisplay(log_file, "sample %0.3f conv", $realtime);
      else if (calneg)
        $fdisplay(log_file, "sample %0.3f passn", $realtime);
      else if (dut.u_sequencer.pass == donacyc_pkg::PASS_1)
        $fdisplay(log_file, "sample %0.3f pass1", $realtime);
      else
        $fdisplay(log_file, "sample %0.3f pass0", $realtime);
      $fflush(log_file);
    end
  end

  // Outputs of a rising edge are read at the next falling edge and logged
  // with the time of that rising edge. The commit gives alpha = 1/r and
  // beta = w_1/r, and the rounds of the iteration.
  always @(negedge din[0]) begin
    if (valid === 1'b1) begin
      $fdisplay(log_file, "valid %0.3f %0d", last_rise, code);
      $fflush(log_file);
    end
    if (dut.u_engine.commit_strobe === 1'b1) begin
      $fdisplay(log_file, "commit %0.3f %.6f %.6f %0d", last_rise,
                4194304.0 / dut.u_engine.recip_c, 1.0 * dut.u_engine.weight_c / dut.u_engine.recip_c,
                dut.u_engine.rounds);
      $fflush(log_file);
    end
    if (dut.u_engine.fail_strobe === 1'b1) begin
      $fdisplay(log_file, "calerr %0.3f", last_rise);
      $fflush(log_file);
    end
  end

  // PD edges at the pin, from a known level only
  always @(din[2]) begin
    if ((pd_seen === 1'b0) && (din[2] === 1'b1)) begin
      $fdisplay(log_file, "powerdown %0.3f", $realtime);
      $fflush(log_file);
    end else if ((pd_seen === 1'b1) && (din[2] === 1'b0)) begin
      $fdisplay(log_file, "release %0.3f", $realtime);
      $fflush(log_file);
    end
    pd_seen = din[2];
  end

`endif

endmodule

`timescale 1ns/1ps

// Donacyc logic constants

package donacyc_pkg;

  // Sequencer modes
  localparam logic [2:0] MODE_OFF  = 3'd0;
  localparam logic [2:0] MODE_WARM = 3'd1;
  localparam logic [2:0] MODE_CONV = 3'd2;
  localparam logic [2:0] MODE_PASS = 3'd3;
  localparam logic [2:0] MODE_ITER = 3'd4;

  // Calibration passes
  localparam logic [1:0] PASS_0 = 2'd0;
  localparam logic [1:0] PASS_1 = 2'd1;
  localparam logic [1:0] PASS_N = 2'd2;

  // Cycle counts
  localparam int WARM_CYCLES = 3;
  localparam int CONV_CYCLES = 12;
  localparam int PASS_CYCLES = 14;
  localparam int TERMS       = 12;
  localparam int MAX_ROUNDS  = 8;
  localparam int MAX_AVERAGE = 4;

  // Fixed-point scale: 22 fraction bits in every word
  localparam int FRAC = 22;

endpackage

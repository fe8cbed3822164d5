`timescale 1ns/1ps

// Donacyc macro, real-number model

module donacyc_model (
  input  real        VINP,
  input  real        VINN,
  input  real        VREFP,
  input  real        VREFN,
  input  real        VCALP,
  input  real        VCALN,
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       PD,
  input  logic       CAL,
  input  logic [2:0] CAL_AVG,
  output logic [9:0] CODE,
  output logic       VALID,
  output logic       READY,
  output logic       CAL_ERR
);

  logic run;
  logic sample;
  logic calsel;
  logic calneg;
  logic warm;
  logic force_decision;
  logic fval;
  logic high;
  logic low;

  donacyc_logic u_logic (
    .CLK     (CLK),
    .RESET_N (RESET_N),
    .PD      (PD),
    .CAL     (CAL),
    .CAL_AVG (CAL_AVG),
    .H       (high),
    .L       (low),
    .CODE    (CODE),
    .VALID   (VALID),
    .READY   (READY),
    .CAL_ERR (CAL_ERR),
    .RUN     (run),
    .SAMPLE  (sample),
    .CALSEL  (calsel),
    .CALNEG  (calneg),
    .WARM    (warm),
    .FORCE   (force_decision),
    .FVAL    (fval)
  );

  donacyc_analog_model u_analog (
    .CLK    (CLK),
    .PD     (PD),
    .RUN    (run),
    .SAMPLE (sample),
    .CALSEL (calsel),
    .CALNEG (calneg),
    .WARM   (warm),
    .FORCE  (force_decision),
    .FVAL   (fval),
    .VINP   (VINP),
    .VINN   (VINN),
    .VREFP  (VREFP),
    .VREFN  (VREFN),
    .VCALP  (VCALP),
    .VCALN  (VCALN),
    .H      (high),
    .L      (low)
  );

endmodule

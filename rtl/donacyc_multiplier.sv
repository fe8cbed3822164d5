`timescale 1ns/1ps

// Donacyc shared multiplier

module donacyc_multiplier #(
  parameter int KEEP = 20
) (
  input  logic [22:0] x,
  input  logic [21:0] y,
  output logic [21:0] p
);

  logic [44:0] sum;
  logic [44:0] row;

  // Sum the partial products from column KEEP up, two columns below the
  // result. Dropping the rest costs 1.6 LSB on average and under 6 LSB at
  // most, always downwards; without the two guard columns it was up to
  // 21 LSB.
  always_comb begin
    sum = '0;
    for (int i = 0; i < 22; i++) begin
      row = y[i] ? ({22'b0, x} << i) : '0;
      for (int c = 0; c < KEEP; c++)
        row[c] = 1'b0;
      sum = sum + row;
    end
  end

  // Round: half an LSB, and 1.5 LSB for the mean of the dropped columns.
  // Truncated products pulled the root of the iteration up by as much as
  // 6.6e-5 in alpha. Every caller keeps the product below 1.
  assign p = 22'((sum + (45'd4 << 21)) >> 22);

endmodule

// Donacyc calibration iteration in real numbers

// Convergence test, step limit and slope floor of the engine
localparam real CONVERGED  = 1.0 / 131072.0;
localparam real STEP_LIMIT = 1.0 / 32.0;
localparam real SLOPE_MIN  = 0.125;

function automatic real abs_real(input real x);
  return (x < 0.0) ? -x : x;
endfunction

// Pa(r), Pb(r) and the slope D = r Pb'(r) on the averaged decision sums
task automatic polynomials(input integer average, input real r, output real pa, output real pb, output real slope);
  real w;
  real scale;
  scale = 1.0 / (1 << average);
  w = 1.0;
  pa = 0.0;
  pb = 0.0;
  slope = 0.0;
  for (int j = 1; j <= 12; j++) begin
    w = w * r;
    pa = pa + (sums[0][j + 1] - sums[2][j + 1]) * scale * w;
    pb = pb + (sums[0][j + 1] - sums[1][j + 1]) * scale * w;
    slope = slope + j * (sums[0][j + 1] - sums[1][j + 1]) * scale * w;
  end
endtask

// The iteration in real numbers: Newton steps on Pb(r) = 1 from r = 1/2
// with the slope held at 1/8 or more and the step at 2^-5 or less. The r
// of the converged round is the result. Status: 1 commit, 0 CAL_ERR.
task automatic reference(input integer average, output real r, output integer status, output integer rounds);
  real pa;
  real pb;
  real slope;
  real move;
  r = 0.5;
  status = 0;
  for (int round = 1; round <= donacyc_pkg::MAX_ROUNDS; round++) begin
    rounds = round;
    polynomials(average, r, pa, pb, slope);
    if ((pa <= 0.0) || (pa >= 2.0) || (pb <= 0.0) || (pb >= 2.0) || (slope >= 4.0))
      return;
    move = r * (pb - 1.0) / ((slope < SLOPE_MIN) ? SLOPE_MIN : slope);
    if (abs_real(move) < CONVERGED) begin
      status = ((1.0 / r >= 1.9) && (1.0 / r <= 2.1) && (2.0 * r * pa >= 1.0 / 1.1) && (2.0 * r * pa <= 1.0 / 0.9)) ? 1 : 0;
      return;
    end
    if (move > STEP_LIMIT)
      move = STEP_LIMIT;
    if (move < -STEP_LIMIT)
      move = -STEP_LIMIT;
    r = r - move;
    if ((r < 1.0 / 2.5) || (r > 1.0 / 1.5))
      return;
  end
endtask

// Exact root of Pb(r) = 1 near r, by Newton steps with the exact slope
task automatic root(input integer average, input real r0, output real alpha, output real beta);
  real r;
  real pa;
  real pb;
  real slope;
  r = r0;
  for (int i = 0; i < 60; i++) begin
    polynomials(average, r, pa, pb, slope);
    r = r - r * (pb - 1.0) / slope;
  end
  polynomials(average, r, pa, pb, slope);
  alpha = 1.0 / r;
  beta  = 1.0 / (2.0 * r * pa);
endtask

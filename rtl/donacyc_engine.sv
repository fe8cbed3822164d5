`timescale 1ns/1ps

// Donacyc calibration and correction

module donacyc_engine
  import donacyc_pkg::*;
(
  input  logic       clk,
  input  logic       reset_n,
  input  logic       high,
  input  logic       low,

  input  logic [2:0] seq_mode,
  input  logic [3:0] seq_cycle,
  input  logic [1:0] seq_pass,
  input  logic       seq_first,
  input  logic [2:0] average,

  output logic [9:0] code,
  output logic       valid,
  output logic       ready,
  output logic       cal_err,
  output logic       iter_done
);

  // Steps of an iteration round
  localparam logic [2:0] STEP_TERMS  = 3'd0;
  localparam logic [2:0] STEP_UPDATE = 3'd1;
  localparam logic [2:0] STEP_RECIP  = 3'd2;
  localparam logic [2:0] STEP_COMMIT = 3'd3;
  localparam logic [2:0] STEP_IDLE   = 3'd4;

  // Constants in Q1.22 and Q4.22
  localparam logic [22:0] ONE  = 23'd1 << FRAC;
  localparam logic [21:0] HALF = 22'd1 << (FRAC - 1);

  // Offset binary and half an LSB of CODE, added before the decisions
  localparam logic signed [25:0] CODE_START = (26'sd1 <<< FRAC) + (26'sd1 <<< (FRAC - 10));

  // Commit window: alpha 1.9 to 2.1 (as alpha/2), beta 0.9 to 1.1
  localparam logic [22:0] HALF_ALPHA_MIN = 23'd3984589;
  localparam logic [22:0] HALF_ALPHA_MAX = 23'd4404019;
  localparam logic [22:0] BETA_MIN       = 23'd3774874;
  localparam logic [22:0] BETA_MAX       = 23'd4613734;

  // Cycle that this rising edge ends
  logic [2:0] cur_mode;
  logic [3:0] cur_cycle;
  logic [1:0] cur_pass;
  logic       cur_first;

  // Working set: alpha/2 and beta in Q1.22, r in Q0.22, sums in Q4.22. The
  // weight register holds w (Q0.22) and, in the reciprocal step, 2 - 2*t.
  logic        [22:0] half_alpha;
  logic        [22:0] beta;
  logic        [21:0] recip;
  logic        [22:0] weight;
  logic signed [25:0] acc_u;
  logic signed [25:0] acc_v;

  // Committed set; alpha_c and beta_c only feed the logs
  logic [21:0] recip_c;
  logic [21:0] weight_c;
  logic [23:0] alpha_c;
  logic [22:0] beta_c;

  // Iteration control
  logic [2:0] step;
  logic [3:0] term;
  logic [3:0] rounds;
  logic       held;
  logic       done_a;
  logic       done_b;
  logic       valid_pending;
  logic       commit_strobe;
  logic       fail_strobe;

  logic iterating;
  logic running;
  logic converting;
  logic deciding;
  logic d_plus;
  logic d_minus;

  assign iterating  = (cur_mode == MODE_ITER);
  assign running    = iterating && (seq_mode == MODE_ITER);
  assign converting = (cur_mode == MODE_CONV);
  assign deciding   = (cur_mode == MODE_PASS) && (cur_cycle >= 4'd3);

  // D = +1 on H, 0 on L alone, -1 on neither
  assign d_plus  = high;
  assign d_minus = !high && !low;

  // Decision sums

  logic              shift;
  logic signed [1:0] decision;
  logic signed [1:0] delta_a;
  logic signed [1:0] delta_b;
  logic signed [6:0] head_a;
  logic signed [6:0] head_b;

  assign decision = d_plus ? 2'sb01 : (d_minus ? 2'sb11 : 2'sb00);
  assign delta_a  = !deciding ? 2'sb00 : (cur_pass == PASS_0) ? decision : (cur_pass == PASS_N) ? -decision : 2'sb00;
  assign delta_b  = !deciding ? 2'sb00 : (cur_pass == PASS_0) ? decision : (cur_pass == PASS_1) ? -decision : 2'sb00;

  donacyc_coefficients u_coefficients (
    .clk     (clk),
    .reset_n (reset_n),
    .shift   (shift),
    .restart (deciding && cur_first),
    .delta_a (delta_a),
    .delta_b (delta_b),
    .head_a  (head_a),
    .head_b  (head_b)
  );

  // Coefficient of the head term: a = sum / 2^n. A coefficient of 0, 1 or 2
  // is added as a shifted weight; any other takes a multiplier cycle.

  logic [6:0] mag_a;
  logic [6:0] mag_b;
  logic [6:0] unit;
  logic       one_a;
  logic       two_a;
  logic       simple_a;
  logic       one_b;
  logic       two_b;
  logic       simple_b;
  logic       need_a;
  logic       need_b;
  logic [6:0] mag_mul;
  logic [21:0] coef_y;

  assign mag_a    = head_a[6] ? 7'(-head_a) : 7'(head_a);
  assign mag_b    = head_b[6] ? 7'(-head_b) : 7'(head_b);
  assign unit     = 7'd1 << average;
  assign one_a    = (mag_a == unit);
  assign two_a    = (mag_a == {unit[5:0], 1'b0});
  assign simple_a = (mag_a == 7'd0) || one_a || two_a;
  assign one_b    = (mag_b == unit);
  assign two_b    = (mag_b == {unit[5:0], 1'b0});
  assign simple_b = (mag_b == 7'd0) || one_b || two_b;
  assign need_a   = !simple_a && !done_a;
  assign need_b   = !simple_b && !done_b;
  assign mag_mul  = need_a ? mag_a : mag_b;

  // Multiplier input a/2 in Q0.22
  always_comb begin
    case (average)
      3'd0:    coef_y = 22'(mag_mul) << 21;
      3'd1:    coef_y = 22'(mag_mul) << 20;
      3'd2:    coef_y = 22'(mag_mul) << 19;
      3'd3:    coef_y = 22'(mag_mul) << 18;
      default: coef_y = 22'(mag_mul) << 17;
    endcase
  end

  // Step decode. A term cycle forms w_k = w_(k-1) * r (beta * r for k = 2)
  // and adds the simple coefficients at once; a term with another
  // coefficient is held for one multiplier cycle per such coefficient.

  logic pass_cycle;
  logic conv_sample;
  logic conv_decide;
  logic terms;
  logic power;
  logic first_term;
  logic term_a;
  logic term_b;
  logic term_next;
  logic update;
  logic reciprocal;
  logic commit_step;
  logic commit;
  logic fail;
  logic finish;

  assign pass_cycle  = (cur_mode == MODE_PASS);
  assign conv_sample = converting && (cur_cycle == 4'd1);
  assign conv_decide = converting && (cur_cycle != 4'd1);
  assign terms       = running && (step == STEP_TERMS);
  assign power       = terms && !held;
  assign first_term  = power && (term == 4'd0);
  assign term_a      = terms && held && need_a;
  assign term_b      = terms && held && !need_a && need_b;
  assign term_next   = (power && simple_a && simple_b) || (term_a && !need_b) || term_b;
  assign reciprocal  = running && (step == STEP_RECIP);
  assign commit_step = running && (step == STEP_COMMIT);

  // Shared multiplier

  logic [22:0] mul_x;
  logic [21:0] mul_y;
  logic [21:0] product;

  logic x_alpha;
  logic x_beta;
  logic y_coef;

  assign x_alpha = iterating && (step == STEP_UPDATE);
  assign x_beta  = iterating && (first_term || (step == STEP_COMMIT));
  assign y_coef  = iterating && (step == STEP_TERMS) && held;

  assign mul_x = ({23{x_alpha}} & acc_u[22:0])
               | ({23{x_beta}}  & beta)
               | ({23{!(x_alpha || x_beta)}} & weight);
  assign mul_y = ({22{y_coef}}                & coef_y)
               | ({22{iterating && !y_coef}} & recip)
               | ({22{!iterating}}           & recip_c);

  donacyc_multiplier u_multiplier (
    .x (mul_x),
    .y (mul_y),
    .p (product)
  );

  // Convergence and range checks. The changes are below 2^-18 in alpha and
  // beta, so below 8 LSB in alpha/2 and 16 LSB in beta.

  logic small_u;
  logic small_v;
  logic converged;
  logic sane;
  logic in_window;

  assign small_u   = (acc_u[25:3] == '0) || ((acc_u[25:3] == '1) && (acc_u[2:0] != 3'd0));
  assign small_v   = (acc_v[25:4] == '0) || ((acc_v[25:4] == '1) && (acc_v[3:0] != 4'd0));
  assign converged = small_u && small_v;

  // New alpha in 1.5 to 2.5 and beta in 0.5 to 1.5, or the words could overflow
  assign sane = (acc_u[25:23] == 3'd0) && ((acc_u[22:20] == 3'b011) || (acc_u[22:20] == 3'b100))
             && (acc_v[25:23] == 3'd0) && ((acc_v[22:21] == 2'b01) || (acc_v[22:21] == 2'b10));

  function automatic logic at_least(input logic [22:0] x, input logic [22:0] k);
    logic carry;
    carry = 1'b1;
    for (int i = 0; i < 23; i++)
      carry = k[i] ? (x[i] && carry) : (x[i] || carry);
    return carry;
  endfunction

  assign in_window = at_least(half_alpha, HALF_ALPHA_MIN) && !at_least(half_alpha, HALF_ALPHA_MAX + 23'd1)
                  && at_least(beta, BETA_MIN) && !at_least(beta, BETA_MAX + 23'd1);

  assign update = running && (step == STEP_UPDATE) && sane;
  assign commit = commit_step && in_window;
  assign fail   = (commit_step && !in_window)
               || (running && (step == STEP_UPDATE) && !sane)
               || (reciprocal && !converged && (rounds == 4'(MAX_ROUNDS)));
  assign finish = commit || fail;
  assign shift  = deciding || term_next;

  // Accumulator u: alpha/2 in the iteration, the code in a conversion

  logic        [25:0] u_base;
  logic        [25:0] u_mag;
  logic               u_neg;
  logic        [25:0] u_sum;

  assign u_base = (conv_sample ? CODE_START : '0) | ((conv_sample || first_term) ? '0 : acc_u);
  assign u_mag  = ({26{conv_decide && (d_plus || d_minus)}} & {3'b000, weight})
                | ({26{power && one_a}} & {4'b0000, product})
                | ({26{(power && two_a) || term_a}} & {3'b000, product, 1'b0})
                | ({26{update}}         & {3'b000, half_alpha});
  assign u_neg  = (conv_decide && d_minus) || ((power || term_a) && head_a[6]) || update;
  assign u_sum  = u_base + (u_mag ^ {26{u_neg}}) + 26'(u_neg);

  // Accumulator v: beta in the iteration

  logic        [25:0] v_base;
  logic        [25:0] v_mag;
  logic               v_neg;
  logic        [25:0] v_sum;

  assign v_base = first_term ? '0 : acc_v;
  assign v_mag  = ({26{power && one_b}} & {4'b0000, product})
                | ({26{(power && two_b) || term_b}} & {3'b000, product, 1'b0})
                | ({26{update}}         & {3'b000, beta});
  assign v_neg  = ((power || term_b) && head_b[6]) || update;
  assign v_sum  = v_base + (v_mag ^ {26{v_neg}}) + 26'(v_neg);

  // Registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cur_mode      <= MODE_OFF;
      cur_cycle     <= 4'd0;
      cur_pass      <= PASS_0;
      cur_first     <= 1'b0;
      half_alpha    <= ONE;
      beta          <= ONE;
      recip         <= HALF;
      weight        <= '0;
      acc_u         <= '0;
      acc_v         <= '0;
      recip_c       <= '0;
      weight_c      <= '0;
      alpha_c       <= '0;
      beta_c        <= '0;
      step          <= STEP_TERMS;
      term          <= 4'd0;
      rounds        <= 4'd0;
      held          <= 1'b0;
      done_a        <= 1'b0;
      done_b        <= 1'b0;
      iter_done     <= 1'b0;
      valid_pending <= 1'b0;
      valid         <= 1'b0;
      code          <= '0;
      ready         <= 1'b0;
      cal_err       <= 1'b0;
      commit_strobe <= 1'b0;
      fail_strobe   <= 1'b0;
    end else begin
      cur_mode  <= seq_mode;
      cur_cycle <= seq_cycle;
      cur_pass  <= seq_pass;
      cur_first <= seq_first;

      // Start values while the passes run, new values after each round
      if (pass_cycle || update) begin
        half_alpha <= pass_cycle ? ONE : acc_u[22:0];
        beta       <= pass_cycle ? ONE : acc_v[22:0];
      end
      if (pass_cycle || reciprocal)
        recip <= pass_cycle ? HALF : product;

      // Take one Newton step r <- r * (2 - alpha * r) a round, from the r of
      // the last round. Where alpha moved by d, the next round runs with r
      // off by about (d / alpha)^2, and the rounds that follow remove that
      // error before the converged round.
      if (converting || power || update)
        weight <= conv_sample ? {1'b0, weight_c} : update ? {~product, 1'b1} : {1'b0, product};

      acc_u <= u_sum;
      acc_v <= v_sum;

      // Iteration steps
      if (!iterating) begin
        step   <= STEP_TERMS;
        rounds <= 4'd0;
      end else if (running) begin
        if (finish)
          step <= STEP_IDLE;
        else if (term_next && (term == 4'(TERMS - 1)))
          step <= STEP_UPDATE;
        else if (update)
          step <= STEP_RECIP;
        else if (reciprocal)
          step <= converged ? STEP_COMMIT : STEP_TERMS;

        if (update)
          rounds <= rounds + 4'd1;
      end

      if (!terms)
        term <= 4'd0;
      else if (term_next)
        term <= term + 4'd1;

      held   <= terms && !term_next && (held || power);
      done_a <= terms && !term_next && (done_a || term_a);
      done_b <= terms && !term_next && (done_b || term_b);

      iter_done     <= finish;
      commit_strobe <= commit;
      fail_strobe   <= fail;

      if (commit) begin
        recip_c  <= recip;
        weight_c <= product;
        alpha_c  <= {half_alpha, 1'b0};
        beta_c   <= beta;
        ready    <= 1'b1;
        cal_err  <= 1'b0;
      end else if (fail) begin
        cal_err  <= 1'b1;
      end

      // A conversion counts once its last decision has been taken with the
      // phases still running, so PD in cycle 12 drops it.
      valid_pending <= conv_decide && (cur_cycle == 4'(CONV_CYCLES)) && (seq_mode != MODE_OFF);
      valid         <= valid_pending;

      // Round and saturate: 0 below zero, 1023 at 2.0 and above
      if (valid_pending)
        code <= acc_u[25] ? 10'd0 : (acc_u[24:23] != 2'b00) ? 10'd1023 : acc_u[22:13];
    end
  end

endmodule

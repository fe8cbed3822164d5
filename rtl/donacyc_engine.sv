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

  // Steps of an iteration round, then of the commit
  localparam logic [3:0] STEP_TERMS  = 4'd0;
  localparam logic [3:0] STEP_SLOPE  = 4'd1;
  localparam logic [3:0] STEP_RECIP  = 4'd2;
  localparam logic [3:0] STEP_RATIO  = 4'd3;
  localparam logic [3:0] STEP_MOVE   = 4'd4;
  localparam logic [3:0] STEP_WINDOW = 4'd5;
  localparam logic [3:0] STEP_SCALE  = 4'd6;
  localparam logic [3:0] STEP_WEIGHT = 4'd7;
  localparam logic [3:0] STEP_IDLE   = 4'd8;

  // Constants in Q1.22
  localparam logic [22:0] ONE  = 23'd1 << FRAC;
  localparam logic [22:0] TWO  = 23'd2 << FRAC;
  localparam logic [21:0] HALF = 22'd1 << (FRAC - 1);

  // Offset binary and half an LSB of CODE, added before the decisions
  localparam logic signed [25:0] CODE_START = (26'sd1 <<< FRAC) + (26'sd1 <<< (FRAC - 10));

  // Commit window: alpha 1.9 to 2.1 as r = 1/alpha, beta 0.9 to 1.1 as
  // A r = 1/(2 beta)
  localparam logic [21:0] RECIP_MIN = 22'd1997288;
  localparam logic [21:0] RECIP_MAX = 22'd2207528;
  localparam logic [21:0] AR_MIN    = 22'd1906502;
  localparam logic [21:0] AR_MAX    = 22'd2330169;

  // Limits of a round: r within 1/2.5 to 1/1.5, a step of r at most 2^-5,
  // the slope D held at 1/8 or more
  localparam logic [21:0] ROUND_RECIP_MIN = 22'd1677722;
  localparam logic [21:0] ROUND_RECIP_MAX = 22'd2796202;
  localparam logic [21:0] STEP_LIMIT      = 22'd131072;
  localparam logic [29:0] SLOPE_FLOOR     = 30'd524288;

  // Seeds of 1/(8D) for D in the four quarters of [1/8, 1/4), each within
  // 11% of the reciprocal; an octave up halves them
  localparam logic [21:0] SEED_0 = 22'd3774874;
  localparam logic [21:0] SEED_1 = 22'd3075823;
  localparam logic [21:0] SEED_2 = 22'd2596474;
  localparam logic [21:0] SEED_3 = 22'd2246949;

  // Cycle that this rising edge ends
  logic [2:0] cur_mode;
  logic [3:0] cur_cycle;
  logic [1:0] cur_pass;
  logic       cur_first;

  // Working set: r in Q0.22, the term power w_j in the weight register, the
  // sums A and B in Q3.22 and the sum of B's prefix sums in Q7.22. The slope
  // reciprocal holds 1/(8D), the scale register 1/(2A) at the commit.
  logic        [21:0] recip;
  logic        [22:0] weight;
  logic signed [25:0] acc_u;
  logic signed [25:0] acc_v;
  logic signed [29:0] acc_e;
  logic        [21:0] slope_inv;
  logic        [21:0] scale;
  logic        [21:0] scratch;
  logic               step_neg;

  // Committed set: r and w_1 = beta r
  logic [21:0] recip_c;
  logic [21:0] weight_c;

  // Iteration control
  logic [3:0] step;
  logic [3:0] term;
  logic [3:0] rounds;
  logic [1:0] refine;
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

  // Step decode. A term cycle forms w_j = w_(j-1) * r and adds the simple
  // coefficients at once; a term with another coefficient is held for one
  // multiplier cycle per such coefficient.

  logic pass_cycle;
  logic conv_sample;
  logic conv_decide;
  logic terms;
  logic power;
  logic first_term;
  logic term_a;
  logic term_b;
  logic term_next;
  logic last_term;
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
  assign last_term   = term_next && (term == 4'(TERMS - 1));

  // Round figures: A and B in the accumulators, the slope D = 13 B minus the
  // sum of B's prefix sums, and the distance of B from 1

  logic signed [29:0] slope;
  logic signed [29:0] slope_held;
  logic signed [25:0] b_error;
  logic        [25:0] b_distance;
  logic        [21:0] slope_seed;
  logic        [21:0] slope_recip;
  logic        [22:0] slope_quarter;
  logic        [22:0] b_step;
  logic        [22:0] recip_gain;
  logic        [22:0] scale_gain;
  logic        [22:0] a_term;
  logic        [22:0] ratio_term;

  assign slope      = (30'(acc_v) <<< 3) + (30'(acc_v) <<< 2) + 30'(acc_v) - acc_e;
  assign slope_held = (slope < $signed(SLOPE_FLOOR)) ? $signed(SLOPE_FLOOR) : slope;
  assign b_error    = acc_v - 26'(ONE);
  assign b_distance = b_error[25] ? 26'(-b_error) : 26'(b_error);

  // Seed 1/(8D) afresh in every round from the leading bits of D, since D can
  // move by a third between rounds, and refine it once
  logic [1:0]  slope_quarter_bits;
  logic [21:0] seed_mantissa;

  assign slope_quarter_bits = slope_held[23] ? slope_held[22:21] : slope_held[22] ? slope_held[21:20]
                            : slope_held[21] ? slope_held[20:19] : slope_held[20] ? slope_held[19:18]
                            : slope_held[18:17];

  assign seed_mantissa = (slope_quarter_bits == 2'd0) ? SEED_0 : (slope_quarter_bits == 2'd1) ? SEED_1
                       : (slope_quarter_bits == 2'd2) ? SEED_2 : SEED_3;
  assign slope_seed    = slope_held[23] ? (seed_mantissa >> 4) : slope_held[22] ? (seed_mantissa >> 3)
                       : slope_held[21] ? (seed_mantissa >> 2) : slope_held[20] ? (seed_mantissa >> 1)
                       : seed_mantissa;
  assign slope_recip   = (step == STEP_SLOPE) ? slope_seed : slope_inv;

  // Multiplier operands of the slope, step and scale cycles
  assign slope_quarter = slope_held[24:2];
  assign b_step        = b_distance[22:0];
  assign recip_gain    = TWO - {scratch[17:0], 5'b00000};
  assign scale_gain    = TWO - {scratch, 1'b0};
  assign a_term        = acc_u[22:0];
  assign ratio_term    = (scratch[21:19] != 3'd0) ? ONE : {1'b0, scratch[18:0], 3'b000};

  // Shared multiplier

  logic [22:0] mul_x;
  logic [21:0] mul_y;
  logic [21:0] product;

  always_comb begin
    mul_x = weight;
    mul_y = recip_c;
    if (iterating) begin
      case (step)
        STEP_TERMS: begin
          mul_x = first_term ? ONE : weight;
          mul_y = held ? coef_y : recip;
        end
        STEP_SLOPE: begin
          mul_x = slope_quarter;
          mul_y = slope_recip;
        end
        STEP_RECIP: begin
          mul_x = recip_gain;
          mul_y = slope_inv;
        end
        STEP_RATIO: begin
          mul_x = b_step;
          mul_y = slope_inv;
        end
        STEP_MOVE: begin
          mul_x = ratio_term;
          mul_y = recip;
        end
        STEP_WINDOW: begin
          mul_x = a_term;
          mul_y = recip;
        end
        STEP_SCALE: begin
          mul_x = a_term;
          mul_y = scale;
        end
        STEP_WEIGHT: begin
          mul_x = scale_gain;
          mul_y = scale;
        end
        default: begin
          mul_x = weight;
          mul_y = recip;
        end
      endcase
    end
  end

  donacyc_multiplier u_multiplier (
    .x (mul_x),
    .y (mul_y),
    .p (product)
  );

  // Newton step on r: r <- r - r (B - 1) / D. A round whose step moves r by
  // less than 2^-17 (2^-15 in alpha) has converged. Its own r is committed,
  // not the stepped one, so that A belongs to the committed r; the logic
  // testbenches find alpha within 3.1e-5 of the root.
  // Near alpha 2.1 with opposite comparator offsets of 100 mV, D at r = 1/2
  // is below 0.1, so the slope is held at 1/8 and the step at 2^-5.

  logic        [21:0] recip_step;
  logic        [22:0] recip_next;
  logic               converged;
  logic               round_sane;
  logic               recip_sane;
  logic               in_window;

  assign recip_step = (product > STEP_LIMIT) ? STEP_LIMIT : product;
  assign recip_next = step_neg ? {1'b0, recip} + {1'b0, recip_step} : {1'b0, recip} - {1'b0, recip_step};
  assign converged  = (product[21:5] == '0);

  // A and B in 0 to 2 and D below 4, or a word could overflow
  assign round_sane = (acc_u[25:23] == 3'd0) && (acc_u[22:0] != '0)
                   && (acc_v[25:23] == 3'd0) && (acc_v[22:0] != '0)
                   && (slope_held[29:24] == '0);
  assign recip_sane = !recip_next[22] && (recip_next[21:0] >= ROUND_RECIP_MIN) && (recip_next[21:0] <= ROUND_RECIP_MAX);
  assign in_window  = (recip >= RECIP_MIN) && (recip <= RECIP_MAX) && (product >= AR_MIN) && (product <= AR_MAX);

  assign commit = running && (step == STEP_WEIGHT) && (refine == 2'd2);
  assign fail   = running && (((step == STEP_SLOPE) && !round_sane)
                           || ((step == STEP_MOVE) && !converged && (!recip_sane || (rounds == 4'(MAX_ROUNDS - 1))))
                           || ((step == STEP_WINDOW) && !in_window));
  assign finish = commit || fail;
  assign shift  = deciding || term_next;

  // Accumulator u: A in the iteration, the code in a conversion

  logic        [25:0] u_base;
  logic        [25:0] u_mag;
  logic               u_neg;
  logic        [25:0] u_sum;

  assign u_base = (conv_sample ? CODE_START : '0) | ((conv_sample || first_term) ? '0 : acc_u);
  assign u_mag  = ({26{conv_decide && (d_plus || d_minus)}} & {3'b000, weight})
                | ({26{power && one_a}} & {4'b0000, product})
                | ({26{(power && two_a) || term_a}} & {3'b000, product, 1'b0});
  assign u_neg  = (conv_decide && d_minus) || ((power || term_a) && head_a[6]);
  assign u_sum  = u_base + (u_mag ^ {26{u_neg}}) + 26'(u_neg);

  // Accumulator v: B in the iteration

  logic        [25:0] v_base;
  logic        [25:0] v_mag;
  logic               v_neg;
  logic        [25:0] v_sum;

  assign v_base = first_term ? '0 : acc_v;
  assign v_mag  = ({26{power && one_b}} & {4'b0000, product})
                | ({26{(power && two_b) || term_b}} & {3'b000, product, 1'b0});
  assign v_neg  = (power || term_b) && head_b[6];
  assign v_sum  = v_base + (v_mag ^ {26{v_neg}}) + 26'(v_neg);

  // Registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cur_mode      <= MODE_OFF;
      cur_cycle     <= 4'd0;
      cur_pass      <= PASS_0;
      cur_first     <= 1'b0;
      recip         <= HALF;
      weight        <= '0;
      acc_u         <= '0;
      acc_v         <= '0;
      acc_e         <= '0;
      slope_inv     <= '0;
      scale         <= '0;
      scratch       <= '0;
      step_neg      <= 1'b0;
      recip_c       <= '0;
      weight_c      <= '0;
      step          <= STEP_TERMS;
      term          <= 4'd0;
      rounds        <= 4'd0;
      refine        <= 2'd0;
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

      // Start from r = 1/2 while the passes run
      if (pass_cycle)
        recip <= HALF;
      else if (running && (step == STEP_MOVE) && !converged)
        recip <= recip_next[21:0];

      if (converting || power)
        weight <= conv_sample ? {1'b0, weight_c} : {1'b0, product};

      acc_u <= u_sum;
      acc_v <= v_sum;

      // Sum of B's prefix sums, one for each completed term
      if (first_term)
        acc_e <= term_next ? 30'(signed'(v_sum)) : '0;
      else if (term_next)
        acc_e <= acc_e + 30'(signed'(v_sum));

      // Slope reciprocal: y <- y (2 - 8 D y) on y = 1/(8D)
      if (running && (step == STEP_SLOPE)) begin
        scratch   <= product;
        slope_inv <= slope_recip;
      end
      if (running && (step == STEP_RECIP))
        slope_inv <= product;

      // Step size |B - 1| / (8D), then r |B - 1| / D
      if (running && (step == STEP_RATIO)) begin
        scratch  <= product;
        step_neg <= b_error[25];
      end

      // Scale w_1 = 1/(2A): 1 - A/2 is the first Newton step from 1/2
      if (running && (step == STEP_WINDOW))
        scale <= 22'(ONE - {1'b0, acc_u[22:1]});
      if (running && (step == STEP_SCALE))
        scratch <= product;
      if (running && (step == STEP_WEIGHT))
        scale <= product;

      // Iteration steps
      if (!iterating) begin
        step   <= STEP_TERMS;
        rounds <= 4'd0;
        refine <= 2'd0;
      end else if (running) begin
        if (finish)
          step <= STEP_IDLE;
        else begin
          case (step)
            STEP_TERMS:
              if (last_term)
                step <= STEP_SLOPE;
            STEP_SLOPE:
              step <= STEP_RECIP;
            STEP_RECIP:
              step <= STEP_RATIO;
            STEP_RATIO:
              step <= STEP_MOVE;
            STEP_MOVE: begin
              rounds <= rounds + 4'd1;
              step   <= converged ? STEP_WINDOW : STEP_TERMS;
            end
            STEP_WINDOW: begin
              refine <= 2'd0;
              step   <= STEP_SCALE;
            end
            STEP_SCALE:
              step <= STEP_WEIGHT;
            STEP_WEIGHT: begin
              refine <= refine + 2'd1;
              step   <= STEP_SCALE;
            end
            default:
              step <= STEP_IDLE;
          endcase
        end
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

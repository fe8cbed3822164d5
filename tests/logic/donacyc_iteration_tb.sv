`timescale 1ns/1ps

// Donacyc calibration iteration testbench

module donacyc_iteration_tb;

  localparam real PERIOD     = 1000.0 / 3.0;
  localparam real VREF       = 0.5;
  localparam real VCAL       = VREF / 4.0;
  localparam real SCALE      = 4194304.0;
  localparam real REQUIRED   = 1.0e-4;
  localparam int  MAX_ROUNDS = donacyc_pkg::MAX_ROUNDS;

  logic       CLK = 1'b0;
  logic       RESET_N = 1'b1;
  logic       PD = 1'b0;
  logic       CAL = 1'b0;
  logic [2:0] CAL_AVG = 3'd0;
  logic       H = 1'b0;
  logic       L = 1'b0;
  logic [9:0] CODE;
  logic       VALID;
  logic       READY;
  logic       CAL_ERR;
  logic       RUN;
  logic       SAMPLE;
  logic       CALSEL;
  logic       CALNEG;
  logic       WARM;
  logic       FORCE;
  logic       FVAL;

  donacyc_logic dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Residue loop: V_k = alpha*V_(k-1) - beta*D_k*Vref + offset, in volts

  real    loop_alpha    = 2.0;
  real    loop_beta     = 1.0;
  real    loop_offset   = 0.0;
  real    offset_high   = 0.0;
  real    offset_low    = 0.0;
  real    residue_noise = 0.0;
  real    residue       = 0.0;
  integer noise_seed    = 2026;
  integer sweep_seed    = 7;

  function automatic real gauss(input real sigma);
    if (sigma == 0.0)
      return 0.0;
    return sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(sweep_seed, 0, 1000000) / 1.0e6;
  endfunction

  integer cycle      = 0;
  integer pass_kind  = 0;
  integer pass_cycle = 0;
  integer sums [0:2][2:13];
  logic   m_run, m_sample, m_calsel, m_calneg, m_force, m_fval;

  // Edges that end pass n and that raise a strobe
  integer pass_end      = 0;
  integer strobe_cycle  = 0;
  integer strobe_rounds = 0;
  integer commits       = 0;
  integer fails         = 0;
  logic   run_before    = 1'b0;
  logic   pass_before   = 1'b0;

  always @(posedge CLK) begin
    cycle = cycle + 1;
    {m_run, m_sample, m_calsel, m_calneg, m_force, m_fval} = {RUN, SAMPLE, CALSEL, CALNEG, FORCE, FVAL};

    if (run_before && pass_before && !m_run)
      pass_end = cycle;
    run_before  = m_run;
    pass_before = m_calsel;

    if (m_sample) begin
      residue = (m_calsel ? (m_calneg ? -VCAL : VCAL) : 0.0) + gauss(residue_noise);
      if (m_calsel && (pass_cycle != 14) && !m_calneg)
        for (int p = 0; p < 3; p++)
          for (int k = 2; k <= 13; k++)
            sums[p][k] = 0;
      pass_cycle = 1;
      pass_kind  = m_calneg ? 2 : 0;
    end else if ((pass_cycle != 0) && (pass_cycle < 14) && m_run) begin
      pass_cycle = pass_cycle + 1;
      if ((pass_cycle == 2) && m_fval)
        pass_kind = 1;
    end else begin
      pass_cycle = 0;
    end
  end

  // Comparators decide at the start of p2
  always @(negedge CLK) begin
    real    x;
    logic   h;
    logic   l;
    integer d;
    if (m_run && !m_sample) begin
      x = residue + gauss(residue_noise);
      h = (x > VREF / 4.0 + offset_high);
      l = (x > -VREF / 4.0 + offset_low);
      d = m_force ? (m_fval ? 1 : 0) : (h ? 1 : (l ? 0 : -1));
      residue = loop_alpha * residue - loop_beta * d * VREF + loop_offset;
      if (pass_cycle >= 3)
        sums[pass_kind][pass_cycle - 1] = sums[pass_kind][pass_cycle - 1] + d;
      H <= #2 h;
      L <= #2 l;
    end
  end

  // Strobes, read half a cycle after the edge that raises them
  // Count the rounds by their slope cycles, since a round that fails in its
  // step cycle does not advance the engine's round counter
  integer slope_cycles = 0;

  always @(negedge CLK) begin
    if (pass_end == cycle)
      slope_cycles = 0;
    if (dut.u_engine.running && (dut.u_engine.step == 4'd1))
      slope_cycles = slope_cycles + 1;
    if (dut.u_engine.commit_strobe) begin
      commits = commits + 1;
      strobe_cycle  = cycle;
      strobe_rounds = slope_cycles;
    end
    if (dut.u_engine.fail_strobe) begin
      fails = fails + 1;
      strobe_cycle  = cycle;
      strobe_rounds = slope_cycles;
    end
  end

  // Results

  integer passed = 0;
  integer failed = 0;
  integer missed = 0;

  // Loops that end in CAL_ERR although the same iteration in real numbers
  // commits
  string listed_misses [$];

  function automatic bit listed(input string name);
    foreach (listed_misses[i])
      if (listed_misses[i] == name)
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("  pass  %-44s %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("  FAIL  %-44s %s", name, detail);
    end
  endtask

  `include "donacyc_reference.svh"

  // One calibration from reset. Expect: 1 commit, 0 CAL_ERR, -1 as the
  // reference decides. Result: 1 commit, 0 CAL_ERR, 2 listed miss.
  real    worst_alpha = 0.0;
  real    worst_beta  = 0.0;
  integer last_result = 0;
  integer last_rounds = 0;
  integer last_cycles = 0;

  task automatic calibrate(input string name, input real alpha, input real beta, input real offset,
                           input real high, input real low, input integer average, input integer outcome);
    integer c0;
    integer f0;
    integer result;
    integer status;
    integer rounds;
    integer engine_rounds;
    integer cycles;
    integer want;
    real    ref_recip;
    real    root_alpha;
    real    root_beta;
    real    got_alpha;
    real    got_beta;
    real    got_recip;
    real    got_weight;
    real    pa;
    real    pb;
    real    slope;
    string  label;

    loop_alpha  = alpha;
    loop_beta   = beta;
    loop_offset = offset;
    offset_high = high;
    offset_low  = low;
    CAL_AVG     = average[2:0];

    // Reset, then wait for the strobe
    @(posedge CLK);
    #10;
    RESET_N = 1'b0;
    repeat (2) @(posedge CLK);
    #10;
    RESET_N = 1'b1;
    c0 = commits;
    f0 = fails;
    result = -1;
    for (int i = 0; (i < 2000) && (result < 0); i++) begin
      @(posedge CLK);
      #10;
      if (commits != c0)
        result = 1;
      else if (fails != f0)
        result = 0;
    end
    cycles        = strobe_cycle - pass_end;
    engine_rounds = strobe_rounds;
    last_result   = result;
    last_rounds   = engine_rounds;
    last_cycles   = cycles;

    reference(average, ref_recip, status, rounds);
    want  = (outcome < 0) ? status : outcome;
    label = $sformatf("%s, CAL_AVG %0d", name, average);

    if (result != 1) begin
      if ((want == 1) && (result == 0) && listed(label)) begin
        missed = missed + 1;
        last_result = 2;
        $display("  miss  %-44s CAL_ERR after %0d rounds, reference commit after %0d rounds (listed)", {label, ": outcome"}, engine_rounds, rounds);
        return;
      end
      check({label, ": outcome"}, (result == 0) && (want == 0) && CAL_ERR,
            $sformatf("%s after %0d rounds in %0d cycles, reference %s after %0d rounds",
                      (result == 0) ? "CAL_ERR" : "no strobe", engine_rounds, cycles, status ? "commit" : "CAL_ERR", rounds));
      return;
    end
    if (listed(label))
      $display("  note  %s: listed miss commits", label);

    got_recip  = dut.u_engine.recip_c / SCALE;
    got_weight = dut.u_engine.weight_c / SCALE;
    got_alpha  = 1.0 / got_recip;
    got_beta   = got_weight / got_recip;
    root(average, (status == 1) ? ref_recip : got_recip, root_alpha, root_beta);
    if (abs_real(got_alpha - root_alpha) > worst_alpha)
      worst_alpha = abs_real(got_alpha - root_alpha);
    if (abs_real(got_beta - root_beta) > worst_beta)
      worst_beta = abs_real(got_beta - root_beta);

    check({label, ": outcome"}, (want == 1) && READY && !CAL_ERR,
          $sformatf("alpha %.6f beta %.6f, %0d rounds in %0d cycles, reference %0d rounds", got_alpha, got_beta, engine_rounds, cycles, rounds));
    check({label, ": root"}, (abs_real(got_alpha - root_alpha) < REQUIRED) && (abs_real(got_beta - root_beta) < REQUIRED),
          $sformatf("alpha %+.2e, beta %+.2e from alpha %.6f beta %.6f",
                    got_alpha - root_alpha, got_beta - root_beta, root_alpha, root_beta));

    // Check w_1 = 1/(2 Pa(r)) at the committed r. Averaged coefficients that
    // are not 0, 1 or 2 add up to 12 more rounded products to A, so the
    // bound doubles with CAL_AVG above 0.
    polynomials(average, got_recip, pa, pb, slope);
    check({label, ": w_1"}, abs_real(got_weight - 0.5 / pa) < ((average == 0) ? 1.0 / 262144.0 : 1.0 / 131072.0),
          $sformatf("w_1 %+.2e from 1/(2 Pa(r))", got_weight - 0.5 / pa));

    if (average == 0)
      check({label, ": 16R + 7 cycles"}, cycles == 16 * engine_rounds + 7,
            $sformatf("%0d cycles, %0d rounds", cycles, engine_rounds));
    else
      check({label, ": cycles a round"}, (cycles >= 16 * engine_rounds + 7) && (cycles <= 40 * engine_rounds + 7),
            $sformatf("%0d cycles, %0d rounds", cycles, engine_rounds));
  endtask

  string sweep_lines [$];

  // Random loops at one alpha/(2 beta): alpha 1.9 to 2.1, comparator
  // offsets up to 100 mV, loop offset up to 2 mV
  task automatic sweep_point(input real ratio, input integer average, input integer count);
    integer loops;
    integer commit_count;
    integer miss_count;
    integer round_sum;
    integer round_max;
    integer cycle_sum;
    integer cycle_max;
    real    alpha;
    real    beta;
    real    offset;
    real    high;
    real    low;
    loops = 0;
    commit_count = 0;
    miss_count = 0;
    round_sum = 0;
    round_max = 0;
    cycle_sum = 0;
    cycle_max = 0;
    for (int i = 0; i < count; i++) begin
      alpha  = uniform(1.9, 2.1);
      beta   = alpha / (2.0 * ratio);
      offset = uniform(-0.002, 0.002);
      high   = uniform(-0.1, 0.1);
      low    = uniform(-0.1, 0.1);
      calibrate($sformatf("alpha %.4f beta %.4f, loop %+.2f mV, comparators %+4.0f %+4.0f mV",
                          alpha, beta, offset * 1000.0, high * 1000.0, low * 1000.0),
                alpha, beta, offset, high, low, average, -1);
      loops = loops + 1;
      if (last_result == 1) begin
        commit_count = commit_count + 1;
        round_sum = round_sum + last_rounds;
        cycle_sum = cycle_sum + last_cycles;
        if (last_rounds > round_max)
          round_max = last_rounds;
        if (last_cycles > cycle_max)
          cycle_max = last_cycles;
      end else if (last_result == 2) begin
        miss_count = miss_count + 1;
      end
    end
    sweep_lines.push_back($sformatf("  CAL_AVG %0d  alpha/(2 beta) %.2f  loops %3d  commits %3d  misses %0d  rounds %.2f / %0d  cycles %.1f / %0d",
                                    average, ratio, loops, commit_count, miss_count,
                                    real'(round_sum) / ((commit_count > 0) ? commit_count : 1), round_max,
                                    real'(cycle_sum) / ((commit_count > 0) ? commit_count : 1), cycle_max));
    $display("%s", sweep_lines[$]);
  endtask

  // Cases

  initial begin
    real ratios [0:7];
    real cycled_offsets [0:2];

    $display("Donacyc calibration iteration testbench");

    // Loops of the converter
    $display("named loops, CAL_AVG 0");
    calibrate("alpha 1.9909 beta 0.9957", 1.9909, 0.9957, 0.0, 0.0, 0.0, 0, 1);
    calibrate("alpha 1.9985 beta 0.9995", 1.9985, 0.9995, 0.0, 0.0, 0.0, 0, 1);
    calibrate("alpha 1.995 beta 0.999", 1.995, 0.999, 0.0, 0.0, 0.0, 0, 1);
    calibrate("alpha 2 beta 1", 2.0, 1.0, 0.0, 0.0, 0.0, 0, 1);
    check("ideal loop: one round", (last_rounds == 1) && (last_cycles == 23), $sformatf("%0d rounds in %0d cycles", last_rounds, last_cycles));

    // Slope near zero at r = 1/2, and the beta window only at the commit
    $display("directed loops, CAL_AVG 0");
    calibrate("alpha 2.0960 beta 1.0480, loop +0 mV, comparators -100 +100 mV", 2.096, 1.048, 0.0, -0.100, 0.100, 0, 1);
    calibrate("alpha 1.9000 beta 1.0000, loop +0 mV, comparators -100 -100 mV", 1.9, 1.0, 0.0, -0.100, -0.100, 0, 1);
    calibrate("alpha 2.1000 beta 1.0000, loop +0 mV, comparators +100 -100 mV", 2.1, 1.0, 0.0, 0.100, -0.100, 0, 1);

    // Corners of the commit window, far from alpha = 2 * beta
    $display("corners of the window");
    calibrate("alpha 1.9 beta 0.9", 1.9, 0.9, 0.001, 0.0, 0.0, 0, -1);
    calibrate("alpha 1.9 beta 1.1", 1.9, 1.1, 0.001, 0.0, 0.0, 0, -1);
    calibrate("alpha 2.1 beta 0.9", 2.1, 0.9, 0.001, 0.0, 0.0, 0, -1);
    calibrate("alpha 2.1 beta 1.1", 2.1, 1.1, 0.001, 0.0, 0.0, 0, -1);

    // Averaging without noise
    $display("averaging");
    for (int n = 1; n <= 4; n++) begin
      calibrate("alpha 1.95 beta 0.98", 1.95, 0.98, 0.001, 0.015, -0.010, n, -1);
      calibrate("alpha 2.03 beta 1.016", 2.03, 1.016, -0.001, -0.100, 0.100, n, -1);
    end

    // Sets that must not commit
    $display("sets that must not commit");
    calibrate("alpha 2.15 beta 1.075, out of the window", 2.15, 1.075, 0.001, 0.0, 0.0, 0, 0);
    calibrate("alpha 1.88 beta 0.94, out of the window", 1.88, 0.94, 0.0, 0.0, 0.0, 0, 0);
    calibrate("alpha 2.0 beta 1.2, out of the window", 2.0, 1.2, 0.0, 0.0, 0.0, 0, 0);
    check("window refusal after one round", (last_rounds == 1) && (last_cycles == 17), $sformatf("%0d rounds in %0d cycles", last_rounds, last_cycles));
    calibrate("alpha 2.6 beta 1.3, leaves the range of r", 2.6, 1.3, 0.0, 0.0, 0.0, 0, 0);
    check("diverging set ends after four rounds", (last_rounds == 4) && (last_cycles == 16 * 4), $sformatf("%0d rounds in %0d cycles", last_rounds, last_cycles));
    calibrate("alpha 1.6 beta 1.2, does not settle", 1.6, 1.2, 0.0, -0.100, 0.100, 0, 0);
    check("unsettled set ends after 8 rounds", (last_rounds == MAX_ROUNDS) && (last_cycles == 16 * MAX_ROUNDS), $sformatf("%0d rounds in %0d cycles", last_rounds, last_cycles));

    cycled_offsets = '{-0.001, 0.0, 0.001};

    // Loops that the fixed-point map left cycling between two sets
    $display("loops that cycled in the earlier iteration, CAL_AVG 0");
    calibrate("alpha 1.9000 beta 0.9510, loop -1 mV, comparators -100 +100 mV", 1.9, 0.951, -0.001, -0.100, 0.100, 0, -1);
    calibrate("alpha 1.9985 beta 0.9992, loop +0 mV, comparators -100 +100 mV", 1.9985, 0.9992, 0.0, -0.100, 0.100, 0, -1);
    calibrate("alpha 1.9985 beta 0.9972, loop -1 mV, comparators  +50  +30 mV", 1.9985, 0.9972, -0.001, 0.050, 0.030, 0, -1);
    foreach (cycled_offsets[k]) begin
      calibrate($sformatf("alpha 2.0000 beta 1.0010, loop %+0.0f mV, comparators +100 -100 mV", cycled_offsets[k] * 1000.0),
                2.0, 1.001, cycled_offsets[k], 0.100, -0.100, 0, -1);
      calibrate($sformatf("alpha 2.0000 beta 1.0010, loop %+0.0f mV, comparators -100 +100 mV", cycled_offsets[k] * 1000.0),
                2.0, 1.001, cycled_offsets[k], -0.100, 0.100, 0, -1);
      calibrate($sformatf("alpha 2.0000 beta 0.9980, loop %+0.0f mV, comparators   +0   +0 mV", cycled_offsets[k] * 1000.0),
                2.0, 0.998, cycled_offsets[k], 0.0, 0.0, 0, -1);
      calibrate($sformatf("alpha 2.0000 beta 0.9980, loop %+0.0f mV, comparators +100 -100 mV", cycled_offsets[k] * 1000.0),
                2.0, 0.998, cycled_offsets[k], 0.100, -0.100, 0, -1);
      calibrate($sformatf("alpha 2.0000 beta 0.9980, loop %+0.0f mV, comparators  +50  +30 mV", cycled_offsets[k] * 1000.0),
                2.0, 0.998, cycled_offsets[k], 0.050, 0.030, 0, -1);
    end
    calibrate("alpha 2.0500 beta 1.0260, loop +0 mV, comparators +100 -100 mV", 2.05, 1.026, 0.0, 0.100, -0.100, 0, -1);

    // Sweep
    ratios = '{0.95, 0.97, 0.98, 0.99, 1.00, 1.01, 1.03, 1.05};
    $display("sweep, CAL_AVG 0");
    foreach (ratios[i])
      sweep_point(ratios[i], 0, 200);
    $display("sweep, CAL_AVG 4, residue noise 150 uV");
    residue_noise = 150.0e-6;
    foreach (ratios[i])
      sweep_point(ratios[i], 4, 40);
    residue_noise = 0.0;

    $display("sweep summary (rounds and gated cycles: mean / max over commits)");
    foreach (sweep_lines[i])
      $display("%s", sweep_lines[i]);
    $display("worst distance from the root: alpha %.2e, beta %.2e", worst_alpha, worst_beta);
    $display("listed misses = %0d", missed);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "iteration testbench failed");
    $finish;
  end

  // Give up on a hung case
  initial begin
    #10s;
    $display("FAIL  time-out");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "iteration testbench timed out");
  end

endmodule

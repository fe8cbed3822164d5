`timescale 1ns/1ps

// Donacyc logic testbench

module donacyc_logic_tb;

  localparam real PERIOD = 1000.0 / 3.0;
  localparam real VREF   = 0.5;
  localparam real VCAL   = VREF / 4.0;
  localparam real SCALE  = 4194304.0;

  logic       CLK = 1'b0;
  logic       RESET_N;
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

  real loop_alpha    = 2.0;
  real loop_beta     = 1.0;
  real loop_offset   = 0.0;
  real offset_high   = 0.0;
  real offset_low    = 0.0;
  real residue_noise = 0.0;
  real vin           = 0.0;
  real residue       = 0.0;
  integer stuck      = 0;
  integer seed       = 12345;

  // Icarus 13 misreads $isunknown on long concatenations, so reduce instead
  function automatic bit unknown(input logic [19:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real gauss(input real sigma);
    if (sigma == 0.0)
      return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Mode of the cycle that starts at each rising edge
  integer cycle = 0;
  logic   m_run, m_sample, m_calsel, m_calneg, m_warm, m_force, m_fval;

  // Pass tracking, from the mode bits alone
  integer pass_kind  = 0;
  integer pass_cycle = 0;
  integer sums [0:2][2:13];
  integer samples_pass [0:2];
  integer samples_conv = 0;
  logic   last_sample_cal = 1'b0;

  // Event records
  integer valid_count     = 0;
  integer last_valid_cycle = -100;
  logic [9:0] last_code   = '0;
  integer commits         = 0;
  integer fails           = 0;
  integer last_commit_cycle = 0;
  integer latency_errors  = 0;
  integer width_errors    = 0;
  integer mode_errors     = 0;
  integer unknown_outputs = 0;
  integer warm_cycles     = 0;
  integer run_low_streak  = 0;
  integer iteration_length = 0;
  integer commit_rounds   = 0;
  integer conv_samples [0:63];
  logic   reset_seen      = 1'b0;

  always @(posedge CLK) begin
    cycle = cycle + 1;
    {m_run, m_sample, m_calsel, m_calneg, m_warm, m_force, m_fval} = {RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL};

    // Check the mode bits against each other
    // CALSEL, CALNEG and FVAL hold through a pass; SAMPLE and FORCE say when they are read
    if (reset_seen && ((m_sample && !m_run) || (m_calneg && !m_calsel) || (m_fval && (!m_calsel || m_calneg))
        || (m_force && (!m_calsel || m_sample || !m_run)) || (m_warm && (m_sample || !m_run || m_calsel))))
      mode_errors = mode_errors + 1;

    if (m_warm)
      warm_cycles = warm_cycles + 1;
    run_low_streak = m_run ? 0 : run_low_streak + 1;

    // Sample the input or VCAL
    if (m_sample) begin
      residue = (m_calsel ? (m_calneg ? -VCAL : VCAL) : vin) + gauss(residue_noise);
      last_sample_cal = m_calsel;
      if (!m_calsel) begin
        conv_samples[samples_conv % 64] = cycle;
        samples_conv = samples_conv + 1;
      end
    end

    // Follow the passes: a pass 0 that does not follow a pass restarts the sums
    if (m_sample && m_calsel) begin
      if (pass_cycle != 14) begin
        for (int p = 0; p < 3; p++) begin
          samples_pass[p] = 0;
          for (int k = 2; k <= 13; k++)
            sums[p][k] = 0;
        end
      end
      pass_cycle = 1;
      pass_kind  = m_calneg ? 2 : 0;
      samples_pass[pass_kind] = samples_pass[pass_kind] + 1;
    end else if ((pass_cycle != 0) && (pass_cycle < 14) && m_run && !m_sample && !m_warm) begin
      pass_cycle = pass_cycle + 1;
      if ((pass_cycle == 2) && !m_force)
        mode_errors = mode_errors + 1;
      if ((pass_cycle == 2) && m_fval) begin
        samples_pass[0] = samples_pass[0] - 1;
        samples_pass[1] = samples_pass[1] + 1;
        pass_kind = 1;
      end
    end else begin
      pass_cycle = 0;
    end
    if (m_force && (pass_cycle != 2))
      mode_errors = mode_errors + 1;
  end

  // Comparators decide at the start of p2 and hold until the next decision
  always @(negedge CLK) begin
    real x;
    logic h;
    logic l;
    integer d;

    if (m_run && !m_sample && !m_warm) begin
      x = residue + gauss(residue_noise);
      h = (x > VREF / 4.0 + offset_high);
      l = (x > -VREF / 4.0 + offset_low);
      if (stuck != 0) begin
        h = 1'b0;
        l = 1'b0;
      end
      d = m_force ? (m_fval ? 1 : 0) : (h ? 1 : (l ? 0 : -1));
      residue = loop_alpha * residue - loop_beta * d * VREF + loop_offset;
      if (pass_cycle >= 3)
        sums[pass_kind][pass_cycle - 1] = sums[pass_kind][pass_cycle - 1] + d;
      H <= #2 h;
      L <= #2 l;
    end else begin
      // Outside decisions the comparator outputs are not defined
      H <= #2 ($random(seed) & 1);
      L <= #2 ($random(seed) & 1);
    end
  end

  // Outputs, read half a cycle after they change
  always @(negedge CLK) begin
    if (reset_seen && unknown({CODE, VALID, READY, CAL_ERR, RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL}))
      unknown_outputs = unknown_outputs + 1;

    if (VALID) begin
      bit found;
      if (last_valid_cycle == cycle - 1)
        width_errors = width_errors + 1;
      found = 1'b0;
      for (int i = 0; i < 64; i++)
        if ((i < samples_conv) && (conv_samples[i] == cycle - 13))
          found = 1'b1;
      if (!found)
        latency_errors = latency_errors + 1;
      valid_count      = valid_count + 1;
      last_valid_cycle = cycle;
      last_code        = CODE;
    end

    if (dut.u_engine.commit_strobe) begin
      commits = commits + 1;
      commit_rounds = dut.u_engine.rounds;
      last_commit_cycle = cycle;
      iteration_length = run_low_streak;
    end
    if (dut.u_engine.fail_strobe) begin
      fails = fails + 1;
      iteration_length = run_low_streak;
    end
  end

  // Results

  integer passed = 0;
  integer failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("  pass  %-28s %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("  FAIL  %-28s %s", name, detail);
    end
  endtask

  // The engine keeps r = 1/alpha and w_1 = beta r
  function automatic real committed_alpha();
    return SCALE / dut.u_engine.recip_c;
  endfunction

  function automatic real committed_beta();
    return 1.0 * dut.u_engine.weight_c / dut.u_engine.recip_c;
  endfunction

  function automatic real error_pct(input real value, input real truth);
    return 100.0 * (value - truth) / truth;
  endfunction

  `include "donacyc_reference.svh"

  // Ideal code of the loop: the loop offset refers to the input through sum(r^k)
  function automatic integer expected_code(input real level);
    real s;
    real p;
    real x;
    integer c;
    s = 0.0;
    p = 1.0;
    for (int k = 1; k <= 11; k++) begin
      p = p / loop_alpha;
      s = s + p;
    end
    x = 512.0 * (1.0 + (level + loop_offset * s) / VREF);
    c = $rtoi($floor(x + 0.5));
    if (c < 0)
      c = 0;
    if (c > 1023)
      c = 1023;
    return c;
  endfunction

  // Stimulus tasks; inputs change 10 ns after a rising edge

  task automatic tick(input integer n);
    repeat (n) @(posedge CLK);
    #10;
  endtask

  task automatic set_loop(input real alpha, input real beta, input real offset, input real high, input real low);
    loop_alpha  = alpha;
    loop_beta   = beta;
    loop_offset = offset;
    offset_high = high;
    offset_low  = low;
  endtask

  task automatic apply_reset(input logic pd_level);
    tick(1);
    RESET_N = 1'b0;
    PD = pd_level;
    CAL = 1'b0;
    tick(3);
    RESET_N = 1'b1;
  endtask

  task automatic pulse_cal();
    CAL = 1'b1;
    tick(1);
    CAL = 1'b0;
  endtask

  // Wait for the next commit or failed calibration
  task automatic wait_calibration(input integer limit, output integer result);
    integer c0;
    integer f0;
    c0 = commits;
    f0 = fails;
    result = -1;
    for (int i = 0; i < limit; i++) begin
      tick(1);
      if (commits != c0) begin
        result = 1;
        return;
      end
      if (fails != f0) begin
        result = 0;
        return;
      end
    end
  endtask

  // Convert one level: wait for a conversion that samples after the change
  task automatic convert(input real level, output integer code, output bit ok);
    integer after;
    integer count;
    vin = level;
    after = cycle;
    count = valid_count;
    ok = 1'b0;
    code = -1;
    for (int i = 0; i < 80; i++) begin
      tick(1);
      if ((valid_count != count) && (last_valid_cycle - 13 > after)) begin
        code = last_code;
        ok = 1'b1;
        return;
      end
    end
  endtask

  // Calibrate from reset and compare with the reference iteration
  task automatic calibrate_from_reset(input string name, input integer average, output bit committed);
    integer result;
    integer status;
    integer rounds;
    real    ref_recip;
    real    root_alpha;
    real    root_beta;
    CAL_AVG = average[2:0];
    apply_reset(1'b0);
    wait_calibration(4000, result);
    reference(average > 4 ? 4 : average, ref_recip, status, rounds);
    committed = (result == 1);
    if (result == 1) begin
      root(average > 4 ? 4 : average, (status == 1) ? ref_recip : 1.0 / committed_alpha(), root_alpha, root_beta);
      check({name, " matches reference"}, (status == 1)
            && (abs_real(committed_alpha() - root_alpha) < 1.0e-4) && (abs_real(committed_beta() - root_beta) < 1.0e-4),
            $sformatf("alpha %.6f root %.6f, beta %.6f root %.6f, %0d rounds (reference %0d) in %0d cycles",
                      committed_alpha(), root_alpha, committed_beta(), root_beta, commit_rounds, rounds, iteration_length));
    end else
      check({name, " matches reference"}, (result == 0) && (status == 0),
            $sformatf("no commit (result %0d), reference status %0d after %0d rounds", result, status, rounds));
  endtask

  // Codes of a few levels within 1 LSB of the loop's ideal code
  task automatic check_levels(input string name, input integer count);
    real    levels [0:7];
    integer code;
    integer worst;
    integer expect_code;
    bit     ok;
    bit     all_ok;
    levels = '{-0.95, -0.7, -0.4, -0.1, 0.15, 0.45, 0.75, 0.95};
    worst  = 0;
    all_ok = 1'b1;
    for (int i = 0; i < 8; i += 8 / count) begin
      convert(levels[i] * VREF, code, ok);
      expect_code = expected_code(levels[i] * VREF);
      if (!ok)
        all_ok = 1'b0;
      else if ((code - expect_code > worst) || (expect_code - code > worst))
        worst = (code > expect_code) ? code - expect_code : expect_code - code;
    end
    check(name, all_ok && (worst <= 1), $sformatf("largest code error %0d LSB over %0d levels", worst, count));
  endtask

  // Cases

  initial begin
    integer result;
    integer code;
    integer c0;
    integer v0;
    integer s0;
    integer release_cycle;
    integer first_valid;
    integer reset_release;
    integer first_pass_cycle;
    integer iteration_start;
    integer iteration_cycles;
    integer warm_before;
    real    alpha_kept;
    real    beta_kept;
    bit     ok;
    bit     committed;
    bit     mode_low;

    $display("Donacyc logic testbench");

    // Reset: outputs known as soon as RESET_N falls
    RESET_N = 1'b1;
    #1;
    RESET_N = 1'b0;
    #1;
    reset_seen = 1'b1;
    check("reset outputs known", !unknown({CODE, VALID, READY, CAL_ERR, RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL})
          && ({CODE, VALID, READY, CAL_ERR, RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL} == '0),
          $sformatf("outputs %b", {CODE, VALID, READY, CAL_ERR, RUN, SAMPLE, CALSEL, CALNEG, WARM, FORCE, FVAL}));

    // First calibration, CAL_AVG = 0, and the schedule up to the first VALID
    $display("calibration after reset: alpha 1.95, beta 0.98, loop offset 2 mV");
    set_loop(1.95, 0.98, 0.002, 0.015, -0.010);
    vin = 0.1;
    tick(2);
    RESET_N = 1'b1;
    reset_release = cycle;
    first_pass_cycle = -1;
    iteration_start = -1;
    first_valid = -1;
    v0 = valid_count;
    for (int i = 0; i < 600 && first_valid < 0; i++) begin
      tick(1);
      if ((first_pass_cycle < 0) && m_sample) begin
        first_pass_cycle = cycle;
        warm_before = warm_cycles;
      end
      if ((iteration_start < 0) && (first_pass_cycle > 0) && !m_run)
        iteration_start = cycle;
      if (valid_count != v0)
        first_valid = last_valid_cycle;
    end
    iteration_cycles = last_commit_cycle - iteration_start + 1;
    $display("  schedule in cycles from RESET_N release: first pass sample %0d, RUN low %0d to %0d, commit at %0d, first VALID %0d",
             first_pass_cycle - reset_release, iteration_start - reset_release, last_commit_cycle - reset_release,
             last_commit_cycle - reset_release, first_valid - reset_release);
    $display("  iteration %0d cycles with RUN low, first VALID %.2f us after RESET_N release",
             iteration_cycles, (first_valid - reset_release) * PERIOD / 1000.0);
    check("calibration commits", (commits == 1) && READY && !CAL_ERR, $sformatf("commits %0d READY %b CAL_ERR %b", commits, READY, CAL_ERR));
    check("alpha within 0.05%", abs_real(error_pct(committed_alpha(), 1.95)) < 0.05,
          $sformatf("alpha %.6f (%+.4f%%)", committed_alpha(), error_pct(committed_alpha(), 1.95)));
    check("beta within 0.05%", abs_real(error_pct(committed_beta(), 0.98)) < 0.05,
          $sformatf("beta %.6f (%+.4f%%)", committed_beta(), error_pct(committed_beta(), 0.98)));
    check("three passes of CAL_AVG 0", (samples_pass[0] == 1) && (samples_pass[1] == 1) && (samples_pass[2] == 1),
          $sformatf("pass samples %0d %0d %0d", samples_pass[0], samples_pass[1], samples_pass[2]));
    check("warm-up before calibration", (warm_before == 3) && (first_pass_cycle - reset_release == 6),
          $sformatf("%0d warm cycles, first sample %0d cycles after release", warm_before, first_pass_cycle - reset_release));

    begin
      integer status;
      integer rounds;
      real    ref_recip;
      real    root_alpha;
      real    root_beta;
      reference(0, ref_recip, status, rounds);
      root(0, ref_recip, root_alpha, root_beta);
      check("iteration matches reference", (status == 1) && (abs_real(committed_alpha() - root_alpha) < 1.0e-4)
            && (abs_real(committed_beta() - root_beta) < 1.0e-4),
            $sformatf("reference commits after %0d rounds, root alpha %.6f beta %.6f", rounds, root_alpha, root_beta));
      check("rounds of 16 cycles", iteration_cycles == 16 * commit_rounds + 8,
            $sformatf("%0d cycles for %0d rounds", iteration_cycles, commit_rounds));
    end

    // DC levels and saturation
    $display("conversions");
    check_levels("DC levels within 1 LSB", 8);
    convert(1.2 * VREF, code, ok);
    check("+1.2 FS saturates at 1023", ok && (code == 1023), $sformatf("code %0d", code));
    convert(-1.2 * VREF, code, ok);
    check("-1.2 FS saturates at 0", ok && (code == 0), $sformatf("code %0d", code));
    convert(VREF, code, ok);
    check("+FS within 1 LSB", ok && (code - expected_code(VREF) <= 1) && (expected_code(VREF) - code <= 1),
          $sformatf("code %0d, ideal %0d", code, expected_code(VREF)));
    convert(-VREF, code, ok);
    check("-FS within 1 LSB", ok && (code - expected_code(-VREF) <= 1) && (expected_code(-VREF) - code <= 1),
          $sformatf("code %0d, ideal %0d", code, expected_code(-VREF)));

    // VALID timing in back-to-back conversions
    v0 = valid_count;
    c0 = cycle;
    tick(120);
    check("VALID every 12 cycles", (valid_count - v0 == 10) && (latency_errors == 0) && (width_errors == 0),
          $sformatf("%0d VALIDs in 120 cycles, %0d latency and %0d width errors", valid_count - v0, latency_errors, width_errors));

    // PD in the middle of a conversion, then the wake
    $display("power-down and wake");
    vin = 0.2;
    wait (m_sample && !m_calsel);
    tick(5);
    v0 = valid_count;
    PD = 1'b1;
    tick(1);
    mode_low = 1'b1;
    for (int i = 0; i < 30; i++) begin
      if (RUN || SAMPLE || CALSEL || CALNEG || WARM || FORCE || FVAL)
        mode_low = 1'b0;
      tick(1);
    end
    check("PD stops every mode bit", mode_low && (valid_count == v0), $sformatf("VALIDs during PD %0d", valid_count - v0));
    c0 = warm_cycles;
    PD = 1'b0;
    release_cycle = cycle;
    first_valid = -1;
    v0 = valid_count;
    s0 = -1;
    for (int i = 0; i < 40 && first_valid < 0; i++) begin
      tick(1);
      if ((s0 < 0) && m_sample)
        s0 = cycle;
      if (valid_count != v0)
        first_valid = last_valid_cycle;
    end
    check("wake: 3 warm cycles, then sample", (warm_cycles - c0 == 3) && (s0 - release_cycle == 4),
          $sformatf("%0d warm cycles, sample %0d cycles after release", warm_cycles - c0, s0 - release_cycle));
    check("wake: first VALID within 17 cycles", (first_valid > 0) && (first_valid - release_cycle <= 17),
          $sformatf("%0d cycles", first_valid - release_cycle));
    check("wake: first code", (first_valid > 0) && (last_code - expected_code(0.2) <= 1) && (expected_code(0.2) - last_code <= 1),
          $sformatf("code %0d, ideal %0d", last_code, expected_code(0.2)));

    // PD in the cycle of D_11 drops the conversion, PD one cycle later does not
    wait (m_sample && !m_calsel);
    tick(11);
    v0 = valid_count;
    PD = 1'b1;
    tick(3);
    check("PD in the last decision drops VALID", valid_count == v0, $sformatf("VALIDs %0d", valid_count - v0));
    PD = 1'b0;
    tick(4);
    wait (m_sample && !m_calsel);
    tick(12);
    v0 = valid_count;
    PD = 1'b1;
    tick(3);
    check("PD after the last decision keeps VALID", valid_count == v0 + 1, $sformatf("VALIDs %0d", valid_count - v0));
    PD = 1'b0;
    tick(20);

    // PD during a calibration, with a committed set: conversions resume at once
    $display("PD during calibrations");
    alpha_kept = committed_alpha();
    beta_kept  = committed_beta();
    pulse_cal();
    wait (m_sample && m_calsel && m_calneg);
    tick(1);
    c0 = commits;
    PD = 1'b1;
    tick(10);
    PD = 1'b0;
    release_cycle = cycle;
    first_valid = -1;
    v0 = valid_count;
    s0 = -1;
    for (int i = 0; i < 40 && first_valid < 0; i++) begin
      tick(1);
      if ((s0 < 0) && m_sample)
        s0 = cycle;
      if (valid_count != v0)
        first_valid = last_valid_cycle;
    end
    check("PD in passes, set kept", (commits == c0) && READY && !CAL_ERR && !last_sample_cal
          && (committed_alpha() == alpha_kept) && (committed_beta() == beta_kept),
          $sformatf("commits %0d, last sample %s", commits - c0, last_sample_cal ? "pass" : "conversion"));
    check("PD in passes, VALID within 17", (first_valid > 0) && (first_valid - release_cycle <= 17),
          $sformatf("%0d cycles", first_valid - release_cycle));

    pulse_cal();
    wait (!m_run);
    tick(3);
    c0 = commits;
    PD = 1'b1;
    tick(10);
    PD = 1'b0;
    release_cycle = cycle;
    first_valid = -1;
    v0 = valid_count;
    for (int i = 0; i < 40 && first_valid < 0; i++) begin
      tick(1);
      if (valid_count != v0)
        first_valid = last_valid_cycle;
    end
    check("PD in iteration, set kept", (commits == c0) && READY && (committed_alpha() == alpha_kept)
          && (first_valid > 0) && (first_valid - release_cycle <= 17),
          $sformatf("commits %0d, first VALID after %0d cycles", commits - c0, first_valid - release_cycle));

    // CAL right after a PD release waits for the warm-up
    PD = 1'b1;
    tick(10);
    PD = 1'b0;
    release_cycle = cycle;
    c0 = warm_cycles;
    v0 = samples_conv;
    tick(1);
    pulse_cal();
    wait (m_sample);
    s0 = cycle;
    check("CAL in warm-up: pass follows warm-up", m_calsel && !m_calneg && (s0 - release_cycle == 4)
          && (warm_cycles - c0 == 3) && (samples_conv == v0),
          $sformatf("sample %0d cycles after release, %s", s0 - release_cycle, m_calsel ? "VCAL" : "VIN"));
    wait_calibration(800, result);
    check("CAL in warm-up: commits", result == 1, $sformatf("result %0d", result));

    // CAL during PD runs after the wake
    PD = 1'b1;
    tick(4);
    pulse_cal();
    tick(4);
    PD = 1'b0;
    release_cycle = cycle;
    wait (m_sample);
    s0 = cycle;
    check("CAL in PD: pass follows warm-up", m_calsel && (s0 - release_cycle == 4),
          $sformatf("sample %0d cycles after release, %s", s0 - release_cycle, m_calsel ? "VCAL" : "VIN"));
    wait_calibration(800, result);

    // CAL during a conversion: the conversion finishes first
    wait (m_sample && !m_calsel);
    c0 = cycle;
    tick(4);
    v0 = valid_count;
    pulse_cal();
    wait (m_sample);
    s0 = cycle;
    check("CAL in a conversion: pass next", m_calsel && (s0 - c0 == 12), $sformatf("sample %0d cycles after the conversion's", s0 - c0));
    tick(2);
    check("CAL in a conversion: VALID kept", valid_count == v0 + 1, $sformatf("VALIDs %0d", valid_count - v0));
    wait_calibration(800, result);

    // PD during a calibration without a committed set: it runs again
    $display("PD during calibrations without a set");
    CAL_AVG = 3'd0;
    apply_reset(1'b0);
    wait (m_sample && m_calsel);
    tick(20);
    c0 = commits;
    PD = 1'b1;
    tick(10);
    PD = 1'b0;
    release_cycle = cycle;
    wait (m_sample);
    s0 = cycle;
    check("PD in passes, no set: restart", m_calsel && !m_calneg && (s0 - release_cycle == 4) && !READY && (commits == c0),
          $sformatf("sample %0d cycles after release, READY %b", s0 - release_cycle, READY));
    wait_calibration(800, result);
    check("PD in passes, no set: commits", (result == 1) && READY && (samples_pass[0] == 1),
          $sformatf("result %0d", result));

    apply_reset(1'b0);
    wait (m_sample && m_calneg);
    wait (!m_run);
    tick(5);
    c0 = commits;
    PD = 1'b1;
    tick(10);
    PD = 1'b0;
    release_cycle = cycle;
    wait (m_sample);
    s0 = cycle;
    check("PD in iteration, no set: restart", m_calsel && !READY && (commits == c0) && (s0 - release_cycle == 4),
          $sformatf("sample %0d cycles after release", s0 - release_cycle));
    wait_calibration(800, result);
    check("PD in iteration, no set: commits", result == 1, $sformatf("result %0d", result));

    // Reset with PD high: nothing runs until PD falls
    $display("reset with PD high");
    tick(1);
    RESET_N = 1'b0;
    PD = 1'b1;
    tick(3);
    RESET_N = 1'b1;
    c0 = commits;
    mode_low = 1'b1;
    for (int i = 0; i < 40; i++) begin
      tick(1);
      if (RUN || SAMPLE || CALSEL || WARM || FORCE || READY || CAL_ERR)
        mode_low = 1'b0;
    end
    check("reset with PD high: idle", mode_low && (commits == c0), "");
    PD = 1'b0;
    release_cycle = cycle;
    wait (m_sample);
    s0 = cycle;
    check("reset with PD high: pass after warm-up", m_calsel && (s0 - release_cycle == 4),
          $sformatf("sample %0d cycles after release", s0 - release_cycle));
    wait_calibration(800, result);
    check("reset with PD high: commits", result == 1, $sformatf("result %0d", result));

    // CAL_AVG 0 and 4 with residue noise
    $display("averaging");
    set_loop(1.95, 0.98, 0.002, 0.015, -0.010);
    residue_noise = 150.0e-6;
    calibrate_from_reset("CAL_AVG 0, noise", 0, committed);
    if (committed)
      $display("  CAL_AVG 0: alpha %+.4f%%, beta %+.4f%%", error_pct(committed_alpha(), 1.95), error_pct(committed_beta(), 0.98));
    calibrate_from_reset("CAL_AVG 4, noise", 4, committed);
    check("CAL_AVG 4: 16 rounds", (samples_pass[0] == 16) && (samples_pass[1] == 16) && (samples_pass[2] == 16),
          $sformatf("pass samples %0d %0d %0d", samples_pass[0], samples_pass[1], samples_pass[2]));
    check("CAL_AVG 4: near the loop", committed && (abs_real(error_pct(committed_alpha(), 1.95)) < 0.05)
          && (abs_real(error_pct(committed_beta(), 0.98)) < 0.1),
          $sformatf("alpha %+.4f%%, beta %+.4f%%", error_pct(committed_alpha(), 1.95), error_pct(committed_beta(), 0.98)));
    check_levels("CAL_AVG 4: DC levels", 4);
    calibrate_from_reset("CAL_AVG 7 (as 4)", 7, committed);
    check("CAL_AVG 7: 16 rounds", samples_pass[2] == 16, $sformatf("pass n samples %0d", samples_pass[2]));
    residue_noise = 0.0;

    // A set out of range: CAL_ERR, old set kept
    $display("sets out of range");
    set_loop(1.95, 0.98, 0.002, 0.015, -0.010);
    calibrate_from_reset("in range", 0, committed);
    alpha_kept = committed_alpha();
    beta_kept  = committed_beta();
    set_loop(2.0, 1.15, 0.002, 0.015, -0.010);
    pulse_cal();
    wait_calibration(800, result);
    v0 = valid_count;
    tick(40);
    check("beta 1.15: CAL_ERR, set kept", (result == 0) && CAL_ERR && READY && (committed_alpha() == alpha_kept)
          && (committed_beta() == beta_kept) && (valid_count > v0),
          $sformatf("result %0d CAL_ERR %b READY %b, VALIDs after %0d", result, CAL_ERR, READY, valid_count - v0));
    set_loop(2.15, 1.07, 0.002, 0.015, -0.010);
    pulse_cal();
    wait_calibration(800, result);
    check("alpha 2.15: CAL_ERR, set kept", (result == 0) && CAL_ERR && (committed_alpha() == alpha_kept),
          $sformatf("result %0d, alpha %.6f", result, committed_alpha()));
    set_loop(1.95, 0.98, 0.002, 0.015, -0.010);
    pulse_cal();
    wait_calibration(800, result);
    check("next calibration clears CAL_ERR", (result == 1) && !CAL_ERR, $sformatf("result %0d CAL_ERR %b", result, CAL_ERR));

    stuck = 1;
    pulse_cal();
    wait_calibration(800, result);
    check("stuck comparators: CAL_ERR", (result == 0) && CAL_ERR && READY, $sformatf("result %0d", result));
    stuck = 0;

    set_loop(2.0, 1.0, 0.0, 0.0, 0.0);
    stuck = 1;
    calibrate_from_reset("stuck, no set", 0, committed);
    check("stuck, no set: idle", !READY && CAL_ERR && !RUN, $sformatf("READY %b CAL_ERR %b RUN %b", READY, CAL_ERR, RUN));
    stuck = 0;
    tick(1);
    pulse_cal();
    wait_calibration(800, result);
    check("CAL after a failure without a set", (result == 1) && READY && !CAL_ERR, $sformatf("result %0d", result));

    // Sweep of alpha, beta, comparator and loop offsets
    $display("sweep");
    begin
      real alphas  [0:4];
      real betas   [0:4];
      real highs   [0:4];
      real lows    [0:4];
      alphas = '{1.96, 1.98, 2.0, 2.02, 2.04};
      betas  = '{0.98, 0.99, 1.0, 1.01, 1.02};
      highs  = '{0.0, 0.100, -0.100, 0.100, -0.100};
      lows   = '{0.0, -0.100, 0.100, 0.100, -0.100};
      for (int i = 0; i < 5; i++) begin
        for (int j = 0; j < 5; j++) begin
          string name;
          name = $sformatf("alpha %.2f beta %.2f offsets %+4.0f %+4.0f mV", alphas[i], betas[i], highs[j] * 1000.0, lows[j] * 1000.0);
          set_loop(alphas[i], betas[i], ((i + j) % 2) ? 0.002 : -0.002, highs[j], lows[j]);
          calibrate_from_reset(name, 0, committed);
          check({name, " near the loop"}, committed && (abs_real(error_pct(committed_alpha(), alphas[i])) < 0.1)
                && (abs_real(error_pct(committed_beta(), betas[i])) < 0.1),
                $sformatf("alpha %+.4f%%, beta %+.4f%%", error_pct(committed_alpha(), alphas[i]), error_pct(committed_beta(), betas[i])));
          if (committed)
            check_levels({name, " codes"}, 2);
        end
      end
    end

    // Far from alpha = 2*beta
    set_loop(2.0, 0.9, 0.003, 0.0, 0.0);
    calibrate_from_reset("alpha 2.00 beta 0.90", 0, committed);

    // A slope that vanishes near the root: the held slope takes more than 8 rounds
    set_loop(1.6, 1.2, 0.0, -0.100, 0.100);
    calibrate_from_reset("alpha 1.60 beta 1.20", 0, committed);
    check("alpha 1.60 beta 1.20: CAL_ERR after 8 rounds", !committed && CAL_ERR && (iteration_length == 16 * donacyc_pkg::MAX_ROUNDS + 1),
          $sformatf("CAL_ERR %b after %0d cycles", CAL_ERR, iteration_length));

    // Offsets beyond the calibration range: the decisions still give a root
    set_loop(2.0, 1.0, 0.0, 0.15, -0.15);
    calibrate_from_reset("offsets 150 mV", 0, committed);

    // Checks kept over the whole run
    check("no unknown outputs", unknown_outputs == 0, $sformatf("%0d", unknown_outputs));
    check("mode bits consistent", mode_errors == 0, $sformatf("%0d errors", mode_errors));
    check("VALID one cycle, 13 after sample", (latency_errors == 0) && (width_errors == 0),
          $sformatf("%0d latency, %0d width errors", latency_errors, width_errors));

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

  // Give up on a hung case
  initial begin
    #400ms;
    $display("FAIL  time-out");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "logic testbench timed out");
  end

endmodule

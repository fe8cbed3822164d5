`timescale 1ns/1ps

// Donacyc logic bench around the real-number model

module donacyc_logic_bench_tb;

  localparam real PERIOD = 1000.0 / 3.0;
  localparam real MID    = 0.6;
  localparam real VREF   = 0.5;
  localparam real VCAL   = 0.125;

  // A noiseless code may differ from the ideal line by its rounding (0.5 LSB) and by what the
  // model itself leaves: the OTA's gain against swing bends the transfer by up to 0.4 LSB, and
  // the committed set rounds alpha and beta. With noise (0.26 LSB rms at 125 C) the bound is
  // about six sigma wider.
  localparam real BOUND       = 1.0;
  localparam real BOUND_NOISY = 2.5;

  // Eight levels within +-0.95 of full scale, and the ends beyond it
  real LEVELS [8] = '{0.07, -0.475, 0.34, -0.205, 0.475, -0.07, 0.205, -0.34};

  real        VINP  = MID;
  real        VINN  = MID;
  real        VREFP = MID + VREF / 2.0;
  real        VREFN = MID - VREF / 2.0;
  real        VCALP = MID + VCAL / 2.0;
  real        VCALN = MID - VCAL / 2.0;
  logic       CLK = 1'b0;
  logic       RESET_N = 1'b0;
  logic       PD = 1'b0;
  logic       CAL = 1'b0;
  logic [2:0] CAL_AVG = 3'd0;
  logic [9:0] CODE;
  logic       VALID;
  logic       READY;
  logic       CAL_ERR;

  donacyc_model dut (
    .VINP (VINP), .VINN (VINN), .VREFP (VREFP), .VREFN (VREFN), .VCALP (VCALP), .VCALN (VCALN),
    .CLK (CLK), .RESET_N (RESET_N), .PD (PD), .CAL (CAL), .CAL_AVG (CAL_AVG),
    .CODE (CODE), .VALID (VALID), .READY (READY), .CAL_ERR (CAL_ERR)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Bench state
  integer failures  = 0;
  integer checks    = 0;
  integer cycle     = 0;
  integer commits   = 0;
  integer refusals  = 0;
  integer valids    = 0;
  integer code_checks = 0;
  integer unknown   = 0;
  real    bound     = BOUND;
  real    worst_error = 0.0;
  real    vin       = 0.0;
  string  scenario  = "start";

  // Input sampled by each conversion, kept by the cycle in which its sample cycle started
  real    sampled_value [64];
  integer sampled_cycle [64];
  integer sampled_setting [64];
  integer setting = 0;
  integer skipped = 0;
  integer sample_start = -1;

  initial
    for (int i = 0; i < 64; i++)
      sampled_cycle[i] = -1;

  // Calibration passes seen, by kind: 0 pass 0, 1 pass 1, 2 pass n
  integer passes [3] = '{0, 0, 0};
  integer last_commit_cycle = -1;
  integer request_cycle = -1;
  integer last_valid_cycle  = -1;
  integer last_release_cycle = -1;
  integer first_valid_after_release = -1;

  // Record a failed check with its scenario
  task automatic fail(input string what);
    failures++;
    $display("  FAIL  [%s] cycle %0d: %s", scenario, cycle, what);
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition)
      fail(what);
  endtask

  // Ideal calibrated code of a differential input: 1024 g_in / g_cal codes/V through the
  // first hold's offset, saturated at both ends
  function automatic real ideal_code(input real v);
    real code;
    code = 512.0 + 512.0 * (dut.u_analog.g_in * v + dut.u_analog.offset_in) / (dut.u_analog.g_cal * VREF);
    if (code < 0.0)
      return 0.0;
    if (code > 1023.0)
      return 1023.0;
    return code;
  endfunction

  // Apply a differential input, centred on mid-supply; it changes on a falling edge so that no
  // sample reads it half-way
  task automatic apply(input real v);
    @(negedge CLK);
    vin  = v;
    VINP = MID + v / 2.0;
    VINN = MID - v / 2.0;
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge CLK);
  endtask

  // Requests change just after a rising edge and are sampled on the falling edge
  task automatic pulse_cal();
    @(posedge CLK);
    request_cycle = cycle;
    #20 CAL = 1'b1;
    @(posedge CLK);
    #20 CAL = 1'b0;
  endtask

  task automatic set_pd(input logic level);
    @(posedge CLK);
    #20 PD = level;
    if (!level)
      last_release_cycle = cycle;
    first_valid_after_release = -1;
  endtask

  // Wait for a commit or a refusal, at most limit cycles; returns 1 on a commit
  task automatic wait_calibration(input integer limit, output bit committed, output bit refused);
    integer start_commits;
    integer start_refusals;
    start_commits  = commits;
    start_refusals = refusals;
    committed = 1'b0;
    refused   = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge CLK);
      if (commits != start_commits) begin
        committed = 1'b1;
        return;
      end
      if (refusals != start_refusals) begin
        refused = 1'b1;
        return;
      end
    end
  endtask

  // Wait until a given number of VALID strobes have come, at most limit cycles
  task automatic wait_valids(input integer count, input integer limit);
    integer start;
    start = valids;
    for (int i = 0; i < limit; i++) begin
      @(posedge CLK);
      if (valids - start >= count)
        return;
    end
    fail($sformatf("%0d VALID strobes in %0d cycles, %0d expected", valids - start, limit, count));
  endtask

  // Convert each level twice; the monitor checks every code against its own sample
  task automatic convert_levels();
    foreach (LEVELS[i]) begin
      apply(LEVELS[i]);
      wait_valids(2, 40);
    end
  endtask

  // Wait for the start of a calibration pass of the given kind (0, 1 or 2)
  task automatic wait_pass(input integer kind, input integer limit);
    integer start;
    start = passes[kind];
    for (int i = 0; i < limit; i++) begin
      @(posedge CLK);
      if (passes[kind] != start)
        return;
    end
    fail($sformatf("no pass %0d within %0d cycles", kind, limit));
  endtask

  // Wait for the iteration: RUN low after pass n with PD low
  task automatic wait_iteration(input integer limit);
    wait_pass(2, limit);
    for (int i = 0; i < 20; i++) begin
      @(posedge CLK);
      if (dut.run === 1'b0)
        return;
    end
    fail("RUN did not fall after pass n");
  endtask

  // Monitor the mode bits at each rising edge
  always @(posedge CLK) begin
    cycle = cycle + 1;

    // The model takes its sample at the end of the sample cycle
    if (sample_start >= 0) begin
      sampled_value[sample_start % 64] = vin;
      sampled_cycle[sample_start % 64] = sample_start;
      sampled_setting[sample_start % 64] = setting;
      sample_start = -1;
    end
    if ((dut.run === 1'b1) && (dut.sample === 1'b1) && (PD !== 1'b1)) begin
      if (dut.calsel === 1'b1)
        passes[(dut.calneg === 1'b1) ? 2 : 0]++;
      else
        sample_start = cycle;
    end
    if ((dut.run === 1'b1) && (dut.force_decision === 1'b1) && (dut.fval === 1'b1)) begin
      passes[0]--;
      passes[1]++;
    end
  end

  // Monitor the outputs half a cycle after they change
  always @(negedge CLK) begin
    if (RESET_N === 1'b1 && ((^{CODE, VALID, READY, CAL_ERR}) === 1'bx))
      unknown++;

    if (dut.u_logic.u_engine.commit_strobe === 1'b1) begin
      commits++;
      last_commit_cycle = cycle;
    end
    if (dut.u_logic.u_engine.fail_strobe === 1'b1)
      refusals++;

    if (VALID === 1'b1) begin : strobe
      real error;
      valids++;
      if (last_valid_cycle == cycle - 1)
        fail("VALID high for two cycles");
      last_valid_cycle = cycle;
      if (first_valid_after_release < 0)
        first_valid_after_release = cycle;
      if ((cycle < 13) || (sampled_cycle[(cycle - 13) % 64] != cycle - 13))
        fail($sformatf("VALID with code %0d has no conversion sample 13 cycles earlier", CODE));
      else if (sampled_setting[(cycle - 13) % 64] != setting)
        skipped++;
      else begin
        error = CODE - ideal_code(sampled_value[(cycle - 13) % 64]);
        if (error < 0.0)
          error = -error;
        if (error > worst_error)
          worst_error = error;
        code_checks++;
        checks++;
        if (error > bound)
          fail($sformatf("code %0d for %.4f V, ideal %.2f", CODE, sampled_value[(cycle - 13) % 64],
                         ideal_code(sampled_value[(cycle - 13) % 64])));
      end
    end
  end

  // Fresh start with the given PD level
  task automatic reset_with(input logic pd_level);
    RESET_N = 1'b0;
    PD = pd_level;
    CAL = 1'b0;
    cycles(3);
    @(negedge CLK);
    #40 RESET_N = 1'b1;
  endtask

  // Calibrate from a request and check that it commits
  task automatic calibrate(input string what);
    bit committed;
    bit refused;
    pulse_cal();
    wait_calibration(3000, committed, refused);
    check(committed, {what, ": no commit"});
    if (committed)
      $display("  commit %0d cycles (%.1f us) after the request", last_commit_cycle - request_cycle,
               (last_commit_cycle - request_cycle) * PERIOD / 1000.0);
  endtask

  // PD at a point of a calibration, then release: nothing may be committed
  task automatic interrupt(input integer where, input bit ready_first);
    integer earlier;
    bit committed;
    bit refused;
    earlier = commits;
    if (where < 3)
      wait_pass(where, 200);
    else
      wait_iteration(200);
    cycles(3);
    set_pd(1'b1);
    cycles(10);
    check(commits == earlier, "a commit while PD was high");
    check(dut.run !== 1'b1, "RUN high in power-down");
    set_pd(1'b0);
    if (ready_first) begin
      // The kept set converts again after the warm-up, with no calibration
      earlier = passes[0] + passes[1] + passes[2];
      wait_valids(1, 40);
      check(first_valid_after_release - last_release_cycle <= 18,
            $sformatf("first VALID %0d cycles after the release", first_valid_after_release - last_release_cycle));
      check(passes[0] + passes[1] + passes[2] == earlier, "a calibration pass after the release");
      check(READY === 1'b1, "READY fell");
      convert_levels();
    end else begin
      // The calibration runs again after the warm-up
      wait_calibration(3000, committed, refused);
      check(committed, "no commit after the release");
      check(READY === 1'b1, "READY low after the commit");
    end
  endtask

  // Change the model's loop. A conversion under way has no defined code, so it is not judged.
  task automatic set_analog(input real ratio, input real high_mv, input real low_mv);
    @(negedge CLK);
    setting++;
    dut.u_analog.cap_ratio   = ratio;
    dut.u_analog.offset_high = high_mv * 1.0e-3;
    dut.u_analog.offset_low  = low_mv * 1.0e-3;
  endtask

  // One loop of the sweep: calibrate and convert
  task automatic sweep_point(input real ratio, input real high_mv, input real low_mv);
    scenario = $sformatf("sweep Cs/Cf %.3f, offsets %+.0f/%+.0f mV", ratio, high_mv, low_mv);
    set_analog(ratio, high_mv, low_mv);
    calibrate("sweep");
    convert_levels();
  endtask

  // Loop of the parameter file (offsets in mV)
  real nominal_ratio;
  real nominal_high;
  real nominal_low;

  initial begin
    bit committed;
    bit refused;
    logic [21:0] kept;

    $display("Donacyc logic bench around the real-number model");
    #1;
    nominal_ratio = dut.u_analog.cap_ratio;
    nominal_high  = dut.u_analog.offset_high * 1.0e3;
    nominal_low   = dut.u_analog.offset_low * 1.0e3;

    // Reset with PD low
    scenario = "reset, PD low";
    $display("== %s", scenario);
    reset_with(1'b0);
    wait_calibration(400, committed, refused);
    check(committed, "no commit after reset");
    check(READY === 1'b1 && CAL_ERR === 1'b0, "READY and CAL_ERR after the commit");
    check(passes[0] == 1 && passes[1] == 1 && passes[2] == 1, "one round of the three passes");
    convert_levels();

    // Saturation at both ends and full scale
    scenario = "saturation";
    $display("== %s", scenario);
    apply(0.6);
    wait_valids(2, 40);
    check(CODE == 10'd1023, $sformatf("code %0d at +1.2 full scale", CODE));
    apply(-0.6);
    wait_valids(2, 40);
    check(CODE == 10'd0, $sformatf("code %0d at -1.2 full scale", CODE));
    apply(0.5);
    wait_valids(2, 40);
    apply(-0.5);
    wait_valids(2, 40);

    // CAL during conversions: the conversion in flight ends with VALID, then pass 0
    scenario = "CAL during conversions";
    $display("== %s", scenario);
    apply(0.205);
    wait_valids(1, 40);
    cycles(5);
    begin : in_flight
      integer valids_earlier;
      integer passes_earlier;
      valids_earlier = valids;
      passes_earlier = passes[0];
      pulse_cal();
      wait_valids(1, 20);
      check(valids == valids_earlier + 1, "the conversion in flight did not end with VALID");
      cycles(2);
      check(passes[0] == passes_earlier + 1, "no pass 0 right after the conversion in flight");
    end
    wait_calibration(400, committed, refused);
    check(committed, "no commit");
    convert_levels();

    // CAL during a calibration is ignored
    scenario = "CAL during a calibration";
    $display("== %s", scenario);
    begin : ignored
      integer earlier;
      earlier = passes[0] + passes[1] + passes[2];
      pulse_cal();
      wait_pass(1, 60);
      pulse_cal();
      wait_calibration(400, committed, refused);
      check(committed, "no commit");
      cycles(60);
      check(passes[0] + passes[1] + passes[2] == earlier + 3, "the second request started another calibration");
    end
    convert_levels();

    // PD in each pass and in the iteration with a committed set
    for (int where = 0; where < 4; where++) begin
      if (where == 3)
        scenario = "PD in the iteration, READY high";
      else
        scenario = $sformatf("PD in pass %0d, READY high", where);
      $display("== %s", scenario);
      pulse_cal();
      interrupt(where, 1'b1);
    end

    // CAL during power-down and in the warm-up: the calibration follows the warm-up
    scenario = "CAL during PD";
    $display("== %s", scenario);
    set_pd(1'b1);
    cycles(5);
    pulse_cal();
    cycles(5);
    set_pd(1'b0);
    wait_calibration(400, committed, refused);
    check(committed, "no commit");
    check(last_commit_cycle - last_release_cycle > 4, "committed earlier the warm-up ended");

    scenario = "CAL in the warm-up";
    $display("== %s", scenario);
    set_pd(1'b1);
    cycles(5);
    set_pd(1'b0);
    #40 CAL = 1'b1;
    @(posedge CLK);
    #20 CAL = 1'b0;
    wait_calibration(400, committed, refused);
    check(committed, "no commit");
    convert_levels();

    // A refused set keeps the committed one
    scenario = "refused set, READY high";
    $display("== %s", scenario);
    kept = dut.u_logic.u_engine.recip_c;
    set_analog(1.3, nominal_high, nominal_low);
    pulse_cal();
    wait_calibration(400, committed, refused);
    check(refused && !committed, "alpha 2.3 was not refused");
    check(CAL_ERR === 1'b1 && READY === 1'b1, "CAL_ERR and READY after the refusal");
    check(dut.u_logic.u_engine.recip_c == kept, "the committed r changed");
    set_analog(nominal_ratio, nominal_high, nominal_low);
    convert_levels();
    calibrate("after the refusal");
    check(CAL_ERR === 1'b0, "CAL_ERR not cleared by the commit");

    // Reset with PD high: nothing runs until PD falls
    scenario = "reset, PD high";
    $display("== %s", scenario);
    reset_with(1'b1);
    cycles(40);
    check(dut.run !== 1'b1 && READY === 1'b0, "RUN or READY with PD high after reset");
    set_pd(1'b0);
    wait_calibration(400, committed, refused);
    check(committed, "no commit after PD fell");
    convert_levels();

    // PD in each pass and in the iteration earlier any commit
    for (int where = 0; where < 4; where++) begin
      if (where == 3)
        scenario = "PD in the iteration, READY low";
      else
        scenario = $sformatf("PD in pass %0d, READY low", where);
      $display("== %s", scenario);
      reset_with(1'b0);
      interrupt(where, 1'b0);
    end
    convert_levels();

    // A refused first set leaves READY low and the logic waiting for CAL
    scenario = "refused set, READY low";
    $display("== %s", scenario);
    set_analog(1.3, nominal_high, nominal_low);
    reset_with(1'b0);
    wait_calibration(400, committed, refused);
    check(refused && !committed, "alpha 2.3 was not refused");
    check(CAL_ERR === 1'b1 && READY === 1'b0, "CAL_ERR and READY after the refusal");
    begin : waiting
      integer earlier;
      earlier = valids;
      cycles(60);
      check(valids == earlier && dut.run !== 1'b1, "conversions with no committed set");
    end
    set_analog(nominal_ratio, nominal_high, nominal_low);
    calibrate("after the refusal");
    convert_levels();

    // CAL_AVG 0 to 7: 2^n rounds, values above 4 count as 4
    for (int average = 0; average < 8; average++) begin : averages
      integer earlier;
      integer rounds;
      scenario = $sformatf("CAL_AVG %0d", average);
      $display("== %s", scenario);
      rounds = 1 << ((average > 4) ? 4 : average);
      CAL_AVG = 3'(average);
      earlier = passes[2];
      calibrate("averaged");
      check(passes[2] - earlier == rounds, $sformatf("%0d rounds, %0d expected", passes[2] - earlier, rounds));
      convert_levels();
    end

    // With noise, 16 rounds
    scenario = "CAL_AVG 4 with noise";
    $display("== %s", scenario);
    dut.u_analog.noise_on = 1'b1;
    bound = BOUND_NOISY;
    CAL_AVG = 3'd4;
    calibrate("with noise");
    convert_levels();
    dut.u_analog.noise_on = 1'b0;
    bound = BOUND;
    CAL_AVG = 3'd0;

    // Sweep of the loop gain and the comparator offsets
    sweep_point(0.95, 0.0, 0.0);
    sweep_point(1.05, 0.0, 0.0);
    sweep_point(1.0, 100.0, 100.0);
    sweep_point(1.0, -100.0, -100.0);
    sweep_point(1.0, 100.0, -100.0);
    sweep_point(1.0, -100.0, 100.0);
    sweep_point(0.95, -100.0, 100.0);
    sweep_point(1.05, 100.0, -100.0);
    set_analog(nominal_ratio, nominal_high, nominal_low);

    // Summary; a run that judged few codes has not exercised the conversions
    check(unknown == 0, $sformatf("%0d unknown outputs after reset", unknown));
    check(code_checks >= 400, $sformatf("only %0d codes judged, 400 or more expected", code_checks));
    $display("codes checked: %0d, largest error %.3f LSB; %0d codes not judged, their conversions spanning a change of the loop",
             code_checks, worst_error, skipped);
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

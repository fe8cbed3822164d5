`timescale 1ns/1ps

// Donacyc analog core, real-number model

module donacyc_analog_model (
  input  logic CLK,
  input  logic PD,
  input  logic RUN,
  input  logic SAMPLE,
  input  logic CALSEL,
  input  logic CALNEG,
  input  logic WARM,
  input  logic FORCE,
  input  logic FVAL,
  input  real  VINP,
  input  real  VINN,
  input  real  VREFP,
  input  real  VREFN,
  input  real  VCALP,
  input  real  VCALN,
  output logic H,
  output logic L
);

  localparam real BOLTZMANN = 1.380649e-23;

  // OTA gain table: differential output from -0.8 to +0.8 V in 0.1 V steps
  localparam int    GAIN_POINTS = 17;
  localparam real   GAIN_FIRST  = -0.8;
  localparam real   GAIN_STEP   = 0.1;

  // Parameters of the corner, all read from the parameter file
  real g_in;
  real offset_in;
  real g_cal;
  real offset_cal;
  real cap_ratio;
  real flip_feedback;
  real hold_feedback;
  real ch;
  real cs;
  real cf;
  real temperature;
  real offset_high;
  real offset_low;
  real ota_noise_hold;
  real ota_noise_flip;
  real gain [GAIN_POINTS];
  bit  noise_on;
  integer seed;

  // Noise of each sampling event, differential rms (V)
  real sigma_sample;
  real sigma_hold;
  real sigma_flip;

  // Name of a gain-table entry, in whole millivolts
  function automatic string gain_name(input int index);
    int millivolts;
    millivolts = (index - (GAIN_POINTS - 1) / 2) * 100;
    if (millivolts == 0)
      return "ota_gain_db_0";
    return $sformatf("ota_gain_db_%s%0d", (millivolts < 0) ? "n" : "p", (millivolts < 0) ? -millivolts : millivolts);
  endfunction

  // Names of the parameter file, with the value and the count of each as read
  string  names [$];
  real    values [$];
  integer counts [$];

  function automatic int index_of(input string name);
    foreach (names[i])
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[index_of(name)];
  endfunction

  // Read the parameter file named by +model_params=FILE. Every name must be given exactly once,
  // with a number, and nothing else may be in the file.
  task automatic read_parameters();
    string  path;
    string  line;
    string  name;
    string  extra;
    real    value;
    integer file;
    integer fields;
    integer number;
    integer index;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "donacyc_analog_model: no +model_params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "donacyc_analog_model: cannot open parameter file %s", path);

    names = '{"g_in", "offset_in_mv", "g_cal", "offset_cal_mv", "cap_ratio", "flip_feedback",
              "hold_feedback", "ch_ff", "cs_ff", "cf_ff", "temperature_c", "offset_high_mv",
              "offset_low_mv", "ota_noise_hold_uv", "ota_noise_flip_uv", "noise", "noise_seed"};
    for (int i = 0; i < GAIN_POINTS; i++)
      names.push_back(gain_name(i));
    foreach (names[i]) begin
      values.push_back(0.0);
      counts.push_back(0);
    end

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s %g %s", name, value, extra);
      if ((fields <= 0) || (name.substr(0, 0) == "#"))
        continue;
      if (fields != 2)
        $fatal(1, "donacyc_analog_model: %s:%0d: expected 'name value', read '%s'", path, number, line);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "donacyc_analog_model: %s:%0d: unknown parameter '%s'", path, number, name);
      if (counts[index] != 0)
        $fatal(1, "donacyc_analog_model: %s:%0d: '%s' given twice", path, number, name);
      values[index] = value;
      counts[index] = 1;
    end
    $fclose(file);
    foreach (names[i])
      if (counts[i] == 0)
        $fatal(1, "donacyc_analog_model: %s: parameter '%s' is missing", path, names[i]);

    g_in           = value_of("g_in");
    offset_in      = value_of("offset_in_mv") * 1.0e-3;
    g_cal          = value_of("g_cal");
    offset_cal     = value_of("offset_cal_mv") * 1.0e-3;
    cap_ratio      = value_of("cap_ratio");
    flip_feedback  = value_of("flip_feedback");
    hold_feedback  = value_of("hold_feedback");
    ch             = value_of("ch_ff") * 1.0e-15;
    cs             = value_of("cs_ff") * 1.0e-15;
    cf             = value_of("cf_ff") * 1.0e-15;
    temperature    = value_of("temperature_c") + 273.15;
    offset_high    = value_of("offset_high_mv") * 1.0e-3;
    offset_low     = value_of("offset_low_mv") * 1.0e-3;
    ota_noise_hold = value_of("ota_noise_hold_uv") * 1.0e-6;
    ota_noise_flip = value_of("ota_noise_flip_uv") * 1.0e-6;
    noise_on       = (value_of("noise") != 0.0);
    seed           = $rtoi(value_of("noise_seed"));
    for (int i = 0; i < GAIN_POINTS; i++)
      gain[i] = 10.0 ** (value_of(gain_name(i)) / 20.0);

    // Check the ranges that the equations need
    if ((value_of("noise") != 0.0) && (value_of("noise") != 1.0))
      $fatal(1, "donacyc_analog_model: noise must be 0 or 1");
    if ((flip_feedback <= 0.0) || (flip_feedback > 1.0) || (hold_feedback <= 0.0) || (hold_feedback > 1.0))
      $fatal(1, "donacyc_analog_model: feedback factors must lie in (0, 1]");
    if ((cap_ratio <= 0.0) || (ch <= 0.0) || (cs <= 0.0) || (cf <= 0.0) || (temperature <= 0.0))
      $fatal(1, "donacyc_analog_model: capacitors and temperature must be positive");
    for (int i = 0; i < GAIN_POINTS; i++)
      if (gain[i] <= 1.0)
        $fatal(1, "donacyc_analog_model: %s must be above 0 dB", gain_name(i));
  endtask

  // Sampled noise: kT/C of both halves, so 2kT/C differential, and the OTA's noise on the
  // capacitor that opens. The OTA terms are estimates from .noise with the switches held in each
  // phase, because ngspice has no periodic noise analysis.
  task automatic noise_budget();
    real kt;
    kt = BOLTZMANN * temperature;
    sigma_sample = $sqrt(2.0 * kt / ch);
    sigma_hold   = $sqrt(2.0 * kt / (cs + cf) + ota_noise_hold ** 2);
    sigma_flip   = $sqrt(2.0 * kt / ch + ota_noise_flip ** 2);
  endtask

  function automatic real gaussian(input real sigma);
    if (!noise_on)
      return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // OTA large-signal gain at a differential output, linear between table points
  function automatic real ota_gain(input real v);
    real position;
    int  index;
    position = (v - GAIN_FIRST) / GAIN_STEP;
    if (position <= 0.0)
      return gain[0];
    if (position >= GAIN_POINTS - 1)
      return gain[GAIN_POINTS - 1];
    index = $rtoi($floor(position));
    return gain[index] + (position - index) * (gain[index + 1] - gain[index]);
  endfunction

  // Output of a closed loop with feedback factor f whose infinite-gain output is ideal:
  // V (1 + 1 / (A(V) f)) = ideal. V / A(V) is the OTA's input and grows with V, so the root is
  // unique. A few fixed-point steps find it where A changes slowly, and bisection where they
  // do not. The output saturates at the ends of the gain table.
  function automatic real loop_ideal(input real v, input real f);
    return v * (1.0 + 1.0 / (ota_gain(v) * f));
  endfunction

  function automatic real settle(input real ideal, input real f);
    real low;
    real high;
    real v;
    low  = GAIN_FIRST;
    high = GAIN_FIRST + (GAIN_POINTS - 1) * GAIN_STEP;
    if (loop_ideal(low, f) >= ideal)
      return low;
    if (loop_ideal(high, f) <= ideal)
      return high;

    v = ideal;
    repeat (4)
      v = ideal / (1.0 + 1.0 / (ota_gain(v) * f));
    if ((v > low) && (v < high) && (loop_ideal(v, f) - ideal < 1.0e-12) && (ideal - loop_ideal(v, f) < 1.0e-12))
      return v;

    repeat (50) begin
      v = 0.5 * (low + high);
      if (loop_ideal(v, f) < ideal)
        low = v;
      else
        high = v;
    end
    return 0.5 * (low + high);
  endfunction

  // Residue state (differential volts)
  real held;        // OTA output in the hold phase (p1), which the comparators track
  real sampled;     // Cs and Cf charge at the end of p1
  real residue;     // OTA output at the end of the flip-around phase (p2)
  real on_ch;       // Ch charge at the end of p2
  integer decision;

  // Mode bits of the cycle that starts at each rising edge
  logic m_run;
  logic m_sample;
  logic m_calsel;
  logic m_calneg;
  logic m_warm;
  logic m_force;
  logic m_fval;
  logic after_sample;
  logic after_decision;

  initial begin
    read_parameters();
    noise_budget();
    H = 1'b0;
    L = 1'b0;
    held = 0.0;
    sampled = 0.0;
    residue = 0.0;
    on_ch = 0.0;
    decision = 0;
    m_run = 1'b0;
    m_sample = 1'b0;
    m_calsel = 1'b0;
    m_calneg = 1'b0;
    m_warm = 1'b0;
    m_force = 1'b0;
    m_fval = 1'b0;
    after_sample = 1'b0;
    after_decision = 1'b0;
  end

  // Rising edge: the cycle before ends, the new one starts
  always @(posedge CLK) begin
    real vin;

    // End of a sample cycle: Ch holds the input, and the first hold gives it back with the
    // gain and offset of its own path
    if (after_sample) begin
      if (m_calsel) begin
        vin  = m_calneg ? (VCALN - VCALP) : (VCALP - VCALN);
        held = g_cal * (vin + gaussian(sigma_sample)) + offset_cal;
      end else begin
        vin  = VINP - VINN;
        held = g_in * (vin + gaussian(sigma_sample)) + offset_in;
      end
    end

    // End of a flip-around phase: Ch samples the residue, and the hold flips it around the OTA
    if (after_decision) begin
      on_ch = residue + gaussian(sigma_flip);
      held  = settle(on_ch, hold_feedback);
    end

    // Mode of the new cycle; unknown bits count as low
    m_run    = (RUN === 1'b1) && (PD !== 1'b1);
    m_sample = m_run && (SAMPLE === 1'b1);
    m_calsel = (CALSEL === 1'b1);
    m_calneg = (CALNEG === 1'b1);
    m_warm   = m_run && (WARM === 1'b1);
    m_force  = (FORCE === 1'b1);
    m_fval   = (FVAL === 1'b1);
    after_sample   = m_sample;
    after_decision = m_run && !m_sample && !m_warm;

    // Reset cycles hold the OTA at zero
    if (m_sample || m_warm)
      held = 0.0;
  end

  // Falling edge of a decision cycle: the comparators latch on the held value, Cs and Cf open
  // with it, and the flip-around phase makes the residue
  always @(negedge CLK) begin
    real vref;
    real ideal;
    logic high;
    logic low;

    if (after_decision) begin
      vref = VREFP - VREFN;
      high = (held > vref / 4.0 + offset_high);
      low  = (held > -vref / 4.0 + offset_low);
      if (m_force)
        decision = m_fval ? 1 : 0;
      else
        decision = high ? 1 : (low ? 0 : -1);

      // V_(k+1) = ((1 + Cs/Cf) V_k - D (Cs/Cf) Vref) / (1 + 1 / (A f))
      sampled = held + gaussian(sigma_hold);
      ideal   = (1.0 + cap_ratio) * sampled - decision * cap_ratio * vref;
      residue = settle(ideal, flip_feedback);

      H <= #2 high;
      L <= #2 low;
    end
  end

endmodule

// Model parameters

`timescale 1ns / 1ps

package model_parameters;

  // Differential reference, VREFP - VREFN
  localparam real REFERENCE = 0.5;

  // Ready follows the held comparator output
  localparam real READY_GATE_NS = 0.01;

  // Input sampler: held = v + a2 v^2 + a3 v^3. A sine of amplitude A gives
  // HD2 = a2 A / 2 and HD3 = a3 A^2 / 4.
  real sampler_a2 = 0.0;
  real sampler_a3 = 0.0;
  real sampler_ktc_v = 0.0;

  // Coarse CDAC, in coarse units
  real coarse_weight4 = 16.0;
  real coarse_weight3 = 8.0;
  real coarse_weight2 = 4.0;
  real coarse_weight1 = 2.0;
  real coarse_weight0 = 1.0;
  real coarse_dummy = 1.0;
  real coarse_parasitic = 0.0;

  // Coarse comparator
  real coarse_offset_v = 0.0;
  real coarse_noise_v = 0.0;
  real coarse_decision_ns = 3.0;
  real coarse_reset_ns = 0.5;

  // MDAC: 1/G(trim) = 1/mdac_gain + the sum of mdac_trimK over the set bits K
  real mdac_gain = 16.0;
  real mdac_trim4 = 0.0;
  real mdac_trim3 = 0.0;
  real mdac_trim2 = 0.0;
  real mdac_trim1 = 0.0;
  real mdac_trim0 = 0.0;
  real mdac_estimate_error = 0.0;
  real mdac_shift_error = 0.0;
  real mdac_cubic = 0.0;
  real mdac_noise_v = 0.0;
  real fine_ktc_v = 0.0;

  // Fine CDAC, in units u
  real fine_weight4 = 32.0;
  real fine_weight3 = 16.0;
  real fine_weight2 = 8.0;
  real fine_weight1 = 4.0;
  real fine_weight0 = 2.0;
  real fine_dummy = 2.0;

  // Fine comparator
  real fine_offset_v = 0.0;
  real fine_noise_v = 0.0;
  real fine_decision_ns = 3.0;
  real fine_reset_ns = 0.5;

  // Bottom plate of one cap: 1 on VREFP, -1 on VREFN, 0 on VCM
  // A macro in place of a function, because Icarus spent about a quarter of each
  // conversion in the calls that both CDACs make whenever a bit changes.
  `define SIDE(up, down) \
    (((up) === 1'b1 && (down) === 1'b0) ? 1.0 : ((down) === 1'b1 && (up) === 1'b0) ? -1.0 : 0.0)

  // Set one parameter by name
  function automatic bit assign_parameter(input string name, input real value);
    assign_parameter = 1'b1;
    if      (name == "sampler_a2")          sampler_a2 = value;
    else if (name == "sampler_a3")          sampler_a3 = value;
    else if (name == "sampler_ktc_v")       sampler_ktc_v = value;
    else if (name == "coarse_weight4")      coarse_weight4 = value;
    else if (name == "coarse_weight3")      coarse_weight3 = value;
    else if (name == "coarse_weight2")      coarse_weight2 = value;
    else if (name == "coarse_weight1")      coarse_weight1 = value;
    else if (name == "coarse_weight0")      coarse_weight0 = value;
    else if (name == "coarse_dummy")        coarse_dummy = value;
    else if (name == "coarse_parasitic")    coarse_parasitic = value;
    else if (name == "coarse_offset_v")     coarse_offset_v = value;
    else if (name == "coarse_noise_v")      coarse_noise_v = value;
    else if (name == "coarse_decision_ns")  coarse_decision_ns = value;
    else if (name == "coarse_reset_ns")     coarse_reset_ns = value;
    else if (name == "mdac_gain")           mdac_gain = value;
    else if (name == "mdac_trim4")          mdac_trim4 = value;
    else if (name == "mdac_trim3")          mdac_trim3 = value;
    else if (name == "mdac_trim2")          mdac_trim2 = value;
    else if (name == "mdac_trim1")          mdac_trim1 = value;
    else if (name == "mdac_trim0")          mdac_trim0 = value;
    else if (name == "mdac_estimate_error") mdac_estimate_error = value;
    else if (name == "mdac_shift_error")    mdac_shift_error = value;
    else if (name == "mdac_cubic")          mdac_cubic = value;
    else if (name == "mdac_noise_v")        mdac_noise_v = value;
    else if (name == "fine_ktc_v")          fine_ktc_v = value;
    else if (name == "fine_weight4")        fine_weight4 = value;
    else if (name == "fine_weight3")        fine_weight3 = value;
    else if (name == "fine_weight2")        fine_weight2 = value;
    else if (name == "fine_weight1")        fine_weight1 = value;
    else if (name == "fine_weight0")        fine_weight0 = value;
    else if (name == "fine_dummy")          fine_dummy = value;
    else if (name == "fine_offset_v")       fine_offset_v = value;
    else if (name == "fine_noise_v")        fine_noise_v = value;
    else if (name == "fine_decision_ns")    fine_decision_ns = value;
    else if (name == "fine_reset_ns")       fine_reset_ns = value;
    else                                    assign_parameter = 1'b0;
  endfunction

  // Read a file of lines, each a name and a value
  task automatic read_parameters(input string path);
    string line, name, rest;
    real value;
    int file, fields, number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%s %f %s", name, value, rest);

      // Skip blank lines
      if (fields <= 0) continue;

      if (fields != 2 || value != value || value > 1e300 || value < -1e300)
        $fatal(1, "%s line %0d is not a name and a number: %s", path, number, line);
      if (!assign_parameter(name, value))
        $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
    end
    $fclose(file);
  endtask

  // Take +params=FILE
  task automatic configure();
    string path;

    if ($value$plusargs("params=%s", path)) read_parameters(path);

    // Refuse values that the equations cannot take
    if (mdac_gain <= 0.0) $fatal(1, "mdac_gain must be positive");
    if (coarse_weight4 <= 0.0 || coarse_weight3 <= 0.0 || coarse_weight2 <= 0.0
        || coarse_weight1 <= 0.0 || coarse_weight0 <= 0.0 || coarse_dummy < 0.0 || coarse_parasitic < 0.0)
      $fatal(1, "coarse weights must be positive, the dummy and the parasitic not negative");
    if (fine_weight4 <= 0.0 || fine_weight3 <= 0.0 || fine_weight2 <= 0.0
        || fine_weight1 <= 0.0 || fine_weight0 <= 0.0 || fine_dummy < 0.0)
      $fatal(1, "fine weights must be positive and the dummy not negative");
    if (coarse_decision_ns <= READY_GATE_NS || fine_decision_ns <= READY_GATE_NS)
      $fatal(1, "a decision time must exceed the %.2f ns of the ready gate", READY_GATE_NS);
    if (coarse_reset_ns < 0.0 || fine_reset_ns < 0.0) $fatal(1, "a reset time must not be negative");
    if (sampler_ktc_v < 0.0 || coarse_noise_v < 0.0 || fine_ktc_v < 0.0 || fine_noise_v < 0.0
        || mdac_noise_v < 0.0)
      $fatal(1, "a noise must not be negative");
  endtask

  // Seed of one noise source, from +seed=N and the source's own number.
  // $dist_normal draws integers, so every draw is taken with a sigma of
  // NOISE_SCALE and divided by it.
  localparam int NOISE_SCALE = 1000000;

  function int noise_seed(input int stream);
    int unsigned seed, mixed;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    mixed = seed * 32'h9E3779B1 + stream * 32'h85EBCA77;
    mixed = (mixed ^ (mixed >> 16)) * 32'h7FEB352D;
    mixed = (mixed ^ (mixed >> 15)) * 32'h846CA68B;
    return mixed ^ (mixed >> 16);
  endfunction

endpackage

`timescale 1ns/1ps

// the defaults are a block fit at tt. A file of "name value" lines named by +coulna_parameters=FILE
// replaces them, as the model bench does with its own fit at each corner.

module coulna_model (
  input  logic       clk,
  input  logic       cmp_en,
  input  logic       ref_en,
  input  logic       rep_en,
  input  logic [5:0] trim,
  input  logic [7:0] gsel,
  input  real        iref,
  output logic       cmp,
  output real        vref,
  output real        vrep,
  output real        ifirst,
  output real        gain_db
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam int  BASE_UNITS = 40;

  // beta multiplier, n UT ln(K) / R
  real slope_factor = 1.2945;
  real area_ratio = 8.0;
  real bias_res = 16.90e3;
  real bias_res_tc = 1.69e-4;
  real fit_temp = 27.0;
  real temp = 27.0;

  // trim mirror: unit current per core current, copies per unit, comparator
  real unit_gain = 0.03533;
  real copy1_ratio = 199.89;
  real copy2_ratio = 24.97;
  real ref_res = 29.36e3;
  real cmp_offset = 0.0;
  real settle_tau = 70.0;

  // lna: stage currents per copy current, tanks at 2.44 GHz, and each stage's short-circuit
  // transfer at three stage currents (A/V incident for stage 1, A/V at tank 1 for stage 2)
  real stage1_ratio = 0.9897;
  real stage2_ratio = 7.992;
  real stage1_current [0:2] = '{1.0148e-3, 1.9848e-3, 2.9478e-3};
  real stage1_transfer [0:2] = '{0.027881, 0.036189, 0.040662};
  real stage2_current [0:2] = '{1.0141e-3, 1.9973e-3, 2.9810e-3};
  real stage2_transfer [0:2] = '{0.0097586, 0.015072, 0.018550};
  real tank1_re = 252.3;
  real tank1_im = 55.23;
  real tank2 = 218.6;

  // shunt of the gain device on tank 1 at each step, siemens
  real shunt_g [0:7] = '{2.029e-5, 1.348e-3, 2.917e-3, 5.217e-3, 8.373e-3, 1.208e-2, 1.483e-2, 6.953e-3};
  real shunt_b [0:7] = '{8.085e-4, 9.447e-4, 1.211e-3, 1.902e-3, 3.569e-3, 7.218e-3, 1.518e-2, 2.900e-2};

  logic ready = 1'b0;

  // parameter file
  task automatic load_parameters(input reg [8*256-1:0] path);
    integer file, count, line;
    reg [8*32-1:0] name;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "coulna_model: cannot open %0s", path);
    line = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      line = line + 1;
      if (count != 2)
        $fatal(1, "coulna_model: %0s line %0d is not a name and a number", path, line);
      case (name)
        "slope_factor": slope_factor = value;
        "area_ratio":   area_ratio = value;
        "bias_res":     bias_res = value;
        "bias_res_tc":  bias_res_tc = value;
        "fit_temp":     fit_temp = value;
        "temp":         temp = value;
        "unit_gain":    unit_gain = value;
        "copy1_ratio":  copy1_ratio = value;
        "copy2_ratio":  copy2_ratio = value;
        "ref_res":      ref_res = value;
        "cmp_offset":   cmp_offset = value;
        "settle_tau":   settle_tau = value;
        "stage1_ratio": stage1_ratio = value;
        "stage2_ratio": stage2_ratio = value;
        "stage1_current0": stage1_current[0] = value;
        "stage1_current1": stage1_current[1] = value;
        "stage1_current2": stage1_current[2] = value;
        "stage1_transfer0": stage1_transfer[0] = value;
        "stage1_transfer1": stage1_transfer[1] = value;
        "stage1_transfer2": stage1_transfer[2] = value;
        "stage2_current0": stage2_current[0] = value;
        "stage2_current1": stage2_current[1] = value;
        "stage2_current2": stage2_current[2] = value;
        "stage2_transfer0": stage2_transfer[0] = value;
        "stage2_transfer1": stage2_transfer[1] = value;
        "stage2_transfer2": stage2_transfer[2] = value;
        "tank1_re":     tank1_re = value;
        "tank1_im":     tank1_im = value;
        "tank2":        tank2 = value;
        "shunt_g0": shunt_g[0] = value;
        "shunt_g1": shunt_g[1] = value;
        "shunt_g2": shunt_g[2] = value;
        "shunt_g3": shunt_g[3] = value;
        "shunt_g4": shunt_g[4] = value;
        "shunt_g5": shunt_g[5] = value;
        "shunt_g6": shunt_g[6] = value;
        "shunt_g7": shunt_g[7] = value;
        "shunt_b0": shunt_b[0] = value;
        "shunt_b1": shunt_b[1] = value;
        "shunt_b2": shunt_b[2] = value;
        "shunt_b3": shunt_b[3] = value;
        "shunt_b4": shunt_b[4] = value;
        "shunt_b5": shunt_b[5] = value;
        "shunt_b6": shunt_b[6] = value;
        "shunt_b7": shunt_b[7] = value;
        default: $fatal(1, "coulna_model: unknown parameter %0s in %0s", name, path);
      endcase
    end
    $fclose(file);
  endtask

  initial begin
    reg [8*256-1:0] path;
    if ($value$plusargs("coulna_parameters=%s", path))
      load_parameters(path);
    ready = 1'b1;
  end

  // bias
  function automatic real thermal_voltage();
    return BOLTZMANN * (temp + KELVIN) / CHARGE;
  endfunction

  function automatic real core_current();
    real resistance;
    resistance = bias_res * (1.0 + bias_res_tc * (temp - fit_temp));
    return slope_factor * thermal_voltage() * $ln(area_ratio) / resistance;
  endfunction

  function automatic real unit_current();
    return unit_gain * core_current();
  endfunction

  function automatic real replica_current(input logic [5:0] code);
    return unit_current() * (BASE_UNITS + code);
  endfunction

  // the half unit of the first copy rounds the search to the nearest code
  function automatic real lna1_current(input logic [5:0] code);
    return copy1_ratio * unit_current() * (BASE_UNITS + code + 0.5);
  endfunction

  function automatic real lna2_current(input logic [5:0] code);
    return copy2_ratio * unit_current() * (BASE_UNITS + code);
  endfunction

  function automatic real first_stage_current(input logic [5:0] code);
    return stage1_ratio * lna1_current(code);
  endfunction

  // straight lines in log-log between the fitted points, extended beyond them
  function automatic real power_law(input real x, input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2);
    if (x < x1)
      return y0 * $exp($ln(y1 / y0) * $ln(x / x0) / $ln(x1 / x0));
    return y1 * $exp($ln(y2 / y1) * $ln(x / x1) / $ln(x2 / x1));
  endfunction

  function automatic real stage1_gain(input real current);
    return power_law(current, stage1_current[0], stage1_current[1], stage1_current[2],
                     stage1_transfer[0], stage1_transfer[1], stage1_transfer[2]);
  endfunction

  function automatic real stage2_gain(input real current);
    return power_law(current, stage2_current[0], stage2_current[1], stage2_current[2],
                     stage2_transfer[0], stage2_transfer[1], stage2_transfer[2]);
  endfunction

  // incident voltage to output, tank 1 loaded by the gain device's shunt at the step
  function automatic real voltage_gain(input logic [5:0] code, input integer step);
    real transconductance1, transconductance2, magnitude, conductance, susceptance;
    transconductance1 = stage1_gain(first_stage_current(code));
    transconductance2 = stage2_gain(stage2_ratio * lna2_current(code));
    magnitude = tank1_re * tank1_re + tank1_im * tank1_im;
    conductance = tank1_re / magnitude + shunt_g[step];
    susceptance = -tank1_im / magnitude + shunt_b[step];
    return transconductance1 * transconductance2 * tank2
         / $sqrt(conductance * conductance + susceptance * susceptance);
  endfunction

  function automatic integer step_of(input logic [7:0] select);
    integer step;
    step = -1;
    for (integer index = 0; index < 8; index++)
      if (select === 8'(1) << index)
        step = index;
    return step;
  endfunction

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // replica and reference nodes settle with their filter caps
  real vrep_start = 0.0, vrep_final = 0.0, vref_start = 0.0, vref_final = 0.0;
  realtime vrep_since = 0.0, vref_since = 0.0;

  function automatic real settled(input real start, input real final_value, input realtime since);
    return final_value + (start - final_value) * $exp(-($realtime - since) / settle_tau);
  endfunction

  always @(trim or rep_en or ready) begin
    vrep_start = settled(vrep_start, vrep_final, vrep_since);
    vrep_since = $realtime;
    if (rep_en === 1'b1 && !$isunknown(trim))
      vrep_final = replica_current(trim) * ref_res;
    else
      vrep_final = 0.0;
    vrep = vrep_start;
  end

  always @(iref or ref_en or ready) begin
    vref_start = settled(vref_start, vref_final, vref_since);
    vref_since = $realtime;
    vref_final = ref_en === 1'b1 ? iref * ref_res : 0.0;
    vref = vref_start;
  end

  // strongarm evaluates on the falling edge, and the nor latch holds through reset and while disabled
  initial cmp = 1'b0;

  always @(negedge clk) begin
    vrep = settled(vrep_start, vrep_final, vrep_since);
    vref = settled(vref_start, vref_final, vref_since);
    if (cmp_en === 1'b1)
      cmp <= vrep + cmp_offset < vref;
  end

  // first-stage current and gain at the held code and step
  always @(trim or gsel or ready) begin
    if ($isunknown(trim)) begin
      ifirst = not_a_number();
      gain_db = not_a_number();
    end else begin
      ifirst = first_stage_current(trim);
      if (step_of(gsel) < 0)
        gain_db = not_a_number();
      else
        gain_db = 20.0 * $log10(voltage_gain(trim, step_of(gsel)));
    end
  end

endmodule

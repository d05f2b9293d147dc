`timescale 1ns/1ps

// every parameter comes from a file of "name value" lines named by +coulna_parameters=FILE; the model
// bench writes one for each corner (model/parameters/CORNER.txt), and the model stops without one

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
  localparam int  BASE_UNITS = 30;

  // beta multiplier, n UT ln(K) / R
  real slope_factor;
  real area_ratio;
  real bias_res;
  real bias_res_tc;
  real fit_temp;
  real temp;

  // trim mirror: unit current per core current, copies per unit, comparator
  real unit_gain;
  real copy1_ratio;
  real copy2_ratio;
  real ref_res;
  real cmp_offset;
  real settle_tau;

  // lna: stage currents per copy current, tanks at 2.44 GHz, and each stage's short-circuit
  // transfer at three stage currents (A/V incident for stage 1, A/V at tank 1 for stage 2)
  real stage1_ratio;
  real stage2_ratio;
  real stage1_current [0:2];
  real stage1_transfer [0:2];
  real stage2_current [0:2];
  real stage2_transfer [0:2];
  real tank1_re;
  real tank1_im;
  real tank2;

  // shunt of the gain device on tank 1 at each step, siemens
  real shunt_g [0:7];
  real shunt_b [0:7];

  logic ready = 1'b0;

  // parameter file
  localparam int PARAMETERS = 45;

  task automatic load_parameters(input reg [8*256-1:0] path);
    integer file, count, line, index;
    reg [8*256-1:0] text;
    reg [8*32-1:0] name;
    reg [PARAMETERS-1:0] given;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "coulna_model: cannot open %0s", path);
    line = 0;
    given = '0;
    while ($fgets(text, file) != 0) begin
      line = line + 1;
      name = "";
      count = $sscanf(text, "%s %f", name, value);

      // comments start with a lone #, and blank lines are skipped
      if (name == "#" || count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "coulna_model: %0s line %0d is not a name and a number", path, line);
      index = -1;
      case (name)
        "slope_factor":     begin slope_factor = value; index = 0; end
        "area_ratio":       begin area_ratio = value; index = 1; end
        "bias_res":         begin bias_res = value; index = 2; end
        "bias_res_tc":      begin bias_res_tc = value; index = 3; end
        "fit_temp":         begin fit_temp = value; index = 4; end
        "temp":             begin temp = value; index = 5; end
        "unit_gain":        begin unit_gain = value; index = 6; end
        "copy1_ratio":      begin copy1_ratio = value; index = 7; end
        "copy2_ratio":      begin copy2_ratio = value; index = 8; end
        "ref_res":          begin ref_res = value; index = 9; end
        "cmp_offset":       begin cmp_offset = value; index = 10; end
        "settle_tau":       begin settle_tau = value; index = 11; end
        "stage1_ratio":     begin stage1_ratio = value; index = 12; end
        "stage2_ratio":     begin stage2_ratio = value; index = 13; end
        "stage1_current0":  begin stage1_current[0] = value; index = 14; end
        "stage1_current1":  begin stage1_current[1] = value; index = 15; end
        "stage1_current2":  begin stage1_current[2] = value; index = 16; end
        "stage1_transfer0": begin stage1_transfer[0] = value; index = 17; end
        "stage1_transfer1": begin stage1_transfer[1] = value; index = 18; end
        "stage1_transfer2": begin stage1_transfer[2] = value; index = 19; end
        "stage2_current0":  begin stage2_current[0] = value; index = 20; end
        "stage2_current1":  begin stage2_current[1] = value; index = 21; end
        "stage2_current2":  begin stage2_current[2] = value; index = 22; end
        "stage2_transfer0": begin stage2_transfer[0] = value; index = 23; end
        "stage2_transfer1": begin stage2_transfer[1] = value; index = 24; end
        "stage2_transfer2": begin stage2_transfer[2] = value; index = 25; end
        "tank1_re":         begin tank1_re = value; index = 26; end
        "tank1_im":         begin tank1_im = value; index = 27; end
        "tank2":            begin tank2 = value; index = 28; end
        "shunt_g0":         begin shunt_g[0] = value; index = 29; end
        "shunt_g1":         begin shunt_g[1] = value; index = 30; end
        "shunt_g2":         begin shunt_g[2] = value; index = 31; end
        "shunt_g3":         begin shunt_g[3] = value; index = 32; end
        "shunt_g4":         begin shunt_g[4] = value; index = 33; end
        "shunt_g5":         begin shunt_g[5] = value; index = 34; end
        "shunt_g6":         begin shunt_g[6] = value; index = 35; end
        "shunt_g7":         begin shunt_g[7] = value; index = 36; end
        "shunt_b0":         begin shunt_b[0] = value; index = 37; end
        "shunt_b1":         begin shunt_b[1] = value; index = 38; end
        "shunt_b2":         begin shunt_b[2] = value; index = 39; end
        "shunt_b3":         begin shunt_b[3] = value; index = 40; end
        "shunt_b4":         begin shunt_b[4] = value; index = 41; end
        "shunt_b5":         begin shunt_b[5] = value; index = 42; end
        "shunt_b6":         begin shunt_b[6] = value; index = 43; end
        "shunt_b7":         begin shunt_b[7] = value; index = 44; end
        default: $fatal(1, "coulna_model: unknown parameter %0s in %0s", name, path);
      endcase
      if (given[index])
        $fatal(1, "coulna_model: %0s is given twice in %0s", name, path);
      given[index] = 1'b1;
    end
    $fclose(file);
    if (given !== '1)
      $fatal(1, "coulna_model: %0s gives %0d of the %0d parameters", path, $countones(given), PARAMETERS);
  endtask

  initial begin
    reg [8*256-1:0] path;
    if (!$value$plusargs("coulna_parameters=%s", path))
      $fatal(1, "coulna_model: no +coulna_parameters=FILE, the model has no built-in fit");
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

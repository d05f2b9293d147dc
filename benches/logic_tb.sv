`timescale 1ns/1ps

module logic_tb;

  localparam int BASE_UNITS = 30;
  localparam logic [5:0] TYPICAL_CODE = 6'd22;
  localparam int LAST_EDGE = 10;
  localparam int MAX_EDGES = 12;
  localparam int REPORT_LIMIT = 30;

  // gain search, in periods from its first edge
  localparam int GAIN_PERIODS = 130;
  localparam int GAIN_DONE_EDGE = LAST_EDGE + GAIN_PERIODS;
  localparam int SEARCH_PERIOD = 10;
  localparam int LAST_CHECK_PERIOD = 122;

  typedef enum {FROM_MODEL, STUCK_LOW, STUCK_HIGH, PATTERN} source_t;
  typedef enum {STAND_IN, GAIN_STUCK_LOW, GAIN_STUCK_HIGH, GAIN_RANDOM} gain_source_t;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic gcal = 1'b0;
  logic gcmp = 1'b0;
  logic cmp, model_cmp, done, cal_ok, cmp_en, ref_en, rep_en;
  logic gzero, tone_en, det_en, az, gcmp_en, gcal_done, gcal_ok;
  logic [5:0] trim;
  logic [7:0] gcode;
  logic [7:1] drive;
  logic [2:0] atten;
  logic [7:0] gsel;
  real iref = 0.0;
  real vref, vrep, ifirst, gain_db;

  source_t source = FROM_MODEL;
  logic [5:0] pattern = 6'd0;
  logic pattern_bit = 1'b0;

  // stand-in of the gain path: detector amplitude of the tone and of an on-channel signal
  gain_source_t gain_source = STAND_IN;
  real code_range_db = 16.0;
  int loud_step = 0;
  int tone_from = 0;
  real signal_level = 0.0;
  int signal_from = 0;
  integer gain_seed = 1;
  real level_a = 0.0;

  integer checks = 0;
  integer failures = 0;
  integer edges = 0;
  integer done_edge = 0;
  integer gcal_done_edge = 0;
  logic [5:0] expected_trim = 6'd0;
  logic expected_done = 1'b0;
  logic expected_ok = 1'b0;

  // expected gain search state
  logic gain_running = 1'b0;
  integer gain_start = 0;
  logic gcal_last = 1'b0;
  logic [7:0] expected_partial = 8'd0;
  logic [7:0] expected_found [1:7];
  logic expected_passed = 1'b0;
  logic first_check_passed = 1'b0;
  logic expected_gcal_done = 1'b0;
  logic expected_gcal_ok = 1'b0;
  logic [7:0] normal_codes [1:7];

  coulna_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gcmp(gcmp), .gcal(gcal), .gain(gain),
    .trim(trim), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .gzero(gzero), .gcode(gcode), .drive(drive), .tone_en(tone_en), .det_en(det_en),
    .az(az), .gcmp_en(gcmp_en), .gcal_done(gcal_done), .gcal_ok(gcal_ok)
  );

  coulna_model analog (
    .clk(clk), .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .trim(trim), .gsel(gsel), .iref(iref),
    .cmp(model_cmp), .vref(vref), .vrep(vrep), .ifirst(ifirst), .gain_db(gain_db)
  );

  always #500 if (clock_on) clk = ~clk;

  function automatic logic [7:0] typical_gcode(input int step);
    case (step)
      1:       return ctrl.TYPICAL_GCODE1;
      2:       return ctrl.TYPICAL_GCODE2;
      3:       return ctrl.TYPICAL_GCODE3;
      4:       return ctrl.TYPICAL_GCODE4;
      5:       return ctrl.TYPICAL_GCODE5;
      6:       return ctrl.TYPICAL_GCODE6;
      7:       return ctrl.TYPICAL_GCODE7;
      default: return 8'd0;
    endcase
  endfunction

  // the model knows a step only by its typical code
  always @* begin
    gsel = 8'd0;
    if (gzero === 1'b1)
      gsel = 8'd1;
    else
      for (int step = 1; step < 8; step++)
        if (gcode === typical_gcode(step))
          gsel = 8'd1 << step;
  end

  // attenuator setting read back from the drive lines, which must form a thermometer
  always @* begin
    if (drive === 7'd0)
      atten = tone_en === 1'b1 ? 3'd7 : 3'd0;
    else
      atten = 3'(7 - $countones(drive));
  end

  // comparator input
  always @* begin
    case (source)
      FROM_MODEL: cmp = model_cmp;
      STUCK_LOW:  cmp = 1'b0;
      STUCK_HIGH: cmp = 1'b1;
      default:    cmp = pattern_bit;
    endcase
  end

  // a pattern bit is presented on the falling edge before the rising edge that decides it
  always @(negedge clk)
    if (cmp_en === 1'b1 && edges >= LAST_EDGE - 6 && edges < LAST_EDGE)
      pattern_bit <= pattern[LAST_EDGE - 1 - edges];

  // period of the gain search now running, -1 outside one
  function automatic int gain_period();
    return gain_running ? edges - gain_start : -1;
  endfunction

  function automatic int searched_step();
    int period;
    period = gain_period();
    if (period < SEARCH_PERIOD || period >= LAST_CHECK_PERIOD)
      return 0;
    return (period - SEARCH_PERIOD) / 16 + 1;
  endfunction

  function automatic real path_amplitude();
    real tone, path;
    int period;
    period = gain_period();
    tone = 0.0;
    if (tone_en === 1'b1 && period >= tone_from)
      tone = 10.0 ** (-2.0 * atten / 20.0);
    if (gzero === 1'b1)
      path = 1.0;
    else if (loud_step != 0 && searched_step() == loud_step)
      path = 1.0;
    else
      path = 10.0 ** (-code_range_db * gcode / 255.0 / 20.0);
    if (signal_level > 0.0 && period >= signal_from)
      return path * $sqrt(tone * tone + signal_level * signal_level);
    return path * tone;
  endfunction

  // the detector is zeroed on phase a's level, and the comparator fires in mid-phase b and holds
  always @(negedge az)
    level_a = path_amplitude();

  always @(negedge clk)
    if (gcmp_en === 1'b1)
      case (gain_source)
        STAND_IN:        gcmp <= path_amplitude() > level_a;
        GAIN_STUCK_LOW:  gcmp <= 1'b0;
        GAIN_STUCK_HIGH: gcmp <= 1'b1;
        default:         gcmp <= 1'($random(gain_seed));
      endcase

  // code that the search must find with the stand-in, and the code at balance
  function automatic logic [7:0] reference_gcode(input int step);
    logic [7:0] code, trial;
    code = 8'd0;
    for (int position = 7; position >= 0; position--) begin
      trial = code | (8'd1 << position);
      if (-code_range_db * trial / 255.0 - 2.0 * (7 - step) > -14.0)
        code = trial;
    end
    return code;
  endfunction

  function automatic real balance_gcode(input int step);
    return 2.0 * step * 255.0 / code_range_db;
  endfunction

  function automatic string bits(input logic [5:0] value);
    return $sformatf("%b", value);
  endfunction

  task automatic check(input logic pass, input string what);
    checks = checks + 1;
    if (!pass) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("fail at %0d ns, edge %0d: %s", $time, edges, what);
    end
  endtask

  // expected step and tone outputs
  task automatic check_gain_outputs(input string where, input logic falling);
    int period, decision, step, position;
    logic phase_b, tone_phase;
    logic [7:0] code;
    period = gain_period();
    check(drive === 7'(7'h7f << (7 - $countones(drive))) && (tone_en === 1'b1 || drive === 7'd0),
          $sformatf("%s: drive lines %b with tone_en %b are no thermometer", where, drive, tone_en));
    check(det_en === gain_running, $sformatf("%s: det_en %b", where, det_en));
    check(gcal_done === expected_gcal_done && gcal_ok === expected_gcal_ok,
          $sformatf("%s: gcal_done %b gcal_ok %b, expected %b %b", where, gcal_done, gcal_ok,
                    expected_gcal_done, expected_gcal_ok));
    if (!gain_running) begin
      code = gain == 3'd0 ? 8'd0 : expected_gcal_ok ? expected_found[gain] : typical_gcode(gain);
      check(gzero === (gain == 3'd0) && gcode === code,
            $sformatf("%s: gzero %b gcode %0d at gain %0d, expected code %0d", where, gzero, gcode, gain, code));
      check(atten === 3'd0 && tone_en === 1'b0 && az === 1'b0 && gcmp_en === 1'b0,
            $sformatf("%s: atten %0d tone_en %b az %b gcmp_en %b outside a search", where, atten, tone_en, az,
                      gcmp_en));
    end else if (period < 2) begin
      check(gzero === 1'b1 && tone_en === 1'b0 && az === 1'b0 && gcmp_en === 1'b0,
            $sformatf("%s: settling period %0d: gzero %b tone_en %b az %b gcmp_en %b", where, period, gzero,
                      tone_en, az, gcmp_en));
    end else begin
      decision = (period - 2) / 2;
      phase_b = (period - 2) % 2 == 1;
      check(az === (!phase_b && !falling) && gcmp_en === phase_b,
            $sformatf("%s: period %0d: az %b gcmp_en %b", where, period, az, gcmp_en));
      if (decision < 4 || decision >= 60) begin
        // decisions 1 and 3 put the tone in phase b, 2 and 4 in phase a
        tone_phase = phase_b == (decision % 2 == 0);
        code = decision < 4 ? typical_gcode(3) : expected_found[7];
        if (tone_phase)
          check(gzero === 1'b0 && gcode === code && tone_en === 1'b1 && atten === 3'd7,
                $sformatf("%s: check period %0d: gzero %b gcode %0d tone_en %b atten %0d, expected code %0d",
                          where, period, gzero, gcode, tone_en, atten, code));
        else
          check(gzero === 1'b1 && tone_en === 1'b0,
                $sformatf("%s: check period %0d: gzero %b tone_en %b", where, period, gzero, tone_en));
      end else begin
        step = (decision - 4) / 8 + 1;
        position = 7 - (decision - 4) % 8;
        code = expected_partial | (8'd1 << position);
        if (phase_b)
          check(gzero === 1'b0 && gcode === code && tone_en === 1'b1 && atten === 3'(7 - step),
                $sformatf("%s: step %0d bit %0d: gzero %b gcode %0d tone_en %b atten %0d, expected %0d at %0d",
                          where, step, position, gzero, gcode, tone_en, atten, code, 7 - step));
        else
          check(gzero === 1'b1 && tone_en === 1'b1 && atten === 3'd7,
                $sformatf("%s: step %0d bit %0d phase a: gzero %b tone_en %b atten %0d", where, step, position,
                          gzero, tone_en, atten));
      end
    end
  endtask

  task automatic check_outputs(input string where, input logic falling);
    check(trim === expected_trim,
          $sformatf("%s: trim %s, expected %s", where, bits(trim), bits(expected_trim)));
    check(done === expected_done, $sformatf("%s: done %b, expected %b", where, done, expected_done));
    check(cal_ok === expected_ok, $sformatf("%s: cal_ok %b, expected %b", where, cal_ok, expected_ok));
    check(cmp_en === !expected_done && ref_en === !expected_done && rep_en === !expected_done,
          $sformatf("%s: enables %b%b%b with done expected %b", where, cmp_en, ref_en, rep_en, expected_done));
    check_gain_outputs(where, falling);
  endtask

  // expected state, kept apart from the rtl's own counters
  always @(negedge rst_n) begin
    edges = 0;
    done_edge = 0;
    gcal_done_edge = 0;
    expected_trim = 6'd0;
    expected_done = 1'b0;
    expected_ok = 1'b0;
    gain_running = 1'b0;
    gcal_last = 1'b0;
    expected_partial = 8'd0;
    for (int step = 1; step < 8; step++)
      expected_found[step] = 8'd0;
    expected_passed = 1'b0;
    expected_gcal_done = 1'b0;
    expected_gcal_ok = 1'b0;
    #1 check_outputs("reset", 1'b0);
  end

  // the gain search decision of the period that this edge ends
  task automatic gain_decision(input logic decision);
    int period, number, step, position;
    period = edges - 1 - gain_start;
    if (period < 3 || period % 2 == 0)
      return;
    number = (period - 3) / 2;
    if (number < 4 || number >= 60) begin
      if (decision !== (number % 2 == 0))
        expected_passed = 1'b0;
      if (number == 3)
        first_check_passed = expected_passed;
    end else begin
      step = (number - 4) / 8 + 1;
      position = 7 - (number - 4) % 8;
      expected_partial[position] = decision;
      if (position == 0) begin
        expected_found[step] = expected_partial;
        if (expected_partial == 8'd0 || expected_partial == 8'd255)
          expected_passed = 1'b0;
        expected_partial = 8'd0;
      end
    end
    if (period == GAIN_PERIODS - 1) begin
      gain_running = 1'b0;
      expected_gcal_done = 1'b1;
      expected_gcal_ok = expected_passed;
    end
  endtask

  always @(posedge clk) begin
    logic decision, gain_cmp, done_before, running_before, finishing;
    int position;
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      gain_cmp = gcmp;
      done_before = expected_done;
      running_before = gain_running;

      // the model's decision is read from its node voltages, so a sense error anywhere shows
      if (source == FROM_MODEL)
        decision = vrep < vref;
      else
        decision = cmp;

      if (!expected_done) begin
        if (edges == 3)
          expected_trim = 6'b100000;
        if (edges >= LAST_EDGE - 5 && edges <= LAST_EDGE) begin
          position = LAST_EDGE - edges;
          expected_trim[position] = decision;
          if (position > 0)
            expected_trim[position - 1] = 1'b1;
        end
        if (edges == LAST_EDGE) begin
          expected_done = 1'b1;
          expected_ok = expected_trim != 6'd0 && expected_trim != 6'd63;
          if (!expected_ok)
            expected_trim = TYPICAL_CODE;
        end
      end
      finishing = !done_before && expected_done;

      if (gain_running)
        gain_decision(gain_cmp);
      if (gcal === 1'b1 && (finishing || (done_before && !running_before && gcal_last === 1'b0))) begin
        gain_running = 1'b1;
        gain_start = edges;
        expected_partial = 8'd0;
        expected_passed = 1'b1;
        expected_gcal_done = 1'b0;
        expected_gcal_ok = 1'b0;
      end else if (finishing) begin
        expected_gcal_done = 1'b1;
      end
      gcal_last = gcal;

      #1 check_outputs($sformatf("edge %0d", edges), 1'b0);
      if (done === 1'b1 && done_edge == 0)
        done_edge = edges;
      if (gcal_done === 1'b1 && gcal_done_edge == 0)
        gcal_done_edge = edges;
    end
  end

  // outputs move on rising edges and reset only, but for az, which falls in mid-phase a
  always @(negedge clk)
    if (rst_n === 1'b1)
      #1 check_outputs("falling edge", 1'b1);

  // reference current at the middle of a code step, so the search must land on that code
  function automatic real reference_for(input int code);
    return analog.unit_current() * (BASE_UNITS + code + 0.5);
  endfunction

  task automatic release_reset;
    @(negedge clk);
    #200 rst_n = 1'b1;
  endtask

  task automatic calibrate(input real reference, input string name);
    iref = reference;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    release_reset();
    while (done !== 1'b1 && edges < MAX_EDGES + 2)
      @(posedge clk) #2;
    check(done === 1'b1 && done_edge >= 1 && done_edge <= LAST_EDGE,
          $sformatf("%s: done on edge %0d", name, done_edge));
  endtask

  // the code holds while the pin is released and its voltage runs away
  task automatic hold_code(input string name);
    logic [5:0] held;
    logic held_ok;
    held = trim;
    held_ok = cal_ok;
    iref = 50.0e-6;
    repeat (20) @(posedge clk) #2;
    check(trim === held && cal_ok === held_ok && done === 1'b1,
          $sformatf("%s: code %0d not held after done", name, held));
  endtask

  task automatic known_code(input int code);
    real target, half_step;
    calibrate(reference_for(code), $sformatf("code %0d", code));
    check(trim === 6'(code) && cal_ok === 1'b1,
          $sformatf("reference for code %0d gave code %0d, cal_ok %b", code, trim, cal_ok));

    // the half unit of the first copy rounds the stage current to the nearest step
    target = analog.stage1_ratio * analog.copy1_ratio * iref;
    half_step = 0.5 * analog.stage1_ratio * analog.copy1_ratio * analog.unit_current();
    check($abs(ifirst - target) <= 1.001 * half_step,
          $sformatf("code %0d: first stage %g A against %g A", code, ifirst, target));
    hold_code($sformatf("code %0d", code));
  endtask

  task automatic fallback(input real reference, input string name);
    calibrate(reference, name);
    check(trim === TYPICAL_CODE && cal_ok === 1'b0,
          $sformatf("%s: code %0d, cal_ok %b, expected the typical code", name, trim, cal_ok));
    hold_code(name);
  endtask

  task automatic forced(input source_t kind, input string name);
    source = kind;
    fallback(reference_for(22), name);
    source = FROM_MODEL;
  endtask

  task automatic driven(input logic [5:0] value);
    source = PATTERN;
    pattern = value;
    calibrate(0.0, $sformatf("pattern %s", bits(value)));
    if (value == 6'd0 || value == 6'd63)
      check(trim === TYPICAL_CODE && cal_ok === 1'b0,
            $sformatf("pattern %s: code %0d, cal_ok %b", bits(value), trim, cal_ok));
    else
      check(trim === value && cal_ok === 1'b1,
            $sformatf("pattern %s: code %s, cal_ok %b", bits(value), bits(trim), cal_ok));
    source = FROM_MODEL;
  endtask

  // reset asserted between edges, held over two edges, then a full search
  task automatic reset_in_search(input int edge_count, input int code);
    iref = reference_for(code + 7);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    release_reset();
    repeat (edge_count) @(posedge clk);
    #300 rst_n = 1'b0;
    repeat (2) @(posedge clk) #2;
    check(trim === 6'd0 && done === 1'b0 && cal_ok === 1'b0,
          $sformatf("reset after edge %0d: trim %0d, done %b, cal_ok %b", edge_count, trim, done, cal_ok));
    calibrate(reference_for(code), $sformatf("search after reset at edge %0d", edge_count));
    check(trim === 6'(code) && cal_ok === 1'b1,
          $sformatf("search after reset at edge %0d gave code %0d", edge_count, trim));
  endtask

  // every gain step with the clock stopped
  task automatic gain_steps;
    logic [5:0] held;
    @(negedge clk);
    clock_on = 1'b0;
    held = trim;
    for (int step = 0; step < 8; step++) begin
      gain = 3'(step);
      #10;
      check(gzero === (step == 0) && gcode === typical_gcode(step) && $onehot(gsel) && gsel[step],
            $sformatf("step %0d with the clock stopped: gzero %b gcode %0d", step, gzero, gcode));
      check(gain_db == gain_db, $sformatf("step %0d: the model has no gain", step));
      check(trim === held && done === 1'b1, $sformatf("step %0d: trim or done moved", step));
    end
    gain = 3'd0;
    #10 clock_on = 1'b1;
  endtask

  // stand-in back to a clean tone
  task automatic clean_path;
    gain_source = STAND_IN;
    code_range_db = 16.0;
    loud_step = 0;
    tone_from = 0;
    signal_level = 0.0;
    signal_from = 0;
  endtask

  task automatic wait_gain_search(input string name);
    int limit;
    limit = edges + GAIN_PERIODS + 4;
    while (gcal_done !== 1'b1 && edges < limit)
      @(posedge clk) #2;
    check(gcal_done === 1'b1, $sformatf("%s: no gcal_done by edge %0d", name, edges));
  endtask

  // power-up with gcal high, so the gain search starts with done
  task automatic power_up_gain(input string name);
    gcal = 1'b1;
    calibrate(reference_for(22), name);
    check(trim === 6'd22 && cal_ok === 1'b1, $sformatf("%s: bias code %0d, cal_ok %b", name, trim, cal_ok));
    wait_gain_search(name);
    check(gcal_done_edge == GAIN_DONE_EDGE,
          $sformatf("%s: gcal_done on edge %0d, expected %0d", name, gcal_done_edge, GAIN_DONE_EDGE));
  endtask

  // every step at each gain setting, over a few edges with the clock running
  task automatic held_codes(input logic passed, input string name);
    logic [7:0] expected;
    check(gcal_ok === passed, $sformatf("%s: gcal_ok %b, expected %b", name, gcal_ok, passed));
    for (int step = 0; step < 8; step++) begin
      @(negedge clk) #100 gain = 3'(step);
      #10;
      expected = step == 0 ? 8'd0 : passed ? reference_gcode(step) : typical_gcode(step);
      check(gzero === (step == 0) && gcode === expected,
            $sformatf("%s: step %0d: gzero %b gcode %0d, expected %0d", name, step, gzero, gcode, expected));
      if (passed && step > 0)
        check($abs(gcode - balance_gcode(step)) <= 1.0,
              $sformatf("%s: step %0d: code %0d against %.2f at balance", name, step, gcode, balance_gcode(step)));
      repeat (2) @(posedge clk) #2;
      check(gcode === expected, $sformatf("%s: step %0d: code %0d not held", name, step, gcode));
    end
    @(negedge clk) gain = 3'd0;
  endtask

  task automatic failed_gain_search(input string name);
    power_up_gain(name);
    held_codes(1'b0, name);
    clean_path();
    gcal = 1'b0;
  endtask

  task automatic random_decisions(input integer seed);
    gain_source = GAIN_RANDOM;
    gain_seed = seed;
    failed_gain_search($sformatf("random decisions, seed %0d", seed));
  endtask

  // the trim, done and the reference enables are checked at every edge of the re-run
  task automatic rerun(input real range_db, input string name);
    @(negedge clk) gcal = 1'b0;
    repeat (3) @(posedge clk) #2;
    code_range_db = range_db;
    @(negedge clk) gcal = 1'b1;
    @(posedge clk) #2;
    check(det_en === 1'b1 && gcal_done === 1'b0 && gcal_ok === 1'b0,
          $sformatf("%s: det_en %b gcal_done %b gcal_ok %b after a rising gcal", name, det_en, gcal_done, gcal_ok));
    gcal_done_edge = 0;
    wait_gain_search(name);
    check(gcal_done_edge == gain_start + GAIN_PERIODS,
          $sformatf("%s: gcal_done on edge %0d, started on %0d", name, gcal_done_edge, gain_start));
    held_codes(1'b1, name);
  endtask

  initial begin
    repeat (2) @(negedge clk);

    // searches against the model, then the pin at its compliance
    known_code(1);
    known_code(9);
    known_code(22);
    known_code(35);
    known_code(49);
    known_code(62);

    // no reference, a wrong one, and the comparator stuck
    fallback(0.0, "no reference");
    fallback(100.0e-6, "reference too large");
    forced(STUCK_LOW, "cmp stuck low");
    forced(STUCK_HIGH, "cmp stuck high");

    // the kept-bit rule bit by bit
    driven(6'b101101);
    driven(6'b010010);
    driven(6'b000001);
    driven(6'b111110);
    driven(6'b100000);
    driven(6'b011111);
    driven(6'b000000);
    driven(6'b111111);

    gain_steps();

    reset_in_search(4, 30);
    reset_in_search(7, 12);

    // a new reset after done starts a new search
    calibrate(reference_for(40), "first of two");
    calibrate(reference_for(17), "second of two");
    check(trim === 6'd17 && cal_ok === 1'b1, $sformatf("second search gave code %0d", trim));

    // without gcal the gain search is skipped and the typical codes stay
    clean_path();
    calibrate(reference_for(22), "gcal low");
    check(gcal_done === 1'b1 && gcal_done_edge == done_edge && gcal_ok === 1'b0,
          $sformatf("gcal low: gcal_done on edge %0d, done on %0d, gcal_ok %b", gcal_done_edge, done_edge, gcal_ok));
    repeat (5) @(posedge clk) #2;
    held_codes(1'b0, "gcal low");

    // normal gain search at power-up
    power_up_gain("normal run");
    held_codes(1'b1, "normal run");
    for (int step = 1; step < 8; step++) begin
      normal_codes[step] = expected_found[step];
      $display("normal run: step %0d code %0d, %.2f at balance", step, normal_codes[step], balance_gcode(step));
    end
    gcal = 1'b0;

    // no tone, so the comparator stays low or high
    gain_source = GAIN_STUCK_LOW;
    failed_gain_search("gcmp stuck low");
    gain_source = GAIN_STUCK_HIGH;
    failed_gain_search("gcmp stuck high");
    tone_from = GAIN_PERIODS;
    failed_gain_search("no tone");

    // the tone arrives after the first check, so the searches find good codes
    tone_from = SEARCH_PERIOD;
    power_up_gain("late tone");
    check(!first_check_passed, "late tone: the first check passed");
    for (int step = 1; step < 8; step++)
      check(expected_found[step] == normal_codes[step],
            $sformatf("late tone: step %0d code %0d", step, expected_found[step]));
    held_codes(1'b0, "late tone");
    clean_path();
    gcal = 1'b0;

    random_decisions(1);
    random_decisions(7);
    random_decisions(29);
    random_decisions(4242);
    random_decisions(90210);

    // step 4 is too loud at every code, so its search ends at 255
    loud_step = 4;
    power_up_gain("loud step");
    check(expected_found[4] == 8'd255, $sformatf("loud step: step 4 ended at code %0d", expected_found[4]));
    held_codes(1'b0, "loud step");
    clean_path();
    gcal = 1'b0;

    // an on-channel signal from the second check on
    signal_level = 0.1;
    signal_from = LAST_CHECK_PERIOD;
    power_up_gain("on-channel signal");
    check(first_check_passed, "on-channel signal: the first check failed");
    for (int step = 1; step < 8; step++)
      check(expected_found[step] == normal_codes[step],
            $sformatf("on-channel signal: step %0d code %0d", step, expected_found[step]));
    held_codes(1'b0, "on-channel signal");
    clean_path();
    gcal = 1'b0;

    // reset in mid-search, then a clean run
    gcal = 1'b1;
    calibrate(reference_for(22), "reset in the gain search");
    repeat (60) @(posedge clk);
    #300 rst_n = 1'b0;
    #10;
    check(det_en === 1'b0 && gcal_done === 1'b0 && gcal_ok === 1'b0 && gzero === (gain == 3'd0),
          $sformatf("reset in the gain search: det_en %b gcal_done %b gcal_ok %b", det_en, gcal_done, gcal_ok));
    power_up_gain("run after reset");
    held_codes(1'b1, "run after reset");
    gcal = 1'b0;

    // gain moved at every falling edge of the search
    fork
      power_up_gain("gain moved");
      begin
        integer seed;
        seed = 5;
        @(posedge det_en);
        while (gain_running || det_en === 1'b1) begin
          @(negedge clk) #100 gain = 3'($random(seed));
        end
        gain = 3'd0;
      end
    join
    for (int step = 1; step < 8; step++)
      check(expected_found[step] == normal_codes[step],
            $sformatf("gain moved: step %0d code %0d, %0d without", step, expected_found[step], normal_codes[step]));
    held_codes(1'b1, "gain moved");

    // re-runs on a rising gcal, after a passed search and after a skipped one
    rerun(15.0, "re-run");
    rerun(18.0, "second re-run");
    clean_path();
    gcal = 1'b0;
    calibrate(reference_for(35), "re-run after gcal low");
    rerun(16.0, "re-run after gcal low");
    check(trim === 6'd35 && cal_ok === 1'b1, $sformatf("re-run after gcal low: trim %0d cal_ok %b", trim, cal_ok));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

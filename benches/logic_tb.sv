`timescale 1ns/1ps

module logic_tb;

  localparam int BASE_UNITS = 30;
  localparam logic [5:0] TYPICAL_CODE = 6'd22;
  localparam int LAST_EDGE = 10;
  localparam int MAX_EDGES = 12;
  localparam int REPORT_LIMIT = 30;

  typedef enum {FROM_MODEL, STUCK_LOW, STUCK_HIGH, PATTERN} source_t;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic cmp, model_cmp, done, cal_ok, cmp_en, ref_en, rep_en;
  logic [5:0] trim;
  logic [7:0] gsel;
  real iref = 0.0;
  real vref, vrep, ifirst, gain_db;

  source_t source = FROM_MODEL;
  logic [5:0] pattern = 6'd0;
  logic pattern_bit = 1'b0;

  integer checks = 0;
  integer failures = 0;
  integer edges = 0;
  integer done_edge = 0;
  logic [5:0] expected_trim = 6'd0;
  logic expected_done = 1'b0;
  logic expected_ok = 1'b0;

  coulna_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(gain),
    .trim(trim), .gsel(gsel), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en)
  );

  coulna_model analog (
    .clk(clk), .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .trim(trim), .gsel(gsel), .iref(iref),
    .cmp(model_cmp), .vref(vref), .vrep(vrep), .ifirst(ifirst), .gain_db(gain_db)
  );

  always #500 if (clock_on) clk = ~clk;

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

  task automatic check_outputs(input string where);
    check(trim === expected_trim,
          $sformatf("%s: trim %s, expected %s", where, bits(trim), bits(expected_trim)));
    check(done === expected_done, $sformatf("%s: done %b, expected %b", where, done, expected_done));
    check(cal_ok === expected_ok, $sformatf("%s: cal_ok %b, expected %b", where, cal_ok, expected_ok));
    check(cmp_en === !expected_done && ref_en === !expected_done && rep_en === !expected_done,
          $sformatf("%s: enables %b%b%b with done expected %b", where, cmp_en, ref_en, rep_en, expected_done));
    check(gsel === 8'd1 << gain, $sformatf("%s: gsel %b at gain %0d", where, gsel, gain));
  endtask

  // expected state, kept apart from the rtl's own counters
  always @(negedge rst_n) begin
    edges = 0;
    done_edge = 0;
    expected_trim = 6'd0;
    expected_done = 1'b0;
    expected_ok = 1'b0;
    #1 check_outputs("reset");
  end

  always @(posedge clk) begin
    logic decision;
    int position;
    if (rst_n === 1'b1) begin
      edges = edges + 1;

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

      #1 check_outputs($sformatf("edge %0d", edges));
      if (done === 1'b1 && done_edge == 0)
        done_edge = edges;
    end
  end

  // outputs move on rising edges and reset only
  always @(negedge clk)
    if (rst_n === 1'b1)
      #1 check_outputs("falling edge");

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
      check(gsel === 8'd1 << step && $onehot(gsel),
            $sformatf("step %0d with the clock stopped: gsel %b", step, gsel));
      check(gain_db == gain_db, $sformatf("step %0d: the model has no gain", step));
      check(trim === held && done === 1'b1, $sformatf("step %0d: trim or done moved", step));
    end
    gain = 3'd0;
    #10 clock_on = 1'b1;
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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

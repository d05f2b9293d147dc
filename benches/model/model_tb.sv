`timescale 1ns/1ps

// one calibration of the model with coulna_ctrl, then its gain at every step

module model_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic cmp, done, cal_ok, cmp_en, ref_en, rep_en;
  logic gzero, tone_en, det_en, az, gcmp_en, gcal_done, gcal_ok;
  logic [5:0] trim;
  logic [7:0] gcode;
  logic [7:1] drive;
  logic [7:0] gsel;
  real iref = 10.0e-6;
  real vref, vrep, ifirst, gain_db;
  real gain_step [0:7];
  real stage1_current;
  integer edges = 0;

  // no gain search, so every step keeps its typical code
  coulna_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gcmp(1'b0), .gcal(1'b0), .gain(gain),
    .trim(trim), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .gzero(gzero), .gcode(gcode), .drive(drive), .tone_en(tone_en), .det_en(det_en),
    .az(az), .gcmp_en(gcmp_en), .gcal_done(gcal_done), .gcal_ok(gcal_ok)
  );

  // the model knows a step by its typical code
  always @* begin
    gsel = 8'd0;
    if (gzero === 1'b1)
      gsel = 8'd1;
    else if (gcode === ctrl.TYPICAL_GCODE1)
      gsel = 8'd2;
    else if (gcode === ctrl.TYPICAL_GCODE2)
      gsel = 8'd4;
    else if (gcode === ctrl.TYPICAL_GCODE3)
      gsel = 8'd8;
    else if (gcode === ctrl.TYPICAL_GCODE4)
      gsel = 8'd16;
    else if (gcode === ctrl.TYPICAL_GCODE5)
      gsel = 8'd32;
    else if (gcode === ctrl.TYPICAL_GCODE6)
      gsel = 8'd64;
    else if (gcode === ctrl.TYPICAL_GCODE7)
      gsel = 8'd128;
  end

  coulna_model analog (
    .clk(clk), .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .trim(trim), .gsel(gsel), .iref(iref),
    .cmp(cmp), .vref(vref), .vrep(vrep), .ifirst(ifirst), .gain_db(gain_db)
  );

  always #500 clk = ~clk;

  initial begin
    // the reference current and the fit come from the block runs at the corner
    if (!$value$plusargs("iref=%f", iref))
      $fatal(1, "model_tb: no +iref=");
    if (!$test$plusargs("coulna_parameters="))
      $fatal(1, "model_tb: no +coulna_parameters=");

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while (done !== 1'b1 && edges < 20) begin
      @(posedge clk) #1;
      edges = edges + 1;
    end
    if (done !== 1'b1)
      $fatal(1, "model_tb: no done after %0d edges", edges);
    stage1_current = ifirst;
    for (int step = 0; step < 8; step++) begin
      gain = 3'(step);
      #1 gain_step[step] = gain_db;
    end

    $display("model_code = %0d", trim);
    $display("model_cal_ok = %0d", cal_ok);
    $display("model_done_edges = %0d", edges);
    $display("model_stage1_current = %.6g", stage1_current);
    $display("model_gain_max_db = %.6g", gain_step[0]);
    $display("model_gain_min_db = %.6g", gain_step[7]);
    for (int step = 0; step < 8; step++)
      $display("model_gain_s%0d_db = %.6g", step, gain_step[step]);
    $finish;
  end

endmodule

`timescale 1ns/1ps

// one calibration of the model with coulna_ctrl, then its gain at every step

module model_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic cmp, done, cal_ok, cmp_en, ref_en, rep_en;
  logic [5:0] trim;
  logic [7:0] gsel;
  real iref = 10.0e-6;
  real vref, vrep, ifirst, gain_db;
  real gain_step [0:7];
  real stage1_current;
  integer edges = 0;

  coulna_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(gain),
    .trim(trim), .gsel(gsel), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en)
  );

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

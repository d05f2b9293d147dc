`timescale 1ns/1ps
// reset test: every output must be known while rst_n is low and after its release,
// whatever the comparator input does

module logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cmp = 1'bx;
  logic [2:0] gain = 3'd0;
  logic [5:0] trim;
  logic [7:0] gsel;
  logic done, cal_ok, cmp_en, ref_en, rep_en;
  integer unknown = 0;
  integer samples = 0;
  integer seed = 7;

  coulna_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(gain),
    .trim(trim), .gsel(gsel), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en)
  );

  always #500 clk = ~clk;

  task automatic sample;
    logic [18:0] outputs;
    outputs = {rep_en, ref_en, cmp_en, cal_ok, done, gsel, trim};
    samples = samples + 1;
    for (int i = 0; i < 19; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown = unknown + 1;
  endtask

  initial begin
    // reset asserted at power-up with the clock running and cmp unknown
    rst_n = 1'b0;
    #1 sample();
    repeat (3) @(negedge clk) sample();

    // release, then a search driven by a seeded random comparator
    @(negedge clk) rst_n = 1'b1;
    repeat (14) begin
      @(negedge clk) cmp = $random(seed);
      gain = $random(seed);
      #1 sample();
    end

    // reset again in mid-search
    rst_n = 1'b1;
    @(posedge clk);
    repeat (4) @(negedge clk);
    #100 rst_n = 1'b0;
    #1 sample();
    #300 rst_n = 1'b1;
    repeat (12) @(negedge clk) begin
      cmp = $random(seed);
      #1 sample();
    end

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

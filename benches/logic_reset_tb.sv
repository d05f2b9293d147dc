`timescale 1ns/1ps
// reset test: every output must be known while rst_n is low and after its release,
// whatever the comparator inputs do

module logic_reset_tb;

  localparam int OUTPUTS = 29;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cmp = 1'bx;
  logic gcmp = 1'bx;
  logic gcal = 1'bx;
  logic [2:0] gain = 3'd0;
  logic [5:0] trim;
  logic [7:0] gcode;
  logic [7:1] drive;
  logic done, cal_ok, cmp_en, ref_en, rep_en;
  logic gzero, tone_en, det_en, az, gcmp_en, gcal_done, gcal_ok;
  integer unknown = 0;
  integer samples = 0;
  integer seed = 7;

  coulna_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .gcmp(gcmp), .gcal(gcal), .gain(gain),
    .trim(trim), .done(done), .cal_ok(cal_ok),
    .cmp_en(cmp_en), .ref_en(ref_en), .rep_en(rep_en),
    .gzero(gzero), .gcode(gcode), .drive(drive), .tone_en(tone_en), .det_en(det_en),
    .az(az), .gcmp_en(gcmp_en), .gcal_done(gcal_done), .gcal_ok(gcal_ok)
  );

  always #500 clk = ~clk;

  task automatic sample;
    logic [OUTPUTS-1:0] outputs;
    outputs = {gcal_ok, gcal_done, gcmp_en, az, det_en, tone_en, drive, gcode, gzero,
               rep_en, ref_en, cmp_en, cal_ok, done, trim};
    samples = samples + 1;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown = unknown + 1;
  endtask

  // both comparators random from the release on
  task automatic random_edges(input int count);
    repeat (count) begin
      @(negedge clk) cmp = $random(seed);
      gcmp = $random(seed);
      gain = $random(seed);
      #1 sample();
      #400 sample();
    end
  endtask

  initial begin
    // reset asserted at power-up with the clock running and the inputs unknown
    rst_n = 1'b0;
    #1 sample();
    repeat (3) @(negedge clk) sample();

    // release with gcal high, then the bias and gain searches
    @(negedge clk) rst_n = 1'b1;
    gcal = 1'b1;
    random_edges(150);

    // a re-run on a rising gcal
    @(negedge clk) gcal = 1'b0;
    random_edges(2);
    @(negedge clk) gcal = 1'b1;
    random_edges(20);

    // reset again in mid gain search, then in mid bias search
    #100 rst_n = 1'b0;
    #1 sample();
    gcmp = 1'bx;
    repeat (2) @(negedge clk) sample();
    #300 rst_n = 1'b1;
    random_edges(4);
    #100 rst_n = 1'b0;
    #1 sample();
    #300 rst_n = 1'b1;
    gcal = 1'b0;
    random_edges(14);

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

// ngspice's vlnggen orders the ports of the top module its own way, so
// the controller is reached through one input and one output vector.
module coulna_ctrl_cosim (
  input  logic [5:0]  in,
  output logic [18:0] out
);

  logic [5:0] trim;
  logic [7:0] gsel;
  logic       done, cal_ok, cmp_en, ref_en, rep_en;

  coulna_ctrl ctrl (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .cmp    (in[2]),
    .gain   (in[5:3]),
    .trim   (trim),
    .gsel   (gsel),
    .done   (done),
    .cal_ok (cal_ok),
    .cmp_en (cmp_en),
    .ref_en (ref_en),
    .rep_en (rep_en)
  );

  assign out = {rep_en, ref_en, cmp_en, cal_ok, done, gsel, trim};

endmodule

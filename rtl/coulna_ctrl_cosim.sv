// ngspice's vlnggen orders the ports of the top module its own way, so
// the controller is reached through one input and one output vector.
// cmp_en, ref_en and rep_en are each the inverse of done and share one bit, because
// a 33-bit output vector read its top bit wrong in this ngspice (gcal_ok high with gcal low).
module coulna_ctrl_cosim (
  input  logic [7:0]  in,
  output logic [30:0] out
);

  logic [5:0] trim;
  logic [7:0] gcode;
  logic [7:1] drive;
  logic       done, cal_ok, cmp_en;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       ref_en, rep_en;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       gzero, tone_en, det_en, az, gcmp_en, gcal_done, gcal_ok;

  coulna_ctrl ctrl (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .cmp       (in[2]),
    .gain      (in[5:3]),
    .gcmp      (in[6]),
    .gcal      (in[7]),
    .trim      (trim),
    .done      (done),
    .cal_ok    (cal_ok),
    .cmp_en    (cmp_en),
    .ref_en    (ref_en),
    .rep_en    (rep_en),
    .gzero     (gzero),
    .gcode     (gcode),
    .drive     (drive),
    .tone_en   (tone_en),
    .det_en    (det_en),
    .az        (az),
    .gcmp_en   (gcmp_en),
    .gcal_done (gcal_done),
    .gcal_ok   (gcal_ok)
  );

  assign out = {gcal_ok, gcal_done, gcmp_en, az, det_en, tone_en, drive, gcode, gzero,
                cmp_en, cal_ok, done, trim};

endmodule

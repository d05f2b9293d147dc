module coulna_ctrl #(
  parameter logic [5:0] TYPICAL_CODE = 6'd22
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [2:0] gain,
  output logic [5:0] trim,
  output logic [7:0] gsel,
  output logic       done,
  output logic       cal_ok,
  output logic       cmp_en,
  output logic       ref_en,
  output logic       rep_en
);

  // edge count since reset release; edge n leaves step = n
  logic [3:0] step;
  logic [2:0] bit_index;
  logic [5:0] decided;

  // edges 5 to 10 decide bits 5 to 0
  assign bit_index = 3'(4'd9 - step);

  always_comb begin
    decided = trim;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0)
      decided[bit_index - 3'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step   <= 4'd0;
      trim   <= 6'd0;
      done   <= 1'b0;
      cal_ok <= 1'b0;
    end else if (!done) begin
      step <= step + 4'd1;
      if (step == 4'd2) begin
        trim <= 6'b100000;
      end else if (step >= 4'd4) begin
        trim <= decided;
        if (step == 4'd9) begin
          done <= 1'b1;
          if (decided == 6'd0 || decided == 6'd63) begin
            trim   <= TYPICAL_CODE;
            cal_ok <= 1'b0;
          end else begin
            cal_ok <= 1'b1;
          end
        end
      end
    end
  end

  // the reference and the comparator are lent until done
  assign cmp_en = ~done;
  assign ref_en = ~done;
  assign rep_en = ~done;

  // one-hot gain step, combinational so it works with the clock stopped
  assign gsel = 8'd1 << gain;

endmodule

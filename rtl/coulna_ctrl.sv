module coulna_ctrl #(
  parameter logic [5:0] TYPICAL_CODE = 6'd22,
  // gate code of each step, held until a gain search passes
  parameter logic [7:0] TYPICAL_GCODE1 = 8'd34,
  parameter logic [7:0] TYPICAL_GCODE2 = 8'd69,
  parameter logic [7:0] TYPICAL_GCODE3 = 8'd94,
  parameter logic [7:0] TYPICAL_GCODE4 = 8'd115,
  parameter logic [7:0] TYPICAL_GCODE5 = 8'd135,
  parameter logic [7:0] TYPICAL_GCODE6 = 8'd156,
  parameter logic [7:0] TYPICAL_GCODE7 = 8'd177
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       gcmp,
  input  logic       gcal,
  input  logic [2:0] gain,
  output logic [5:0] trim,
  output logic       done,
  output logic       cal_ok,
  output logic       cmp_en,
  output logic       ref_en,
  output logic       rep_en,
  output logic       gzero,
  output logic [7:0] gcode,
  output logic [7:1] drive,
  output logic       tone_en,
  output logic       det_en,
  output logic       az,
  output logic       gcmp_en,
  output logic       gcal_done,
  output logic       gcal_ok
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

  // typical code of the selected step
  logic [7:0] typical_gcode;

  always_comb begin
    case (gain)
      3'd1:    typical_gcode = TYPICAL_GCODE1;
      3'd2:    typical_gcode = TYPICAL_GCODE2;
      3'd3:    typical_gcode = TYPICAL_GCODE3;
      3'd4:    typical_gcode = TYPICAL_GCODE4;
      3'd5:    typical_gcode = TYPICAL_GCODE5;
      3'd6:    typical_gcode = TYPICAL_GCODE6;
      3'd7:    typical_gcode = TYPICAL_GCODE7;
      default: typical_gcode = 8'd0;
    endcase
  end

  // gain search state
  logic             running;
  logic [7:0]       period;
  logic             gcal_seen;
  logic [7:0]       partial;
  logic [7:1][7:0]  found;
  logic             passed;
  logic             zero_phase;
  logic             zero_half;

  // the period count starts at 6, so that the search fields are bits of it:
  // 6 and 7 settle, 8 to 15 the first check, 16 to 127 the searches with
  // the step in bits 6 to 4, 128 to 135 the second check
  logic       finishing, start, first_check, last_check, checking, searching;
  logic       phase_b, deciding, expected, tone_phase, last_bit;
  logic [2:0] search_step, search_bit;
  logic [7:0] trial, check_code, result;

  assign finishing   = !done && step == 4'd9;
  assign start       = finishing ? gcal : done && !running && gcal && !gcal_seen;
  assign first_check = period[7:3] == 5'd1;
  assign last_check  = period[7];
  assign checking    = first_check || last_check;
  assign searching   = !period[7] && period[6:4] != 3'd0;
  assign search_step = period[6:4];
  assign search_bit  = ~period[3:1];
  assign last_bit    = period[3:1] == 3'd7;
  assign phase_b     = period[0];
  assign deciding    = running && period >= 8'd8 && phase_b;
  assign trial       = partial | (8'h80 >> period[3:1]);
  assign result      = {partial[7:1], gcmp};

  // check decisions 1 and 3 expect the tone in phase b, 2 and 4 in phase a
  assign expected    = ~period[1];
  assign tone_phase  = period[0] ^ period[1];
  assign check_code  = last_check ? found[7] : TYPICAL_GCODE3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      period     <= 8'd0;
      gcal_seen  <= 1'b0;
      partial    <= 8'd0;
      found      <= '0;
      passed     <= 1'b0;
      zero_phase <= 1'b0;
      gcmp_en    <= 1'b0;
      gcal_done  <= 1'b0;
      gcal_ok    <= 1'b0;
    end else begin
      gcal_seen <= gcal;

      // strobes for the next period
      zero_phase <= running && phase_b && period >= 8'd7 && period != 8'd135;
      gcmp_en    <= running && !phase_b && period >= 8'd8;

      if (start) begin
        running   <= 1'b1;
        period    <= 8'd6;
        partial   <= 8'd0;
        passed    <= 1'b1;
        gcal_done <= 1'b0;
        gcal_ok   <= 1'b0;
      end else if (running) begin
        period <= period + 8'd1;
        if (deciding && checking && gcmp != expected)
          passed <= 1'b0;
        if (deciding && searching) begin
          partial[search_bit] <= gcmp;
          if (last_bit) begin
            partial <= 8'd0;
            found[search_step] <= result;
            if (result == 8'd0 || result == 8'd255)
              passed <= 1'b0;
          end
        end
        if (period == 8'd135) begin
          running   <= 1'b0;
          gcal_done <= 1'b1;
          gcal_ok   <= passed && gcmp == expected;
        end
      end else if (finishing) begin
        gcal_done <= 1'b1;
      end
    end
  end

  // az falls in mid-phase a on a negedge flop, because gating it with clk would put the clock into the logic
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      zero_half <= 1'b0;
    else
      zero_half <= zero_phase;
  end

  assign az = zero_phase && !zero_half;

  // attenuator setting, 2 dB a step, sent as the tone injector's thermometer of drive lines
  logic [2:0] atten;

  always_comb
    for (int line = 1; line <= 7; line++)
      drive[line] = tone_en && atten < 3'(line);

  // step and tone, combinational from gain outside a search so they work with the clock stopped
  always_comb begin
    gzero   = gain == 3'd0;
    gcode   = 8'd0;
    atten   = 3'd0;
    tone_en = 1'b0;
    det_en  = running;
    if (!running) begin
      if (gain != 3'd0)
        gcode = gcal_ok ? found[gain] : typical_gcode;
    end else begin
      gzero = 1'b1;
      atten = 3'd7;
      if (checking) begin
        gzero   = !tone_phase;
        tone_en = tone_phase;
        gcode   = check_code;
      end else if (searching) begin
        tone_en = 1'b1;
        gcode   = trial;
        if (phase_b) begin
          gzero = 1'b0;
          atten = 3'd7 - search_step;
        end
      end
    end
  end

endmodule

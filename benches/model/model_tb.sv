// =============================================================================
// model_tb.sv  Model search against k mismatched digits
// =============================================================================
// iverilog -g2012 -s model_tb -o build/model_tb.vvp rtl/tcam_model.sv
//   benches/model/model_tb.sv
// vvp -n build/model_tb.vvp +i_st_ua=42.82 +i_leak_na=0.108 +c_ml_ff=40.48
//   +c_dum_ff=53.09 +r_leg_kohm=4.580 +v_sw_mv=595.1 +vdd_mv=1200
//   +t_en_ps=150.3 +t_out_ps=296.6 +t_trig_ps=170.0 +tau_t_ps=52.4
//   +t_dum_ps=254.3 +t_off_ps=148.8
//
// Any plusarg left out keeps the model's typical value. Word w stores the
// key with digits 0 to w - 1 inverted, so the key gives it w mismatched
// digits and the inverted key gives word 0 all 16.

`timescale 1ns / 1ps

module model_tb;

  localparam int WORDS  = 16;
  localparam int DIGITS = 16;

  logic [WORDS-1:0]  wl    = '0;
  logic              we    = 1'b0;
  logic [DIGITS-1:0] data1 = '0;
  logic [DIGITS-1:0] data2 = '0;
  logic [DIGITS-1:0] sl1   = '0;
  logic [DIGITS-1:0] sl2   = '0;
  logic              mlen  = 1'b0;
  logic              mlrst = 1'b1;
  logic [WORDS-1:0]  mlso;

  tcam_model dut (
    .wl    (wl),
    .we    (we),
    .data1 (data1),
    .data2 (data2),
    .sl1   (sl1),
    .sl2   (sl2),
    .mlen  (mlen),
    .mlrst (mlrst),
    .mlso  (mlso)
  );

  // key digit i = i mod 2; stored 0 is D1 = 0, D2 = 1, key 0 drives SL1
  localparam logic [DIGITS-1:0] KEY = 16'hAAAA;

  // ---------------------------------------------------------------------------
  // Observed at MLOFF, by mismatch count
  // ---------------------------------------------------------------------------

  real v_miss [0:DIGITS];
  real peak   [0:DIGITS];
  real trig   [0:DIGITS];
  bit  seen   [0:DIGITS];

  for (genvar w = 0; w < WORDS; w++) begin : g_probe
    always @(posedge dut.mloff) begin
      #0;
      v_miss[dut.g_word[w].mismatches] = dut.g_word[w].v_miss;
      peak[dut.g_word[w].mismatches]   = dut.g_word[w].ml_at_mloff;
      trig[dut.g_word[w].mismatches]   = dut.g_word[w].trig_at_mloff;
      seen[dut.g_word[w].mismatches]   = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  real t_mlen;
  real t_mlso;
  real t_mloff;

  task automatic search(input logic [DIGITS-1:0] key);
    sl1 = ~key;
    sl2 = key;
    #2;
    mlrst = 1'b0;
    mlen  = 1'b1;
    t_mlen = $realtime;
    #20;
    mlen = 1'b0;
    #1;
    mlrst = 1'b1;
    #2;
  endtask

  always @(posedge mlso[0]) t_mlso = $realtime;
  always @(posedge dut.mloff) t_mloff = $realtime;

  initial begin
    logic [DIGITS-1:0] stored;
    real vdd;
    real v_sw;

    for (int w = 0; w < WORDS; w++) begin
      stored = KEY ^ ((DIGITS'(1) << w) - 1);
      data1 = stored;
      data2 = ~stored;
      wl[w] = 1'b1;
      we    = 1'b1;
      #1;
      we    = 1'b0;
      wl[w] = 1'b0;
      #1;
    end

    t_mlso = -1.0;
    search(KEY);
    if (t_mlso < t_mlen) begin
      $display("error: the matched word never raised MLSO");
      $fatal(1);
    end
    $display("model_search_time_ns = %.4f", t_mlso - t_mlen);
    $display("model_mloff_ns = %.4f", t_mloff - t_mlen);
    search(~KEY);

    vdd  = 1.0e-3 * dut.vdd_mv;
    v_sw = 1.0e-3 * dut.v_sw_mv;
    for (int k = 0; k <= DIGITS; k++) begin
      if (!seen[k]) begin
        $display("error: no word with %0d mismatched digits was searched", k);
        $fatal(1);
      end
      if (k > 0) begin
        $display("model_vmiss_k%0d_mv = %.1f", k, 1.0e3 * v_miss[k]);
        $display("model_headroom_k%0d_mv = %.1f", k, 1.0e3 * (v_sw - v_miss[k]));
        $display("model_peak_k%0d_mv = %.1f", k, 1.0e3 * peak[k]);
      end
      $display("model_trig_k%0d_mv = %.1f", k, 1.0e3 * trig[k]);
    end
    $finish(0);
  end

endmodule

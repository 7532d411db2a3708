// =============================================================================
// tcam_model.sv  Real-number model of the Wramsa search path
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Word: 16 stored digits, match line, trigger node and MLSO
// -----------------------------------------------------------------------------
// Currents are in uA, capacitances in fF, resistances in kOhm, voltages in V
// and times in ns, so C V / I is in ns, I R in mV and R C in ps.

module tcam_word #(
  parameter int DIGITS = 16,
  parameter int SEED   = 1
) (
  input  logic              wl,
  input  logic              we,
  input  logic              write_lost,
  output logic              leg_unknown,
  input  logic [DIGITS-1:0] data1,
  input  logic [DIGITS-1:0] data2,
  input  logic [DIGITS-1:0] sl1,
  input  logic [DIGITS-1:0] sl2,
  input  logic              mlen,
  input  logic              mlrst,
  input  logic              mloff,
  input  real               i_st,
  input  real               i_leak,
  input  real               c_ml,
  input  real               r_leg,
  input  real               v_sw,
  input  real               vdd,
  input  real               t_en,
  input  real               t_out,
  input  real               t_trig,
  input  real               tau_t,
  output logic              mlso,

  // observed at MLOFF
  output int                mismatches,
  output real               v_miss,
  output real               ml_at_mloff,
  output real               trig_at_mloff
);

  localparam real NEVER = 1.0e30;

  // cells
  // Cells power up at random, as the 6T cells do.
  logic [DIGITS-1:0] d1;
  logic [DIGITS-1:0] d2;
  int               seed = SEED;

  initial begin
    d1 = $random(seed);
    d2 = $random(seed);
  end

  always @* begin
    if (we && wl) begin
      d1 = write_lost ? 'x : data1;
      d2 = write_lost ? 'x : data2;
    end
  end

  assign leg_unknown = $isunknown((sl1 & d1) | (sl2 & d2));

  // search state
  wire active = mlen && !mlrst;
  real t_start;
  real t_trip;
  real t_stop;
  real tau;
  int  search_id = 0;

  initial begin
    t_start       = NEVER;
    t_trip        = NEVER;
    t_stop        = NEVER;
    tau           = 0.0;
    mismatches    = 0;
    v_miss        = 0.0;
    ml_at_mloff   = 0.0;
    trig_at_mloff = 0.0;
    mlso          = 1'b0;
  end

  // V_ML: a matched line ramps at (I_ST - I_LEAK) / C_ML from t_EN, and a
  // line with k mismatched digits settles at V_MISS,k = I_ST R_LEG / k with
  // tau_k = R_LEG C_ML / k. After MLOFF a matched line holds and a miss line
  // discharges through its legs.
  function automatic real v_ml(input real t);
    real charge_end;
    real level;
    charge_end = (t < t_stop) ? t : t_stop;
    if (charge_end <= t_start + t_en) begin
      return 0.0;
    end
    if (mismatches == 0) begin
      level = (i_st - 1.0e-3 * i_leak) * (charge_end - t_start - t_en) / c_ml;
      return (level < vdd) ? level : vdd;
    end
    level = v_miss * (1.0 - $exp(-(charge_end - t_start - t_en) / tau));
    if (t > t_stop) begin
      level = level * $exp(-(t - t_stop) / tau);
    end
    return level;
  endfunction

  // V_TRIG = VDD (1 - exp(-(t - t_TRIP - t_T) / tau_T))
  // TRIG waits for G to fall before it rises. In the timing run it reached
  // 0.9 VDD only 1.4 times as long after the trip as VDD / 2, where an
  // exponential from the trip needs 3.3 times, so the rise starts t_T late.
  function automatic real v_trig(input real t);
    if (t <= t_trip + t_trig) begin
      return 0.0;
    end
    return vdd * (1.0 - $exp(-(t - t_trip - t_trig) / tau_t));
  endfunction

  // search start
  always @(posedge active) begin
    int k;
    k = 0;
    for (int i = 0; i < DIGITS; i++) begin
      k += (sl1[i] && d1[i]) || (sl2[i] && d2[i]);
    end
    mismatches = k;
    search_id++;
    t_start = $realtime;
    t_stop  = NEVER;

    if (k == 0) begin
      v_miss = NEVER;
      tau    = 0.0;
      t_trip = t_start + t_en + c_ml * v_sw / (i_st - 1.0e-3 * i_leak);
    end else begin
      v_miss = 1.0e-3 * i_st * r_leg / k;
      tau    = 1.0e-3 * r_leg * c_ml / k;
      t_trip = (v_miss > v_sw) ? t_start + t_en - tau * $ln(1.0 - v_sw / v_miss) : NEVER;
    end
    fork
      trip(search_id);
    join_none
  end

  // MLSO rises t_OUT after the trip, if MLOFF has not stopped the line first
  task automatic trip(input int id);
    if (t_trip >= NEVER) begin
      return;
    end
    #(t_trip - $realtime);
    if (id != search_id || mloff) begin
      return;
    end
    #(t_out);
    if (id == search_id) begin
      mlso = 1'b1;
    end
  endtask

  // MLOFF stops the feed
  always @(posedge mloff) begin
    if (active) begin
      t_stop        = $realtime;
      ml_at_mloff   = v_ml($realtime);
      trig_at_mloff = v_trig($realtime);
      if (t_trip > t_stop) begin
        t_trip = NEVER;
      end
    end
  end

  // MLEN low leaves the line where it is
  always @(negedge mlen) begin
    search_id++;
    if (t_stop > $realtime) begin
      t_stop = $realtime;
    end
  end

  // reset
  always @(posedge mlrst) begin
    search_id++;
    t_start = NEVER;
    t_trip  = NEVER;
    t_stop  = NEVER;
    mlso    = 1'b0;
  end

endmodule

// -----------------------------------------------------------------------------
// Dummy: always matched on C_DUM, raises MLOFF
// -----------------------------------------------------------------------------
// MLOFF rises t_OFF after the dummy's trigger node crosses VDD / 2, which is
// t_DUM after its line reaches V_SW. The dummy's line ramps a quarter slower
// than a word's, so its inverter crosses later, and t_DUM is measured on its
// own TRIG rather than taken from the word's trigger fit.

module tcam_dummy (
  input  logic mlen,
  input  logic mlrst,
  input  real  i_st,
  input  real  i_leak,
  input  real  c_dum,
  input  real  v_sw,
  input  real  t_en,
  input  real  t_dum,
  input  real  t_off,
  output logic mloff
);

  wire active = mlen && !mlrst;
  int  search_id = 0;

  initial mloff = 1'b0;

  always @(posedge active) begin
    search_id++;
    fork
      trip(search_id);
    join_none
  end

  task automatic trip(input int id);
    real t_trip;
    t_trip = t_en + c_dum * v_sw / (i_st - 1.0e-3 * i_leak);
    #(t_trip + t_dum + t_off);
    if (id == search_id) begin
      mloff = 1'b1;
    end
  endtask

  always @(negedge mlen) begin
    search_id++;
  end

  always @(posedge mlrst) begin
    search_id++;
    mloff = 1'b0;
  end

endmodule

// -----------------------------------------------------------------------------
// Macro: 16 words and the dummy, with the controller's macro-side ports
// -----------------------------------------------------------------------------

module tcam_model #(
  parameter int WORDS  = 16,
  parameter int DIGITS = 16
) (
  input  logic [WORDS-1:0]  wl,
  input  logic              we,
  input  logic [DIGITS-1:0] data1,
  input  logic [DIGITS-1:0] data2,
  input  logic [DIGITS-1:0] sl1,
  input  logic [DIGITS-1:0] sl2,
  input  logic              mlen,
  input  logic              mlrst,
  input  logic              sleep = 1'b0,
  output logic [WORDS-1:0]  mlso
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Typical values, each overridden at run time by a plusarg of its name
  // (+i_st_ua=42.8). All were printed by signoff sim of the model bench at
  // tt, on the extracted word_sense and dummy_sense, before the macro had its
  // power domains. With them, in the clean-clone CI run of 7f9d3da, the
  // bench at tt printed each within 0.3% of the value below except t_en
  // (146.5 ps) and t_off (150.9 ps). The model bench passes every corner's
  // own figures, so these typical values serve the logic benches alone.

  real i_st_ua    = 42.82;   // model bench, tt, extracted: feed current, ML at V_SW / 2
  real i_leak_na  = 0.108;   // model bench, tt, extracted: 32 off legs at V_SW
  real c_ml_ff    = 40.48;   // model bench, tt, extracted: ramp to V_SW, key applied
  real c_dum_ff   = 53.09;   // model bench, tt, extracted: the same on the dummy line
  real r_leg_kohm = 4.580;   // model bench, tt, extracted: one leg at V_MISS,1
  real v_sw_mv    = 595.1;   // model bench, tt, extracted: G at VDD / 2 in a DC sweep
  real vdd_mv     = 1200.0;  // tt supply
  real t_en_ps    = 150.3;   // model bench, tt, extracted: MLEN pin to the feed's start, ML at ground
  real t_out_ps   = 296.6;   // model bench, tt, extracted: V_SW to MLSO on a ramp
  real t_trig_ps  = 170.0;   // model bench, tt, extracted: V_SW to the start of TRIG's rise
  real tau_t_ps   = 52.4;    // model bench, tt, extracted: TRIG from VDD / 2 to 0.9 VDD, over ln 5
  real t_dum_ps   = 254.3;   // model bench, tt, extracted: dummy V_SW to its TRIG at VDD / 2
  real t_off_ps   = 148.8;   // model bench, tt, extracted: dummy TRIG to MLOFF

  initial begin
    void'($value$plusargs("i_st_ua=%f",    i_st_ua));
    void'($value$plusargs("i_leak_na=%f",  i_leak_na));
    void'($value$plusargs("c_ml_ff=%f",    c_ml_ff));
    void'($value$plusargs("c_dum_ff=%f",   c_dum_ff));
    void'($value$plusargs("r_leg_kohm=%f", r_leg_kohm));
    void'($value$plusargs("v_sw_mv=%f",    v_sw_mv));
    void'($value$plusargs("vdd_mv=%f",     vdd_mv));
    void'($value$plusargs("t_en_ps=%f",    t_en_ps));
    void'($value$plusargs("t_out_ps=%f",   t_out_ps));
    void'($value$plusargs("t_trig_ps=%f",  t_trig_ps));
    void'($value$plusargs("tau_t_ps=%f",   tau_t_ps));
    void'($value$plusargs("t_dum_ps=%f",   t_dum_ps));
    void'($value$plusargs("t_off_ps=%f",   t_off_ps));
  end

  // model units: uA, nA, fF, kOhm, V, ns
  real v_sw;
  real vdd;
  real t_en;
  real t_out;
  real t_trig;
  real tau_t;
  real t_dum;
  real t_off;

  assign v_sw   = 1.0e-3 * v_sw_mv;
  assign vdd    = 1.0e-3 * vdd_mv;
  assign t_en   = 1.0e-3 * t_en_ps;
  assign t_out  = 1.0e-3 * t_out_ps;
  assign t_trig = 1.0e-3 * t_trig_ps;
  assign tau_t  = 1.0e-3 * tau_t_ps;
  assign t_dum  = 1.0e-3 * t_dum_ps;
  assign t_off  = 1.0e-3 * t_off_ps;

  // ---------------------------------------------------------------------------
  // Dummy and words
  // ---------------------------------------------------------------------------

  logic             mloff;
  logic             write_lost = 1'b0;
  logic [WORDS-1:0] leg_unknown;
  logic [WORDS-1:0] mlso_word;

  tcam_dummy u_dummy (
    .mlen   (mlen),
    .mlrst  (mlrst),
    .i_st   (i_st_ua),
    .i_leak (i_leak_na),
    .c_dum  (c_dum_ff),
    .v_sw   (v_sw),
    .t_en   (t_en),
    .t_dum  (t_dum),
    .t_off  (t_off),
    .mloff  (mloff)
  );

  for (genvar w = 0; w < WORDS; w++) begin : g_word
    int  mismatches;
    real v_miss;
    real ml_at_mloff;
    real trig_at_mloff;

    tcam_word #(
      .DIGITS (DIGITS),
      .SEED   (w + 1)
    ) u_word (
      .wl            (wl[w]),
      .we            (we),
      .write_lost    (write_lost),
      .leg_unknown   (leg_unknown[w]),
      .data1         (data1),
      .data2         (data2),
      .sl1           (sl1),
      .sl2           (sl2),
      .mlen          (mlen),
      .mlrst         (mlrst),
      .mloff         (mloff),
      .i_st          (i_st_ua),
      .i_leak        (i_leak_na),
      .c_ml          (c_ml_ff),
      .r_leg         (r_leg_kohm),
      .v_sw          (v_sw),
      .vdd           (vdd),
      .t_en          (t_en),
      .t_out         (t_out),
      .t_trig        (t_trig),
      .tau_t         (tau_t),
      .mlso          (mlso_word[w]),
      .mismatches    (mismatches),
      .v_miss        (v_miss),
      .ml_at_mloff   (ml_at_mloff),
      .trig_at_mloff (trig_at_mloff)
    );
  end

  // ---------------------------------------------------------------------------
  // Sleep and wake-up
  // ---------------------------------------------------------------------------
  // Cells hold their data in sleep. The macro is awake once SLEEP has been low
  // for t_wake, and a search or a word-line pulse that overlaps sleep or the
  // wake-up leaves its flags or its word unknown. An unknown SLEEP counts as
  // asleep. A word whose unknown cells meet a high search line also gives an
  // unknown flag, because the word's compare counts an unknown leg as off.

  real t_wake_ns = 6.01;   // sleep bench, ss_hot, the slowest corner: SLEEP low to rails, VDDP and bit lines settled

  initial void'($value$plusargs("t_wake_ns=%f", t_wake_ns));

  logic             awake      = 1'b1;
  logic [WORDS-1:0] flags_lost = '0;
  int               wake_id    = 0;

  task automatic wake(input int id);
    #(t_wake_ns);
    if (id == wake_id)
      awake = 1'b1;
  endtask

  // The model starts awake. A SLEEP tied low settles at time zero, which is
  // no wake-up, so benches that never drive SLEEP run as before. Any later
  // change restarts the wake-up.
  always @(sleep)
    if (sleep !== 1'b0 || $realtime > 0.0) begin
      wake_id++;
      awake = 1'b0;
      if (sleep === 1'b0)
        fork
          wake(wake_id);
        join_none
    end

  // Lost flags stay unknown until MLRST resets the lines
  always @(mlen or mlrst or awake)
    if (mlen === 1'b1 && mlrst === 1'b0)
      flags_lost = flags_lost | leg_unknown | {WORDS{!awake}};
    else if (mlrst === 1'b1)
      flags_lost = '0;

  // A lost write stays lost until its word line falls
  always @(we or wl or awake)
    if (we === 1'b1 && wl !== '0 && !awake)
      write_lost = 1'b1;
    else if (wl === '0)
      write_lost = 1'b0;

  always @*
    for (int w = 0; w < WORDS; w++)
      mlso[w] = flags_lost[w] ? 1'bx : mlso_word[w];

endmodule

// =============================================================================
// model_sleep_tb.sv  Sleep and wake-up of the macro model
// =============================================================================

`timescale 1ns / 1ps

module model_sleep_tb;

  localparam int  WORDS  = 16;
  localparam int  DIGITS = 16;

  logic [WORDS-1:0]  wl    = '0;
  logic              we    = 1'b0;
  logic [DIGITS-1:0] data1 = '0;
  logic [DIGITS-1:0] data2 = '0;
  logic [DIGITS-1:0] sl1   = '0;
  logic [DIGITS-1:0] sl2   = '0;
  logic              mlen  = 1'b0;
  logic              mlrst = 1'b1;
  logic              sleep = 1'b0;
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
    .sleep (sleep),
    .mlso  (mlso)
  );

  // Word 0 holds the key, word 1 the key with digit 0 inverted
  localparam logic [DIGITS-1:0] KEY = 16'h5A3C;

  // ---------------------------------------------------------------------------
  // Macro operations
  // ---------------------------------------------------------------------------

  task automatic write(input int word, input logic [DIGITS-1:0] value);
    data1     = value;
    data2     = ~value;
    we        = 1'b1;
    wl[word]  = 1'b1;
    #5;
    wl[word]  = 1'b0;
    we        = 1'b0;
    #1;
  endtask

  // MLSO is read 5 ns after MLEN, as the controller latches it
  task automatic search(output logic [1:0] flags);
    sl1 = ~KEY;
    sl2 =  KEY;
    #1;
    mlrst = 1'b0;
    mlen  = 1'b1;
    #5;
    flags = mlso[1:0];
    mlen  = 1'b0;
    #1;
    mlrst = 1'b1;
    #1;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int checks_passed = 0;
  int checks_failed = 0;

  task automatic check(input string what, input logic [1:0] flags, input logic [1:0] wanted);
    if (flags === wanted) begin
      checks_passed++;
    end else begin
      checks_failed++;
      $display("error: %s, flags %b, expected %b", what, flags, wanted);
    end
  endtask

  initial begin
    logic [1:0] flags;

    write(0, KEY);
    write(1, KEY ^ 16'h0001);
    search(flags);
    check("search awake", flags, 2'b01);

    // Search in sleep, then inside and after the wake-up
    sleep = 1'b1;
    #20;
    search(flags);
    check("search in sleep", flags, 2'bxx);
    sleep = 1'b0;
    #(dut.t_wake_ns / 4);
    search(flags);
    check("search inside the wake-up", flags, 2'bxx);
    #(dut.t_wake_ns);
    search(flags);
    check("search after the wake-up, data held", flags, 2'b01);

    // Write inside the wake-up loses the word until it is written again
    sleep = 1'b1;
    #20;
    sleep = 1'b0;
    #(dut.t_wake_ns / 4);
    write(1, KEY);
    #(dut.t_wake_ns);
    search(flags);
    check("word written inside the wake-up", flags, 2'bx1);
    write(1, KEY);
    search(flags);
    check("word written again awake", flags, 2'b11);

    $display("sleep_checks_passed = %0d", checks_passed);
    $display("sleep_checks_failed = %0d", checks_failed);
    if (checks_failed != 0)
      $fatal(1, "model sleep testbench failed");
    $finish;
  end

endmodule

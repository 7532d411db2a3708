// =============================================================================
// ctrl_reset_tb.sv  Reset test of the search controller
// =============================================================================

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int  WORDS   = 16;
  localparam int  DIGITS  = 16;
  localparam int  OUTPUTS = 1 + WORDS + 1 + 4 * DIGITS + 2 + 1 + 1 + WORDS + 1 + 4 + 1;
  localparam real PERIOD  = 2.5;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              req_valid;
  logic              req_write;
  logic [3:0]        req_addr;
  logic [DIGITS-1:0] req_d1;
  logic [DIGITS-1:0] req_d2;
  logic [DIGITS-1:0] req_key;
  logic [DIGITS-1:0] req_mask;
  logic              req_segments;
  logic              sleep_req;
  logic [WORDS-1:0]  mlso;

  logic              req_ready;
  logic [WORDS-1:0]  wl;
  logic              we;
  logic [DIGITS-1:0] data1;
  logic [DIGITS-1:0] data2;
  logic [DIGITS-1:0] sl1;
  logic [DIGITS-1:0] sl2;
  logic              mlen;
  logic              mlrst;
  logic              segen;
  logic              sleep;
  logic [WORDS-1:0]  match;
  logic              hit;
  logic [3:0]        hit_addr;
  logic              result_valid;

  always #(PERIOD / 2) clk = ~clk;

  tcam_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .req_valid    (req_valid),
    .req_ready    (req_ready),
    .req_write    (req_write),
    .req_addr     (req_addr),
    .req_d1       (req_d1),
    .req_d2       (req_d2),
    .req_key      (req_key),
    .req_mask     (req_mask),
    .req_segments (req_segments),
    .sleep_req    (sleep_req),
    .wl           (wl),
    .we           (we),
    .data1        (data1),
    .data2        (data2),
    .sl1          (sl1),
    .sl2          (sl2),
    .mlen         (mlen),
    .mlrst        (mlrst),
    .segen        (segen),
    .sleep        (sleep),
    .mlso         (mlso),
    .match        (match),
    .hit          (hit),
    .hit_addr     (hit_addr),
    .result_valid (result_valid)
  );

  wire [OUTPUTS-1:0] outputs = {req_ready, wl, we, data1, data2, sl1, sl2, mlen, mlrst, segen,
                                sleep, match, hit, hit_addr, result_valid};

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  logic [OUTPUTS-1:0] unknown_seen = '0;
  int                 state_errors = 0;
  int                 checks       = 0;

  task automatic check_known();
    checks++;
    for (int b = 0; b < OUTPUTS; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz)
        unknown_seen[b] = 1'b1;
  endtask

  // Idle state: MLRST high, MLEN, WE, SLEEP and every WL low, no result, no
  // request taken, every segment enabled
  task automatic check_idle();
    if (mlrst !== 1'b1 || mlen !== 1'b0 || we !== 1'b0 || wl !== '0 || sleep !== 1'b0
        || result_valid !== 1'b0 || req_ready !== 1'b0 || segen !== 1'b1) begin
      state_errors++;
      $display("error: outputs not idle in reset at %0.3f ns", $realtime);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  // Random values with about one bit in four unknown
  function automatic logic [DIGITS-1:0] unknown_bits_in(input logic [DIGITS-1:0] value);
    logic [DIGITS-1:0] x_mask;
    x_mask = DIGITS'($urandom) & DIGITS'($urandom);
    for (int b = 0; b < DIGITS; b++)
      if (x_mask[b])
        value[b] = 1'bx;
    return value;
  endfunction

  task automatic drive_unknown();
    req_valid = ($urandom % 3 == 0) ? 1'bx : 1'($urandom);
    req_write = ($urandom % 3 == 0) ? 1'bx : 1'($urandom);
    req_addr  = 4'(unknown_bits_in(DIGITS'($urandom)));
    req_d1    = unknown_bits_in(DIGITS'($urandom));
    req_d2    = unknown_bits_in(DIGITS'($urandom));
    req_key   = unknown_bits_in(DIGITS'($urandom));
    req_mask  = unknown_bits_in(DIGITS'($urandom));
    req_segments = ($urandom % 3 == 0) ? 1'bx : 1'($urandom);
    sleep_req = ($urandom % 3 == 0) ? 1'bx : 1'($urandom);
    mlso      = unknown_bits_in(DIGITS'($urandom));
  endtask

  task automatic drive_random();
    req_valid = 1'($urandom);
    req_write = 1'($urandom);
    req_addr  = 4'($urandom);
    req_d1    = DIGITS'($urandom);
    req_d2    = DIGITS'($urandom);
    req_key   = DIGITS'($urandom);
    req_mask  = DIGITS'($urandom);
    req_segments = 1'($urandom);
    sleep_req = 1'($urandom);
    mlso      = DIGITS'($urandom);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Reset is asserted and released between clock edges. The first check runs
  // before any clock edge in reset, so it sees the asynchronous path alone.

  initial begin
    rst_n = 1'bx;
    drive_unknown();
    repeat (3) @(negedge clk) drive_unknown();

    #0.3 rst_n = 1'b0;
    #0.1 check_known();
    check_idle();
    repeat (8) begin
      @(negedge clk) drive_unknown();
      #0.1 check_known();
      check_idle();
    end

    @(negedge clk) begin
      drive_random();
      rst_n = 1'b1;
    end
    repeat (200) begin
      @(negedge clk) drive_random();
      #0.1 check_known();
    end

    // Second reset in the middle of a slot
    #0.4 rst_n = 1'b0;
    #0.1 check_known();
    check_idle();
    repeat (4) begin
      @(negedge clk) drive_unknown();
      #0.1 check_known();
      check_idle();
    end
    @(negedge clk) begin
      drive_random();
      rst_n = 1'b1;
    end
    repeat (40) begin
      @(negedge clk) drive_random();
      #0.1 check_known();
    end

    $display("output_bits_checked = %0d", OUTPUTS);
    $display("checks_of_every_bit = %0d", checks);
    $display("unknown_bits = %0d", $countones(unknown_seen));
    if (unknown_seen != '0 || state_errors != 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule

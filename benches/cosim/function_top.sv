// =============================================================================
// function_top.sv  Co-simulation top of the function testbench
// =============================================================================

`timescale 1ns / 1ps

// ivlng keeps each port in one 32-bit word and hangs on a wider port, so
// the macro and result buses are separate ports. The deck lists the inputs,
// then the outputs, in declaration order and each vector most significant
// bit first.

module function_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] mlso,

  output logic [15:0] wl,
  output logic        we,
  output logic [15:0] data1,
  output logic [15:0] data2,
  output logic [15:0] sl1,
  output logic [15:0] sl2,
  output logic        mlen,
  output logic        mlrst,

  output logic [1:0]  match,
  output logic        hit,
  output logic [3:0]  hit_addr,
  output logic        result_valid,

  output logic [1:0]  exp_match,
  output logic        exp_hit,
  output logic [3:0]  exp_addr,
  output logic        exp_valid,
  output logic [4:0]  op_index
);

  // ---------------------------------------------------------------------------
  // Sequencer and controller
  // ---------------------------------------------------------------------------

  logic        req_valid;
  logic        req_ready;
  logic        req_write;
  logic [3:0]  req_addr;
  logic [15:0] req_d1;
  logic [15:0] req_d2;
  logic [15:0] req_key;
  logic [15:0] req_mask;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] match_all;
  /* verilator lint_on UNUSEDSIGNAL */

  function_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .req_ready (req_ready),
    .req_valid (req_valid),
    .req_write (req_write),
    .req_addr  (req_addr),
    .req_d1    (req_d1),
    .req_d2    (req_d2),
    .req_key   (req_key),
    .req_mask  (req_mask),
    .exp_match (exp_match),
    .exp_hit   (exp_hit),
    .exp_addr  (exp_addr),
    .exp_valid (exp_valid),
    .op_index  (op_index)
  );

  tcam_ctrl controller (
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
    .req_segments (1'b1),
    .sleep_req    (1'b0),
    .wl           (wl),
    .we           (we),
    .data1        (data1),
    .data2        (data2),
    .sl1          (sl1),
    .sl2          (sl2),
    .mlen         (mlen),
    .mlrst        (mlrst),
    .segen        (),
    .sleep        (),
    .mlso         (mlso),
    .match        (match_all),
    .hit          (hit),
    .hit_addr     (hit_addr),
    .result_valid (result_valid)
  );

  assign match = match_all[1:0];

endmodule

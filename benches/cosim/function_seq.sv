// =============================================================================
// function_seq.sv  Operation sequencer of the function testbench
// =============================================================================

`timescale 1ns / 1ps

// Bench code. It offers the function testbench's 16 operations back to back
// and follows the controller's slots to give each search's expected result
// at the edge where the controller registers its own.

module function_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req_ready,
  output logic        req_valid,
  output logic        req_write,
  output logic [3:0]  req_addr,
  output logic [15:0] req_d1,
  output logic [15:0] req_d2,
  output logic [15:0] req_key,
  output logic [15:0] req_mask,
  output logic [1:0]  exp_match,
  output logic        exp_hit,
  output logic [3:0]  exp_addr,
  output logic        exp_valid,
  output logic [4:0]  op_index
);

  localparam logic [4:0] OPERATIONS = 5'd16;

  // ---------------------------------------------------------------------------
  // Entries
  // ---------------------------------------------------------------------------
  // Value and care bits, digit 15 first. A don't-care digit has care 0.

  // 1010 0101 1X0X 1X11
  localparam logic [15:0] WORD0_VALUE = 16'b1010_0101_1000_1011;
  localparam logic [15:0] WORD0_CARE  = 16'b1111_1111_1010_1011;

  // 1010 0101 X001 XX1X
  localparam logic [15:0] WORD1_VALUE = 16'b1010_0101_0001_0010;
  localparam logic [15:0] WORD1_CARE  = 16'b1111_1111_0111_0010;

  localparam logic [15:0] WORD0_D1 =  WORD0_VALUE & WORD0_CARE;
  localparam logic [15:0] WORD0_D2 = ~WORD0_VALUE & WORD0_CARE;
  localparam logic [15:0] WORD1_D1 =  WORD1_VALUE & WORD1_CARE;
  localparam logic [15:0] WORD1_D2 = ~WORD1_VALUE & WORD1_CARE;

  // ---------------------------------------------------------------------------
  // Operations
  // ---------------------------------------------------------------------------
  // The complement inverts both bits of every digit, so 0 and 1 swap and a
  // don't-care is written invalid. Every cell is then written against the
  // value it holds when the entry follows.

  logic [6:0] expected;   // flag 1, flag 0, hit, address

  always_comb begin
    req_valid = op_index < OPERATIONS;
    req_write = 1'b0;
    req_addr  = 4'd0;
    req_d1    = 16'd0;
    req_d2    = 16'd0;
    req_mask  = 16'd0;
    req_key   = 16'd0;
    expected  = 7'd0;

    case (op_index)
      5'd0: begin req_write = 1'b1; req_addr = 4'd0; req_d1 = ~WORD0_D1; req_d2 = ~WORD0_D2; end
      5'd1: begin req_write = 1'b1; req_addr = 4'd1; req_d1 = ~WORD1_D1; req_d2 = ~WORD1_D2; end
      5'd2: begin req_write = 1'b1; req_addr = 4'd0; req_d1 =  WORD0_D1; req_d2 =  WORD0_D2; end
      5'd3: begin req_write = 1'b1; req_addr = 4'd1; req_d1 =  WORD1_D1; req_d2 =  WORD1_D2; end

      //                                                   flags  hit   address
      5'd4:  begin req_key = 16'b1010_0101_1001_1011; expected = {2'b11, 1'b1, 4'd0}; end
      5'd5:  begin req_key = 16'b1010_0101_1101_1011; expected = {2'b01, 1'b1, 4'd0}; end
      5'd6:  begin req_key = 16'b1010_0101_0001_1011; expected = {2'b10, 1'b1, 4'd1}; end
      5'd7:  begin req_key = 16'b1010_0101_1001_0011; expected = {2'b10, 1'b1, 4'd1}; end
      5'd8:  begin req_key = 16'b1010_0101_1000_1011; expected = {2'b01, 1'b1, 4'd0}; end
      5'd9:  begin req_key = 16'b0010_0101_1001_1011; expected = {2'b00, 1'b0, 4'd0}; end
      5'd10: begin req_key = 16'b1010_0101_1001_1001; expected = {2'b00, 1'b0, 4'd0}; end
      5'd11: begin req_key = 16'b0101_1010_0110_0100; expected = {2'b00, 1'b0, 4'd0}; end
      5'd12: begin req_key = 16'b1010_0101_1001_1111; expected = {2'b11, 1'b1, 4'd0}; end
      5'd13: begin req_key = 16'b1010_0101_1001_1010; expected = {2'b10, 1'b1, 4'd1}; end
      5'd14: begin req_key = 16'b1010_0101_1011_1011; expected = {2'b00, 1'b0, 4'd0}; end
      5'd15: begin req_key = 16'b1010_0101_0001_1010; expected = {2'b10, 1'b1, 4'd1}; end
      default: ;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Expected results
  // ---------------------------------------------------------------------------
  // A search taken at e0 is latched at the next e0 and its result registered
  // one edge later. The slot boundary is read from req_ready.

  logic       search_taken;
  logic [6:0] taken_expected;
  logic       result_due;
  logic [6:0] due_expected;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      op_index       <= 5'd0;
      search_taken   <= 1'b0;
      taken_expected <= 7'd0;
      result_due     <= 1'b0;
      due_expected   <= 7'd0;
      exp_match      <= 2'd0;
      exp_hit        <= 1'b0;
      exp_addr       <= 4'd0;
      exp_valid      <= 1'b0;
    end else begin
      exp_valid <= 1'b0;
      if (req_ready) begin
        result_due     <= search_taken;
        due_expected   <= taken_expected;
        search_taken   <= req_valid && !req_write;
        taken_expected <= expected;
        if (req_valid)
          op_index <= op_index + 5'd1;
      end else if (result_due) begin
        {exp_match, exp_hit, exp_addr} <= due_expected;
        exp_valid  <= 1'b1;
        result_due <= 1'b0;
      end
    end
  end

endmodule

// =============================================================================
// tcam_ctrl.sv  Search controller of the Wramsa macro
// =============================================================================

`timescale 1ns / 1ps

module tcam_ctrl #(
  parameter int WORDS       = 16,
  parameter int DIGITS      = 16,
  parameter int SEGMENTS    = (WORDS + 15) / 16,

  // Macro wake-up time at the slowest corner in cycles, at least 1. The
  // sleep bench woke the macro in 6.0 ns at ss_hot, its slowest corner,
  // once VDDP carried its decoupling, so three 2.5 ns cycles cover it.
  parameter int WAKE_CYCLES = 3
) (
  input  logic                     clk,
  input  logic                     rst_n,

  // Requests
  input  logic                     req_valid,
  output logic                     req_ready,
  input  logic                     req_write,
  input  logic [$clog2(WORDS)-1:0] req_addr,
  input  logic [DIGITS-1:0]        req_d1,
  input  logic [DIGITS-1:0]        req_d2,
  input  logic [DIGITS-1:0]        req_key,
  input  logic [DIGITS-1:0]        req_mask,
  input  logic [SEGMENTS-1:0]      req_segments,
  input  logic                     sleep_req,

  // Macro
  output logic [WORDS-1:0]         wl,
  output logic                     we,
  output logic [DIGITS-1:0]        data1,
  output logic [DIGITS-1:0]        data2,
  output logic [DIGITS-1:0]        sl1,
  output logic [DIGITS-1:0]        sl2,
  output logic                     mlen,
  output logic                     mlrst,
  output logic [SEGMENTS-1:0]      segen,
  output logic                     sleep,
  input  logic [WORDS-1:0]         mlso,

  // Results
  output logic [WORDS-1:0]         match,
  output logic                     hit,
  output logic [$clog2(WORDS)-1:0] hit_addr,
  output logic                     result_valid
);

  localparam int ADDR_BITS = $clog2(WORDS);
  localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

  localparam logic [WAKE_BITS-1:0] WAKE_LOAD = WAKE_BITS'(WAKE_CYCLES - 1);

  localparam logic [1:0] E0 = 2'd0;
  localparam logic [1:0] E1 = 2'd1;
  localparam logic [1:0] E2 = 2'd2;
  localparam logic [1:0] E3 = 2'd3;

  // ---------------------------------------------------------------------------
  // Slot state
  // ---------------------------------------------------------------------------
  // slot_edge is the edge of the slot that the next rising clock edge makes.

  logic [1:0]           slot_edge;
  logic                 slot_search;
  logic                 slot_write;
  logic [ADDR_BITS-1:0] slot_addr;
  logic [DIGITS-1:0]    key_held;
  logic [DIGITS-1:0]    mask_held;
  logic [SEGMENTS-1:0]  segments_held;
  logic                 result_due;
  logic                 drain_slot;
  logic [WAKE_BITS-1:0] wake_count;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  // rst_n clears every flop at once but is released through two flops, so the
  // slot counter and req_ready leave reset on the same edge.

  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Priority encoder
  // ---------------------------------------------------------------------------

  function automatic logic [ADDR_BITS-1:0] lowest_set(input logic [WORDS-1:0] flags);
    lowest_set = '0;
    for (int w = WORDS - 1; w >= 0; w--)
      if (flags[w])
        lowest_set = w[ADDR_BITS-1:0];
  endfunction

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Every reset loads the wake-up count, as the edge that lowers SLEEP does.
  // A reset asserted in sleep clears the SLEEP flop with the rest, so the
  // controller cannot tell it from any other reset, and the macro's rails and
  // lines are unknown after either. The count runs out on an idle e3, which
  // raises req_ready, so a requester never sees req_ready while the
  // synchroniser holds the reset or the macro wakes.

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      slot_edge     <= E3;
      slot_search   <= 1'b0;
      slot_write    <= 1'b0;
      result_due    <= 1'b0;
      drain_slot    <= 1'b0;
      wake_count    <= WAKE_LOAD;
      req_ready     <= 1'b0;
      wl            <= '0;
      we            <= 1'b0;
      sl1           <= '0;
      sl2           <= '0;
      mlen          <= 1'b0;
      mlrst         <= 1'b1;
      segen         <= '1;
      sleep         <= 1'b0;
      match         <= '0;
      hit           <= 1'b0;
      hit_addr      <= '0;
      result_valid  <= 1'b0;
    end else if (sleep) begin
      if (!sleep_req) begin
        sleep      <= 1'b0;
        wake_count <= WAKE_LOAD;
      end
    end else if (wake_count != '0) begin
      wake_count <= wake_count - 1'b1;
    end else begin
      slot_edge     <= slot_edge + 2'd1;
      req_ready     <= (slot_edge == E3) && !sleep_req;
      result_valid  <= (slot_edge == E1) && result_due;

      case (slot_edge)
        E0: begin
          mlen <= 1'b0;
          if (slot_search) begin
            match      <= mlso;
            result_due <= 1'b1;
          end

          // WE stays high through back-to-back writes, because the drivers
          // hold the bit lines and no precharge is needed between them.
          slot_search <= req_ready && req_valid && !req_write;
          slot_write  <= req_ready && req_valid && req_write;
          we          <= req_ready && req_valid && req_write;

          // req_ready low at e0 means that sleep_req held it at e3. The
          // first such slot is idle and clears the search lines, and the
          // boundary after it raises SLEEP.
          drain_slot <= !req_ready && !drain_slot;
          if (!req_ready && drain_slot) begin
            sleep     <= 1'b1;
            slot_edge <= E3;
          end
        end

        // SEGEN moves on the edge that raises MLRST and holds until the next
        // search's e1, so it never changes while a segment's reset is off.
        E1: begin
          mlrst <= 1'b1;
          if (slot_search) begin
            sl1   <= ~key_held & ~mask_held;
            sl2   <=  key_held & ~mask_held;
            segen <= segments_held;
          end
          if (drain_slot) begin
            sl1 <= '0;
            sl2 <= '0;
          end
          if (slot_write)
            wl <= {{(WORDS - 1){1'b0}}, 1'b1} << slot_addr;
          if (result_due) begin
            hit        <= |match;
            hit_addr   <= lowest_set(match);
            result_due <= 1'b0;
          end
        end

        E2: begin
          if (slot_search) begin
            mlrst <= 1'b0;
            mlen  <= 1'b1;
          end
        end

        default: begin
          wl <= '0;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Request registers
  // ---------------------------------------------------------------------------
  // req_ready is high only in the cycle before the e0 of an awake controller,
  // so it enables the capture alone. The sequencer's state stays out of the
  // enable of the request flops, whose setup from req_valid is the worst path
  // at the slow corner.

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      slot_addr     <= '0;
      key_held      <= '0;
      mask_held     <= '0;
      segments_held <= '1;
      data1         <= '0;
      data2         <= '0;
    end else if (req_ready && req_valid) begin
      if (req_write) begin
        slot_addr <= req_addr;
        data1     <= req_d1;
        data2     <= req_d2;
      end else begin
        key_held      <= req_key;
        mask_held     <= req_mask;
        segments_held <= req_segments;
      end
    end
  end

endmodule

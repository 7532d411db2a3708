// =============================================================================
// ctrl_tb.sv  Controller testbench around the macro model
// =============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int  WORDS       = 16;
  localparam int  DIGITS      = 16;
  localparam int  KEYS        = 20;
  localparam int  SLEEPS      = 2;
  localparam real PERIOD      = 2.5;
  localparam real TOLERANCE   = 0.001;

  typedef enum logic [1:0] {IDLE, SEARCH, WRITE, DRAIN} slot_kind_t;
  typedef enum logic [2:0] {BEFORE_RESET, IN_RESET, LEAVING_RESET, RUNNING, ASLEEP,
                            WAKING} phase_t;

  // ---------------------------------------------------------------------------
  // Clock, reset and requests
  // ---------------------------------------------------------------------------

  logic              clk   = 1'b0;
  logic              rst_n = 1'b1;
  logic              req_valid;
  logic              req_ready;
  logic              req_write;
  logic [3:0]        req_addr;
  logic [DIGITS-1:0] req_d1;
  logic [DIGITS-1:0] req_d2;
  logic [DIGITS-1:0] req_key;
  logic [DIGITS-1:0] req_mask;
  logic              sleep_req = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------

  logic [WORDS-1:0]  wl;
  logic              we;
  logic [DIGITS-1:0] data1;
  logic [DIGITS-1:0] data2;
  logic [DIGITS-1:0] sl1;
  logic [DIGITS-1:0] sl2;
  logic              mlen;
  logic              mlrst;
  logic              sleep;
  logic [WORDS-1:0]  mlso;
  logic [WORDS-1:0]  match;
  logic              hit;
  logic [3:0]        hit_addr;
  logic              result_valid;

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
    .req_segments (1'b1),
    .sleep_req    (sleep_req),
    .wl           (wl),
    .we           (we),
    .data1        (data1),
    .data2        (data2),
    .sl1          (sl1),
    .sl2          (sl2),
    .mlen         (mlen),
    .mlrst        (mlrst),
    .segen        (),
    .sleep        (sleep),
    .mlso         (mlso),
    .match        (match),
    .hit          (hit),
    .hit_addr     (hit_addr),
    .result_valid (result_valid)
  );

  // ---------------------------------------------------------------------------
  // Macro model
  // ---------------------------------------------------------------------------
  // The real-number model with its typical parameters. Its cells power up
  // random, so every entry is written before it is searched.

  tcam_model macro (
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

  // ---------------------------------------------------------------------------
  // Reference table
  // ---------------------------------------------------------------------------

  logic [DIGITS-1:0] ref_d1 [WORDS];
  logic [DIGITS-1:0] ref_d2 [WORDS];

  // Ternary text, digit 15 first: 0, 1, X (don't-care), I (invalid, D1 = D2 = 1)
  task automatic parse_entry(input string text, output logic [DIGITS-1:0] d1,
                             output logic [DIGITS-1:0] d2);
    d1 = '0;
    d2 = '0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " ") begin
        d1 = {d1[DIGITS-2:0], text[i] == "1" || text[i] == "I"};
        d2 = {d2[DIGITS-2:0], text[i] == "0" || text[i] == "I"};
      end
  endtask

  // Key text, digit 15 first: 0, 1, M (masked)
  task automatic parse_key(input string text, output logic [DIGITS-1:0] key,
                           output logic [DIGITS-1:0] mask);
    key  = '0;
    mask = '0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " ") begin
        key  = {key[DIGITS-2:0], text[i] == "1"};
        mask = {mask[DIGITS-2:0], text[i] == "M"};
      end
  endtask

  function automatic logic [WORDS-1:0] ref_flags(input logic [DIGITS-1:0] key,
                                                 input logic [DIGITS-1:0] mask);
    logic [DIGITS-1:0] s1;
    logic [DIGITS-1:0] s2;
    s1 = ~key & ~mask;
    s2 = key & ~mask;
    for (int w = 0; w < WORDS; w++)
      ref_flags[w] = ~|((s1 & ref_d1[w]) | (s2 & ref_d2[w]));
  endfunction

  // ---------------------------------------------------------------------------
  // Request driver
  // ---------------------------------------------------------------------------
  // Requests change at the falling edge of the cycle before e0. Fields that
  // the operation does not use, and key digits under the mask, carry random
  // values.

  logic [WORDS-1:0] expected_flags [$];
  int               expected_key   [$];
  int               key_number = 0;

  task automatic wait_boundary();
    do @(negedge clk); while (!req_ready);
    req_write = 1'($urandom);
    req_addr  = 4'($urandom);
    req_d1    = DIGITS'($urandom);
    req_d2    = DIGITS'($urandom);
    req_key   = DIGITS'($urandom);
    req_mask  = DIGITS'($urandom);
  endtask

  task automatic idle_slot();
    wait_boundary();
    req_valid = 1'b0;
    @(posedge clk);
  endtask

  task automatic write_raw(input int addr, input logic [DIGITS-1:0] d1,
                           input logic [DIGITS-1:0] d2);
    wait_boundary();
    req_valid = 1'b1;
    req_write = 1'b1;
    req_addr  = 4'(addr);
    req_d1    = d1;
    req_d2    = d2;
    ref_d1[addr] = d1;
    ref_d2[addr] = d2;
    @(posedge clk);
    #0.1 req_valid = 1'bx;
  endtask

  task automatic write_entry(input int addr, input string text);
    logic [DIGITS-1:0] d1;
    logic [DIGITS-1:0] d2;
    parse_entry(text, d1, d2);
    write_raw(addr, d1, d2);
  endtask

  // Writes every cell against its entry: 0 and 1 swapped, don't-care invalid
  task automatic write_complement(input int addr, input string text);
    logic [DIGITS-1:0] d1;
    logic [DIGITS-1:0] d2;
    parse_entry(text, d1, d2);
    write_raw(addr, ~d1, ~d2);
  endtask

  task automatic search(input string text);
    logic [DIGITS-1:0] key;
    logic [DIGITS-1:0] mask;
    parse_key(text, key, mask);
    wait_boundary();
    req_valid = 1'b1;
    req_write = 1'b0;
    req_key   = key ^ (DIGITS'($urandom) & mask);
    req_mask  = mask;
    key_number++;
    expected_flags.push_back(ref_flags(req_key, mask));
    expected_key.push_back(key_number);
    @(posedge clk);
    #0.1 req_valid = 1'bx;
  endtask

  // Offered while req_ready is low, and held until the controller takes it
  task automatic search_held(input string text);
    logic [DIGITS-1:0] key;
    logic [DIGITS-1:0] mask;
    parse_key(text, key, mask);
    req_valid = 1'b1;
    req_write = 1'b0;
    req_addr  = 4'($urandom);
    req_key   = key ^ (DIGITS'($urandom) & mask);
    req_mask  = mask;
    key_number++;
    expected_flags.push_back(ref_flags(req_key, mask));
    expected_key.push_back(key_number);
    do @(negedge clk); while (!req_ready);
    @(posedge clk);
    #0.1 req_valid = 1'bx;
  endtask

  // sleep_req rises inside a slot, so req_ready stays low at its e3, the
  // next slot clears the search lines and SLEEP rises at the boundary after
  // it. The slot in flight, the drain slot and the boundary take at most
  // nine cycles.
  task automatic enter_sleep();
    @(negedge clk) sleep_req = 1'b1;
    repeat (12) @(negedge clk);
    if (sleep !== 1'b1)
      schedule_error("SLEEP low 12 cycles after sleep_req");
  endtask

  // ---------------------------------------------------------------------------
  // Result checker
  // ---------------------------------------------------------------------------
  // Keys 1 to 12 are also held to the function table (flags of words 0 and 1,
  // hit, address). A search without a hit must report address 0.

  logic [4:0] table_result [1:12];

  initial begin
    //               flag 1, flag 0, hit, address
    table_result[1]  = {1'b1, 1'b1, 1'b1, 2'd0};
    table_result[2]  = {1'b0, 1'b1, 1'b1, 2'd0};
    table_result[3]  = {1'b1, 1'b0, 1'b1, 2'd1};
    table_result[4]  = {1'b1, 1'b0, 1'b1, 2'd1};
    table_result[5]  = {1'b0, 1'b1, 1'b1, 2'd0};
    table_result[6]  = {1'b0, 1'b0, 1'b0, 2'd0};
    table_result[7]  = {1'b0, 1'b0, 1'b0, 2'd0};
    table_result[8]  = {1'b0, 1'b0, 1'b0, 2'd0};
    table_result[9]  = {1'b1, 1'b1, 1'b1, 2'd0};
    table_result[10] = {1'b1, 1'b0, 1'b1, 2'd1};
    table_result[11] = {1'b0, 1'b0, 1'b0, 2'd0};
    table_result[12] = {1'b1, 1'b0, 1'b1, 2'd1};
  end

  int keys_passed     = 0;
  int results_seen    = 0;
  int schedule_errors = 0;

  function automatic logic [3:0] lowest(input logic [WORDS-1:0] flags);
    lowest = 4'd0;
    for (int w = WORDS - 1; w >= 0; w--)
      if (flags[w])
        lowest = 4'(w);
  endfunction

  always @(negedge clk) begin : results
    logic [WORDS-1:0] flags;
    int               number;
    logic             right;
    if (rst_n && result_valid) begin
      results_seen++;
      if (expected_flags.size() == 0) begin
        $display("result without a search at %0.3f ns", $realtime);
        schedule_errors++;
      end else begin
        flags  = expected_flags.pop_front();
        number = expected_key.pop_front();
        right  = match === flags && hit === |flags && hit_addr === lowest(flags);
        if (number <= 12)
          right = right && {match[1:0], hit, hit_addr} ===
                  {table_result[number][4:2], 2'b00, table_result[number][1:0]};
        if (right)
          keys_passed++;
        else
          $display("wrong key %0d: match %h hit %b address %0d, expected match %h hit %b address %0d",
                   number, match, hit, hit_addr, flags, |flags, lowest(flags));
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Schedule checker
  // ---------------------------------------------------------------------------
  // The checker follows the slot from req_ready and the request taken at e0,
  // then holds every macro output to its level between edges and every
  // transition to its edge. A boundary without req_ready starts the drain
  // slot, which sleep_req must have held at e3, and the boundary after the
  // drain slot must raise SLEEP.

  int               edge_index = 3;
  slot_kind_t       slot_kind  = IDLE;
  slot_kind_t       prev_kind  = IDLE;
  logic [3:0]       slot_addr  = '0;
  logic             tracking   = 1'b0;
  logic [WORDS-1:0] mlso_at_latch;
  real              e0_time;
  real              mlen_rise_time;
  real              wl_rise_time;
  logic [WORDS-1:0] wl_before = '0;
  logic             sleep_req_at_edge = 1'b0;
  logic             sleep_due         = 1'b0;
  real              edge_time;

  task automatic schedule_error(input string what);
    schedule_errors++;
    if (schedule_errors <= 20)
      $display("schedule: %s at %0.3f ns (edge e%0d)", what, $realtime, edge_index);
  endtask

  function automatic logic near(input real value, input real target);
    near = value > target - TOLERANCE && value < target + TOLERANCE;
  endfunction

  task automatic start_slot(input slot_kind_t kind);
    tracking      = 1'b1;
    edge_index    = 0;
    e0_time       = $realtime;
    prev_kind     = slot_kind;
    slot_kind     = kind;
    slot_addr     = req_addr;
    mlso_at_latch = mlso;
  endtask

  // Sleep and wake-up phases, read from SLEEP, rst_n and req_ready
  phase_t phase = BEFORE_RESET;
  int     edges_to_ready;
  int     sleep_entries      = 0;
  int     wake_ready_cycles  = -1;
  int     reset_ready_cycles = -1;

  always @(posedge clk) begin
    edge_time = $realtime;
    edges_to_ready++;
    if (!rst_n) begin
      tracking  = 1'b0;
      slot_kind = IDLE;
    end else if (req_ready) begin
      if (!req_valid)
        start_slot(IDLE);
      else if (req_write)
        start_slot(WRITE);
      else
        start_slot(SEARCH);
    end else if (tracking && edge_index == 3 && slot_kind != DRAIN) begin
      if (!sleep_req_at_edge)
        schedule_error("req_ready low at e3 without sleep_req");
      start_slot(DRAIN);
    end else if (tracking && edge_index == 3) begin
      sleep_due = 1'b1;
      tracking  = 1'b0;
    end else begin
      edge_index++;
      if (tracking && edge_index > 3)
        schedule_error("slot longer than four cycles");
    end
    sleep_req_at_edge = sleep_req;
  end

  // Levels between edges
  always @(negedge clk) begin : levels
    logic             mlen_level;
    logic             mlrst_level;
    logic [WORDS-1:0] wl_level;
    if (tracking) begin
      mlen_level  = slot_kind == SEARCH && edge_index >= 2;
      mlrst_level = !(mlen_level || (prev_kind == SEARCH && edge_index == 0));
      wl_level    = slot_kind == WRITE && (edge_index == 1 || edge_index == 2)
                  ? WORDS'(1) << slot_addr : '0;
      if (mlen !== mlen_level)
        schedule_error("MLEN level");
      if (mlrst !== mlrst_level)
        schedule_error("MLRST level");
      if (we !== (slot_kind == WRITE))
        schedule_error("WE level");
      if (wl !== wl_level)
        schedule_error("WL level");
      if (req_ready !== (edge_index == 3 && !sleep_req_at_edge))
        schedule_error("req_ready level");
      if (result_valid !== (prev_kind == SEARCH && edge_index == 1))
        schedule_error("result_valid level");
      if (prev_kind == SEARCH && edge_index == 0 && match !== mlso_at_latch)
        schedule_error("MLSO not latched at e0");
      if (slot_kind == DRAIN && edge_index >= 1 && (sl1 !== '0 || sl2 !== '0))
        schedule_error("search lines not cleared in the drain slot");
      if (sleep !== 1'b0)
        schedule_error("SLEEP high in a slot");
    end
    if (sleep_due) begin
      schedule_error("no SLEEP at the boundary after the drain slot");
      sleep_due = 1'b0;
    end
  end

  // Macro idle in reset, in sleep and while waking: MLRST high, MLEN, WE,
  // WL and every SL low, no request taken and no result
  always @(negedge clk) begin
    if (phase != BEFORE_RESET && phase != RUNNING) begin
      if (mlrst !== 1'b1 || mlen !== 1'b0 || we !== 1'b0 || wl !== '0
          || sl1 !== '0 || sl2 !== '0)
        schedule_error("macro not idle in reset, sleep or wake-up");
      if (req_ready !== 1'b0 || result_valid !== 1'b0)
        schedule_error("req_ready or result_valid in reset, sleep or wake-up");
      if (sleep !== (phase == ASLEEP))
        schedule_error("SLEEP level");
    end
    if (phase == ASLEEP && !sleep_req_at_edge)
      schedule_error("SLEEP held after sleep_req fell");
  end

  // Transitions
  always @(posedge mlen) begin
    mlen_rise_time = $realtime;
    if (slot_kind != SEARCH || edge_index != 2 || !near($realtime - e0_time, 2 * PERIOD))
      schedule_error("MLEN rise off e2 of a search");
  end

  always @(negedge mlen)
    if (tracking && (edge_index != 0 || !near($realtime - mlen_rise_time, 2 * PERIOD)))
      schedule_error("latch not 5.0 ns after MLEN");

  always @(negedge mlrst)
    if (tracking && (slot_kind != SEARCH || edge_index != 2))
      schedule_error("MLRST fall off e2 of a search");

  always @(posedge mlrst)
    if (tracking && (prev_kind != SEARCH || edge_index != 1))
      schedule_error("MLRST rise off e1 after a search");

  always @(posedge we)
    if (phase != RUNNING || tracking && (slot_kind != WRITE || edge_index != 0))
      schedule_error("WE rise off e0 of a write");

  always @(negedge we)
    if (tracking && (slot_kind == WRITE || prev_kind != WRITE || edge_index != 0))
      schedule_error("WE fall off e0 after a write");

  always @(data1 or data2)
    if (tracking && (slot_kind != WRITE || edge_index != 0))
      schedule_error("write data change off e0 of a write");

  always @(sl1 or sl2)
    if (tracking && (slot_kind == IDLE || slot_kind == WRITE || edge_index != 1))
      schedule_error("search line change off e1 of a search or drain slot");

  always @(wl) begin
    for (int w = 0; w < WORDS; w++) begin
      if (wl[w] && !wl_before[w]) begin
        wl_rise_time = $realtime;
        if (slot_kind != WRITE || edge_index != 1 || w != slot_addr
            || !near($realtime - e0_time, PERIOD))
          schedule_error("WL rise off e1 of a write");
      end
      if (!wl[w] && wl_before[w])
        if (edge_index != 3 || !near($realtime - wl_rise_time, 2 * PERIOD))
          schedule_error("WL pulse not 5.0 ns");
    end
    wl_before = wl;
  end

  // SLEEP rises on the boundary edge after the drain slot, with the macro idle
  always @(posedge sleep) begin
    if (!sleep_due || !near($realtime, edge_time))
      schedule_error("SLEEP rise off the boundary after a drain slot");
    if (mlrst !== 1'b1 || mlen !== 1'b0 || we !== 1'b0 || wl !== '0
        || sl1 !== '0 || sl2 !== '0)
      schedule_error("SLEEP rise with the macro not idle");
    sleep_due = 1'b0;
    sleep_entries++;
    phase = ASLEEP;
  end

  // SLEEP falls on the edge that finds sleep_req low, or at once in reset
  always @(negedge sleep)
    if (phase == ASLEEP) begin
      if (sleep_req_at_edge || !near($realtime, edge_time))
        schedule_error("SLEEP fall with sleep_req high or off an edge");
      phase          = WAKING;
      edges_to_ready = 0;
    end

  // Reset returns the macro to idle with SLEEP low at once, before any edge
  always @(negedge rst_n) begin
    tracking  = 1'b0;
    slot_kind = IDLE;
    sleep_due = 1'b0;
    phase     = IN_RESET;
    #0.1;
    if (mlrst !== 1'b1 || mlen !== 1'b0 || we !== 1'b0 || wl !== '0
        || req_ready !== 1'b0 || sleep !== 1'b0)
      schedule_error("outputs not idle at reset");
  end

  always @(posedge rst_n)
    if (phase == IN_RESET) begin
      phase          = LEAVING_RESET;
      edges_to_ready = 0;
    end

  // Rising edges from SLEEP's fall, or from the release of rst_n, to the edge
  // that raises req_ready. The release adds the synchroniser's two.
  always @(posedge req_ready) begin
    case (phase)
      WAKING: begin
        if (edges_to_ready != dut.WAKE_CYCLES)
          schedule_error($sformatf("req_ready %0d cycles after SLEEP fell", edges_to_ready));
        if (wake_ready_cycles < 0 || edges_to_ready < wake_ready_cycles)
          wake_ready_cycles = edges_to_ready;
      end
      LEAVING_RESET: begin
        if (edges_to_ready != dut.WAKE_CYCLES + 2)
          schedule_error($sformatf("req_ready %0d cycles after rst_n released", edges_to_ready));
        if (reset_ready_cycles < 0 || edges_to_ready < reset_ready_cycles)
          reset_ready_cycles = edges_to_ready;
      end
      RUNNING: ;
      default:
        schedule_error("req_ready in reset or sleep");
    endcase
    phase = RUNNING;
  end

  // ---------------------------------------------------------------------------
  // Operations
  // ---------------------------------------------------------------------------

  initial begin
    req_valid = 1'b0;
    wait_boundary();

    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // Table load, words 2 to 15, with idle slots between some writes
    write_entry(2,  "0000 0000 0000 0000");
    write_entry(3,  "1111 1111 1111 1111");
    idle_slot();
    write_entry(4,  "1010 0101 1001 10X0");
    write_entry(5,  "IIII IIII IIII IIII");
    write_entry(6,  "0110 1001 XXXX 0110");
    idle_slot();
    idle_slot();
    write_entry(7,  "0110 1001 1100 011X");
    write_entry(8,  "1001 0110 X0X0 X1X1");
    write_entry(9,  "1100 0011 1X1X 0X0X");
    write_entry(10, "0101 0101 0101 0101");
    write_entry(11, "XXXX 0000 1111 XXXX");
    write_entry(12, "1100 0011 1010 0000");
    write_entry(13, "1000 0000 0000 0001");
    write_entry(14, "0111 1111 1111 111X");
    write_entry(15, "0011 1100 0011 11XX");
    idle_slot();

    // Function sequence, back to back
    write_complement(0, "1010 0101 1X0X 1X11");
    write_complement(1, "1010 0101 X001 XX1X");
    write_entry(0,      "1010 0101 1X0X 1X11");
    write_entry(1,      "1010 0101 X001 XX1X");
    search("1010 0101 1001 1011");
    search("1010 0101 1101 1011");
    search("1010 0101 0001 1011");
    search("1010 0101 1001 0011");
    search("1010 0101 1000 1011");
    search("0010 0101 1001 1011");
    search("1010 0101 1001 1001");
    search("0101 1010 0110 0100");
    search("1010 0101 1001 1111");
    search("1010 0101 1001 1010");
    search("1010 0101 1011 1011");
    search("1010 0101 0001 1010");

    // Sleep after a search. Key 13 is offered a cycle before sleep_req rises
    // and must wait through the drain slot, the sleep and the wake-up.
    @(negedge clk);
    fork
      search_held("0110 1001 1100 0110");
      begin
        enter_sleep();
        repeat (3) @(negedge clk);
        sleep_req = 1'b0;
      end
    join

    // Higher addresses, masks and writes just before a search, back to back
    search("0110 1001 1100 0111");
    search("1100 0011 MMMM MMMM");
    search("0011 1100 0011 1101");
    search("0011 1100 0111 1101");
    search("1MMM MMMM MMMM MMMM");
    write_entry(0, "IIII IIII IIII IIII");

    // Sleep after a write, left by a reset in the middle of a cycle. The
    // next key reads the word written before the sleep.
    enter_sleep();
    repeat (3) @(negedge clk);
    #0.7 begin
      rst_n     = 1'b0;
      sleep_req = 1'b0;
    end
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    search("1MMM MMMM MMMM MMMM");
    write_entry(2, "0101 1010 0110 0100");
    search("0101 1010 0110 0100");

    repeat (3) idle_slot();

    // A wrong key or a schedule error is a figure. Missing results, sleeps
    // or wake-ups leave nothing to count, so the run fails.
    $display("keys_passed = %0d", keys_passed);
    $display("schedule_errors = %0d", schedule_errors);
    $display("sleep_entries = %0d", sleep_entries);
    $display("wake_ready_cycles = %0d", wake_ready_cycles);
    $display("reset_ready_cycles = %0d", reset_ready_cycles);
    if (expected_flags.size() != 0 || results_seen != KEYS)
      $fatal(1, "%0d results for %0d keys", results_seen, KEYS);
    if (sleep_entries != SLEEPS || wake_ready_cycles < 0 || reset_ready_cycles < 0)
      $fatal(1, "%0d sleeps for %0d, or no wake-up seen", sleep_entries, SLEEPS);
    $finish;
  end

endmodule

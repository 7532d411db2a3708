// =============================================================================
// ctrl64_tb.sv  Self-checking testbench of the controller with 64 words
// =============================================================================

`timescale 1ns / 1ps

module ctrl64_tb;

  localparam int  WORDS       = 64;
  localparam int  DIGITS      = 16;
  localparam int  SEGMENTS    = 4;
  localparam int  ADDR_BITS   = $clog2(WORDS);
  localparam real PERIOD      = 2.5;
  localparam real SEARCH_TIME = 1.6;

  // ---------------------------------------------------------------------------
  // Clock, reset and requests
  // ---------------------------------------------------------------------------

  logic                 clk   = 1'b0;
  logic                 rst_n = 1'b1;
  logic                 req_valid;
  logic                 req_ready;
  logic                 req_write;
  logic [ADDR_BITS-1:0] req_addr;
  logic [DIGITS-1:0]    req_d1;
  logic [DIGITS-1:0]    req_d2;
  logic [DIGITS-1:0]    req_key;
  logic [DIGITS-1:0]    req_mask;
  logic [SEGMENTS-1:0]  req_segments;
  logic                 sleep_req = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------

  logic [WORDS-1:0]     wl;
  logic                 we;
  logic [DIGITS-1:0]    data1;
  logic [DIGITS-1:0]    data2;
  logic [DIGITS-1:0]    sl1;
  logic [DIGITS-1:0]    sl2;
  logic                 mlen;
  logic                 mlrst;
  logic [SEGMENTS-1:0]  segen;
  logic                 sleep;
  logic [WORDS-1:0]     mlso;
  logic [WORDS-1:0]     match;
  logic                 hit;
  logic [ADDR_BITS-1:0] hit_addr;
  logic                 result_valid;

  tcam_ctrl #(.WORDS(WORDS), .DIGITS(DIGITS)) dut (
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

  // ---------------------------------------------------------------------------
  // Bank stub
  // ---------------------------------------------------------------------------
  // Each search carries its own key (1, 2, 3 and on, unmasked), and the stub
  // looks up the flags given for that key. A segment that SEGEN leaves
  // disabled reports no match, as its reset stays on. MLSO rises SEARCH_TIME
  // after MLEN and clears with MLRST.

  localparam int KEYS_MAX = 128;

  logic [WORDS-1:0]    stub_flags   [KEYS_MAX];
  logic [SEGMENTS-1:0] stub_enables [KEYS_MAX];

  initial mlso = '0;

  function automatic logic [WORDS-1:0] enabled_words(input logic [SEGMENTS-1:0] enables);
    for (int w = 0; w < WORDS; w++)
      enabled_words[w] = enables[w / (WORDS / SEGMENTS)];
  endfunction

  always @(posedge mlrst)
    mlso = '0;

  always @(posedge mlen) begin : sense
    logic [DIGITS-1:0] key;
    logic [WORDS-1:0]  flags;
    key   = sl2;
    flags = '0;
    if (sl1 !== ~sl2 || key == 0 || key >= KEYS_MAX)
      $display("error: no flags given for the key on the search lines, SL1 %h SL2 %h", sl1, sl2);
    else
      flags = stub_flags[key] & enabled_words(segen);
    #(SEARCH_TIME);
    if (mlen && !mlrst)
      mlso = flags;
  end

  // ---------------------------------------------------------------------------
  // Request driver
  // ---------------------------------------------------------------------------
  // Requests change at the falling edge of the cycle before e0. Unused fields
  // carry random values.

  logic [WORDS-1:0]  expected_flags [$];
  string             expected_name  [$];
  int                expected_write [$];
  logic [DIGITS-1:0] next_key = 16'h0001;

  task automatic wait_boundary();
    do @(negedge clk); while (!req_ready);
    req_write = 1'($urandom);
    req_addr  = ADDR_BITS'($urandom);
    req_d1    = DIGITS'($urandom);
    req_d2    = DIGITS'($urandom);
    req_key   = DIGITS'($urandom);
    req_mask  = DIGITS'($urandom);
    req_segments = SEGMENTS'($urandom);
  endtask

  task automatic idle_slot();
    wait_boundary();
    req_valid = 1'b0;
    @(posedge clk);
  endtask

  task automatic search(input string name, input logic [WORDS-1:0] flags,
                        input logic [SEGMENTS-1:0] enables = '1);
    wait_boundary();
    stub_flags[next_key]   = flags;
    stub_enables[next_key] = enables;
    req_valid = 1'b1;
    req_write = 1'b0;
    req_key   = next_key;
    req_mask  = '0;
    req_segments = enables;
    expected_flags.push_back(flags & enabled_words(enables));
    expected_name.push_back(name);
    next_key++;
    @(posedge clk);
    #0.1 req_valid = 1'bx;
  endtask

  task automatic write(input int addr);
    wait_boundary();
    req_valid = 1'b1;
    req_write = 1'b1;
    req_addr  = ADDR_BITS'(addr);
    expected_write.push_back(addr);
    @(posedge clk);
    #0.1 req_valid = 1'bx;
  endtask

  // ---------------------------------------------------------------------------
  // Result checker
  // ---------------------------------------------------------------------------
  // Three checks a search: the latched flags, hit, and the lowest matching
  // address, which is 0 when nothing matches.

  int checks_passed = 0;
  int checks_failed = 0;
  int results_seen  = 0;

  function automatic logic [ADDR_BITS-1:0] lowest(input logic [WORDS-1:0] flags);
    lowest = '0;
    for (int w = WORDS - 1; w >= 0; w--)
      if (flags[w])
        lowest = ADDR_BITS'(w);
  endfunction

  task automatic check(input string name, input string what, input logic right);
    if (right) begin
      checks_passed++;
    end else begin
      checks_failed++;
      $display("error: %s, %s", name, what);
    end
  endtask

  always @(negedge clk) begin : results
    logic [WORDS-1:0] flags;
    string            name;
    if (rst_n && result_valid) begin
      results_seen++;
      if (expected_flags.size() == 0) begin
        check("result", "no search is outstanding", 1'b0);
      end else begin
        flags = expected_flags.pop_front();
        name  = expected_name.pop_front();
        check(name, $sformatf("match %h, expected %h", match, flags), match === flags);
        check(name, $sformatf("hit %b, expected %b", hit, |flags), hit === |flags);
        check(name, $sformatf("address %0d, expected %0d", hit_addr, lowest(flags)),
              hit_addr === lowest(flags));
      end
    end
  end

  // Word line of each write, one check a write
  always @(wl) begin : word_lines
    logic [WORDS-1:0] wanted;
    int               addr;
    if (rst_n && wl !== '0) begin
      if (expected_write.size() == 0) begin
        check("write", $sformatf("WL %h without a write", wl), 1'b0);
      end else begin
        addr   = expected_write.pop_front();
        wanted = '0;
        wanted[addr] = 1'b1;
        check($sformatf("write to word %0d", addr), $sformatf("WL %h", wl),
              wl === wanted && we === 1'b1);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Segment enables
  // ---------------------------------------------------------------------------
  // SEGEN must equal the search's enables while MLEN is high, and may move
  // only where MLRST is high at the next falling edge: on the e1 edge that
  // raises MLRST, or in an idle stretch.

  logic [SEGMENTS-1:0] segen_before = 'x;

  always @(posedge mlen) begin : segen_at_mlen
    logic [DIGITS-1:0] key;
    key = sl2;
    if (key != 0 && key < KEYS_MAX)
      check($sformatf("search with key %0d", key),
            $sformatf("SEGEN %b at MLEN, expected %b", segen, stub_enables[key]),
            segen === stub_enables[key]);
  end

  always @(negedge clk) begin
    if (rst_n && segen !== segen_before)
      check("segment enables", $sformatf("SEGEN moved to %b with MLRST low", segen),
            mlrst === 1'b1);
    segen_before = segen;
  end

  // ---------------------------------------------------------------------------
  // Operations
  // ---------------------------------------------------------------------------

  function automatic logic [WORDS-1:0] words(input int a, input int b = -1,
                                             input int c = -1, input int d = -1);
    words = '0;
    if (a >= 0) words[a] = 1'b1;
    if (b >= 0) words[b] = 1'b1;
    if (c >= 0) words[c] = 1'b1;
    if (d >= 0) words[d] = 1'b1;
  endfunction

  localparam logic [WORDS-1:0] SEGMENT_3 = {16'hffff, 48'h0};

  int searches = 0;

  initial begin
    req_valid = 1'b0;
    wait_boundary();

    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // Write decode across the four segments
    write(0);
    write(17);
    write(47);
    write(63);
    idle_slot();

    // No match, and single words at the segment ends
    search("no match", '0);
    search("word 0", words(0));
    search("word 15", words(15));
    search("word 16", words(16));
    search("word 47", words(47));
    search("word 63", words(63));

    // Top segment only
    search("top segment, words 50 and 63", words(50, 63));
    search("top segment, every word", SEGMENT_3);
    search("top segment, words 49 to 62", SEGMENT_3 & ~words(48, 63));

    // Several segments at once, lowest segment, then lowest word
    search("every segment", words(5, 17, 40, 60));
    search("segments 1 to 3", words(31, 20, 47, 49));
    search("words 15 and 16", words(16, 15));
    search("words 47 and 48", words(48, 47));
    search("segments 2 and 3", words(63, 33, 48));
    search("every word", '1);
    search("odd words", {32{2'b10}});
    search("last word of each segment", words(15, 31, 47, 63));

    // Back to back after an idle slot
    idle_slot();
    search("segment 1 only", words(16, 18, 30));
    search("no match again", '0);

    // Sleep between searches, the next one with other enables. The slot in
    // flight, the slot that clears the search lines and the boundary after it
    // take at most nine cycles.
    @(negedge clk) sleep_req = 1'b1;
    repeat (12) @(negedge clk);
    check("sleep", "SLEEP low 12 cycles after sleep_req", sleep === 1'b1);
    sleep_req = 1'b0;

    // Disabled segments report no match
    search("segment 0 disabled", words(3, 35), 4'b1110);
    search("only segment 3 enabled", '1, 4'b1000);
    search("segments 0 and 1 disabled", words(0, 16, 32, 48), 4'b1100);
    search("every segment disabled", '1, 4'b0000);

    // Random flags and enables
    repeat (24)
      search("random", {$urandom, $urandom}, SEGMENTS'($urandom));

    repeat (3) idle_slot();

    searches = int'(next_key) - 1;
    if (expected_flags.size() != 0 || results_seen != searches)
      check("results", $sformatf("%0d results for %0d searches", results_seen, searches), 1'b0);
    if (expected_write.size() != 0)
      check("writes", $sformatf("%0d writes raised no word line", expected_write.size()), 1'b0);
    $display("searches = %0d", searches);
    $display("checks_passed = %0d", checks_passed);
    $display("checks_failed = %0d", checks_failed);
    if (checks_failed != 0)
      $fatal(1, "64-word controller testbench failed");
    $finish;
  end

endmodule

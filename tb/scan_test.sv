// Edge search of the margin scan against set error counts, without the slice.
`timescale 1ps/1fs

module scan_test;
  localparam int SCAN_LIMIT = 40000;       // reference cycles for one scan of 32 codes

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [5:0]  first_code = '0;
  logic [5:0]  last_code = '0;
  logic [3:0]  step = '0;
  logic        dwell_request;
  logic [11:0] dwell_words;
  logic        dwell_done = 1'b0;
  logic [15:0] dwell_errors = '0;
  logic        active, dac_sign;
  logic [4:0]  dac_magnitude;
  logic        busy, done, aborted;
  logic [5:0]  left_code, right_code;
  logic        left_reached, left_ran_out, right_reached, right_ran_out;
  logic [15:0] read_count;

  margin_scan scan (
    .clk (clk),
    .rst_n (rst_n),
    .enable (1'b1),
    .start (start),
    .first_code (first_code),
    .last_code (last_code),
    .step (step),
    .dwell (12'd1),
    .dwell_request (dwell_request),
    .dwell_words (dwell_words),
    .dwell_done (dwell_done),
    .dwell_errors (dwell_errors),
    .active (active),
    .dac_sign (dac_sign),
    .dac_magnitude (dac_magnitude),
    .busy (busy),
    .done (done),
    .aborted (aborted),
    .left_code (left_code),
    .left_reached (left_reached),
    .left_ran_out (left_ran_out),
    .right_code (right_code),
    .right_reached (right_reached),
    .right_ran_out (right_ran_out),
    .read_index (5'd0),
    .read_count (read_count)
  );

  always #1000 clk = !clk;

  // DWELL STAND-IN
  // Answers each request a few cycles later with the count set for the code on the DAC.
  int errors_at [64];                      // by code + 32

  always @(posedge clk)
    if (dwell_request !== dwell_done) begin
      repeat (4) @(posedge clk);
      dwell_errors = 16'(errors_at[(dac_sign ? int'(dac_magnitude) : -int'(dac_magnitude)) + 32]);
      dwell_done = dwell_request;
    end

  // CHECKS
  int failures = 0;

  task automatic expect_side(input string what, input logic [5:0] code, input logic reached,
                             input logic ran_out, input int expected_code, input bit expected_reached,
                             input bit expected_ran_out);
    if ($signed(code) != expected_code || reached !== expected_reached || ran_out !== expected_ran_out) begin
      failures++;
      $display("scan_test %s: code %0d reached %b ran out %b, expected code %0d reached %b ran out %b", what,
               $signed(code), reached, ran_out, expected_code, expected_reached, expected_ran_out);
    end
  endtask

  task automatic run_scan(input string what, input int first, input int last, input int stride,
                          input int left, input bit left_hit, input bit left_out,
                          input int right, input bit right_hit, input bit right_out);
    int used;
    @(negedge clk);
    first_code = 6'(first);
    last_code = 6'(last);
    step = 4'(stride);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    used = 0;
    while (!done && used < SCAN_LIMIT) begin
      @(negedge clk);
      used++;
    end
    if (!done || busy || aborted) begin
      failures++;
      $display("scan_test %s: busy %b done %b aborted %b after %0d cycles", what, busy, done, aborted, used);
    end
    expect_side({what, ", lower side"}, left_code, left_reached, left_ran_out, left, left_hit, left_out);
    expect_side({what, ", upper side"}, right_code, right_reached, right_ran_out, right, right_hit,
                right_out);
  endtask

  task automatic clear_errors();
    for (int k = 0; k < 64; k++)
      errors_at[k] = 0;
  endtask

  initial begin
    clear_errors();
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    run_scan("clean eye", -31, 31, 2, -31, 0, 1, 31, 0, 1);

    errors_at[-21 + 32] = 3;
    errors_at[-25 + 32] = 9;
    errors_at[15 + 32] = 1;
    errors_at[29 + 32] = 6;
    run_scan("two edges", -31, 31, 2, -21, 1, 0, 15, 1, 0);

    clear_errors();
    errors_at[-1 + 32] = 2;
    run_scan("errors at the centre", -31, 31, 2, -1, 1, 0, -1, 1, 0);

    clear_errors();
    errors_at[31 + 32] = 4;
    run_scan("errors at the last code", -31, 31, 2, -31, 0, 1, 31, 1, 0);

    // 63 codes at a step of one fill the 32 counts at code 0, short of the last code
    clear_errors();
    run_scan("range cut at 32 codes", -31, 31, 1, -31, 0, 1, 0, 0, 0);

    run_scan("short range", -8, 8, 4, -8, 0, 1, 8, 0, 1);

    $display("scan_test_failures = %0d", failures);
    $finish;
  end
endmodule

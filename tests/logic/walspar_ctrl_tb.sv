// Walspar sequencer testbench
`timescale 1ns / 10ps

module walspar_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [4:0]  addr = '0;
  logic [15:0] din = '0;
  logic [4:0]  repair = 5'd31;
  wire         pre_n;
  wire         wle;
  wire         sae;
  wire  [16:0] wde;
  wire  [15:0] shift;
  wire  [4:0]  a;
  wire  [15:0] d;

  walspar_ctrl dut (.*);

  always #1 clk = ~clk;

  // Reference model: step 0 is idle, steps 1 to 4 follow E0 to E3
  int          step = 0;
  logic        write_reference = 1'b0;
  logic [4:0]  address_reference = '0;
  logic [15:0] data_reference = '0;
  int          accesses = 0;
  int          ignored_requests = 0;
  int          checks = 0;
  int          failures = 0;
  int          seed = 20240601;

  always @(posedge clk) begin
    if (step == 0) begin
      if (ce) begin
        step              = 1;
        write_reference   = we;
        address_reference = addr;
        if (we) data_reference = din;
        accesses++;
      end
    end else begin
      if (ce) ignored_requests++;
      step = (step + 1) % 5;
    end
  end

  function automatic logic column_enabled(int column, logic [4:0] code);
    if (column == 16) return code <= 5'd15;
    return code != 5'(column);
  endfunction

  task automatic expect_bit(string name, int index, logic actual, logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %t: %s[%0d] = %b, expected %b (step %0d, %s)",
                 $time, name, index, actual, expected, step, write_reference ? "write" : "read");
    end
  endtask

  task automatic check_outputs();
    logic busy;
    busy = step >= 1 && step <= 3;
    expect_bit("pre_n", 0, pre_n, busy);
    expect_bit("wle", 0, wle, step == 1 || (write_reference && step == 2));
    expect_bit("sae", 0, sae, !write_reference && (step == 2 || step == 3));
    for (int column = 0; column < 17; column++)
      expect_bit("wde", column, wde[column], write_reference && busy && column_enabled(column, repair));
    for (int index = 0; index < 16; index++)
      expect_bit("shift", index, shift[index], repair <= 5'(index));
    for (int index = 0; index < 5; index++)
      expect_bit("a", index, a[index], address_reference[index]);
    for (int index = 0; index < 16; index++)
      expect_bit("d", index, d[index], data_reference[index]);
  endtask

  // Check after every edge and again just before the next one
  logic checking = 1'b0;
  always @(posedge clk)
    if (checking) begin
      #0.9 check_outputs();
      #0.9 check_outputs();
    end

  task automatic randomize_request();
    we   = $random(seed);
    addr = $random(seed);
    din  = $random(seed);
  endtask

  task automatic run_access(logic write, logic [4:0] address, logic [15:0] data);
    @(negedge clk);
    ce   = 1'b1;
    we   = write;
    addr = address;
    din  = data;
    @(negedge clk);
    ce = 1'b0;
    randomize_request();
    repeat (4) @(negedge clk);
  endtask

  task automatic wait_idle();
    @(negedge clk);
    while (step != 0) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    $display("walspar_ctrl_tb: reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    checking = 1'b1;
    repeat (3) @(negedge clk);

    $display("walspar_ctrl_tb: single reads and writes");
    run_access(1'b0, 5'd5, 16'h0000);
    run_access(1'b1, 5'd9, 16'ha5a5);
    run_access(1'b1, 5'd31, 16'hffff);
    run_access(1'b0, 5'd0, 16'h5a5a);
    run_access(1'b0, 5'd17, 16'h1234);

    $display("walspar_ctrl_tb: requests held through busy cycles");
    @(negedge clk);
    ce = 1'b1;
    repeat (31) begin
      randomize_request();
      @(negedge clk);
    end
    ce = 1'b0;
    wait_idle();

    $display("walspar_ctrl_tb: repair codes 0 to 31");
    for (int code = 0; code < 32; code++) begin
      repair = 5'(code);
      run_access(1'b1, 5'(code), 16'(code * 16'h0f0f));
      run_access(1'b0, 5'(31 - code), 16'(~code));
    end

    $display("walspar_ctrl_tb: random requests");
    for (int block = 0; block < 8; block++) begin
      wait_idle();
      repair = $random(seed);
      repeat (60) begin
        ce = $random(seed);
        randomize_request();
        @(negedge clk);
      end
      ce = 1'b0;
    end
    wait_idle();
    repeat (2) @(negedge clk);
    checking = 1'b0;

    $display("accesses = %0d", accesses);
    $display("ignored_requests = %0d", ignored_requests);
    if (ignored_requests == 0) begin
      failures++;
      $display("FAIL no request arrived while busy");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Walspar sequencer reset test
`timescale 1ns / 10ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'bx;
  logic [4:0]  addr = 'x;
  logic [15:0] din = 'x;
  logic [4:0]  repair = 5'd5;
  wire         pre_n;
  wire         wle;
  wire         sae;
  wire  [16:0] wde;
  wire  [15:0] shift;
  wire  [4:0]  a;
  wire  [15:0] d;

  walspar_ctrl dut (.*);

  always #1 clk = ~clk;

  // The first rising edge after release that takes a request
  localparam int RECOVERY_EDGES = 3;

  int unknown_outputs = 0;
  int failures = 0;

  wire [56:0] outputs = {pre_n, wle, sae, wde, shift, a, d};

  // Count unknown bits on every output
  task automatic check_known(string when);
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20) $display("UNKNOWN %s: output bit %0d", when, index);
      end
  endtask

  task automatic expect_idle(string when);
    if (pre_n !== 1'b0 || wle !== 1'b0 || sae !== 1'b0 || wde !== '0) begin
      failures++;
      $display("FAIL %s: pre_n %b wle %b sae %b wde %h", when, pre_n, wle, sae, wde);
    end
  endtask

  initial begin
    // Power up in reset with unknown request inputs
    $display("reset_tb: power-up reset");
    repeat (4) @(negedge clk);
    check_known("in reset");
    expect_idle("in reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_known("after release");
    expect_idle("after release");
    if (a !== '0 || d !== '0) begin
      failures++;
      $display("FAIL after release: a %h d %h", a, d);
    end

    // Assert reset in the middle of a write
    $display("reset_tb: reset during an access");
    ce   = 1'b1;
    we   = 1'b1;
    addr = 5'd7;
    din  = 16'hc3c3;
    @(negedge clk);
    ce = 1'b0;
    if (wle !== 1'b1 || wde[0] !== 1'b1) begin
      failures++;
      $display("FAIL write did not start: wle %b wde %h", wle, wde);
    end
    #0.3 rst_n = 1'b0;
    #0.1 check_known("at asynchronous assertion");
    expect_idle("at asynchronous assertion");

    // Release with a request waiting, which must start at the third edge
    $display("reset_tb: synchronous release");
    repeat (2) @(negedge clk);
    ce   = 1'b1;
    we   = 1'b0;
    addr = 5'd3;
    din  = 16'h0ff0;
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      @(posedge clk);
      #0.5;
      check_known($sformatf("edge %0d after release", edge_count));
      if (pre_n !== (edge_count == 3)) begin
        failures++;
        $display("FAIL edge %0d after release: pre_n %b", edge_count, pre_n);
      end
    end
    ce = 1'b0;
    repeat (6) @(negedge clk);
    check_known("after the access");
    expect_idle("after the access");

    // Request on one edge after release only
    // A request on an edge before RECOVERY_EDGES must be dropped, and one on
    // that edge must start the access.
    for (int request_edge = 1; request_edge <= RECOVERY_EDGES; request_edge++) begin
      $display("reset_tb: request on edge %0d after release", request_edge);
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      we    = 1'b0;
      addr  = 5'd9;
      rst_n = 1'b1;
      for (int edge_count = 1; edge_count <= RECOVERY_EDGES + 4; edge_count++) begin
        ce = edge_count == request_edge;
        @(posedge clk);
        #0.5;
        check_known($sformatf("edge %0d after release", edge_count));
        if (edge_count <= request_edge || request_edge != RECOVERY_EDGES)
          if (pre_n !== (request_edge == RECOVERY_EDGES && edge_count == request_edge)) begin
            failures++;
            $display("FAIL request on edge %0d, edge %0d after release: pre_n %b",
                     request_edge, edge_count, pre_n);
          end
        if (wle !== 1'b0 && request_edge != RECOVERY_EDGES) begin
          failures++;
          $display("FAIL request on edge %0d, edge %0d after release: wle %b",
                   request_edge, edge_count, wle);
        end
        @(negedge clk);
      end
      ce = 1'b0;
      repeat (6) @(negedge clk);
      expect_idle($sformatf("after the request on edge %0d", request_edge));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Walspar access sequencer

module walspar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [15:0] din,
    input  logic [4:0]  repair,
    output logic        pre_n,
    output logic        wle,
    output logic        sae,
    output logic [16:0] wde,
    output logic [15:0] shift,
    output logic [4:0]  a,
    output logic [15:0] d
);

  // Phase codes, named by the edge that enters them. Bit 2 releases
  // precharge, bit 0 opens the wordline window and bit 1 the sense window.
  // Every step flips one bit except IDLE to OPEN, where bit 1 stays low and
  // masks the registered we in both decoded outputs, so no output glitches.
  localparam logic [2:0] IDLE    = 3'b000;
  localparam logic [2:0] OPEN    = 3'b101;  // E0
  localparam logic [2:0] SENSE   = 3'b111;  // E1
  localparam logic [2:0] HOLD    = 3'b110;  // E2
  localparam logic [2:0] RECOVER = 3'b010;  // E3

  logic address_clock;
  logic data_clock;
  logic state_clock;
  logic load_enable;
  logic data_enable;
  logic state_enable;
  logic reset_meta;
  logic reset_released;

  logic [2:0] phase;
  logic       writing;
  logic [2:0] write_window;
  logic       write_access;
  logic [4:0] address;
  logic [15:0] data;

  logic idle;
  logic accept;
  logic precharge_off;
  logic wordline_enable;
  logic sense_ready;
  logic sense_enable;
  logic sense_enable_n;
  logic [16:0] column_enable;
  logic [15:0] shift_select;

  // Gate the input registers
  // Reset keeps the gate open so that the synchroniser can release.
  assign idle        = phase == IDLE;
  assign accept      = ce & idle;
  assign load_enable = accept | ~reset_released;
  assign data_enable = (accept & we) | ~reset_released;
  assign state_enable = ce | ~idle | ~reset_released;

  // Every register group sits behind one gate of its own, so the clock tree
  // reaches all of them through the same depth and needs no delay cells to
  // balance them. The address and the phase flops have light, similar loads,
  // so that the address settles before wle rises at E0.
  sg13g2_lgcp_1 address_clock_gate (
      .CLK (clk),
      .GATE(load_enable),
      .GCLK(address_clock)
  );

  // Load din on writes only, so that reads leave d still
  sg13g2_lgcp_1 data_clock_gate (
      .CLK (clk),
      .GATE(data_enable),
      .GCLK(data_clock)
  );

  // Clock the phase flops only while a request is pending or running, so
  // that an idle macro spends its clock power on the gate latches.
  sg13g2_lgcp_1 state_clock_gate (
      .CLK (clk),
      .GATE(state_enable),
      .GCLK(state_clock)
  );

  // Synchronise reset release
  always_ff @(posedge address_clock or negedge rst_n)
    if (!rst_n) {reset_released, reset_meta} <= 2'b00;
    else        {reset_released, reset_meta} <= {reset_meta, 1'b1};

  // Register the request
  always_ff @(posedge address_clock or negedge reset_released)
    if (!reset_released) address <= '0;
    else                 address <= addr;

  always_ff @(posedge data_clock or negedge reset_released)
    if (!reset_released) data <= '0;
    else                 data <= din;

  // Step the phase
  always_ff @(posedge state_clock or negedge reset_released)
    if (!reset_released) phase <= IDLE;
    else
      case (phase)
        IDLE:    phase <= ce ? OPEN : IDLE;
        OPEN:    phase <= SENSE;
        SENSE:   phase <= HOLD;
        HOLD:    phase <= RECOVER;
        default: phase <= IDLE;
      endcase

  // Register we on the phase clock and clear it at E4
  // Cleared in idle, write_access can only rise at E0 together with bit 2 of
  // the phase, so the write window that it opens cannot glitch when a read
  // follows a write.
  always_ff @(posedge state_clock or negedge reset_released)
    if (!reset_released)       write_access <= 1'b0;
    else if (accept)           write_access <= we;
    else if (phase == RECOVER) write_access <= 1'b0;

  // Decode the array controls
  // Hold precharge off until the write window has closed at the drivers,
  // because precharge and a write driver that are on together short the
  // bitline to VSS.
  assign precharge_off   = phase[2] | write_window[0];
  assign wordline_enable = phase[0] & (~phase[1] | write_access);
  assign sense_ready     = phase[2] & ~write_access;
  assign writing         = phase[2] & write_access;

  // Decode the repair code
  for (genvar column = 0; column < 16; column++) begin : g_repair
    assign column_enable[column] = repair != 5'(column);
    assign shift_select[column]  = ~repair[4] & (repair[3:0] <= 4'(column));
  end
  assign column_enable[16] = ~repair[4];

  // Sense enable
  // phase[1] rises at E1, when phase[2] and write_access have long settled,
  // so it meets them in one gate of its own. sae carries 17 sense amplifier
  // tails and their wire, about 0.55 pF (flow/constraint.sdc), for the kit's
  // largest inverter, with an inv_4 before it on the sequencer's supply:
  // the two stages of a buf_16, split so that VDD_SENSE pays for the line
  // and not for a buffer's inside. The decode that synthesis gave before, a
  // nand2b and a nor2_1, drove a buf_16 0.2 ns slower at slow. An inv_1
  // first took E1 to sense enable past the 0.8 ns line at typical.
  sg13g2_and2_1 sense_gate (.A(phase[1]), .B(sense_ready), .X(sense_enable));
  sg13g2_inv_4 sense_inverter (.A(sense_enable), .Y(sense_enable_n));

  // Drive the array
  // The shared lines keep strong drivers for the phase edges. The per-column
  // lines and the data lines carry one or two gates each and get the
  // smallest cells, and the static shift lines never switch. Each column's
  // write enable is gated in its own driver.
  sg13g2_buf_8 pre_n_driver (.A(precharge_off), .X(pre_n));
  sg13g2_inv_16 sae_driver (.A(sense_enable_n), .Y(sae));
  sg13g2_buf_4 wle_driver (.A(wordline_enable), .X(wle));

  // Split the write window in three, because the kit's cells allow a
  // fanout of 8 and the per-column gates must stay as drawn.
  for (genvar group = 0; group < 3; group++) begin : g_window
    sg13g2_buf_1 driver (.A(writing), .X(write_window[group]));
  end

  for (genvar column = 0; column < 17; column++) begin : g_wde
    sg13g2_and2_1 driver (.A(write_window[column / 6]), .B(column_enable[column]), .X(wde[column]));
  end

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : g_data
    sg13g2_buf_1 shift_driver (.A(shift_select[bit_index]), .X(shift[bit_index]));
    sg13g2_buf_1 data_driver (.A(data[bit_index]), .X(d[bit_index]));
  end

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_address
    sg13g2_buf_4 driver (.A(address[bit_index]), .X(a[bit_index]));
  end

endmodule

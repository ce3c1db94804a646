`timescale 1ns / 1ps

// Conversion control for the nssar converter. A conversion takes 20 CLK periods, P1 to P20. The arrays are reset and
// track the input in P1 to P4, bits 8 down to 1 are compared in the odd periods P5 to P19 and applied at the next rising
// edge, and the residue is shared onto the integrator in P20. Only the phase flop runs at the CLK rate. A Johnson
// counter and DVALID run on the 160 MHz phase, and every other register sits behind a clock gate that opens only on
// the edges where it may change.
module nssar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       clkc,
  output logic       track,
  output logic       preset,
  output logic       share,
  output logic       intrst,
  output logic [8:0] upp,
  output logic [8:0] dnp,
  output logic [8:0] upn,
  output logic [8:0] dnn,
  output logic [7:0] dout,
  output logic       dvalid
);

  // Phase, high in odd periods
  logic phase;
  logic phase_n;

  sg13g2_dfrbp_1 phase_flop (.Q(phase), .Q_N(phase_n), .CLK(clk), .D(phase_n), .RESET_B(rst_n));

  // Sequencer
  // Slot s covers P(2s+1) and P(2s+2). One bit of the counter moves a step, so every slot decodes from two bits and
  // the decodes change only just after an odd rising edge. Reset holds slot 9, and the first P1 comes one slot after
  // the release, which gives the slow release net two periods to reach every register before the first action.
  logic [4:0] johnson;
  logic [9:0] slot;
  logic       run_n;
  logic       started_n;

  always_ff @(posedge phase or negedge run_n)
    if (!run_n) johnson <= 5'b10000;
    else        johnson <= {johnson[3:0], ~johnson[4]};

  assign slot[0] = !johnson[4] && !johnson[0];
  assign slot[5] = johnson[4] && johnson[0];

  for (genvar s = 1; s <= 4; s++) begin : early
    assign slot[s]     = johnson[s-1] && !johnson[s];
    assign slot[s + 5] = !johnson[s-1] && johnson[s];
  end

  // Reset release and output code
  // The release shares the output gate, which passes every phase edge until the first P1. run_n frees the logic one
  // slot ahead of it, and started_n frees the output code and the P20 registers at it, so that the slot 9 held in
  // reset neither shares nor counts as a conversion.
  logic       output_clock;
  logic [2:0] reset_sync;
  logic [1:0] completed;
  logic [8:1] up_p;

  sg13g2_lgcp_1 output_gate (.GCLK(output_clock), .CLK(phase), .GATE(slot[9] || !started_n));

  always_ff @(posedge output_clock or negedge rst_n)
    if (!rst_n) reset_sync <= 3'b000;
    else        reset_sync <= {reset_sync[1:0], 1'b1};

  assign run_n     = reset_sync[1];
  assign started_n = reset_sync[2];

  always_ff @(posedge output_clock or negedge started_n)
    if (!started_n) begin
      dout      <= 8'd0;
      completed <= 2'd0;
    end else begin
      dout <= up_p;
      if (!completed[1]) completed <= completed + 2'd1;
    end

  // Codes of the first two conversions after reset are never flagged valid.
  always_ff @(posedge phase or negedge started_n)
    if (!started_n)   dvalid <= 1'b0;
    else if (slot[9]) dvalid <= completed[1];
    else if (slot[4]) dvalid <= 1'b0;

  // Comparator clock, high in P5, P7, ... P19
  logic compare_clock;

  sg13g2_lgcp_1 compare_gate (.GCLK(compare_clock), .CLK(phase), .GATE(|slot[8:1]));
  sg13g2_buf_4  compare_driver (.X(clkc), .A(compare_clock));

  // Even-edge clock gates
  // Plain AND gates serve here: their enables come from the slot, which moves only while phase_n is low.
  logic       head_clock;
  logic [8:1] bit_clock;
  logic [8:1] bit_enable;

  sg13g2_and2_1 head_gate (.X(head_clock), .A(phase_n), .B(slot[9] || slot[0] || slot[1]));

  // Falling edges of P1 to P4
  // The enable settles within the first half of P1 and P5 while CLK is high, so a NOR gate on CLK is clean too.
  // Reset holds the state that P1 sets, so the top plates are preset and every bottom plate sits at VREFP from
  // power-up, and the first preset after reset does not lift the top plates from 0 V. track_fall then waits for an
  // even period, which keeps that state through the first P1.
  logic fall_clock;
  logic preset_fall;
  logic track_fall;
  logic preset_ready;

  sg13g2_nor2b_1 fall_gate (.Y(fall_clock), .A(clk), .B_N(slot[0] || slot[1]));

  always_ff @(posedge fall_clock or negedge run_n)
    if (!run_n) begin
      preset_fall  <= 1'b1;
      track_fall   <= 1'b0;
      preset_ready <= 1'b0;
    end else begin
      preset_fall  <= ~track_fall;
      track_fall   <= preset_fall & (track_fall | phase_n);
      preset_ready <= 1'b1;
    end

  // The top-plate switch's booster charges only while PRESET is low and lifts its gate only on a rising edge.
  // PRESET therefore drops from the release of run_n to the first P1 falling edge (2.5 periods) while the bottom
  // plates stay driven to VREFP, so the first conversion is preset through a boosted gate.
  logic preset_level;

  assign preset_level = preset_fall & (preset_ready | ~run_n);

  // Drivers released from P2 rising to P4 rising, and the share decision of P20
  // A code of 0 or 255 skips the share and presets the integrator instead, because after an overload the integrator
  // can hold more than the DAC pair overcomes. The last decision comes straight from cmp, as it does for bit 1.
  logic float_rise;
  logic share_rise;
  logic reset_rise;
  logic overload;

  assign overload = (&up_p[8:2] & cmp) | (~|up_p[8:2] & ~cmp);

  always_ff @(posedge head_clock or negedge run_n)
    if (!run_n) float_rise <= 1'b0;
    else        float_rise <= slot[0];

  always_ff @(posedge head_clock or negedge started_n)
    if (!started_n) begin
      share_rise <= 1'b0;
      reset_rise <= 1'b0;
    end else begin
      share_rise <= slot[9] && !overload;
      reset_rise <= slot[9] && overload;
    end

  // SHARE and INTRST follow phase_n through P20. Their masks drop at P1 falling, before share_rise and reset_rise
  // clear at P2 rising, so P2 cannot pulse them, and the gates on phase_n switch only when a mask is up.
  logic share_mask;
  logic share_pulse;
  logic reset_mask;
  logic reset_pulse;

  assign share_mask = share_rise & ~preset_fall;
  assign reset_mask = reset_rise & ~preset_fall;

  sg13g2_and2_1 share_gate (.X(share_pulse), .A(phase_n), .B(share_mask));
  sg13g2_and2_1 reset_gate (.X(reset_pulse), .A(phase_n), .B(reset_mask));
  sg13g2_buf_2  share_driver (.X(share), .A(share_pulse));

  assign intrst = ~started_n | reset_pulse;

  // Bit registers
  // Bit k loads mid-code at P4 rising, its trial when bit k+1 is decided, and its own decision two periods later.
  logic [8:1] up_n;

  for (genvar k = 1; k <= 8; k++) begin : bits
    localparam int TRIAL  = 9 - k;
    localparam int DECIDE = 10 - k;
    localparam bit MSB    = (k == 8);

    assign bit_enable[k] = slot[1] || slot[DECIDE] || (!MSB && slot[TRIAL]);

    sg13g2_and2_1 gate (.X(bit_clock[k]), .A(phase_n), .B(bit_enable[k]));

    always_ff @(posedge bit_clock[k] or negedge run_n)
      if (!run_n) begin
        up_p[k] <= 1'b0;
        up_n[k] <= 1'b0;
      end else if (slot[DECIDE]) begin
        up_p[k] <= cmp;
        up_n[k] <= ~cmp;
      end else begin
        up_p[k] <= MSB || !slot[1];
        up_n[k] <= MSB || !slot[1];
      end
  end

  // Control outputs
  // Each output below moves on a single register edge, so none of these gates can glitch.
  logic floating;

  assign floating = float_rise | track_fall;
  assign track    = float_rise & track_fall;

  sg13g2_buf_2 preset_driver (.X(preset), .A(preset_level));

  assign upp[0] = ~floating & preset_fall;
  assign dnp[0] = ~floating & ~preset_fall;
  assign upn[0] = ~floating & preset_fall;
  assign dnn[0] = ~floating & ~preset_fall;

  for (genvar k = 1; k <= 8; k++) begin : drive
    assign upp[k] = ~floating & (up_p[k] | preset_fall);
    assign dnp[k] = ~floating & ~(up_p[k] | preset_fall);
    assign upn[k] = ~floating & (up_n[k] | preset_fall);
    assign dnn[k] = ~floating & ~(up_n[k] | preset_fall);
  end

endmodule

`timescale 1ns / 1ps

// Self-checking testbench of nssar_sar against the 20-period conversion table
module nssar_sar_tb;

  localparam realtime PERIOD = 3.125ns;
  localparam int      FIRST_P1_EDGE = 5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       clkc, track, preset, share, intrst, dvalid;
  logic [8:0] upp, dnp, upn, dnn;
  logic [7:0] dout;

  nssar_sar dut (.*);

  int passed = 0;
  int failed = 0;
  int glitches = 0;
  bit running = 1'b1;

  // Clock and watchdog
  initial while (running) #(PERIOD / 2) clk = ~clk;

  initial begin : watchdog
    #(40 * 20 * PERIOD);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "watchdog expired");
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Glitch watch
  // In a zero-delay run every output moves exactly once at a clock or reset edge. Two moves of one bit in the same
  // time step, or a move away from an edge, count as a glitch. Moves from or to an unknown value are left out, and so
  // are double moves at the instant reset asserts: the reset clears the Johnson counter, whose decode can clock a bit
  // register once before its own reset lands, and every driver is being cleared then anyway. Icarus 13 gives wrong
  // answers for $isunknown of a concatenation, so each bit is asked on its own.
  logic [49:0] outputs;
  logic [49:0] outputs_seen = '0;
  realtime     last_change [50];
  realtime     last_edge = 0;
  realtime     last_reset = -1.0;

  assign outputs = {clkc, track, preset, share, intrst, upp, dnp, upn, dnn, dout, dvalid};

  always @(clk or rst_n) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  initial foreach (last_change[i]) last_change[i] = -1.0;

  always @(outputs) begin
    for (int i = 0; i < 50; i++)
      if (outputs[i] !== outputs_seen[i] && !$isunknown(outputs[i]) && !$isunknown(outputs_seen[i])) begin
        if ((last_change[i] == $realtime && $realtime != last_reset) || $realtime - last_edge > 0.001) begin
          glitches++;
          if (glitches <= 10) $display("glitch on output bit %0d at %0.3f ns", i, $realtime);
        end
        last_change[i] = $realtime;
      end
    outputs_seen = outputs;
  end

  // Expected state of one plate line pair
  typedef enum logic [1:0] {OFF = 2'b00, LOW = 2'b01, HIGH = 2'b10} plate_t;

  function automatic plate_t decided(bit keep);
    return keep ? HIGH : LOW;
  endfunction

  // Half period h of a conversion starts at the rising edge of P(h/2+1) when h is even, at its falling edge when odd.
  // previous holds the last code's plate state (bit 8 to 1) and is all LOW after reset.
  function automatic plate_t plate(int h, int k, bit p_side, logic [7:0] code, plate_t previous);
    int trial, decision;
    if (h < 1) return previous;
    if (h < 2) return HIGH;
    if (h < 7) return OFF;
    if (k == 0) return LOW;
    trial    = (k == 8) ? 7 : 2 * (2 * (8 - k) + 3);
    decision = 2 * (2 * (8 - k) + 5);
    if (h < trial) return LOW;
    if (h < decision) return HIGH;
    return decided(p_side ? code[k-1] : !code[k-1]);
  endfunction

  function automatic bit overloaded(logic [7:0] code);
    return code == 8'h00 || code == 8'hff;
  endfunction

  // Stimulus codes: overloads, their neighbours, alternating patterns and a few odd ones
  logic [7:0] codes [$] = '{8'ha5, 8'h5a, 8'h00, 8'hff, 8'h01, 8'hfe, 8'h80, 8'h7f, 8'h00, 8'h00,
                            8'hff, 8'h3c, 8'hc3, 8'h81, 8'h7e, 8'h55, 8'haa, 8'h0f, 8'hf0, 8'h96};

  // Check one half period of conversion number (1 = first after reset)
  task automatic check_half(int number, int h, logic [7:0] code, logic [7:0] last_code, bit have_last);
    int     n = h / 2 + 1;
    string  where;
    plate_t expect_p, expect_n, prior_p, prior_n;
    bit     plates_ok = 1'b1;

    where = $sformatf("conversion %0d P%0d %s", number, n, h % 2 ? "falling" : "rising");

    for (int k = 0; k <= 8; k++) begin
      prior_p  = (have_last && k > 0) ? decided(last_code[k-1]) : LOW;
      prior_n  = (have_last && k > 0) ? decided(!last_code[k-1]) : LOW;
      expect_p = plate(h, k, 1'b1, code, prior_p);
      expect_n = plate(h, k, 1'b0, code, prior_n);
      if ({upp[k], dnp[k]} !== expect_p || {upn[k], dnn[k]} !== expect_n) begin
        plates_ok = 1'b0;
        if (failed < 20)
          $display("  bit %0d: P %b%b expected %b, N %b%b expected %b", k, upp[k], dnp[k], expect_p,
                   upn[k], dnn[k], expect_n);
      end
    end
    check(plates_ok, {where, ": plate drives"});

    check(preset === (h >= 1 && h < 5), {where, ": PRESET"});
    check(track === (h >= 3 && h < 6), {where, ": TRACK"});
    check(clkc === (n % 2 == 1 && n >= 5), {where, ": CLKC"});
    check(share === (n == 20 && !overloaded(code)), {where, ": SHARE"});
    check(intrst === (n == 20 && overloaded(code)), {where, ": INTRST"});
    check(dout === (number >= 2 ? last_code : 8'h00), {where, ": DOUT"});
    check(dvalid === (number >= 4 && n < 11), {where, ": DVALID"});
  endtask

  // Reset state
  task automatic check_reset(string where);
    check(!$isunknown(outputs), {where, ": outputs known"});
    check({clkc, track, preset, share, intrst} === 5'b00101, {where, ": controls"});
    check(upp === 9'h1ff && upn === 9'h1ff && dnp === 9'h000 && dnn === 9'h000, {where, ": plates high"});
    check(dout === 8'h00 && dvalid === 1'b0, {where, ": output code cleared"});
  endtask

  // Run conversions after a release
  // The comparator model answers with the code's bit shortly after CLKC rises and holds it until the next compare.
  task automatic convert(int count, int first_code);
    int         edges = 0;
    int         n;
    logic [7:0] code, last_code;

    fork
      forever @(posedge clk) edges++;
    join_none
    @(posedge preset);
    disable fork;
    check(edges == FIRST_P1_EDGE, $sformatf("first P1 at rising edge %0d after release", edges));

    // We enter just after the first P1 falling edge
    for (int number = 1; number <= count; number++) begin
      code = codes[(first_code + number - 1) % codes.size()];
      for (int h = (number == 1) ? 1 : 0; h < 40; h++) begin
        n = h / 2 + 1;
        if (number > 1 || h > 1) begin
          if (h % 2 == 0) @(posedge clk);
          else            @(negedge clk);
        end
        #0.8ns;
        check(!$isunknown(outputs), $sformatf("conversion %0d half %0d: outputs known", number, h));
        check_half(number, h, code, last_code, number >= 2);
        if (h % 2 == 0 && n >= 5 && n % 2 == 1) #0.4ns cmp = code[7 - (n - 5) / 2];
      end
      last_code = code;
    end
  endtask

  initial begin
    // Power-on reset with the clock running
    // rst_n starts unknown, so its fall is an edge that the reset flops see.
    #1ns rst_n = 1'b0;
    #(7.3 * PERIOD);
    check_reset("power-on reset");
    rst_n = 1'b1;
    convert(22, 0);

    // Reset in the middle of a conversion, then a second start
    repeat (7) @(posedge clk);
    #1.1ns rst_n = 1'b0;
    #0.1ns check_reset("reset asserted");
    repeat (9) @(negedge clk);
    check_reset("reset held");
    #0.7ns rst_n = 1'b1;
    convert(6, 5);

    check(glitches == 0, $sformatf("%0d output glitches", glitches));
    running = 1'b0;
    disable watchdog;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "nssar_sar checks failed");
  end

endmodule

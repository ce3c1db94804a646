`timescale 1ns / 1ps

// Self-checking testbench of the macro's pins around the real-number model
module logic_bench;

  localparam realtime PERIOD = 3.125ns;
  localparam int      PERIODS = 20;
  localparam int      FIRST_P1_EDGE = 5;
  localparam real     PI = 3.14159265358979;
  localparam real     VDD = 1.2;
  localparam real     VREF = 0.9;
  localparam real     COMMON_MODE = 0.45;
  localparam real     LSB = 2.0 * VREF / 256.0;
  localparam real     GAIN = 4.0;
  localparam real     SHARE = 0.2;
  localparam int      MOST_CONVERSIONS = 4096;
  localparam realtime OUTPUT_DELAY = 0.5ns;

  // Below this distance from a threshold rounding may decide either way, and both neighbours pass.
  localparam real     TIE_LSB = 1e-6;

  real        vinp = COMMON_MODE;
  real        vinn = COMMON_MODE;
  real        vrefp = VREF;
  real        vrefn = 0.0;
  real        vdd = 0.0;
  real        vss = 0.0;
  logic       clk = 1'b0;
  logic       rst_n;
  logic [7:0] dout;
  logic       dvalid;

  // Ideal blocks and no noise, so that the codes follow the loop's equations
  // A temperature of absolute zero silences the kT/C noise of the arrays and of sharing, and a zero time constant
  // lets every comparison decide within its half period.
  nssar_model #(
    .WEIGHT_B8       (128.0),
    .WEIGHT_B7       (64.0),
    .WEIGHT_B6       (32.0),
    .WEIGHT_B5       (16.0),
    .WEIGHT_B4       (8.0),
    .WEIGHT_B3       (4.0),
    .WEIGHT_B2       (2.0),
    .WEIGHT_B1       (1.0),
    .WEIGHT_B0       (1.0),
    .SHARE_RATIO     (SHARE),
    .TEMPERATURE_C   (-273.15),
    .GAIN_5MV        (GAIN),
    .GAIN_30MV       (GAIN),
    .OFFSET_V        (0.0),
    .NOISE_V         (0.0),
    .DECISION_TAU_NS (0.0)
  ) dut (.*);

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int codes_compared = 0;
  int codes_at_threshold = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit supply_ok();
    return vdd - vss >= 1.08 && vdd - vss <= 1.32;
  endfunction

  initial forever #(PERIOD / 2) clk = ~clk;

  initial begin : watchdog
    #(2000 * PERIODS * PERIOD);
    $display("watchdog expired with %0d failures", failures);
    $finish;
  end

  // Input stimulus
  // The inputs move an eighth of a period after each clock edge, away from every edge that the model samples on.
  typedef enum {HOLD, SINE, RAMP} shape_t;

  shape_t  shape = HOLD;
  real     level = 0.0;
  real     amplitude = 0.0;
  real     frequency_hz = 0.0;
  real     slope_v_per_ns = 0.0;
  realtime shape_start = 0;

  function automatic real differential_input(realtime now);
    case (shape)
      SINE:    return amplitude * $sin(2.0 * PI * frequency_hz * 1e-9 * (now - shape_start));
      RAMP:    return level + slope_v_per_ns * (now - shape_start);
      default: return level;
    endcase
  endfunction

  always @(clk) begin
    real difference;
    #(PERIOD / 8);
    difference = differential_input($realtime);
    vinp = COMMON_MODE + difference / 2.0;
    vinn = COMMON_MODE - difference / 2.0;
  end

  // Conversion frame
  // The first P1 rising edge is the fifth rising edge after the release.
  int      edges = 0;
  int      conversion = 0;
  int      period = 0;
  realtime p1_time = -1;
  realtime p11_time = -1;
  realtime reset_time = -1;
  event    p1_event;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges++;
      if (edges >= FIRST_P1_EDGE) begin
        conversion = (edges - FIRST_P1_EDGE) / PERIODS + 1;
        period     = (edges - FIRST_P1_EDGE) % PERIODS + 1;
        if (period == 1) begin
          p1_time = $realtime;
          -> p1_event;
        end
        if (period == 11) p11_time = $realtime;
      end
    end

  // Reference loop
  // predict() runs the SAR on V_IN + G*V_INT at the sampling instant (PRESET falling in P3). settle() moves the
  // integrator with the code that the macro gave, so one wrong code is counted once and the next ones are still
  // judged on their own. Voltages are in LSB at the input, where the attenuation of the arrays cancels.
  typedef enum {ANY, TOP, BOTTOM, MIDDLE} expectation_t;

  expectation_t expectation = ANY;
  real          vint_reference = 0.0;
  int           predicted [MOST_CONVERSIONS];
  real          closest [MOST_CONVERSIONS];
  real          sampled [MOST_CONVERSIONS];
  expectation_t expected [MOST_CONVERSIONS];
  bit           codes_seen [256];

  task automatic predict(int number, real input_lsb);
    real y = input_lsb + GAIN * vint_reference;
    int  code = 0;
    real nearest = 1e9;
    for (int k = 7; k >= 0; k--) begin
      int  trial = code | (1 << k);
      real threshold = trial - 128;
      if ($abs(y - threshold) < nearest) nearest = $abs(y - threshold);
      if (y > threshold) code = trial;
    end
    predicted[number] = code;
    closest[number]   = nearest;
    sampled[number]   = input_lsb;
    expected[number]  = expectation;
  endtask

  task automatic settle(int number, int code);
    if (code == 0 || code == 255) vint_reference = 0.0;
    else vint_reference = SHARE * (sampled[number] - (code - 127.5)) + (1.0 - SHARE) * vint_reference;
  endtask

  always @(negedge clk)
    if (rst_n === 1'b1 && conversion > 0 && conversion < MOST_CONVERSIONS && period == 3)
      predict(conversion, (vinp - vinn) / LSB);

  task automatic check_code(int number);
    int code;
    if (number >= MOST_CONVERSIONS) begin
      check(1'b0, $sformatf("conversion %0d past the reference's record", number));
      return;
    end
    code = predicted[number];
    codes_compared++;
    if ($isunknown(dout)) begin
      check(1'b0, $sformatf("conversion %0d: DOUT unknown", number));
      settle(number, code);
      return;
    end
    codes_seen[dout] = 1'b1;
    if (closest[number] < TIE_LSB) begin
      codes_at_threshold++;
      check(dout >= code - 1 && dout <= code + 1,
            $sformatf("conversion %0d: code %0d, reference %0d at a threshold", number, dout, code));
    end else
      check(dout == code, $sformatf("conversion %0d: code %0d, reference %0d", number, dout, code));
    case (expected[number])
      TOP:     check(dout == 255, $sformatf("conversion %0d: code %0d above full scale", number, dout));
      BOTTOM:  check(dout == 0, $sformatf("conversion %0d: code %0d below full scale", number, dout));
      MIDDLE:  check(dout >= 126 && dout <= 129, $sformatf("conversion %0d: code %0d at zero input", number, dout));
      default: ;
    endcase
    settle(number, dout);
  endtask

  // Output checks 0.8 ns after every clock edge
  // Icarus 13 gives wrong answers for $isunknown of a concatenation, so every signal is asked on its own.
  always @(clk) begin
    logic rising;
    rising = clk;
    #0.8ns;
    if (!supply_ok()) begin
      check($isunknown(dout) && $isunknown(dvalid), "outputs known with the supply out of range");
    end else begin
      if ($isunknown(dout) || $isunknown(dvalid)) begin
        unknown_outputs++;
        if (unknown_outputs <= 20) $display("UNKNOWN at %0.3f ns: DOUT %b, DVALID %b", $realtime, dout, dvalid);
      end
      if (rst_n !== 1'b1 || conversion == 0) begin
        check(dout === 8'd0 && dvalid === 1'b0, "DOUT and DVALID cleared in reset");
      end else begin
        check(dvalid === (conversion >= 4 && period <= 10),
              $sformatf("DVALID %b in conversion %0d P%0d", dvalid, conversion, period));
        if (conversion == 1) check(dout === 8'd0, "DOUT cleared in the first conversion");
        if (rising && period == 1 && conversion >= 2) check_code(conversion - 1);
      end
    end
  end

  // Output edges
  // DOUT and a rising DVALID move only at P1 rising, a falling DVALID at P11 rising, and both when reset asserts,
  // each within the model's output delay.
  function automatic bit just_after(realtime moment);
    return moment >= 0 && $realtime >= moment && $realtime - moment <= OUTPUT_DELAY;
  endfunction

  logic [7:0] dout_seen = 'x;
  logic       dvalid_seen = 'x;

  always @(dout) begin
    if (supply_ok() && !$isunknown(dout) && !$isunknown(dout_seen))
      check(just_after(p1_time) || just_after(reset_time),
            $sformatf("DOUT moved from %0d to %0d away from P1", dout_seen, dout));
    dout_seen = dout;
  end

  always @(dvalid) begin
    if (supply_ok() && !$isunknown(dvalid) && !$isunknown(dvalid_seen))
      check(dvalid ? just_after(p1_time) : just_after(p11_time) || just_after(reset_time),
            $sformatf("DVALID %s away from its edge", dvalid ? "rose" : "fell"));
    dvalid_seen = dvalid;
  end

  // Stimulus steps
  task automatic hold(real difference, expectation_t expect_code, int count);
    shape       = HOLD;
    level       = difference;
    expectation = expect_code;
    repeat (count) @(p1_event);
  endtask

  task automatic sine(real peak, real hertz, int count);
    shape        = SINE;
    amplitude    = peak;
    frequency_hz = hertz;
    shape_start  = $realtime;
    expectation  = ANY;
    repeat (count) @(p1_event);
  endtask

  task automatic ramp(real from, real to, int count);
    shape          = RAMP;
    level          = from;
    slope_v_per_ns = (to - from) / (count * PERIODS * PERIOD);
    shape_start    = $realtime;
    expectation    = ANY;
    repeat (count) @(p1_event);
  endtask

  task automatic assert_reset();
    rst_n          = 1'b0;
    reset_time     = $realtime;
    edges          = 0;
    conversion     = 0;
    period         = 0;
    vint_reference = 0.0;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #0.7ns rst_n = 1'b1;
  endtask

  initial begin
    // Power-up with RST_N low, the supply rising 0.1 V a period
    // RST_N starts unknown and goes low at 1 ns, because the reset flops act on its falling edge.
    #1ns assert_reset();
    repeat (8) @(posedge clk);
    for (int step = 1; step <= 12; step++) begin
      @(posedge clk);
      #0.3ns vdd = VDD * step / 12;
    end
    repeat (10) @(posedge clk);
    release_reset();

    // A sine, a ramp through every code and past both ends, then overloads
    sine(0.8, 16e6 * 29 / 256, 120);
    ramp(-0.95, 0.95, 1000);
    hold(1.0, TOP, 16);
    hold(0.0, MIDDLE, 16);
    hold(-1.0, BOTTOM, 16);
    hold(0.0, MIDDLE, 16);

    // Reset in the middle of a conversion, held for nine periods
    sine(0.8, 16e6 * 29 / 256, 30);
    repeat (8) @(posedge clk);
    #1.1ns assert_reset();
    repeat (9) @(posedge clk);
    release_reset();
    sine(0.8, 16e6 * 29 / 256, 60);

    foreach (codes_seen[code]) check(codes_seen[code], $sformatf("code %0d never seen", code));
    check(codes_compared > 1250, $sformatf("only %0d codes compared", codes_compared));

    $display("logic bench finished: %0d checks, %0d codes compared, %0d of them at a threshold", checks,
             codes_compared, codes_at_threshold);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`timescale 1ns / 1fs

// Icarus runs of the real-number model for the model and conversion benches
// Each bench writes nssar_model_figures.svh (defparam lines for the figures of its corner and sample) into its run
// folder and compiles with NSSAR_MODEL_FIGURES defined. The CLK half period of 1.5625 ns needs a precision finer
// than 1 ps, or the sine record stops being coherent.

// Coherent sine: one code a line into +codes=FILE, after +settle=N conversions
module nssar_model_sine;

  localparam real CLOCK_NS = 3.125;
  localparam int  CONVERSION_PERIODS = 20;

  real vdd = 1.2;
  real vref = 0.9;
  real amplitude_dbfs = -1.0;
  int  points = 4096;
  int  signal_bin = 61;
  int  settle = 64;
  string codes_file;

  real  vinp;
  real  vinn;
  real  vrefp;
  real  vrefn = 0.0;
  real  vss = 0.0;
  real  supply;
  logic clk = 1'b0;
  logic rst_n;
  logic [7:0] dout;
  logic dvalid;

  nssar_model model (
    .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .vdd(supply), .vss(vss),
    .clk(clk), .rst_n(rst_n), .dout(dout), .dvalid(dvalid)
  );

`ifdef NSSAR_MODEL_FIGURES
  `include "nssar_model_figures.svh"
`endif

  // input, set for the time of each falling CLK edge, where the sampling edge lies
  real amplitude;
  real frequency_ghz;

  always @(negedge clk) begin
    real phase;
    phase = 6.283185307179586*frequency_ghz*$realtime;
    vinp  = vref/2 + amplitude/2*$sin(phase);
    vinn  = vref/2 - amplitude/2*$sin(phase);
  end

  always #(CLOCK_NS/2) clk = ~clk;

  int   file;
  int   conversions = 0;
  int   written = 0;

  initial begin
    if (!$value$plusargs("codes=%s", codes_file)) begin
      $fatal(1, "nssar_model_sine: no +codes=FILE");
    end
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("settle=%d", settle));
    supply        = vdd;
    vrefp         = vref;
    amplitude     = vref*$pow(10.0, amplitude_dbfs/20.0);
    frequency_ghz = signal_bin/(points*CLOCK_NS*CONVERSION_PERIODS);
    file = $fopen(codes_file, "w");

    // rst_n starts unknown, so its fall is an edge that the reset flops see
    #1 rst_n = 1'b0;
    #(4*CLOCK_NS) rst_n = 1'b1;

    // a run that stops producing codes ends after the conversions it was owed
    #((settle + points + 8)*CONVERSION_PERIODS*CLOCK_NS);
    $fatal(1, "nssar_model_sine: %0d codes written of %0d", written, points);
  end

  // a code is read as DVALID falls from 1 to 0, which leaves out its fall from x as the supply comes up
  logic last_dvalid = 1'b0;

  always @(dvalid) begin
    if (last_dvalid === 1'b1 && dvalid === 1'b0) read_code();
    last_dvalid = dvalid;
  end

  task automatic read_code();
    conversions++;
    if (conversions > settle) begin
      if ($isunknown(dout)) begin
        $fatal(1, "nssar_model_sine: unknown code at %t", $realtime);
      end
      $fdisplay(file, "%0d", dout);
      written++;
      if (written == points) begin
        $fclose(file);
        $finish;
      end
    end
  endtask

endmodule

// The transistor conversion deck's run: supply ramp, reset for one conversion, 16 conversions at +0.7 and 16 at -0.7
// of full scale, with the deck's edge times, and the mean of the last 12 codes of each level
module nssar_model_levels;

  localparam real CLOCK_NS = 3.125;
  localparam real RAMP_NS = 20.0;
  localparam real RELEASE_NS = 85.0;
  localparam real SWITCH_NS = RELEASE_NS + 975.0;

  real vdd = 1.2;
  real vref = 0.9;

  real  vinp;
  real  vinn;
  real  vrefp = 0.0;
  real  vrefn = 0.0;
  real  vss = 0.0;
  real  supply = 0.0;
  logic clk = 1'b0;
  logic rst_n;
  logic [7:0] dout;
  logic dvalid;

  nssar_model model (
    .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .vdd(supply), .vss(vss),
    .clk(clk), .rst_n(rst_n), .dout(dout), .dvalid(dvalid)
  );

`ifdef NSSAR_MODEL_FIGURES
  `include "nssar_model_figures.svh"
`endif

  // supply and reference ramps, then the two levels
  real level;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    level = 0.7*vref;
    for (int step = 0; step <= 20; step++) begin
      supply = vdd*step/20.0;
      vrefp  = vref*step/20.0;
      vinp   = (vrefp + level)/2;
      vinn   = (vrefp - level)/2;
      #(RAMP_NS/20);
    end
    #(SWITCH_NS - RAMP_NS - RAMP_NS/20);
    level = -0.7*vref;
    vinp  = (vref + level)/2;
    vinn  = (vref - level)/2;
  end

  // the deck's clock rises 25 ps into its 50 ps edge
  initial begin
    #(RAMP_NS + 0.025);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS/2);
      clk = 1'b0;
      #(CLOCK_NS/2);
    end
  end

  initial begin
    #1 rst_n = 1'b0;
    #(RELEASE_NS + 0.025 - 1) rst_n = 1'b1;
  end

  // DVALID falling edge k reads conversion k + 2; conversions 5 to 16 and 21 to 32 count, and only a fall from 1
  // to 0 is an edge, as in the deck
  int  falls = 0;
  real sum_high = 0.0;
  real sum_low = 0.0;

  logic last_dvalid = 1'b0;

  always @(dvalid) begin
    if (last_dvalid === 1'b1 && dvalid === 1'b0) read_code();
    last_dvalid = dvalid;
  end

  task automatic read_code();
    falls++;
    if ($isunknown(dout)) begin
      $fatal(1, "nssar_model_levels: unknown code at %t", $realtime);
    end
    $display("code %0d %0d", falls + 2, dout);
    if (falls >= 3 && falls <= 14) sum_high += dout;
    if (falls >= 19 && falls <= 30) sum_low += dout;
    if (falls == 30) begin
      $display("mean_code_high = %.4f", sum_high/12);
      $display("mean_code_low = %.4f", sum_low/12);
      $finish;
    end
  endtask

  initial begin
    #5000;
    $fatal(1, "nssar_model_levels: fewer than 30 codes");
  end

endmodule

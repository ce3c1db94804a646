`timescale 1ns / 1ps

// Real-number model of the amidband_nssar macro for chip-level simulation. The SAR logic is the real nssar_sar with
// the kit cells, so codes, timing and the overload rule come out of the logic itself, and nssar_model_analog stands in
// for the arrays, the integrator network and the comparator. Every figure is a parameter. The defaults are those of
// the model bench at tt without mismatch, and the model bench sets them per corner and mismatch sample.
module nssar_model #(
  // DAC bit weights in units of 256 (bit 8 is the MSB, bit 0 the dummy) and attenuation C_DAC/(C_DAC + C_P)
  parameter real WEIGHT_B8 = 128.001,
  parameter real WEIGHT_B7 = 63.9991,
  parameter real WEIGHT_B6 = 32.0002,
  parameter real WEIGHT_B5 = 16.0001,
  parameter real WEIGHT_B4 = 8.0001,
  parameter real WEIGHT_B3 = 3.9999,
  parameter real WEIGHT_B2 = 1.9999,
  parameter real WEIGHT_B1 = 0.9999,
  parameter real WEIGHT_B0 = 1.0000,
  parameter real ALPHA = 0.9745,

  // sharing ratio (C_DAC + C_P)/(C_DAC + C_P + C_INT), and the capacitances and temperature of the kT/C noise
  parameter real SHARE_RATIO = 0.2012,
  parameter real ARRAY_CAPACITANCE_F = 1.352e-12,
  parameter real INTEGRATOR_CAPACITANCE_F = 5.37e-12,
  parameter real TEMPERATURE_C = 27.0,

  // Comparator: G at an integrator input of 5 and 30 mV, offset and rms noise at the DAC input, decision time from
  // CLKC at 1 mV for a rising and a falling OUT, its slope per e-fold of input, and the CLK to CLKC path. The
  // noise is an estimate from .noise, because ngspice has no periodic noise analysis.
  parameter real GAIN_5MV = 3.969,
  parameter real GAIN_30MV = 4.019,
  parameter real OFFSET_V = -0.28e-3,
  parameter real NOISE_V = 1.55e-3,
  parameter real DECISION_RISE_NS = 0.652,
  parameter real DECISION_FALL_NS = 0.622,
  parameter real DECISION_TAU_NS = 0.034,
  parameter real CLOCK_PATH_NS = 0.605,

  parameter int SEED = 1
) (
  input  real        vinp,
  input  real        vinn,
  input  real        vrefp,
  input  real        vrefn,
  input  real        vdd,
  input  real        vss,
  input  logic       clk,
  input  logic       rst_n,
  output logic [7:0] dout,
  output logic       dvalid
);

  logic       cmp;
  logic       clkc;
  logic       track;
  logic       preset;
  logic       share;
  logic       intrst;
  logic [8:0] upp;
  logic [8:0] dnp;
  logic [8:0] upn;
  logic [8:0] dnn;
  logic [7:0] code;
  logic       code_valid;

  nssar_sar sar (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .clkc  (clkc),
    .track (track),
    .preset(preset),
    .share (share),
    .intrst(intrst),
    .upp   (upp),
    .dnp   (dnp),
    .upn   (upn),
    .dnn   (dnn),
    .dout  (code),
    .dvalid(code_valid)
  );

  nssar_model_analog #(
    .WEIGHT_B8(WEIGHT_B8), .WEIGHT_B7(WEIGHT_B7), .WEIGHT_B6(WEIGHT_B6), .WEIGHT_B5(WEIGHT_B5),
    .WEIGHT_B4(WEIGHT_B4), .WEIGHT_B3(WEIGHT_B3), .WEIGHT_B2(WEIGHT_B2), .WEIGHT_B1(WEIGHT_B1),
    .WEIGHT_B0(WEIGHT_B0), .ALPHA(ALPHA),
    .SHARE_RATIO(SHARE_RATIO), .ARRAY_CAPACITANCE_F(ARRAY_CAPACITANCE_F),
    .INTEGRATOR_CAPACITANCE_F(INTEGRATOR_CAPACITANCE_F), .TEMPERATURE_C(TEMPERATURE_C),
    .GAIN_5MV(GAIN_5MV), .GAIN_30MV(GAIN_30MV), .OFFSET_V(OFFSET_V), .NOISE_V(NOISE_V),
    .DECISION_RISE_NS(DECISION_RISE_NS), .DECISION_FALL_NS(DECISION_FALL_NS), .DECISION_TAU_NS(DECISION_TAU_NS),
    .CLOCK_PATH_NS(CLOCK_PATH_NS), .SEED(SEED)
  ) analog (
    .vinp  (vinp),
    .vinn  (vinn),
    .vrefp (vrefp),
    .vrefn (vrefn),
    .track (track),
    .preset(preset),
    .share (share),
    .intrst(intrst),
    .clkc  (clkc),
    .upp   (upp),
    .dnp   (dnp),
    .upn   (upn),
    .dnn   (dnn),
    .cmp   (cmp)
  );

  // rated supply
  logic supply_ok;

  assign supply_ok = (vdd - vss >= 1.08 - 1e-9) && (vdd - vss <= 1.32 + 1e-9);
  assign dout      = supply_ok ? code : 8'bx;
  assign dvalid    = supply_ok ? code_valid : 1'bx;

endmodule

// Arrays, integrator network and comparator of the macro, as charge equations driven by the logic's controls. Voltages
// are in volts and times in ns. The array and integrator states are differential (P minus N), because the common
// mode sits at VREFP through every phase.
module nssar_model_analog #(
  parameter real WEIGHT_B8 = 128.001,
  parameter real WEIGHT_B7 = 63.9991,
  parameter real WEIGHT_B6 = 32.0002,
  parameter real WEIGHT_B5 = 16.0001,
  parameter real WEIGHT_B4 = 8.0001,
  parameter real WEIGHT_B3 = 3.9999,
  parameter real WEIGHT_B2 = 1.9999,
  parameter real WEIGHT_B1 = 0.9999,
  parameter real WEIGHT_B0 = 1.0000,
  parameter real ALPHA = 0.9745,
  parameter real SHARE_RATIO = 0.2012,
  parameter real ARRAY_CAPACITANCE_F = 1.352e-12,
  parameter real INTEGRATOR_CAPACITANCE_F = 5.37e-12,
  parameter real TEMPERATURE_C = 27.0,
  parameter real GAIN_5MV = 3.969,
  parameter real GAIN_30MV = 4.019,
  parameter real OFFSET_V = -0.28e-3,
  parameter real NOISE_V = 1.55e-3,
  parameter real DECISION_RISE_NS = 0.652,
  parameter real DECISION_FALL_NS = 0.622,
  parameter real DECISION_TAU_NS = 0.034,
  parameter real CLOCK_PATH_NS = 0.605,
  parameter int SEED = 1
) (
  input  real        vinp,
  input  real        vinn,
  input  real        vrefp,
  input  real        vrefn,
  input  logic       track,
  input  logic       preset,
  input  logic       share,
  input  logic       intrst,
  input  logic       clkc,
  input  logic [8:0] upp,
  input  logic [8:0] dnp,
  input  logic [8:0] upn,
  input  logic [8:0] dnn,
  output logic       cmp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KT = BOLTZMANN*(TEMPERATURE_C + 273.15);
  localparam real SAMPLING_NOISE_V = $sqrt(KT/ARRAY_CAPACITANCE_F);
  localparam real SHARING_NOISE_V = $sqrt(2.0*KT/(ARRAY_CAPACITANCE_F + INTEGRATOR_CAPACITANCE_F));

  real weight [8:0];

  initial begin
    weight[8] = WEIGHT_B8;
    weight[7] = WEIGHT_B7;
    weight[6] = WEIGHT_B6;
    weight[5] = WEIGHT_B5;
    weight[4] = WEIGHT_B4;
    weight[3] = WEIGHT_B3;
    weight[2] = WEIGHT_B2;
    weight[1] = WEIGHT_B1;
    weight[0] = WEIGHT_B0;
  end

  // Gaussian draws
  int seed = SEED;

  function real uniform();
    return ($unsigned($random(seed)) + 0.5)/4294967296.0;
  endfunction

  function real gaussian();
    return $sqrt(-2.0*$ln(uniform()))*$cos(6.283185307179586*uniform());
  endfunction

  // Bottom plates
  // A plate follows its input while tracking and keeps its last voltage while every switch on it is open. The
  // plates are updated on control edges only, because nothing reads a tracking plate but the sampling edge, which
  // takes the input itself.
  real plate_p [8:0];
  real plate_n [8:0];
  real sampled_p [8:0];
  real sampled_n [8:0];

  for (genvar k = 0; k <= 8; k++) begin : plates
    always @(upp[k], dnp[k], track)
      if (upp[k])      plate_p[k] = vrefp;
      else if (dnp[k]) plate_p[k] = vrefn;
      else if (track)  plate_p[k] = vinp;

    always @(upn[k], dnn[k], track)
      if (upn[k])      plate_n[k] = vrefp;
      else if (dnn[k]) plate_n[k] = vrefn;
      else if (track)  plate_n[k] = vinn;
  end

  // Sampling
  // The top plates leave VREFP when PRESET falls, which freezes their charge against the bottom plates of that moment.
  real top_noise;

  always @(negedge preset) begin
    for (int k = 0; k <= 8; k++) begin
      sampled_p[k] = track ? vinp : plate_p[k];
      sampled_n[k] = track ? vinn : plate_n[k];
    end
    top_noise = SAMPLING_NOISE_V*(gaussian() - gaussian());
  end

  // Top-plate differential, a share of each bottom-plate step since sampling
  function real residue();
    real sum;
    sum = 0.0;
    for (int k = 0; k <= 8; k++)
      sum += weight[k]*((plate_p[k] - sampled_p[k]) - (plate_n[k] - sampled_n[k]));
    return ALPHA*sum/256.0 + top_noise;
  endfunction

  // Integrator
  // SHARE ties the top plates to C_INT through P20, and its falling edge leaves the shared charge on C_INT. INTRST
  // presets both plates to VREFP.
  real integrator = 0.0;

  always @(negedge share)
    if (!intrst)
      integrator = SHARE_RATIO*residue() + (1.0 - SHARE_RATIO)*integrator + SHARING_NOISE_V*gaussian();

  always @(posedge intrst) integrator = 0.0;

  // Comparator
  // The decision is on the DAC input plus G times the integrator input, G interpolated on |v_int| between the 5 and
  // 30 mV figures. OUT moves the clock path plus t_d(v) = t_1mV + tau*ln(1 mV/|v|) after CLKC rises, and the log law
  // is held at its 10 mV value above 10 mV. A comparison still undecided when CLKC falls leaves OUT where the keeper
  // holds it.
  function real relative_gain(input real v_int);
    real magnitude;
    magnitude = v_int < 0.0 ? -v_int : v_int;
    if (magnitude <= 5e-3) return GAIN_5MV;
    if (magnitude >= 30e-3) return GAIN_30MV;
    return GAIN_5MV + (GAIN_30MV - GAIN_5MV)*(magnitude - 5e-3)/25e-3;
  endfunction

  int   comparison = 0;
  real  compare_start;
  real  compare_end;
  logic compare_high = 1'b0;

  initial cmp = 1'b0;

  task automatic decide(input int number, input real decision_ns, input logic level);
    #(CLOCK_PATH_NS + decision_ns);
    if (number == comparison && (compare_high || decision_ns < compare_end - compare_start)) cmp = level;
  endtask

  always @(posedge clkc) begin
    real  v_int;
    real  input_v;
    real  magnitude;
    real  decision_ns;
    logic level;

    v_int     = intrst ? 0.0 : integrator;
    input_v   = residue() + relative_gain(v_int)*v_int - OFFSET_V + NOISE_V*gaussian();
    level     = input_v < 0.0;
    magnitude = input_v < 0.0 ? -input_v : input_v;
    if (magnitude > 10e-3) magnitude = 10e-3;
    if (magnitude < 1e-15) magnitude = 1e-15;
    decision_ns = (level ? DECISION_RISE_NS : DECISION_FALL_NS) + DECISION_TAU_NS*$ln(1e-3/magnitude);

    comparison++;
    compare_start = $realtime;
    compare_high  = 1'b1;
    fork
      decide(comparison, decision_ns, level);
    join_none
  end

  always @(negedge clkc) begin
    compare_end  = $realtime;
    compare_high = 1'b0;
  end

endmodule

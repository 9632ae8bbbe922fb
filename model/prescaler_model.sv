// Prescaler real-number model
`timescale 1ps/1fs

package prescaler_model_pkg;

  // read a parameter from the plusargs, else keep the fallback
  function automatic real param(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // supply current against tail code, in mA
  // The CML tails count in units of a latch tail (34 um at L = 0.5 um): core and mode_buf 6.5, toggle 2.7,
  // both converters 1.4, retime 3.2. The kit cells' share is an estimate.
  function automatic real supply_ma(input real code);
    real unit_ma;
    unit_ma = param("tail_ma", 0.4) + param("tail_ma_per_code", 0.0) * (code - param("code", 13.0));
    return param("bias_ma", 1.5) + param("inbuf_ma", 2.0) * unit_ma / param("tail_ma", 0.4)
         + param("cml_units", 13.8) * unit_ma + param("cmos_ma", 0.3);
  endfunction

endpackage


// CML D latch: tail share steered by the clock between the data pair and the hold pair
module cml_latch_model #(parameter string KIND = "latch", parameter string STEER = "data_steer") (
  input  logic tick,
  input  real  ck,
  input  real  d,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  input  real  preset,
  output real  q
);
  import prescaler_model_pkg::*;
  real step, clock_steer, data_steer, hold_gain;
  real tau0, tau_per_code, tau_per_volt, swing0, swing_per_code, code0, vdd0;
  real share = 0.5;
  real target, tau, swing;
  real state = 0.0;
  real lag, raw_share;

  initial begin
    step = param("step", 1.0);
    clock_steer = param("clock_steer", 0.08);
    data_steer = param(STEER, (STEER == "or_steer") ? 0.155 : 0.12);
    hold_gain = param("hold_gain", 2.0);
    tau0 = param({"tau_", KIND}, 20.0);
    tau_per_code = param({"tau_", KIND, "_per_code"}, 0.0);
    tau_per_volt = param({"tau_", KIND, "_per_volt"}, 0.0);
    swing0 = param("swing", 0.4);
    swing_per_code = param("swing_per_code", 0.0);
    code0 = param("code", 13.0);
    vdd0 = param("vdd", 1.8);
    lag = param({"clock_lag_", KIND}, 1.0);
  end

  always @(posedge tick) begin
    // tail share of the track side, behind the lag of the clock pair's source node
    raw_share = 0.5 * (1.0 + $tanh(ck / clock_steer));
    share <= raw_share + (share - raw_share) * $exp(-step / lag);

    if (preset_enable) begin
      state <= preset;
    end else begin
      // swing I x R and time constant against tail code and supply
      swing = swing0 + swing_per_code * (code - code0);
      tau = tau0 * clip(1.0 + tau_per_code * (code - code0) + tau_per_volt * (vdd - vdd0), 0.2, 5.0);

      // output's first-order settling
      target = swing * (share * $tanh(d / data_steer) + (1.0 - share) * $tanh(hold_gain * state / swing));
      state <= target + (state - target) * $exp(-step / tau);
    end
  end

  assign q = state;
endmodule


// CML OR latch: inputs A and B against VMID, single-ended, in volts above VMID
// The larger input steers against VMID, so the OR latch is the D latch on max(A, B) with its own fit.
module cml_latch_or_model (
  input  logic tick,
  input  real  ck,
  input  real  a,
  input  real  b,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  input  real  preset,
  output real  q
);
  real larger;
  assign larger = (a > b) ? a : b;

  cml_latch_model #(.KIND("or"), .STEER("or_steer")) latch (.tick(tick), .ck(ck), .d(larger), .code(code), .vdd(vdd),
      .preset_enable(preset_enable), .preset(preset), .q(q));
endmodule


// First-order CML stage (clock buffers, mode_buf, level shifts)
module cml_stage_model #(parameter string KIND = "buffer") (
  input  logic tick,
  input  real  target,
  input  real  code,
  input  real  vdd,
  output real  q
);
  import prescaler_model_pkg::*;
  real step, tau0, tau_per_code, tau_per_volt, code0, vdd0, tau;
  real state = 0.0;

  initial begin
    step = param("step", 1.0);
    tau0 = param({"tau_", KIND}, 20.0);
    tau_per_code = param({"tau_", KIND, "_per_code"}, 0.0);
    tau_per_volt = param({"tau_", KIND, "_per_volt"}, 0.0);
    code0 = param("code", 13.0);
    vdd0 = param("vdd", 1.8);
  end

  always @(posedge tick) begin
    tau = tau0 * clip(1.0 + tau_per_code * (code - code0) + tau_per_volt * (vdd - vdd0), 0.2, 5.0);
    state <= target + (state - target) * $exp(-step / tau);
  end

  assign q = state;
endmodule


// Input buffer: gain, one pole and the built-in offset that holds the core with no input
module inbuf_model (
  input  logic tick,
  input  real  inp,
  input  real  inn,
  output real  ck
);
  import prescaler_model_pkg::*;
  real step, gain, pole, offset;
  real state = 0.0;

  initial begin
    step = param("step", 1.0);
    gain = param("inbuf_gain", 2.0);
    pole = param("inbuf_pole_hz", 5e9);
    offset = param("clock_offset", 0.0);
    state = offset;
  end

  always @(posedge tick)
    state <= gain * (inp - inn) + offset + (state - gain * (inp - inn) - offset)
             * $exp(-step * 1e-12 * 2.0 * 3.14159265358979 * pole);

  assign ck = state;
endmodule


// Synchronous 4/5 core: FF1 = Q2 nor Q3, FF2 = Q1, FF3 = Q2 and M
module core45_model (
  input  logic tick,
  input  real  ck,
  input  logic m,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  output real  q2
);
  import prescaler_model_pkg::*;
  real m1, q1, m2, m3, q3;
  real ff1_master, ff3_master, mode_level, mode_target, swing;
  real master_ck, q2_or, q2n_or, q3_or;

  // masters track while CKN is high
  assign master_ck = -ck;
  initial swing = param("swing", 0.4);

  // OR inputs as single-ended levels above VMID
  assign q2_or = 0.5 * q2;
  assign q2n_or = -0.5 * q2;
  assign q3_or = 0.5 * q3;

  // mode level, MB low while M is high
  assign mode_target = m ? -0.5 * swing : 0.5 * swing;
  cml_stage_model #("mode") mode_buf (.tick(tick), .target(mode_target), .code(code), .vdd(vdd), .q(mode_level));

  // FF1, outputs swapped for the NOR
  cml_latch_or_model ff1m (.tick(tick), .ck(master_ck), .a(q2_or), .b(q3_or), .code(code), .vdd(vdd),
                           .preset_enable(preset_enable), .preset(-swing), .q(ff1_master));
  assign m1 = -ff1_master;
  cml_latch_model #("latch") ff1s (.tick(tick), .ck(ck), .d(m1), .code(code), .vdd(vdd),
                                   .preset_enable(preset_enable), .preset(-swing), .q(q1));

  // FF2
  cml_latch_model #("latch") ff2m (.tick(tick), .ck(master_ck), .d(q1), .code(code), .vdd(vdd),
                                   .preset_enable(preset_enable), .preset(-swing), .q(m2));
  cml_latch_model #("q2") ff2s (.tick(tick), .ck(ck), .d(m2), .code(code), .vdd(vdd),
                                .preset_enable(preset_enable), .preset(-swing), .q(q2));

  // FF3, Q2N nor MB is Q2 and M
  cml_latch_or_model ff3m (.tick(tick), .ck(master_ck), .a(q2n_or), .b(mode_level), .code(code), .vdd(vdd),
                           .preset_enable(preset_enable), .preset(swing), .q(ff3_master));
  assign m3 = -ff3_master;
  cml_latch_model #("latch") ff3s (.tick(tick), .ck(ck), .d(m3), .code(code), .vdd(vdd),
                                   .preset_enable(preset_enable), .preset(-swing), .q(q3));
endmodule


// CML toggle: level shift buffer, then a /2 whose slave opens while Q2 is low
module toggle_model (
  input  logic tick,
  input  real  q2,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  output real  b0
);
  import prescaler_model_pkg::*;
  real shifted, master, feedback, swing;

  initial swing = param("swing", 0.4);

  cml_stage_model #("toggle") buffer (.tick(tick), .target(q2), .code(code), .vdd(vdd), .q(shifted));
  assign feedback = -b0;
  cml_latch_model #("toggle") master_latch (.tick(tick), .ck(shifted), .d(feedback), .code(code), .vdd(vdd),
                                            .preset_enable(preset_enable), .preset(-swing), .q(master));
  cml_latch_model #("toggle") slave_latch (.tick(tick), .ck(-shifted), .d(master), .code(code), .vdd(vdd),
                                           .preset_enable(preset_enable), .preset(-swing), .q(b0));
endmodule


// CML to CMOS converter: the decision's sign after a delay that follows the supply
module cml2cmos_model #(parameter string KIND = "conv") (
  input  real  d,
  input  real  vdd,
  output logic out
);
  import prescaler_model_pkg::*;
  real delay0, per_volt, vdd0, delay;
  logic decision;

  initial begin
    delay0 = param({"delay_", KIND}, 150.0);
    per_volt = param({"delay_", KIND, "_per_volt"}, 0.0);
    vdd0 = param("vdd", 1.8);
  end

  assign decision = (d > 0.0);

  always @(decision) begin
    delay = delay0 * (1.0 + per_volt * (vdd - vdd0));
    out <= #(delay) decision;
  end
endmodule


// Ripple /16 and swallow decode in kit cells
module async16_model (
  input  logic b0,
  input  logic mc,
  input  real  vdd,
  input  logic preset_enable,
  input  logic [4:1] preset,
  output logic [4:1] count,
  output logic m,
  output logic mn
);
  import prescaler_model_pkg::*;
  real flop0, gate0, per_volt, vdd0;
  logic all_ones, arm;

  initial begin
    flop0 = param("delay_flop", 350.0);
    gate0 = param("delay_gate", 60.0);
    per_volt = param("delay_cmos_per_volt", -1.2);
    vdd0 = param("vdd", 1.8);
  end

  function automatic real flop_delay();
    return flop0 * (1.0 + per_volt * (vdd - vdd0));
  endfunction

  function automatic real gate_delay();
    return gate0 * (1.0 + per_volt * (vdd - vdd0));
  endfunction

  // state set while preset_enable is high
  always @(preset_enable or preset)
    if (preset_enable) count = preset;

  // ripple counter, each bit toggles when the previous bit falls
  always @(negedge b0)
    if (!preset_enable) count[1] <= #(flop_delay()) ~count[1];
  always @(negedge count[1])
    if (!preset_enable) count[2] <= #(flop_delay()) ~count[2];
  always @(negedge count[2])
    if (!preset_enable) count[3] <= #(flop_delay()) ~count[3];

  // last bit on B0 with the carry of B1 to B3
  always @(negedge b0)
    if (!preset_enable && count[3:1] == 3'b111) count[4] <= #(flop_delay()) ~count[4];

  // swallow decode, B0 enters and leaves the all-ones state
  always @* all_ones = &count;
  always @(all_ones or mc) arm <= #(gate_delay()) all_ones & ~mc;
  always @(b0 or arm) begin
    m <= #(2.0 * gate_delay()) b0 & arm;
    mn <= #(gate_delay()) ~(b0 & arm);
  end
endmodule


// Output retiming: B4 sampled on B0's falling edge by a CML flip-flop, then converted
module retime_model (
  input  logic tick,
  input  logic b4,
  input  real  b0,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  output logic out
);
  import prescaler_model_pkg::*;
  real data, data_target, clock, master, slave, swing;

  initial swing = param("swing", 0.4);
  assign data_target = b4 ? 0.5 * swing : -0.5 * swing;
  cml_stage_model #("toggle") shift (.tick(tick), .target(data_target), .code(code), .vdd(vdd), .q(data));
  cml_stage_model #("toggle") clock_shift (.tick(tick), .target(b0), .code(code), .vdd(vdd), .q(clock));
  cml_latch_model #("latch") master_latch (.tick(tick), .ck(clock), .d(data), .code(code), .vdd(vdd),
                                           .preset_enable(preset_enable), .preset(-swing), .q(master));
  cml_latch_model #("latch") slave_latch (.tick(tick), .ck(-clock), .d(master), .code(code), .vdd(vdd),
                                          .preset_enable(preset_enable), .preset(-swing), .q(slave));
  cml2cmos_model #("conv") converter (.d(slave), .vdd(vdd), .out(out));
endmodule


// Whole prescaler
module prescaler_model (
  input  logic tick,
  input  real  inp,
  input  real  inn,
  input  logic mc,
  input  real  code,
  input  real  vdd,
  input  logic preset_enable,
  output logic out,
  output real  idd_ma
);
  import prescaler_model_pkg::*;
  real ck, q2, b0;
  logic b0_cmos, m, mn;
  logic [4:1] count;

  inbuf_model inbuf (.tick(tick), .inp(inp), .inn(inn), .ck(ck));
  core45_model core (.tick(tick), .ck(ck), .m(m), .code(code), .vdd(vdd), .preset_enable(preset_enable), .q2(q2));
  toggle_model toggle (.tick(tick), .q2(q2), .code(code), .vdd(vdd), .preset_enable(preset_enable), .b0(b0));
  cml2cmos_model #("conv") converter (.d(b0), .vdd(vdd), .out(b0_cmos));
  async16_model counter (.b0(b0_cmos), .mc(mc), .vdd(vdd), .preset_enable(preset_enable), .preset(4'b0111),
                         .count(count), .m(m), .mn(mn));
  retime_model retime (.tick(tick), .b4(count[4]), .b0(b0), .code(code), .vdd(vdd),
                       .preset_enable(preset_enable), .out(out));

  assign idd_ma = supply_ma(code);
endmodule

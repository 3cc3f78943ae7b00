// korlin-boost real-number model
`timescale 1ns/1ps

module korlin_boost_model (
    input  logic clk,
    input  logic en,
    input  logic pump_en,
    input  logic boost,
    output logic trip,
    output real  vout
);

  // parameters and their defaults
  // The supply is read for the record only, because the fitted law already holds it.
  /* verilator lint_off UNUSEDSIGNAL */
  real vdd = 1.8;
  /* verilator lint_on UNUSEDSIGNAL */
  real c_load = 20e-12;
  real i_load = 0.0;
  // The pump defaults are weaker than the fit at tt, because the fitted open-circuit levels
  // (5.3 to 5.4 V) would take VOUT past 5 V when TRIP never comes, and the model has no clamp.
  real v_idle = 0.88;
  real v_open = 4.55;
  real c_fly_eff = 0.37e-12;
  real q_max = 1.15e-12;
  real q_slope = -0.18e-12;
  real v_open_boost = 4.55;
  real c_fly_eff_boost = 0.62e-12;
  real q_max_boost = 1.6e-12;
  real q_slope_boost = -0.18e-12;
  real v_trip = 3.29;
  real r_sense = 3.0e6;
  real c_speed = 80e-15;
  real t0_ns = 16.0;
  real k_ns = 146.0;
  real t_bias_ns = 116.0;
  real settle_edges = 16.0;
  real step_ns = 0.5;

  // read plusargs
  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("c_load=%f", c_load));
    void'($value$plusargs("i_load=%f", i_load));
    void'($value$plusargs("v_idle=%f", v_idle));
    void'($value$plusargs("v_open=%f", v_open));
    void'($value$plusargs("c_fly_eff=%f", c_fly_eff));
    void'($value$plusargs("q_max=%f", q_max));
    void'($value$plusargs("q_slope=%f", q_slope));
    void'($value$plusargs("v_open_boost=%f", v_open_boost));
    void'($value$plusargs("c_fly_eff_boost=%f", c_fly_eff_boost));
    void'($value$plusargs("q_max_boost=%f", q_max_boost));
    void'($value$plusargs("q_slope_boost=%f", q_slope_boost));
    void'($value$plusargs("v_trip=%f", v_trip));
    void'($value$plusargs("r_sense=%f", r_sense));
    void'($value$plusargs("c_speed=%f", c_speed));
    void'($value$plusargs("t0_ns=%f", t0_ns));
    void'($value$plusargs("k_ns=%f", k_ns));
    void'($value$plusargs("t_bias_ns=%f", t_bias_ns));
    void'($value$plusargs("settle_edges=%f", settle_edges));
    void'($value$plusargs("step_ns=%f", step_ns));
  end

  // charge law, limited by the switches' conduction
  // The regulation bank always runs, and the boost law holds for both banks together.
  function automatic real transfer(input real level);
    real ideal;
    real limit;
    if (boost) begin
      ideal = (v_open_boost - level) * c_fly_eff_boost / (c_load + c_fly_eff_boost);
      limit = (q_max_boost + q_slope_boost * level) / c_load;
    end else begin
      ideal = (v_open - level) * c_fly_eff / (c_load + c_fly_eff);
      limit = (q_max + q_slope * level) / c_load;
    end
    if (limit < 0.0) limit = 0.0;
    if (ideal < 0.0) ideal = 0.0;
    return (ideal < limit) ? ideal : limit;
  endfunction

  // comparator delay for an overdrive in nA
  function automatic real decision_delay(input real level);
    real overdrive;
    overdrive = (level > v_trip ? level - v_trip : v_trip - level) / r_sense * 1e9;
    if (overdrive < 1e-3) overdrive = 1e-3;
    return t0_ns + k_ns / $sqrt(overdrive);
  endfunction

  real enable_time;
  int settle_count;
  logic settled;
  logic target;
  real cross_time;

  initial begin
    vout = 0.0;
    trip = 1'b0;
    target = 1'b0;
    cross_time = 0.0;
  end

  // bias wait and settle timer, both counted from EN
  /* verilator lint_off SYNCASYNCNET */
  always @(posedge en) enable_time <= $realtime;

  always @(posedge clk or negedge en) begin
    if (!en) begin
      settle_count <= 0;
    end else if (settle_count < $rtoi(settle_edges)) begin
      settle_count <= settle_count + 1;
    end
  end

  /* verilator lint_on SYNCASYNCNET */

  function automatic logic bias_settled();
    return en && settle_count >= $rtoi(settle_edges) && $realtime - enable_time >= t_bias_ns;
  endfunction

  // Real-valued state is updated with blocking assignments from two processes on purpose.
  /* verilator lint_off BLKSEQ */

  // one transfer a half-period unless TRIP was sampled high
  // The enabled stages hold VOUT at their idle level even without transfers.
  always @(posedge clk or negedge clk) begin
    if (en && vout < v_idle) vout = v_idle;
    settled = bias_settled();
    if (pump_en && settled && !trip) begin
      vout = vout + transfer(vout);
    end
  end

  // load and sense discharge, and the comparator, on a fixed step
  // The steps sit half a step off the clock edges, so that TRIP is never sampled as it changes.
  // The speed-up capacitor across half of R_s makes the sense current
  // (2 vout - lagged) / r_sense, with lagged the output through a lag of
  // c_speed r_sense / 4, so a fast ramp trips early by about its slope times that lag.
  initial begin
    real load;
    real lagged;
    real sensed;
    lagged = 0.0;
    #(step_ns / 2);
    forever begin
      #(step_ns);
      load = i_load + (en ? vout / r_sense : 0.0);
      vout = vout - load * step_ns * 1e-9 / c_load;
      if (vout < 0.0) vout = 0.0;
      lagged = lagged + (vout - lagged) * step_ns * 1e-9 / (c_speed * r_sense / 4.0 + step_ns * 1e-9);
      sensed = 2.0 * vout - lagged;

      settled = bias_settled();
      if (!settled) begin
        trip = 1'b0;
        target = 1'b0;
      end else begin
        if ((sensed > v_trip) != target) begin
          target = (sensed > v_trip);
          cross_time = $realtime;
        end
        if (trip != target && $realtime - cross_time >= decision_delay(sensed)) begin
          trip = target;
        end
      end
    end
  end
  /* verilator lint_on BLKSEQ */

endmodule

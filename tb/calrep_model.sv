// Replica and trim model

`timescale 1ns / 1ps

module calrep_model #(
    parameter real CLOCK_NS = 40.0,
    parameter real TRIM_STEP = 0.0058,
    parameter real COMPARE_DELAY_NS = 20.0
) (
    input  logic [7:0] trim,
    input  logic [3:0] code,
    input  logic       calen,
    input  logic       calrst,
    input  logic       calint,
    input  logic       calchp,
    output logic       cmp
);

  // Set by the testbench: the balance in units of M, the input offset as a
  // share of V_in, and a delay of CALCHP behind CALINT.
  real balance;
  real offset;
  real skew_ns;

  real integrated = 0.0;
  real rate = 0.0;
  realtime last_update = 0.0;
  logic chopped = 1'b0;
  logic decision = 1'b0;

  // Trim scale M(t) on the dac's reference
  function automatic real gain(input logic signed [7:0] t);
    return 1.0 + TRIM_STEP * real'(t);
  endfunction

  // Replica gm over C, normalised so that one window reaches 1.0 at M = 1
  function automatic real slope();
    real tail_share;
    real sign;
    tail_share = (2.0 + real'(code)) / 6.0;
    sign = chopped ? -1.0 : 1.0;
    return gain(trim) * tail_share * (1.0 + sign * offset) / (32.0 * CLOCK_NS);
  endfunction

  always @(calchp) chopped <= #(skew_ns) calchp;

  // integrate at the rate held since the last event
  always @(calint or chopped or calrst or calen or trim or code) begin
    integrated = integrated + rate * ($realtime - last_update);
    if (calrst || !calen) integrated = 0.0;
    last_update = $realtime;
    rate = (calen && calint && !calrst) ? slope() : 0.0;
    decision = calen && (integrated > balance);
  end

  initial cmp = 1'b0;

  always @(decision) cmp <= #(COMPARE_DELAY_NS) decision;

endmodule

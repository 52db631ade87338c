`timescale 1ns / 1ps

// Preamp storage nodes as one differential node v = v(sp) - v(sn) of capacitance cmp_cp per side,
// with t from the phi1 edge:
//   track (t < 0):      cp dv/dt = -gm vin - (cp / tau+) v + i_hit
//   release (t < td):   cp dv/dt = -gm vin - (cp / tau_r) v + i_hit
//   latch (t >= td):    cp dv/dt = -gm vin + i_reg tanh(v cp / (tau- i_reg)) + i_hit
//   limit:              |v| <= cmp_sat
// The core's loads let go of the nodes gradually after the phi1 edge, so they only start to grow at
// tau- after td (cmp_latch_delay). td and tau_r (cmp_tau_release) put the crossings of 5 mV at a
// small input and of 50 mV at 17.6 mV where the core has them. i_reg (cmp_tail) is cp times the
// nodes' measured slew while they part, about half the tail current, because the input pair still
// splits the tail. The rails clip v at cmp_sat, so a late hit can still reverse a regenerated node,
// and the decision is the sign of v at the hand-off to the second latch. Each decision adds a seeded
// draw of cmp_noise to vin, which is an estimate from .noise, because ngspice devices are silent in
// a transient.
module sar_comparator_model (
    output logic cmp
);

  `include "sar_model_params.svh"

  // the specification's hit pulse
  localparam real HitRise = 10e-12;
  localparam real HitFall = 200e-12;

  bit ideal;
  bit trace;
  integer noise_seed;
  real offset;

  // hit from plusargs, times in seconds of simulation time
  bit hit_pending;
  real hit_time;
  real hit_charge;
  string hit_node;
  string hit_polarity;

  initial begin
    integer seed;
    cmp = 1'b0;
    load_params(0);
    ideal = $test$plusargs("ideal");
    trace = $test$plusargs("trace_decisions");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_seed = 7919 * seed + 17;
    offset = ideal ? 0.0 : cmp_offset;

    hit_pending = 0;
    if ($value$plusargs("hit_node=%s", hit_node)) begin
      if (!$value$plusargs("hit_time=%f", hit_time)) $fatal(1, "+hit_node needs +hit_time in seconds");
      if (!$value$plusargs("hit_charge=%f", hit_charge)) $fatal(1, "+hit_node needs +hit_charge in coulombs");
      if (!$value$plusargs("hit_polarity=%s", hit_polarity)) $fatal(1, "+hit_node needs +hit_polarity up or down");
      inject(hit_node, hit_polarity, hit_time, hit_charge);
    end
  end

  // a hit pulling sp up or sn down raises v; up is what p+ drains collect, down n+ drains
  task automatic inject(input string node, input string polarity, input real at, input real charge);
    real sign;
    if (charge <= 0.0) $fatal(1, "hit charge must be positive, got %g", charge);
    if ((node == "sp" && polarity == "up") || (node == "sn" && polarity == "down")) sign = 1.0;
    else if ((node == "sp" && polarity == "down") || (node == "sn" && polarity == "up")) sign = -1.0;
    else $fatal(1, "hit on %s %s: the model covers sp and sn, up or down", node, polarity);
    hit_time = at;
    hit_charge = sign * charge;
    hit_pending = 1;
  endtask

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // without a hit the decision is the sign of the settled track value, carried through the release
  // and latch phases in closed form (its small-signal form, which has the same sign)
  function automatic real node_without_hit(input real vin);
    real settled, released, growth;
    settled = -cmp_gm * vin * cmp_tau_plus / cmp_cp;
    released = -cmp_gm * vin * cmp_tau_release / cmp_cp;
    released += (settled - released) * $exp(-cmp_latch_delay / cmp_tau_release);
    growth = $exp((cmp_handoff - cmp_latch_delay) / cmp_tau_minus);
    return growth * released - cmp_gm * vin * cmp_tau_minus / cmp_cp * (growth - 1.0);
  endfunction

  function automatic real limited(input real node);
    if (node > cmp_sat) return cmp_sat;
    if (node < -cmp_sat) return -cmp_sat;
    return node;
  endfunction

  function automatic real hit_current(input real age, input real charge);
    if (age <= 0.0) return 0.0;
    return charge / (HitFall - HitRise) * ($exp(-age / HitFall) - $exp(-age / HitRise));
  endfunction

  // dv/dt at time at from the phi1 edge, in the phase that holds at time middle
  function automatic real slope(input real at, input real middle, input real node, input real vin,
                                input real hit_at, input real charge);
    real current;
    current = -cmp_gm * vin + hit_current(at - hit_at, charge);
    if (middle < 0.0) current -= cmp_cp / cmp_tau_plus * node;
    else if (middle < cmp_latch_delay) current -= cmp_cp / cmp_tau_release * node;
    else current += cmp_tail * $tanh(node * cmp_cp / (cmp_tau_minus * cmp_tail));
    return current / cmp_cp;
  endfunction

  // with a hit, the node is stepped (fourth-order Runge-Kutta) from the hit, or from the edge if the
  // hit comes later, to the hand-off. Steps fall on the edge and the latch start, each takes its phase
  // from its middle, and each stage is clipped
  localparam real Step = 0.5e-12;

  function automatic real node_with_hit(input real vin, input real hit_at, input real charge);
    real boundary, middle, at, node, span, k1, k2, k3, k4;
    at = hit_at < 0.0 ? -Step * $ceil(-hit_at / Step) : 0.0;
    node = limited(-cmp_gm * vin * cmp_tau_plus / cmp_cp);
    while (at < cmp_handoff - 1.0e-16) begin
      boundary = at < cmp_latch_delay - 1.0e-16 ? cmp_latch_delay : cmp_handoff;
      span = at < 0.0 ? Step : (boundary - at < Step ? boundary - at : Step);
      middle = at + span / 2;
      k1 = slope(at, middle, node, vin, hit_at, charge);
      k2 = slope(middle, middle, limited(node + span / 2 * k1), vin, hit_at, charge);
      k3 = slope(middle, middle, limited(node + span / 2 * k2), vin, hit_at, charge);
      k4 = slope(at + span, middle, limited(node + span * k3), vin, hit_at, charge);
      node = limited(node + span / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4));
      at += span;
      if (at > -Step / 2 && at < Step / 2) at = 0.0;
    end
    return node;
  endfunction

  // one decision at the strobe's rising edge; vin is v(inp) - v(inn) at the comparator
  task automatic decide(input real vin, input bit ready);
    real now, phi1_edge, noise, node, hit_at, charge;
    logic result;
    now = $realtime * 1.0e-9;
    phi1_edge = now + cmp_edge_delay;
    noise = ideal ? 0.0 : cmp_noise * gaussian();

    // a hit belongs to the first decision whose hand-off comes after it
    charge = 0.0;
    hit_at = 0.0;
    if (hit_pending && hit_time < phi1_edge + cmp_handoff) begin
      charge = hit_charge;
      hit_at = hit_time - phi1_edge;
      hit_pending = 0;
    end

    if (charge == 0.0) node = node_without_hit(vin + offset + noise);
    else node = node_with_hit(vin + offset + noise, hit_at, charge);
    result = ready ? node < 0.0 : 1'bx;
    if (trace)
      $display("decision time %.6e edge %.6e input %.6e node %.6e hit %.6e charge %.6e cmp %b",
               now, phi1_edge, vin, node, hit_at, charge, result);
    cmp <= #((cmp_edge_delay + cmp_handoff) * 1.0e9) result;
  endtask

endmodule

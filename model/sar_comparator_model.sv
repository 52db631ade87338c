`timescale 1ns / 1ps

// Preamp storage nodes sp and sn of capacitance cmp_cp each, with v = v(sp) - v(sn) and t from the
// phi1 edge. Before the latch starts each node is stepped on its own, as its deviation d from the
// track level (v = dp - dn), with tau = tau+ in track (t < 0) and tau_r in release (t < td):
//   sp:                 cp ddp/dt = -gm vin / 2 - r(dp) + i_hit
//   sn:                 cp ddn/dt = +gm vin / 2 - r(dn) + i_hit
//   restoring current:  r(d) = (cp / tau) d                                 for d <= 0
//                       r(d) = min((cp / tau) d, i_up) + g_up max(0, d - d_up)  for d > 0
//   limit:              d >= -cmp_down_peak
// From td on, the nodes are one differential node, with the input pair's gm_l and the node
// capacitance cp_l of the latch state (cmp_latch_gm and cmp_latch_cp, strobe held high):
//   latch (t >= td):    cp_l dv/dt = -gm_l vin + i_reg tanh(v cp_l / (tau- i_reg)) + i_hit
//   limit:              |v| <= cmp_sat
// i_hit is positive for an up hit (p+ drains) and negative for a down hit (n+ drains). A node pushed
// up turns its diode load off and comes back at only i_up (cmp_up_current), the input device's
// current. Once it passes the supply, d_up (cmp_up_headroom) above its track level, the other side's
// cross-coupled pmos conducts in reverse and holds it there with g_up (cmp_up_conductance). A node
// pushed down is held near its track level by the diode load, within cmp_down_peak, and comes back at
// tau+. With these limits out of reach, the track and release phases are the linear single node of
// tau+ and tau_r.
// The clip at cmp_sat holds from td on only, because it is the rails' limit on the regenerated nodes
// and an up hit lifts its node above the supply well before the edge.
// The core's loads let go of the nodes gradually after the phi1 edge, so they only start to grow at
// tau- after td (cmp_latch_delay). td and tau_r (cmp_tau_release) put the crossings of 5 mV at a small
// input and of 50 mV at 17.6 mV where the core has them. i_reg (cmp_tail) is cp_l times the nodes'
// measured slew while they part, about half the tail current, because the input pair still splits the
// tail. With the diode switch open the input pair's gm is lower and the nodes' capacitance higher than
// in track (by 8% and 11% at ss_hot), and that state sets the narrow window of a small hit at a large
// input. The rails clip v at cmp_sat, so a late hit can still reverse a regenerated node, and
// the decision is the sign of v at the hand-off to the second latch. Each decision adds a seeded draw
// of cmp_noise to vin, which is an estimate from .noise, because ngspice devices are silent in a
// transient.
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
  bit hit_on_sp;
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

  // the charge is signed as the hit moves its node: up for p+ drains, down for n+ drains
  task automatic inject(input string node, input string polarity, input real at, input real charge);
    if (charge <= 0.0) $fatal(1, "hit charge must be positive, got %g", charge);
    if ((node != "sp" && node != "sn") || (polarity != "up" && polarity != "down"))
      $fatal(1, "hit on %s %s: the model covers sp and sn, up or down", node, polarity);
    hit_on_sp = node == "sp";
    hit_time = at;
    hit_charge = polarity == "up" ? charge : -charge;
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
    return growth * released - cmp_latch_gm * vin * cmp_tau_minus / cmp_latch_cp * (growth - 1.0);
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

  // latch phase
  function automatic real latch_slope(input real at, input real node, input real vin, input real hit_at,
                                      input real charge);
    real current;
    current = -cmp_latch_gm * vin + hit_current(at - hit_at, charge);
    current += cmp_tail * $tanh(node * cmp_latch_cp / (cmp_tau_minus * cmp_tail));
    return current / cmp_latch_cp;
  endfunction

  // one node before the latch starts, in the phase that holds at time middle; drive is the input
  // pair's share and the hit on this node
  function automatic real side_slope(input real middle, input real side, input real drive);
    real restoring;
    restoring = cmp_cp / (middle < 0.0 ? cmp_tau_plus : cmp_tau_release) * side;
    if (restoring > cmp_up_current) restoring = cmp_up_current;
    if (side > cmp_up_headroom) restoring += cmp_up_conductance * (side - cmp_up_headroom);
    return (drive - restoring) / cmp_cp;
  endfunction

  function automatic real side_limited(input real side);
    return side < -cmp_down_peak ? -cmp_down_peak : side;
  endfunction

  // settled track deviation of one node under the input pair's share of current
  function automatic real side_settled(input real drive);
    if (drive > cmp_up_current) return cmp_up_headroom + (drive - cmp_up_current) / cmp_up_conductance;
    return side_limited(drive * cmp_tau_plus / cmp_cp);
  endfunction

  // one Runge-Kutta step of one node, with its drive at the start, middle and end of the step
  function automatic real side_step(input real middle, input real span, input real side, input real drive_start,
                                    input real drive_middle, input real drive_end);
    real k1, k2, k3, k4;
    k1 = side_slope(middle, side, drive_start);
    k2 = side_slope(middle, side_limited(side + span / 2 * k1), drive_middle);
    k3 = side_slope(middle, side_limited(side + span / 2 * k2), drive_middle);
    k4 = side_slope(middle, side_limited(side + span * k3), drive_end);
    return side_limited(side + span / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4));
  endfunction

  // with a hit, the nodes are stepped (fourth-order Runge-Kutta) from the hit, or from the edge if the
  // hit comes later, to the hand-off. Steps fall on the edge and the latch start, each takes its phase
  // from its middle, and each stage is limited
  localparam real Step = 0.5e-12;

  task automatic node_with_hit(input real vin, input real hit_at, input real charge, input bit on_sp,
                               output real node);
    real middle, at, span, plus, minus, share, current;
    real k1, k2, k3, k4;
    real hit_plus [0:2];
    real hit_minus [0:2];
    at = hit_at < 0.0 ? -Step * $ceil(-hit_at / Step) : 0.0;
    share = cmp_gm * vin / 2;
    plus = side_settled(-share);
    minus = side_settled(share);

    // track and release, one node at a time
    while (at < cmp_latch_delay - 1.0e-16) begin
      span = at < 0.0 ? Step : (cmp_latch_delay - at < Step ? cmp_latch_delay - at : Step);
      middle = at + span / 2;
      for (int k = 0; k < 3; k++) begin
        current = hit_current(at + k * span / 2 - hit_at, charge);
        hit_plus[k] = on_sp ? current : 0.0;
        hit_minus[k] = on_sp ? 0.0 : current;
      end
      plus = side_step(middle, span, plus, -share + hit_plus[0], -share + hit_plus[1], -share + hit_plus[2]);
      minus = side_step(middle, span, minus, share + hit_minus[0], share + hit_minus[1], share + hit_minus[2]);
      at += span;
      if (at > -Step / 2 && at < Step / 2) at = 0.0;
    end

    // latch, as one differential node
    if (!on_sp) charge = -charge;
    node = limited(plus - minus);
    while (at < cmp_handoff - 1.0e-16) begin
      span = cmp_handoff - at < Step ? cmp_handoff - at : Step;
      middle = at + span / 2;
      k1 = latch_slope(at, node, vin, hit_at, charge);
      k2 = latch_slope(middle, limited(node + span / 2 * k1), vin, hit_at, charge);
      k3 = latch_slope(middle, limited(node + span / 2 * k2), vin, hit_at, charge);
      k4 = latch_slope(at + span, limited(node + span * k3), vin, hit_at, charge);
      node = limited(node + span / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4));
      at += span;
    end
  endtask

  // one decision at the strobe's rising edge; vin is v(inp) - v(inn) at the comparator
  task automatic decide(input real vin, input bit ready);
    real now, phi1_edge, noise, node, hit_at, charge;
    bit on_sp;
    logic result;
    now = $realtime * 1.0e-9;
    phi1_edge = now + cmp_edge_delay;
    noise = ideal ? 0.0 : cmp_noise * gaussian();

    // a hit belongs to the first decision whose hand-off comes after it
    charge = 0.0;
    hit_at = 0.0;
    on_sp = 1;
    if (hit_pending && hit_time < phi1_edge + cmp_handoff) begin
      charge = hit_charge;
      on_sp = hit_on_sp;
      hit_at = hit_time - phi1_edge;
      hit_pending = 0;
    end

    if (charge == 0.0) node = node_without_hit(vin + offset + noise);
    else node_with_hit(vin + offset + noise, hit_at, charge, on_sp, node);
    result = ready ? node < 0.0 : 1'bx;
    if (trace)
      $display("decision time %.6e edge %.6e input %.6e node %.6e hit %.6e charge %.6e cmp %b",
               now, phi1_edge, vin, node, hit_at, charge, result);
    cmp <= #((cmp_edge_delay + cmp_handoff) * 1.0e9) result;
  endtask

endmodule

`timescale 1ns / 1ps

// The model's staircase: phases as the transistor staircase bench drives them,
// three cycles from a parked start, and the third cycle measured
module staircase_tb #(
  parameter int CODE = 3,
  parameter real FREQUENCY = 50e3,
  parameter real GAP_NS = 60.0,
  parameter real HOLD_NS = 1000.0,
  parameter real START_NS = 3000.0,
  parameter int CYCLES = 3,
  parameter real VDD = 1.8,
  parameter real C_FLY = 149e-12,
  parameter real C_LOAD = 5e-12,
  parameter real R_LOAD = 1e3,
  parameter real C_ROUTE = 0.3e-12,
  parameter real R_MS = 2.0e3,
  parameter real R_MN = 3.0e3,
  parameter real R_MP = 2.0e3,
  parameter real R_DIS = 3.0e3,
  parameter real C_VN = 1.06e-12,
  parameter real C_VP = 0.30e-12,
  parameter real C_VNU = 0.05e-12,
  parameter real C_VPU = 0.05e-12,
  parameter real C_DIS = 0.02e-12,
  parameter real E_EDGE = 1.0e-12,
  parameter real I_STATIC = 110e-9,
  parameter real I_DOMAIN = 0.5e-9
);
  localparam real STEP_NS = 1e9 / FREQUENCY / (2 * CODE);

  logic [3:1] ser = '0, par = '0;
  logic dis = 1'b0, pd = 1'b0;

  crest_ladder_model #(
    .VDD(VDD), .C_FLY(C_FLY), .C_LOAD(C_LOAD), .R_LOAD(R_LOAD), .C_ROUTE(C_ROUTE),
    .R_MS(R_MS), .R_MN(R_MN), .R_MP(R_MP), .R_DIS(R_DIS),
    .C_VN(C_VN), .C_VP(C_VP), .C_VNU(C_VNU), .C_VPU(C_VPU), .C_DIS(C_DIS),
    .E_EDGE(E_EDGE), .I_STATIC(I_STATIC), .I_DOMAIN(I_DOMAIN)
  ) ladder (.ser(ser), .par(par), .dis(dis), .pd(pd));

  // the same ladder with no parasitic capacitance, to split the energy
  crest_ladder_model #(
    .VDD(VDD), .C_FLY(C_FLY), .C_LOAD(C_LOAD), .R_LOAD(R_LOAD), .C_ROUTE(0.0),
    .R_MS(R_MS), .R_MN(R_MN), .R_MP(R_MP), .R_DIS(R_DIS),
    .C_VN(0.0), .C_VP(0.0), .C_VNU(0.0), .C_VPU(0.0), .C_DIS(0.0),
    .E_EDGE(E_EDGE), .I_STATIC(I_STATIC), .I_DOMAIN(I_DOMAIN)
  ) bare (.ser(ser), .par(par), .dis(dis), .pd(pd));

  real levels[0:6];
  real start_network, start_bare, start_load, start_edges, start_static;

  // one step: drop the opposite phase, wait the gap, raise this one
  task automatic step_up(int link);
    par[link] = 1'b0;
    if (link == 3) dis = 1'b0;
    #(GAP_NS);
    ser[link] = 1'b1;
  endtask

  task automatic step_down(int link);
    ser[link] = 1'b0;
    #(GAP_NS);
    par[link] = 1'b1;
  endtask

  // the last 100 ns of a slot, read at its end
  task automatic slot(int index, bit record, bit bottom);
    real remaining = STEP_NS - GAP_NS;
    if (bottom) begin
      #(HOLD_NS);
      dis = 1'b1;
      remaining -= HOLD_NS;
    end
    #(remaining);
    if (record) levels[index] = ladder.v_out;
  endtask

  real period_s, energy, vtop, power;
  bit measured;

  initial begin
    // parked at L0: every link refreshed, then DIS
    #200 par[1] = 1'b1;
    #300 par[2] = 1'b1;
    #300 par[3] = 1'b1;
    #1000 dis = 1'b1;
    #(START_NS - 1800.0 - GAP_NS);

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      measured = cycle == CYCLES - 1;
      if (measured) begin
        levels[0] = ladder.v_out;
        start_network = ladder.e_network;
        start_bare = bare.e_network;
        start_load = bare.e_load_resistor;
        start_edges = ladder.e_edges;
        start_static = ladder.e_static;
      end
      for (int k = 0; k < CODE; k++) begin
        step_up(3 - k);
        slot(k + 1, measured, 1'b0);
      end
      for (int k = 0; k < CODE; k++) begin
        step_down(4 - CODE + k);
        slot(CODE + k + 1, measured, k == CODE - 1);
      end
    end

    // the measured cycle ends at the next asserting edge, a gap after its last slot
    #(GAP_NS);
    period_s = 1.0 / FREQUENCY;
    vtop = levels[CODE];
    energy = (ladder.e_network - start_network) + (ladder.e_edges - start_edges)
             + (ladder.e_static - start_static);
    power = energy / period_s;
    for (int index = 0; index <= 2 * CODE; index++)
      $display("model_level_%0d = %.6g", index, levels[index]);
    $display("model_vtop_v = %.6g", vtop);
    $display("model_p_supply_uw = %.6g", power * 1e6);
    $display("model_prf = %.6g", C_LOAD * vtop * vtop * FREQUENCY / power);
    $display("e_load_pj = %.6g", (bare.e_load_resistor - start_load) * 1e12);
    $display("e_switches_pj = %.6g", ((bare.e_network - start_bare) - (bare.e_load_resistor - start_load)) * 1e12);
    $display("e_parasitics_pj = %.6g", ((ladder.e_network - start_network) - (bare.e_network - start_bare)) * 1e12);
    $display("e_edges_pj = %.6g", (ladder.e_edges - start_edges) * 1e12);
    $display("e_bias_pj = %.6g", (ladder.e_static - start_static) * 1e12);
    $display("e_cycle_pj = %.6g", energy * 1e12);
    $display("e_ideal_pj = %.6g", C_LOAD * vtop * VDD * 1e12);
    $display("model_hazards = %0d", ladder.hazards);
    $finish;
  end
endmodule

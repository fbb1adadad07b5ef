`timescale 1ns / 1ps

// Real-number model of the crest-ladder driver. Each stage is a flying
// capacitor that its link switches (MS in series, MN and MP in parallel) join to
// the stage above through their on-resistance, and every floating node carries
// its parasitic capacitance to ground. We integrate the resulting RC network with
// backward Euler steps that start short after each switching event and grow while
// it settles, so charge is conserved exactly and the supply energy follows from
// the charge drawn from VDD. Shifter edges and the static draw add their energy
// per edge and per second, as the block runs measured them.
module crest_ladder_model #(
  parameter real VDD = 1.8,
  parameter real C_FLY = 149e-12,      // flying capacitor of one stage
  parameter real C_LOAD = 5e-12,       // actuator
  parameter real R_LOAD = 1e3,
  parameter real C_ROUTE = 0.3e-12,    // OUT route to the pad
  parameter real R_MS = 2.0e3,         // series switch, VP to VNU
  parameter real R_MN = 3.0e3,         // parallel switch, VN to VNU
  parameter real R_MP = 2.0e3,         // parallel switch, VPU to VP
  parameter real R_DIS = 3.0e3,        // discharge pair, OUT to VSS
  parameter real C_VN = 1.06e-12,      // parasitics of one stage to ground
  parameter real C_VP = 0.30e-12,
  parameter real C_VNU = 0.05e-12,
  parameter real C_VPU = 0.05e-12,
  parameter real C_DIS = 0.02e-12,     // discharge pair on OUT
  parameter real E_EDGE = 1.0e-12,     // shifter and driver, one SER or PAR edge
  parameter real I_STATIC = 110e-9,    // reference and ground-side logic, from VDD
  parameter real I_DOMAIN = 0.5e-9,    // a floating domain's own draw from its capacitor
  parameter real R_PROBE = 0.0,        // tester probe on OUT, 0 when absent
  parameter real C_PROBE = 0.0
) (
  input logic [3:1] ser,
  input logic [3:1] par,
  input logic dis,
  input logic pd
);

  // network nodes; VSS is 0 and VDD is fixed
  localparam int VN2 = 0, VP2 = 1, VN3 = 2, VP3 = 3, OUT = 4, LOAD = 5, NODES = 6;
  localparam int SUPPLY = -1, GROUND = -2;
  localparam real DT_FIRST = 0.02;     // ns, first step after an event
  localparam real DT_LAST = 1000.0;    // ns, settled steps
  localparam real SETTLING = 2000.0;   // ns after an event with frequent updates
  localparam real REFRESH_FAST = 200.0; // ns between updates while it settles
  localparam real REFRESH_SLOW = 1000.0;

  real v[NODES];
  real v_out;
  int level;
  int hazards;

  // energy drawn from VDD, by what draws it, in joules
  real e_network;                      // charge through the switches from VDD
  real e_edges;
  real e_static;
  real e_load_resistor;                // dissipated in the actuator's 1 kOhm
  real e_switches;                     // dissipated in the link and discharge switches

  logic [3:1] series;                  // link state held by each floating latch
  real t_last, t_event;

  // branch list, rebuilt on each event: conductance between two nodes
  int branch_a[16], branch_b[16];
  real branch_g[16];
  bit branch_switch[16];
  int branches;

  function automatic real node_voltage(int node);
    if (node == SUPPLY) return VDD;
    if (node == GROUND) return 0.0;
    return v[node];
  endfunction

  function automatic void add_branch(int a, int b, real resistance, bit is_switch);
    branch_a[branches] = a;
    branch_b[branches] = b;
    branch_g[branches] = 1.0 / resistance;
    branch_switch[branches] = is_switch;
    branches++;
  endfunction

  // Stage k joins VN_k, VP_k to VNU_k, VPU_k: stage 1 sits on VSS and VDD, stage 3's
  // upper node is OUT, and MP3 is idle.
  function automatic void build_branches();
    int vn[3:1], vp[3:1], vnu[3:1], vpu[3:1];
    vn = '{VN3, VN2, GROUND};
    vp = '{VP3, VP2, SUPPLY};
    vnu = '{OUT, VN3, VN2};
    vpu = '{VP3, VP3, VP2};
    branches = 0;
    for (int k = 1; k <= 3; k++) begin
      if (series[k]) add_branch(vp[k], vnu[k], R_MS, 1);
      else begin
        add_branch(vn[k], vnu[k], R_MN, 1);
        if (k < 3) add_branch(vpu[k], vp[k], R_MP, 1);
      end
    end
    if (dis && !pd) add_branch(OUT, GROUND, R_DIS, 1);
    add_branch(OUT, LOAD, R_LOAD, 0);
    if (R_PROBE > 0.0) add_branch(OUT, GROUND, R_PROBE, 0);
  endfunction

  // capacitance matrix entries: node to ground, and the two flying capacitors
  function automatic real ground_capacitance(int node);
    case (node)
      VN2: return C_VNU + C_VN;
      VP2: return C_VPU + C_VP;
      VN3: return C_VNU + C_VN;
      VP3: return C_VPU + C_VP + C_VPU;
      OUT: return C_VNU + C_DIS + C_ROUTE + C_PROBE;
      LOAD: return C_LOAD;
      default: return 0.0;
    endcase
  endfunction

  // One backward Euler step of dt seconds: (C/dt + G) v' = C/dt v + sources
  function automatic void step(real dt);
    real a[NODES][NODES + 1];
    real old[NODES];
    real current, pivot, factor, swap;
    int row;

    for (int i = 0; i < NODES; i++) begin
      old[i] = v[i];
      for (int j = 0; j <= NODES; j++) a[i][j] = 0.0;
      a[i][i] = ground_capacitance(i) / dt;
      a[i][NODES] = ground_capacitance(i) / dt * v[i];
    end

    // flying capacitors C2 and C3
    for (int stage = 2; stage <= 3; stage++) begin
      int bottom = stage == 2 ? VN2 : VN3;
      int top = stage == 2 ? VP2 : VP3;
      real c = C_FLY / dt;
      a[bottom][bottom] += c; a[top][top] += c;
      a[bottom][top] -= c; a[top][bottom] -= c;
      a[bottom][NODES] += c * (v[bottom] - v[top]);
      a[top][NODES] += c * (v[top] - v[bottom]);
      // a domain's own draw discharges its capacitor
      a[top][NODES] -= I_DOMAIN;
      a[bottom][NODES] += I_DOMAIN;
    end

    for (int n = 0; n < branches; n++) begin
      int p = branch_a[n], q = branch_b[n];
      real g = branch_g[n];
      if (p >= 0) a[p][p] += g;
      if (q >= 0) a[q][q] += g;
      if (p >= 0 && q >= 0) begin
        a[p][q] -= g; a[q][p] -= g;
      end
      else if (p >= 0) a[p][NODES] += g * node_voltage(q);
      else if (q >= 0) a[q][NODES] += g * node_voltage(p);
    end

    // Gaussian elimination with partial pivoting
    for (int col = 0; col < NODES; col++) begin
      row = col;
      for (int i = col + 1; i < NODES; i++)
        if ((a[i][col] < 0 ? -a[i][col] : a[i][col]) > (a[row][col] < 0 ? -a[row][col] : a[row][col])) row = i;
      if (row != col)
        for (int j = 0; j <= NODES; j++) begin
          swap = a[col][j]; a[col][j] = a[row][j]; a[row][j] = swap;
        end
      pivot = a[col][col];
      for (int i = col + 1; i < NODES; i++) begin
        factor = a[i][col] / pivot;
        for (int j = col; j <= NODES; j++) a[i][j] -= factor * a[col][j];
      end
    end
    for (int i = NODES - 1; i >= 0; i--) begin
      real sum = a[i][NODES];
      for (int j = i + 1; j < NODES; j++) sum -= a[i][j] * v[j];
      v[i] = sum / a[i][i];
    end

    // energy: charge from VDD, and what each resistor dissipates
    for (int n = 0; n < branches; n++) begin
      real drop = node_voltage(branch_a[n]) - node_voltage(branch_b[n]);
      current = branch_g[n] * drop;
      if (branch_a[n] == SUPPLY) e_network += VDD * current * dt;
      if (branch_b[n] == SUPPLY) e_network -= VDD * current * dt;
      if (branch_switch[n]) e_switches += current * drop * dt;
      else if (branch_b[n] == LOAD) e_load_resistor += current * drop * dt;
    end
  endfunction

  // integrate from the last update to now with the switches as they stand
  task automatic advance();
    real now = $realtime;
    while (t_last < now) begin
      real dt = (t_last - t_event) / 2.0;
      if (dt < DT_FIRST) dt = DT_FIRST;
      if (dt > DT_LAST) dt = DT_LAST;
      if (t_last + dt > now) dt = now - t_last;
      step(dt * 1e-9);
      if (!pd) e_static += VDD * I_STATIC * dt * 1e-9;
      t_last += dt;
    end
    v_out = v[OUT];
  endtask

  function automatic int stack_level();
    case (series)
      3'b000: return 0;
      3'b100: return 1;
      3'b110: return 2;
      3'b111: return 3;
      default: return -1;
    endcase
  endfunction

  initial begin
    v = '{0.0, VDD, 0.0, VDD, 0.0, 0.0};
    v_out = 0.0;
    series = 3'b000;
    level = 0;
    hazards = 0;
    e_network = 0.0; e_edges = 0.0; e_static = 0.0;
    e_load_resistor = 0.0; e_switches = 0.0;
    t_last = 0.0; t_event = 0.0;
    build_branches();
  end

  // each rising phase edge fires one shifter pulse, which sets or clears its latch
  logic [3:1] ser_seen = '0, par_seen = '0;

  always @(ser, par, dis, pd) begin
    advance();
    for (int k = 1; k <= 3; k++) begin
      if (ser[k] && par[k]) hazards++;
      if (((ser[k] && !ser_seen[k]) || (par[k] && !par_seen[k])) && !pd) begin
        e_edges += E_EDGE;
        if (ser[k] != series[k]) begin
          for (int lower = 1; lower < k; lower++)
            if (series[lower]) hazards++;
          series[k] = ser[k];
        end
      end
    end
    if (dis && !pd && series[3]) hazards++;
    ser_seen = ser; par_seen = par;
    level = stack_level();
    build_branches();
    t_event = $realtime;
  end

  // OUT is read from outside between events, so it is brought up to date often
  // while the network settles and seldom once only leakage moves it
  always begin
    #($realtime - t_event < SETTLING ? REFRESH_FAST : REFRESH_SLOW);
    advance();
  end

endmodule

// pd_fe: behavioural front end for the logic bench
`timescale 1ns / 1ps

module pd_fe (
    input  logic S0,
    input  logic S1,
    input  logic S2,
    input  logic S3,
    input  logic S4,
    output logic CMP
);

  // Sensor, source and reference (SI units); the bench may change them between conversions.
  real c_rh   = 21.54e-12 * (1.0 + 0.0004 * 30.0);
  real c_p1   = 17.09e-12;
  real c_p2   = 17.09e-12;
  real i_ch   = 97.6e-9;
  real v_ref  = 0.9;
  real t_rise = 20.0;  // comparator delays in ns; each must be at least t_step
  real t_fall = 20.0;
  real t_step = 20.0;  // ns between updates when no switch moves

  // cmp_mode: 0 the model; 1 stuck high; 2 stuck low; 3 the model until its rise at the end of PRE, high
  // from then on; 4 the model until that rise, low from the next closing of S4 (ELIM) on.
  integer cmp_mode = 0;

  real    v_x = 0.0, v_y = 0.0;
  real    t_last = 0.0;
  logic [4:0] sw_old = 5'b11110;
  logic   cmp_ideal = 1'b0;  // V_X > V_REF, undelayed
  logic   cmp_model = 1'b0;  // after the comparator's delay
  logic   latched = 1'b0;    // modes 3 and 4: the end of PRE has been seen

  // Voltages from the charges of the nodes, for switch state sw = {S4, S3, S2, S1, S0}:
  //   Q_X = C_p1 V_X + C_RH (V_X - V_Y),   Q_Y = C_p2 V_Y + C_RH (V_Y - V_X)
  // Between switch events the charge current moves Q_X or Q_Y; at an event the charges of floating nodes
  // are kept. A crossing inside a time step is placed by linear interpolation, exact on these ramps.
  task automatic node_volts(input logic [4:0] sw, input real q_x, input real q_y, output real vx, output real vy);
    real a, b, det;
    logic gx, gy, joined;
    gx = sw[3];
    gy = sw[4];
    joined = sw[1] & sw[2];
    if ((joined && (gx || gy)) || (gx && gy)) begin
      vx = 0.0;
      vy = 0.0;
    end else if (joined) begin
      vx = (q_x + q_y) / (c_p1 + c_p2);
      vy = vx;
    end else if (gx) begin
      vx = 0.0;
      vy = q_y / (c_p2 + c_rh);
    end else if (gy) begin
      vx = q_x / (c_p1 + c_rh);
      vy = 0.0;
    end else begin
      a = c_p1 + c_rh;
      b = c_p2 + c_rh;
      det = a * b - c_rh * c_rh;
      vx = (b * q_x + c_rh * q_y) / det;
      vy = (c_rh * q_x + a * q_y) / det;
    end
  endtask

  // Advance from t_last to now with the old switches, then apply the present ones.
  task automatic update();
    real q_x, q_y, dt, vx0, vx1, t_cross, vx_new, vy_new;
    logic [4:0] sw_new;
    logic now_high;
    sw_new = {S4, S3, S2, S1, S0};
    dt = ($realtime - t_last) * 1.0e-9;
    vx0 = v_x;
    q_x = c_p1 * v_x + c_rh * (v_x - v_y);
    q_y = c_p2 * v_y + c_rh * (v_y - v_x);
    if (sw_old[0]) begin
      if (sw_old[1]) q_x = q_x + i_ch * dt;
      else if (sw_old[2]) q_y = q_y + i_ch * dt;
    end
    node_volts(sw_old, q_x, q_y, vx_new, vy_new);
    vx1 = vx_new;
    // the ramp's crossing, if any, lies inside the step
    now_high = (vx1 > v_ref);
    if (now_high != cmp_ideal) begin
      if (vx1 != vx0) t_cross = t_last + ($realtime - t_last) * (v_ref - vx0) / (vx1 - vx0);
      else t_cross = $realtime;
      set_cmp(now_high, t_cross);
    end
    // the switch event: charges kept on floating nodes
    q_x = c_p1 * vx_new + c_rh * (vx_new - vy_new);
    q_y = c_p2 * vy_new + c_rh * (vy_new - vx_new);
    node_volts(sw_new, q_x, q_y, v_x, v_y);
    now_high = (v_x > v_ref);
    if (now_high != cmp_ideal) set_cmp(now_high, $realtime);
    sw_old = sw_new;
    t_last = $realtime;
  endtask

  task automatic set_cmp(input logic high, input real t_cross);
    real d;
    cmp_ideal = high;
    d = t_cross + (high ? t_rise : t_fall) - $realtime;
    if (d < 0.0) d = 0.0;
    cmp_model <= #(d) high;
  endtask

  always @(S0 or S1 or S2 or S3 or S4) update();

  initial forever begin
    #(t_step);
    update();
  end

  // modes 3 and 4 latch at the model comparator's rise while X and Y float or charge (S3, S4 open): the end
  // of PRE, whatever S0, S1 and S2 do at the same instant
  always @(posedge cmp_model)
    if (!S3 && !S4) latched = 1'b1;

  always_comb begin
    case (cmp_mode)
      1:       CMP = 1'b1;
      2:       CMP = 1'b0;
      3:       CMP = latched ? 1'b1 : cmp_model;
      4:       CMP = (latched && S4) ? 1'b0 : cmp_model;
      default: CMP = cmp_model;
    endcase
  end

endmodule

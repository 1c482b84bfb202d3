// pd_logic_cosim: the logic for d_cosim

`timescale 1ns / 1ps

// pd_logic with COUNT read by the host 1 ns after DONE rises and held until the next read: the pins
// change once a conversion, so the counting makes no output events for d_cosim, each of which would
// cut ngspice's time step. Ports in pd_logic's order, which d_cosim follows.
module pd_logic_cosim (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CMP,
    output logic        S0,
    output logic        S1,
    output logic        S2,
    output logic        S3,
    output logic        S4,
    output logic        DONE,
    output logic        ERR,
    output logic        READY,
    output logic [11:0] COUNT
);

  logic [11:0] count_live;

  pd_logic u_logic (
      .CLK(CLK), .RST_N(RST_N), .START(START), .CMP(CMP),
      .S0(S0), .S1(S1), .S2(S2), .S3(S3), .S4(S4),
      .DONE(DONE), .ERR(ERR), .READY(READY), .COUNT(count_live)
  );

  // the host's read, after the count has settled
  always @(posedge DONE or negedge RST_N) begin
    if (!RST_N) COUNT <= '0;
    else        COUNT <= #1 count_live;
  end

endmodule

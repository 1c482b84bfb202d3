// pd_logic_gates: netlist shell for the logic bench
`timescale 1ns / 1ps
`default_nettype wire

// The synthesised netlist's module is renamed pd_logic_netlist when the gate bench is built; this shell
// takes pd_logic's place under the bench and gives the bench the phase register, which it watches to
// time its resets. The netlist keeps the register's bits as the nets phase[0] to phase[3].
module pd_logic (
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

  pd_logic_netlist gates (.CLK, .RST_N, .START, .CMP, .S0, .S1, .S2, .S3, .S4, .DONE, .ERR, .READY, .COUNT);

  // phase register, read only
  wire [3:0] phase = {gates.\phase[3] , gates.\phase[2] , gates.\phase[1] , gates.\phase[0] };

endmodule

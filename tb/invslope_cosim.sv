// invslope_cosim: the control as ngspice's d_cosim (Icarus) runs it in the full-ADC decks.
// Inputs first, then outputs, in the order of the XSPICE instance in spice/adc.spice.
// A coarse tick (10 ns): ngspice may step back by up to a few ns after a digital event, and the
// Icarus shim reports any step back longer than one tick as a time reversal.
`timescale 10ns / 10ns
module invslope_cosim (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       START,
    input  logic       MODE,
    input  logic       AZ,
    input  logic       CMP,
    output logic       S_RST,
    output logic       S_IN8,
    output logic       S_INR8,
    output logic       S_Z8,
    output logic       S_REF8,
    output logic       S_PED8,
    output logic       S_IN10,
    output logic       S_INR10,
    output logic       S_Z10,
    output logic       S_REF10,
    output logic       S_PED10,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       BUSY,
    output logic       OVR,
    output logic       UNR
);
  invslope_ctrl u_ctrl (.*);
endmodule

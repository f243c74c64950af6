// test input: the model with a statement cut short, which must not compile
`timescale 1ns/1ps

module sweptcharge_model (
    input  real  i_in,
    input  logic inj_en,
    input  real  inj_hi,
    input  real  inj_lo,
    input  real  vth,
    output real  out,
    output logic hit
);
    real charge = ;
    assign hit = out > vth;
endmodule

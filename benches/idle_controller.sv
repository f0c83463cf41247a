// Idle entry bench controller

`timescale 1ns/1ps

module idle_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic       cmp,
    input  logic       cmp2,
    output logic       smp,
    output logic       cmp_en,
    output logic [9:0] dac,
    output logic       ota_en,
    output logic       int_rst,
    output logic       phase,
    output logic       up,
    output logic       fb_on,
    output logic [9:0] code,
    output logic       done,
    output logic [3:0] mct,
    output logic [7:0] count_d,
    output logic [7:0] count_i,
    output logic       clip,
    output logic       valid
);

  controller core (.*);

  // Make the first reading the last one of the test, transition 0 inverted
  // Both deposits land 10 ns after a falling edge, so no flop samples them in the same
  // time step. The wake entry clears the reading state, so the first waits for ota_en.
  // The cycle count jumps to the last cycle in the first phi1, so the controller
  // publishes the pair and enters its idle state one integration cycle later.
  initial begin
    @(posedge ota_en);
    repeat (16) @(negedge clk);
    #10;
    core.index_q    = 4'd0;
    core.inverted_q = 1'b1;
    @(negedge int_rst);
    @(negedge clk);
    #10;
    core.step_q = 7'd127;
  end

endmodule

`timescale 1ns / 1fs

// testbench top: the instants of the lane's schedule are whole femtoseconds
module logic_top (
    input  logic        clk_word,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  din,
    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [2:0]  code,
    output logic [4:0]  band,
    output logic [2:0]  icp,
    output logic [1:0]  hold,
    output logic        enable,
    output logic        fup,
    output logic        fdn,
    output logic        div_reset,
    output logic [15:0] word,
    output logic [15:0] prbs_word,
    output logic        locked,
    output logic        cal_fail);

    cdr_logic logic_core (.*);
endmodule

// Behavioural view of the 2x2 Egrix island from the channel's model, for simulation only.
`include "egrix_parameters.svh"
`timescale 1ns / 1ps

module egrix_island #(
    parameter        CORNER      = "tt",  // tt, ss_cold, ss_hot, ff_cold or ff_hot
    parameter real   THRESHOLD_E = egrix_parameters::TARGET_E  // every pixel's threshold at code 0
) (
    input  real  IN0,        // charge that has entered IN0, in electrons (holes negative)
    input  real  IN1,        // the same for pixel 1
    input  real  IN2,        // the same for pixel 2
    input  real  IN3,        // the same for pixel 3
    output logic HIT0,
    output logic HIT1,
    output logic HIT2,
    output logic HIT3,
    input  logic INJ,
    input  logic INJ_EN0,
    input  logic INJ_EN1,
    input  logic INJ_EN2,
    input  logic INJ_EN3,
    input  real  VCAL_HI,    // volts, shared by the four pixels
    input  real  VCAL_LO,    // volts, shared by the four pixels
    input  logic TRIM0_0,
    input  logic TRIM1_0,
    input  logic TRIM2_0,
    input  logic TRIM3_0,
    input  logic TRIM_SIGN_0,
    input  logic TRIM0_1,
    input  logic TRIM1_1,
    input  logic TRIM2_1,
    input  logic TRIM3_1,
    input  logic TRIM_SIGN_1,
    input  logic TRIM0_2,
    input  logic TRIM1_2,
    input  logic TRIM2_2,
    input  logic TRIM3_2,
    input  logic TRIM_SIGN_2,
    input  logic TRIM0_3,
    input  logic TRIM1_3,
    input  logic TRIM2_3,
    input  logic TRIM3_3,
    input  logic TRIM_SIGN_3,
    input  logic POL,        // high to collect holes, for the whole island
    input  wire  VTH,        // not modelled: the threshold at code 0 is THRESHOLD_E
    input  wire  VREF_KRUM,  // not modelled: the model bench's reference
    input  wire  IB_PRE,     // not modelled: the model bench's bias
    input  wire  IB_KRUM,    // not modelled: the model bench's bias
    input  wire  IB_DISC,    // not modelled: the model bench's bias
    input  wire  IB_TRIM,    // not modelled: the DAC steps are those at 11 nA
    input  wire  VDD,        // not modelled
    input  wire  VSS         // not modelled
);

    // PIXELS, 0 and 1 on the top row, 2 and 3 below
    // Each is a whole channel view, because the shared bias block is not modelled.
    egrix_channel #(.CORNER(CORNER), .THRESHOLD_E(THRESHOLD_E)) pixel0 (
        .IN(IN0), .HIT(HIT0), .INJ, .INJ_EN(INJ_EN0), .VCAL_HI, .VCAL_LO,
        .TRIM0(TRIM0_0), .TRIM1(TRIM1_0), .TRIM2(TRIM2_0), .TRIM3(TRIM3_0), .TRIM_SIGN(TRIM_SIGN_0),
        .POL, .VTH, .VREF_KRUM, .IB_PRE, .IB_KRUM, .IB_DISC, .IB_TRIM, .VDD, .VSS);

    egrix_channel #(.CORNER(CORNER), .THRESHOLD_E(THRESHOLD_E)) pixel1 (
        .IN(IN1), .HIT(HIT1), .INJ, .INJ_EN(INJ_EN1), .VCAL_HI, .VCAL_LO,
        .TRIM0(TRIM0_1), .TRIM1(TRIM1_1), .TRIM2(TRIM2_1), .TRIM3(TRIM3_1), .TRIM_SIGN(TRIM_SIGN_1),
        .POL, .VTH, .VREF_KRUM, .IB_PRE, .IB_KRUM, .IB_DISC, .IB_TRIM, .VDD, .VSS);

    egrix_channel #(.CORNER(CORNER), .THRESHOLD_E(THRESHOLD_E)) pixel2 (
        .IN(IN2), .HIT(HIT2), .INJ, .INJ_EN(INJ_EN2), .VCAL_HI, .VCAL_LO,
        .TRIM0(TRIM0_2), .TRIM1(TRIM1_2), .TRIM2(TRIM2_2), .TRIM3(TRIM3_2), .TRIM_SIGN(TRIM_SIGN_2),
        .POL, .VTH, .VREF_KRUM, .IB_PRE, .IB_KRUM, .IB_DISC, .IB_TRIM, .VDD, .VSS);

    egrix_channel #(.CORNER(CORNER), .THRESHOLD_E(THRESHOLD_E)) pixel3 (
        .IN(IN3), .HIT(HIT3), .INJ, .INJ_EN(INJ_EN3), .VCAL_HI, .VCAL_LO,
        .TRIM0(TRIM0_3), .TRIM1(TRIM1_3), .TRIM2(TRIM2_3), .TRIM3(TRIM3_3), .TRIM_SIGN(TRIM_SIGN_3),
        .POL, .VTH, .VREF_KRUM, .IB_PRE, .IB_KRUM, .IB_DISC, .IB_TRIM, .VDD, .VSS);

endmodule

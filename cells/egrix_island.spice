* the blocks' schematics, so that the island stands alone for its layout check
.include egrix_bias.spice
.include egrix_inject.spice
.include egrix_preamp.spice
.include egrix_disc.spice
.include egrix_trimdac.spice
.include egrix_pixel.spice

.subckt egrix_island IN0 IN1 IN2 IN3 HIT0 HIT1 HIT2 HIT3 INJ INJ_EN0 INJ_EN1 INJ_EN2 INJ_EN3 VCAL_HI VCAL_LO
+ TRIM0_0 TRIM1_0 TRIM2_0 TRIM3_0 TRIM_SIGN_0
+ TRIM0_1 TRIM1_1 TRIM2_1 TRIM3_1 TRIM_SIGN_1
+ TRIM0_2 TRIM1_2 TRIM2_2 TRIM3_2 TRIM_SIGN_2
+ TRIM0_3 TRIM1_3 TRIM2_3 TRIM3_3 TRIM_SIGN_3
+ POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS

* SHARED BIAS
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS egrix_bias

* PIXELS, 0 and 1 on the top row, 2 and 3 below
Xpixel0 IN0 HIT0 INJ INJ_EN0 VCAL_HI VCAL_LO TRIM0_0 TRIM1_0 TRIM2_0 TRIM3_0 TRIM_SIGN_0
+ POL VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT0 TRIM_A0 TRIM_B0 VDD VSS egrix_pixel
Xpixel1 IN1 HIT1 INJ INJ_EN1 VCAL_HI VCAL_LO TRIM0_1 TRIM1_1 TRIM2_1 TRIM3_1 TRIM_SIGN_1
+ POL VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT1 TRIM_A1 TRIM_B1 VDD VSS egrix_pixel
Xpixel2 IN2 HIT2 INJ INJ_EN2 VCAL_HI VCAL_LO TRIM0_2 TRIM1_2 TRIM2_2 TRIM3_2 TRIM_SIGN_2
+ POL VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT2 TRIM_A2 TRIM_B2 VDD VSS egrix_pixel
Xpixel3 IN3 HIT3 INJ INJ_EN3 VCAL_HI VCAL_LO TRIM0_3 TRIM1_3 TRIM2_3 TRIM3_3 TRIM_SIGN_3
+ POL VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT3 TRIM_A3 TRIM_B3 VDD VSS egrix_pixel
.ends egrix_island

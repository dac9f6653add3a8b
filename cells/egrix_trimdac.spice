.subckt egrix_trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN NB_TRIM VCAS TRIM_A TRIM_B VDD VSS

* SIGN COMPLEMENT
XINVN SIGN_N TRIM_SIGN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP SIGN_N TRIM_SIGN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING
* A set sign takes the current from the diode side TRIM_B and raises the threshold. The
* switches meet at STEER, which the cascode XC holds apart from SUM and the set bits, so
* TRIM_A and TRIM_B each see one small node at every code.
XSB TRIM_B TRIM_SIGN STEER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA TRIM_A SIGN_N STEER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, TRIM_A is the fast node

* CASCODE, gate on VCAS (the channel's VTH, 0.70 to 0.76 V over the codes at ss_cold and ff_hot, make headroom)
XC STEER VCAS SUM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0, 1 UNIT
XS0 SUM TRIM0 BIT0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0_1 BIT0 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the NB_TRIM diode; 8 um2, 4.7 % rms a unit at tt (model bench)

* BIT 1, 2 UNITS
XS1 SUM TRIM1 BIT1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1_1 BIT1 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_2 BIT1 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 2, 4 UNITS
XS2 SUM TRIM2 BIT2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2_1 BIT2 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 BIT2 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 BIT2 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_4 BIT2 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 3, 8 UNITS
XS3 SUM TRIM3 BIT3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3_1 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_8 BIT3 NB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends

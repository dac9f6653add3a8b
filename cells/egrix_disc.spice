.subckt egrix_disc OUT VTH TRIM_A TRIM_B NB_DISC HIT VDD VSS

* INPUT PAIR
XM1 TRIM_A OUT TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, weak inversion at 0.3 uA
XM2 TRIM_B VTH TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL, 12 BIAS UNITS
XT1 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the 50 nA diode
XT2 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT10 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT11 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT12 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS LOADS
* TRIM_B is the diode and TRIM_A the mirror output that carries the difference current.
* TRIM_A does not rail at idle because XNCLAMP holds it one Vgs above HIT.
XLB TRIM_B TRIM_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, long so its gm and offset stay low
XLA TRIM_A TRIM_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS BIAS
XNB PBIAS NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit, 50 nA
XPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
* The clamp carries the idle difference current into HIT and turns off where the pair balances,
* which keeps the output devices out of the trip point. Its loop through HIT is negative.
XNCLAMP TRIM_A TRIM_A HIT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, its gate charge sets the delay
XNO HIT TRIM_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks 0.33 uA at idle at tt, the pull-ups and the clamp
XPU1 HIT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 54 nA each at tt
XPU2 HIT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU3 HIT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU4 HIT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRING
Cwire_trim_a TRIM_A VSS 0.3f $ wire estimate
Cwire_trim_b TRIM_B VSS 0.5f $ wire estimate

.ends

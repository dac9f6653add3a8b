.subckt egrix_preamp IN OUT FB BO BI LO LI CAL VREF_KRUM NB_KRUM NB_LOAD PB_KRUM POL VDD VSS

* INPUT AND REGULATED CASCODE
XMinput input_drain IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 3.1 uA at the edge of weak inversion, 70 uS at tt
XMcascode OUT BI input_drain VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; narrow to keep OUT light (67.1 deg of CSA phase margin at ff_hot extracted), wide enough to lower BO
XMbooster BO input_drain VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low input drain, so BO leaves its load 57 mV above Vdsat at ss_cold, with 54 deg of booster phase margin at ff_cold extracted
XMbooster_load BO PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT LOAD
XMload1 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 25 units of 125 nA, long for a low gm
XMload2 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload3 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload4 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload5 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload6 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload7 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload8 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload9 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload10 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload11 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload12 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload13 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload14 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload15 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload16 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload17 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload18 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload19 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload20 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload21 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload22 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload23 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload24 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload25 OUT PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOAD BIAS
* PB_LOAD stays inside the pixel and the island shares only NB_LOAD. An overload takes the load
* units out of saturation and their gates draw charge from PB_LOAD, which on a shared line
* reached the neighbours' loads.
XMload_diode PB_LOAD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the load unit, drawn in the sheet
XMload_sink PB_LOAD NB_LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the NB_LOAD diode, 1.8% short at ss_cold where its Vds falls to 0.28 V
XCload VDD PB_LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.0 pF at tt

* CAPACITORS
XCf IN FB sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 ; 7.0 fF at tt, larger for the return's damping, as far as ToT at ss_cold allows
XCinj IN CAL sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* KRUMMENACHER FEEDBACK
XM1 IN VREF_KRUM tail VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 LO FB tail VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cascode's gate is on NB_KRUM, so it costs no current, and the tail node carries its small
* drain in place of the upper tail device's.
XMtail_cascode tail NB_KRUM tail_cascode VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; six fingers, wide for a low Vgs, so the tail source below keeps its Vds
XMtail1 tail_cascode NB_KRUM tail_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one NB_KRUM unit is two in series, wide for the ratio to LO's quarter stacks
XMtail2 tail_stack NB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLOW LEAKAGE LOOP
* LO's load is three stacks of a quarter of the tail. Two always drive LO, so M1 idles at half the
* tail with electrons, whose discharge is M1's idle current. POL adds the third, so with holes M1
* idles at a quarter while the discharge is three quarters: the parallel noise of half the
* current for 1.5 times the return. A smaller share would multiply the ratio error of load and
* tail into the baseline further, by 1/p.
XMlo_a1 LO PB_KRUM lo_a1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a copy of one generator stack, four in series
XMlo_a2 lo_a1 PB_KRUM lo_a2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_a3 lo_a2 PB_KRUM lo_a3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_a4 lo_a3 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_b1 LO PB_KRUM lo_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_b2 lo_b1 PB_KRUM lo_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_b3 lo_b2 PB_KRUM lo_b3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_b4 lo_b3 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_c1 lo_c0 PB_KRUM lo_c1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_c2 lo_c1 PB_KRUM lo_c2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_c3 lo_c2 PB_KRUM lo_c3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_c4 lo_c3 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSlo LO POL lo_c0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on with holes, and with electrons its gate sits below LO
* M_N is one long device because a series stack adds channel noise above 1 MHz, where its inner nodes are shorted by gate capacitance.
XMN IN LI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XClp1 VDD LO VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; C_LP, 3.6 pF with XClp2 at tt
XClp2 VDD LO VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends egrix_preamp


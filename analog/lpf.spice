.subckt lpf vctrl vss hold

* HOLD SWITCH
* While hold is asserted the pump's hold buffer parks vctrl at vmid, and this switch across the zero
* resistor brings C1 there too. Without it C1 trails vctrl with R C1 near 0.7 us and is up to 0.2 V short
* at the end of the bias wait. An lvt NMOS alone serves, because vctrl is at or below vmid during hold.
* With hold low it is off with both ends near vctrl, so only its junctions load the filter.
xsw vctrl hold nz vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 0.6 kOhm at vmid at ss_cold

* ZERO RESISTOR
* 46.5 um of 1.41 um high-resistance poly gives 11 kOhm at typical and tracks the V-to-I's resistor
xrz vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=46.5

* C1, 33 UNITS OF 30 X 30 UM
* 33 units of 1.82 pF give 60 pF, C1/C2 = 25 places the zero and pole a factor of five from crossover
xc1_0 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_26 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40 ; 2.4 pF ripple pole

.ends lpf

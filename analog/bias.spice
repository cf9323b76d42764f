.subckt bias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid

* CONTROL INVERTERS
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv_fast_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinv_fast_n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* BETA MULTIPLIER
* About 10 uA a branch at typical, set by the high-resistance poly degeneration.
xmn1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; long and narrow for about 0.2 V across the resistor
xmn2 core_p core_n degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; K = 4
xrcore degen vss vss sky130_fd_pr__res_high_po w=1.41 l=74.6 ; 17.5 kOhm, length trimmed for 1.5 uA at the consumer copy
xmp1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 as=5.8 ad=5.8 ps=51.6 pd=51.6 ; 1 um fingers so that 3 of 20 give the LSB ratio
xmp2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 as=5.8 ad=5.8 ps=51.6 pd=51.6

* START-UP
* kick is charged from core_p through a PMOS gated by core_n, so it is high only while core_p
* sits above core_n by a threshold, which happens in the zero-current state and never in operation
* (core_p is below core_n there). No current flows once the core has started.
xstart_sense_p kick core_n core_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart_sense_n kick core_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstart core_p kick start_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstart_en start_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; no path while disabled, when kick is high

* DISABLE
xoff_core_p core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_core_n core_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* IBASE REFERENCE
xmp_ibase ibase_ref core_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 as=5.8 ad=5.8 ps=51.6 pd=51.6
xmn_ibase ibase_ref ibase_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; reference unit

* ILSB SINK
* 3/20 of the core current into an NMOS unit pair on vcasn, copied once into the PMOS reference
xmp_sink sink_top core_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3 as=0.87 ad=0.87 ps=7.74 pd=7.74
xmn_sink_cas sink_top vcasn_ref sink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_sink sink_mid sink_top vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_lsb_cas ilsb_ref vcasn_ref lsb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_lsb lsb_mid sink_top vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ILSB REFERENCE
* Reference unit pair, diode taken from the cascode drain
xmp_lsb lsb_src ilsb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp_lsb_cas ilsb_ref vcasp_ref lsb_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CASCODE GATES
* About 5 uA diodes, lengths set for about 0.25 V across the unit mirrors at typical
xmp_vcasn vcasn_ref core_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=10 as=2.9 ad=2.9 ps=25.8 pd=25.8
xmn_vcasn vcasn_ref vcasn_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_vcasp vcasp_ref ibase_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp_vcasp vcasp_ref vcasp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* FILTERS
* Each line is an RC near 92 kHz at typical, with a transmission gate across the resistor
* while fast is high. The capacitors are kept small and the resistors large because the
* reference current alone must slew each line from its rail within the fast window.
xr_ilsb ilsb_ref ilsb_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=647
xc_ilsb ilsb_p vdd sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 ; 0.35 pF, slewed by 1.5 uA
xsw_ilsb_n ilsb_p fast ilsb_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_ilsb_p ilsb_p fastb ilsb_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_ilsb ilsb_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_ibase ibase_ref ibase_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=113.6
xc_ibase ibase_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, the ring's current noise matters most
xsw_ibase_n ibase_n fast ibase_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_ibase_p ibase_n fastb ibase_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_ibase ibase_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_vcasp vcasp_ref vcasp vss sky130_fd_pr__res_xhigh_po w=0.35 l=454
xc_vcasp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xsw_vcasp_n vcasp fast vcasp_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_vcasp_p vcasp fastb vcasp_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_vcasp vcasp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_vcasn vcasn_ref vcasn vss sky130_fd_pr__res_xhigh_po w=0.35 l=454
xc_vcasn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xsw_vcasn_n vcasn fast vcasn_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_vcasn_p vcasn fastb vcasn_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_vcasn vcasn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* VMID DIVIDER
* 17:19 split of about 1 MOhm, 1.8 uA
xmp_mid mid_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xr_mid_top mid_top vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=167
xr_mid_bot vmid vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=150

.ends bias

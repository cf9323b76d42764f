.subckt bias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid

* CONTROL INVERTERS
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv_fast_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinv_fast_n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* CORE
* xm2 holds the resistor at the gate-source voltage of xm1, so the core current is Vgs/R. xm1 runs near
* the current density at which its Vgs does not move with temperature, and xhigh_po barely moves either,
* so the current is flat from -40 to 125 C. Its process spread is that of the resistor.
xm1 core_b core_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=2 as=0.32 ad=0.32 ps=2.78 pd=2.78 ; 6 uA, close to the zero-drift density
xm2 core_p core_b core_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; lvt keeps core_b 0.2 V below vdd at ss and 1.71 V
xrcore core_a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=41 ; about 123 kOhm, 6 uA at 0.74 V
* The PMOS mirrors are 1.5 uA fingers of one size, w=2 l=2, each copy one multi-finger device. Copies with
* 1 um fingers fell into other model bins as the finger count changed, so their currents did not scale.
xm3 core_p core_p vdd_core vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; lvt, so core_p leaves xm2 0.25 V of drain headroom
xm4 core_b core_p vdd_core vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32

* START-UP
* kick is pulled up weakly and pulled down by xsu_sense once core_a passes a threshold, so it sits at
* the rail in the zero-current state and at ground in operation. Every start-up device has its source
* on a rail, so none relies on a threshold that body effect raises. xsu_pull is kept weak, because a
* strong pull drags core_p down to core_a and holds the core in a second, stuck state.
xsu_up kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; about 0.5 uA, only while enabled
xsu_sense kick core_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; lvt, fully on at core_a = 0.74 V at ss and -40 C
xsu_pull core_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; at most a few uA
xsu_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* DISABLE
xsw_core vdd_core enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; stops the lvt units' 250 nA of leakage at ff and 125 C
xoff_core_p core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_core_b core_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* IBASE REFERENCE
* Twelve PMOS fingers, so the V-to-I's base fingers copy 18 uA at a 1:1 ratio
xmp_ibase ibase_ref core_p vdd_core vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=12 as=6.96 ad=6.96 ps=54.96 pd=54.96
xmn_ibase ibase_ref ibase_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; reference unit, 18 uA, long lvt for low flicker noise

* ILSB SINK
* One unit's 1.5 uA into an NMOS unit pair on vcasn, copied once into the PMOS reference
xmp_sink0 sink_top core_p vdd_core vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn_sink_cas sink_top vcasn_ref sink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_sink sink_mid sink_top vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_lsb_cas ilsb_ref vcasn_ref lsb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn_lsb lsb_mid sink_top vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ILSB REFERENCE
* Reference unit pair, diode taken from the cascode drain
xmp_lsb lsb_src ilsb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmp_lsb_cas ilsb_ref vcasp_ref lsb_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ILSB FAST BOOST
* While fast is high, four more unit pairs run beside the reference at its own current density, so the
* line slews 7.5 uA into the pump's mirror gates and ends the fast window at its final voltage. With 1.5 uA
* alone the line was about 0.27 V high when fast fell, and through the filter's resistor and those gates
* it then settled with a time constant near 6 us, well past the hold release.
xmn_lsbf_sw lsbf_s fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, so its drop barely moves the sink units' current
xmn_lsbf lsbf_m sink_top lsbf_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 as=0.58 ad=0.87 ps=5.16 pd=7.74 ; four sink units
xmn_lsbf_cas lsbf_d vcasn_ref lsbf_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 as=0.58 ad=0.87 ps=5.16 pd=7.74
xsw_lsbf lsbf_d fast ilsb_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; diode link, carries no current once settled
xmp_lsbf_cas lsbf_d vcasp_ref lsbf_src vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 as=1.16 ad=1.74 ps=9.16 pd=13.74
xmp_lsbf lsbf_src ilsb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 as=1.16 ad=1.74 ps=9.16 pd=13.74 ; four reference units

* CASCODE GATES
* Lengths set for about 0.25 V across the unit mirrors at typical
xmp_vcasn vcasn_ref core_p vdd_core vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=3 as=1.74 ad=1.74 ps=13.74 pd=13.74
xmn_vcasn vcasn_ref vcasn_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 4.5 uA
xmn_vcasp vcasp_ref ibase_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; a copy of the reference unit, 18 uA
xmp_vcasp vcasp_ref vcasp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16 ; two fingers, so that each carries 9 uA

* FILTERS
* Each line is an RC near 92 kHz at typical, with a transmission gate across the resistor
* while fast is high. The base-current line is near 47 kHz instead, because its noise reaches
* the ring. The capacitors are kept small and the resistors large because the reference
* current alone must slew each line from its rail within the fast window.
* The off switches are long, because the leakage of a short one shifts a line by tens of
* millivolts through its megohm resistor when hot.
xr_ilsb ilsb_ref ilsb_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=647
xc_ilsb ilsb_p vdd sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 ; 0.35 pF, slewed by 1.5 uA
xsw_ilsb_n ilsb_p fast ilsb_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_ilsb_p ilsb_p fastb ilsb_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_ilsb ilsb_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_ibase ibase_ref ibase_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=227.2 ; about 1.3 MOhm
xc_ibase ibase_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, the ring's current noise matters most
xsw_ibase_n ibase_n fast ibase_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; lvt, a standard switch is nearly off at 0.75 V at ss and -40 C
xsw_ibase_p ibase_n fastb ibase_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; both wide, to slew the 23 base units' gates in the fast window
xoff_ibase ibase_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_vcasp vcasp_ref vcasp vss sky130_fd_pr__res_xhigh_po w=0.35 l=454
xc_vcasp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xsw_vcasp_n vcasp fast vcasp_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsw_vcasp_p vcasp fastb vcasp_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_vcasp vcasp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

xr_vcasn vcasn_ref vcasn vss sky130_fd_pr__res_xhigh_po w=0.35 l=454
xc_vcasn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xsw_vcasn_n vcasn fast vcasn_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_vcasn_p vcasn fastb vcasn_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_vcasn vcasn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* VMID DIVIDER
* 17:19 split of about 1 MOhm, 1.8 uA
xmp_mid mid_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; l=0.15 leaked 224 nA at ff and 125 C
xr_mid_top mid_top vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=167
xr_mid_bot vmid vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=150

.ends bias

.subckt vtoi vdd vss vdd_osc vctrl ibase_n vbp vbn

* BASE CURRENT
* 16 fingers of the base unit on the regulator's filtered line, about 280 uA at typical. Long lvt fingers keep
* the flicker noise of this current small, since it reaches every starving device.
xbase drain ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28 ; lvt fingers of w=2 l=4, the bias's reference unit

* V-TO-I
* The source follower's threshold falls with temperature, which adds current when hot.
xvi drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=2 as=37.12 ad=37.12 ps=257.16 pd=257.16 ; two fingers
xrvi0 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.45 ; R_vi about 1 kOhm, so the bands reach 1.05 GHz at ss and 125 C
xrvi1 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.45

* CLAMP
* The cascode's gate is the regulated supply, so its source sits near 0.75 V at every corner, and above that
* vctrl pushes xvi into triode and the current stops rising. It also holds the sinks' drains still when vdd
* moves.
xcas vbp_vdd vdd_osc drain vss sky130_fd_pr__nfet_01v8_lvt w=512 l=0.5 nf=8 as=148.48 ad=148.48 ps=1028.64 pd=1028.64 ; wide, for headroom under vbp_vdd

* MIRRORS ON VDD
* The current is collected on vdd, where the follower and the clamp have the headroom they need, and handed
* down to the NMOS gate line vbn. The copy is cascoded from a diode on a clean unit current, so vdd's ripple
* reaches vbn only through the copy's small output conductance. Length 1 rather than 0.5 cut that path by
* half, and the cascode bias diode is narrow so the copy keeps about 0.35 V across it.
xdiodep vbp_vdd vbp_vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=8 as=74.24 ad=74.24 ps=516.64 pd=516.64
xcopyp copy_d vbp_vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=16 as=148.48 ad=148.48 ps=1033.28 pd=1033.28 ; twice the diode
xcopyc vbn vcasc copy_d vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=16 as=148.48 ad=148.48 ps=1033.28 pd=1033.28
xcb_n vcasc ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one base unit
xcb_p vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; strongly inverted, about 1.2 V below vdd
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; 0.8 of xns in the ring

* MIRROR ON VDD_OSC
* The PMOS starving gates are referred to the regulated supply, so the ring's PMOS current does not follow vdd.
* Its diode carries half of vbn's current, as the first ring's vbp diode did.
xcopyn vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; half of xdioden
xdiodeo vbp vbp vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=2 as=18.56 ad=18.56 ps=129.16 pd=129.16 ; 0.4 of xps in the ring

.ends vtoi


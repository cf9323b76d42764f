.subckt vtoi vss vdd_osc vctrl ibase_n vbp vbn

* BASE CURRENT
* 16 fingers of the base unit on the regulator's filtered line, about 280 uA at typical. Long lvt fingers keep
* the flicker noise of this current small, since it reaches every starving device.
xbase col ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28 ; lvt fingers of w=2 l=4, the bias's reference unit

* V-TO-I
* The source follower's threshold falls with temperature, which adds current when hot.
xvi col vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=2 as=37.12 ad=37.12 ps=257.16 pd=257.16 ; two fingers
xrvi0 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.45 ; R_vi about 1 kOhm, so the bands reach 1.05 GHz at ss and 125 C
xrvi1 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.45

* COLLECTOR AND CLAMP
* Every mirror sits on the regulated supply, so a ripple on vdd reaches the ring only through the regulator.
* The collector diode is wide, so its gate sits about 0.7 V above ground at typical and 0.6 V at ss and -40 C,
* which leaves xvi saturated up to vctrl = 1.2 V. Above that xvi runs into triode against the collector and
* the current stops rising: the clamp, 0.57 to 0.77 V on R_vi at vctrl = 1.8 V over the five corners.
xdiodep col col vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=16 as=148.48 ad=148.48 ps=1033.28 pd=1033.28 ; weak inversion, for headroom
xcopyp vbn col vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=1024 l=1 nf=32 as=296.96 ad=296.96 ps=2066.56 pd=2066.56 ; twice the diode
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; 0.8 of xns in the ring

* PMOS GATE LINE
* The PMOS starving gates get a diode of the ring's own length, so their current tracks the NMOS side's.
* It carries half of vbn's current, as the first ring's vbp diode did.
xcopyn vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; half of xdioden
xdiodeo vbp vbp vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=2 as=18.56 ad=18.56 ps=129.16 pd=129.16 ; 0.4 of xps in the ring

.ends vtoi

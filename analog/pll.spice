.subckt pll vdd vss ref en fast hold trim3 trim2 trim1 trim0 band2 band1 band0 mode1 mode0 clk_out fb near

* BIAS
xbias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid bias

* PHASE DETECTOR AND PUMP
xpfd vdd vss ref fb up upb dn dnb pfd
xcpump vdd vss up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
xlpf vctrl vss hold lpf

* LOCK DETECTOR
xlockdet vdd vss up dn near lockdet

* OSCILLATOR
* The ring, its PMOS starving mirror and the prescaler run from the regulated vdd_osc.
xvreg vdd vss en fast hold ibase_n ibase_f vdd_osc vreg
xvtoi vss vdd_osc vctrl ibase_f vbp vbn vtoi
xring vdd_osc vss vbp vbn band2 band1 band0 osc ring
xoutbuf vdd vdd_osc vss osc clk_out outbuf

* DIVIDER
xprescaler vdd vdd_osc vss osc div2 prescaler
xcounter vdd vss div2 mode1 mode0 fb counter

* WIRE LOADS
* Estimates for a compact macro of about 250 x 300 um: 0.2 fF/um of minimum-width metal. The ring is
* drawn, and its extracted view carries its own wiring, vbp and vbn inside it among them.
cw_osc osc vss 12f
cw_div2 div2 vss 6f
cw_fb fb vss 10f
cw_near near vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl vctrl vss 30f
cw_ilsb ilsb_p vss 30f
cw_ibase ibase_n vss 30f
cw_ibase_f ibase_f vss 30f
cw_vdd_osc vdd_osc vss 50f
cw_vcasp vcasp vss 30f
cw_vcasn vcasn vss 30f
cw_vmid vmid vss 20f

.ends pll

* bias output currents and vmid against the supply, typical figures at the corner's own supply
.param vload={vdd/2}

* SUPPLY
vsupply vdd 0 {vdd}
vsense vdd vdd_bias 0
ren vdd en 1k
vfast fast 0 0

* BIAS
xbias vdd_bias 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

* CONSUMER COPIES
vload load 0 {vload}
xlsb src_lsb ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlsb_cas drain_lsb vcasp src_lsb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlsb drain_lsb load 0
xbase drain_base ibase_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vbase load drain_base 0

* NMOS UNIT PAIR ON VCASN, FED FROM AN ILSB COPY
xlsb2 src_lsb2 ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlsb2_cas gate_n vcasp src_lsb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode_cas gate_n vcasn mid_diode 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode mid_diode gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcopy_cas drain_n vcasn mid_copy 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcopy mid_copy gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
vnmos load drain_n 0

* DISABLED BIAS
vsense_off vdd vdd_off 0
xbias_off vdd_off 0 0 0 ilsb_off ibase_off vcasp_off vcasn_off vmid_off bias

.csparam vdd_corner={vdd}
.dc vsupply 1.71 1.89 0.09

.control
run
meas dc ilsb_lo find i(vlsb) at=1.71
meas dc ilsb_typ find i(vlsb) at=$&vdd_corner
meas dc ilsb_hi find i(vlsb) at=1.89
meas dc ibase_lo find i(vbase) at=1.71
meas dc ibase_typ find i(vbase) at=$&vdd_corner
meas dc ibase_hi find i(vbase) at=1.89
meas dc inmos_typ find i(vnmos) at=$&vdd_corner
meas dc vmid_lo find v(vmid) at=1.71
meas dc vmid_typ find v(vmid) at=$&vdd_corner
meas dc vmid_hi find v(vmid) at=1.89
meas dc idd_typ find i(vsense) at=$&vdd_corner
meas dc idd_off find i(vsense_off) at=$&vdd_corner
meas dc src_lsb_typ find v(src_lsb) at=$&vdd_corner
meas dc mid_copy_typ find v(mid_copy) at=$&vdd_corner
let ilsb_ua = ilsb_typ*1e6
let ibase_ua = ibase_typ*1e6
let inmos_ua = inmos_typ*1e6
let ilsb_supply_pct = 100*(ilsb_hi-ilsb_lo)/ilsb_typ
let ibase_supply_pct = 100*(ibase_hi-ibase_lo)/ibase_typ
let vmid_v = vmid_typ
let vmid_err_mv = 1000*max(abs(vmid_lo-1.71*0.85/1.8), max(abs(vmid_typ-vdd_corner*0.85/1.8), abs(vmid_hi-1.89*0.85/1.8)))
let idd_ua = idd_typ*1e6
let power_uw = idd_typ*vdd_corner*1e6
let idd_off_na = idd_off*1e9
let vds_p_mv = 1000*(vdd_corner-src_lsb_typ)
let vds_n_mv = 1000*mid_copy_typ
echo "ilsb_ua = $&ilsb_ua"
echo "ibase_ua = $&ibase_ua"
echo "inmos_ua = $&inmos_ua"
echo "ilsb_supply_pct = $&ilsb_supply_pct"
echo "ibase_supply_pct = $&ibase_supply_pct"
echo "vmid_v = $&vmid_v"
echo "vmid_err_mv = $&vmid_err_mv"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
echo "idd_off_na = $&idd_off_na"
echo "vds_p_mv = $&vds_p_mv"
echo "vds_n_mv = $&vds_n_mv"
.endc
.end

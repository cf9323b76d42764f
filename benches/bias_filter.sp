* bias output filter corners, one injected line per bias copy

* SUPPLY
vsupply vdd 0 {vdd}
ren vdd en 1k
vfast fast 0 0

* BIASES, ONE TEST CURRENT EACH
xbias_lsb vdd 0 en fast ilsb_1 ibase_1 vcasp_1 vcasn_1 vmid_1 bias
xbias_base vdd 0 en fast ilsb_2 ibase_2 vcasp_2 vcasn_2 vmid_2 bias
xbias_casp vdd 0 en fast ilsb_3 ibase_3 vcasp_3 vcasn_3 vmid_3 bias
xbias_casn vdd 0 en fast ilsb_4 ibase_4 vcasp_4 vcasn_4 vmid_4 bias
iac_lsb 0 ilsb_1 dc 0 ac 1
iac_base 0 ibase_2 dc 0 ac 1
iac_casp 0 vcasp_3 dc 0 ac 1
iac_casn 0 vcasn_4 dc 0 ac 1

.ac dec 40 100 100meg

.control
run
meas ac z_lsb find vdb(ilsb_1) at=100
meas ac z_base find vdb(ibase_2) at=100
meas ac z_casp find vdb(vcasp_3) at=100
meas ac z_casn find vdb(vcasn_4) at=100
let edge_lsb = z_lsb-3
let edge_base = z_base-3
let edge_casp = z_casp-3
let edge_casn = z_casn-3
meas ac f_lsb when vdb(ilsb_1)=$&edge_lsb fall=1
meas ac f_base when vdb(ibase_2)=$&edge_base fall=1
meas ac f_casp when vdb(vcasp_3)=$&edge_casp fall=1
meas ac f_casn when vdb(vcasn_4)=$&edge_casn fall=1
let ilsb_fc_khz = f_lsb/1000
let ibase_fc_khz = f_base/1000
let vcasp_fc_khz = f_casp/1000
let vcasn_fc_khz = f_casn/1000
let fc_max_khz = max(max(ilsb_fc_khz, ibase_fc_khz), max(vcasp_fc_khz, vcasn_fc_khz))
echo "ilsb_fc_khz = $&ilsb_fc_khz"
echo "ibase_fc_khz = $&ibase_fc_khz"
echo "vcasp_fc_khz = $&vcasp_fc_khz"
echo "vcasn_fc_khz = $&vcasn_fc_khz"
echo "fc_max_khz = $&fc_max_khz"
.endc
.end

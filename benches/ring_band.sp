* ring and vtoi at one band and one control voltage

.param band=0 vctrl_v=0.85
.option method=trap

* SUPPLIES AND CONTROLS
vring vdd_ring 0 {vdd}
vvtoi vdd_vtoi 0 {vdd}
vload vdd_load 0 {vdd} ; load gates and bias stand-in, outside ring_ua
vctrl vctrl 0 {vctrl_v}
vband2 band2 0 {vdd*floor(band/4)}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vhalf half 0 {vdd/2}

* BIAS STAND-IN
* An ideal 10 uA into a diode-connected copy of the bias's ibase_n unit.
ibase vdd_load ibase_n 10u
xbase ibase_n ibase_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* DEVICES UNDER TEST
xvtoi vdd_vtoi 0 vctrl ibase_n vbp vbn vtoi
xring vdd_ring 0 vbp vbn band2 band1 band0 out ring

* LOAD
* 10 fF of wire plus the prescaler's and the output buffer's first gates, each a minimum inverter.
cwire out 0 10f
xlp1 out1 out vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln1 out1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlp2 out2 out vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xln2 out2 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* START-UP
.ic v(xring.n1)=0

.tran 5p 75n 0 10p

.control
run

* 20 rising edges of out, counted from 15 ns so that start-up has settled
let t_first = 0
let t_last = 0
meas tran t_first when v(out)=v(half) rise=1 td=15n
meas tran t_last when v(out)=v(half) rise=21 td=15n
if t_last > t_first
  let freq_ghz = 20 / (t_last - t_first) / 1e9
  let i_ring = 0
  let i_vtoi = 0
  meas tran i_ring avg i(vring) from=$&t_first to=$&t_last
  meas tran i_vtoi avg i(vvtoi) from=$&t_first to=$&t_last
  let ring_ua = -1e6 * i_ring
  let vtoi_ua = -1e6 * i_vtoi
else
  let freq_ghz = 0
  let ring_ua = 0
  let vtoi_ua = 0
end
echo "freq_ghz = $&freq_ghz"
echo "ring_ua = $&ring_ua"
echo "vtoi_ua = $&vtoi_ua"
.endc

.end

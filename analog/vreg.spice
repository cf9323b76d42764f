.subckt vreg vdd vss en fast hold ibase_n ibase_f vdd_osc

* REFERENCE CURRENTS
* One bias unit copied up into a PMOS mirror that feeds the reference diode, the base-current line and the
* slow loop's replica.
xr_n r_d ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one unit of the bias's base current
xr_pd r_d r_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four fingers of w=2, the copies' finger size
xr_pv vref_d r_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28 ; four units into the reference diode
xr_pb base_d r_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28 ; four units into the base-current diode

* REFERENCE VOLTAGE
* The diode runs at the current density of the bias core's xm1, where an lvt gate-source voltage hardly moves
* with temperature, so vdd_osc (twice vref) stays within 1% over -40 to 125 C at every corner. It depends on
* the bias current only through the diode's slope, a sixth of the current's own supply sensitivity.
xr_nv vref_d vref_d vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=2 nf=8 as=2.552 ad=2.552 ps=22.24 pd=22.24 ; 8 fingers of xm1's 1.1/2, four units
xv_ra vref_d vref_t vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.85 ; trims vref to 0.73 V at typical, where the hot ring's gain is no more than 1.6 times below the cold one's in a band both pick
xv_rb vref_t vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.5

* FILTERS
* Near 10 kHz, so the bias's own supply ripple and noise stay off vdd_osc and the base current. Each filter is
* bypassed while hold is asserted, through the bias wait and the band search, so that its capacitor tracks the
* low-impedance diode until the loop closes.
xf_rv vref_t vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=280 ; about 1.6 MOhm
xf_cv vss vref vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 as=17.4 ad=17.4 ps=123.48 pd=123.48 ; gate capacitor, about 10 pF
xf_sv vref_t hold vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xf_nb base_d base_d vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four units of the V-to-I's base fingers
xf_rb base_d ibase_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=280
xf_cb vss ibase_f vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 as=17.4 ad=17.4 ps=123.48 pd=123.48
xf_sb base_d hold ibase_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TAIL CURRENT
* A mirror of its own, four units strong, so the tail's large gate charges within a few tens of ns at start.
* The tails hang on the base-current diode rather than on the bias's line, whose filter they would load and,
* as fast falls, disturb.
xtail_n t_d base_d vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four units
xtail_pd t_d t_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
xtail_pc tail t_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=96 as=55.68 ad=55.68 ps=439.68 pd=439.68 ; six times, 415 uA, for the pair's noise

* FAST AMPLIFIER
* PMOS pair in its own well with an NMOS mirror, so its output g_sh is referred to ground and a supply step
* reaches the shunt gate only through the tail's common mode. The resistor across the mirror sets a gain near
* 20, low enough that the shunt's gate pole stays above the loop's crossover.
xa_p a_d fb tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48 as=139.2 ad=139.2 ps=987.84 pd=987.84 ; weak inversion, most gm for the current
xb_p g_sh vref tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48 as=139.2 ad=139.2 ps=987.84 pd=987.84
xa_n a_d a_d vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64 ; long lvt, its flicker once set the noise
xb_n g_sh a_d vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64
xa_r a_d g_sh vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 18 kOhm

* SHUNT
* Short and narrow, so its gate loads the amplifier lightly. It sinks about 0.4 mA, the slow loop's target.
xshunt vdd_osc g_sh vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=17.4 ad=17.4 ps=126.96 pd=126.96

* SLOW LOOP
* Integrates the shunt's gate against a replica of the shunt at its target density onto the series device's
* gate, so the series current follows the load and the shunt keeps its share. The replica's voltage is
* filtered because its small device is noisy. While fast is high the tail is five times stronger, so the
* series gate slews down within the fast window. The boost's switch is on its drain: on its source, the jump
* as fast fell reached ibase_n through the boost's gate capacitance and moved the bias current by 4% for
* microseconds.
xq_p v_d r_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; one unit
xq_n v_d v_d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; a twentieth of the shunt
xq_r v_d v_t vss sky130_fd_pr__res_xhigh_po w=0.35 l=350
xq_c vss v_t vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 as=5.8 ad=5.8 ps=41.16 pd=41.16
xq_s v_d hold v_t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs_n s_t base_d vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=6 as=3.48 ad=3.48 ps=27.48 pd=27.48 ; six units
xs_b s_b base_d vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=24 as=13.92 ad=13.92 ps=109.92 pd=109.92 ; 24 more while fast is high
xs_f s_t fast s_b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xc_n c_d g_sh s_t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32
xd_n g_s v_t s_t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32
xc_p c_d c_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 as=6.96 ad=6.96 ps=51.48 pd=51.48
xd_p g_s c_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 as=6.96 ad=6.96 ps=51.48 pd=51.48
xoff g_s en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series device off while en is low

* SERIES DEVICE
* Sixteen devices of length 1.2 in place of eight of length 2: at half the overdrive the device sits inside
* saturation with 0.29 V across it at 1.71 V, and its output conductance, which with the regulator's output
* impedance sets the supply rejection above the slow loop's reach, is a third of what it was. Length 1 gave
* the same rejection but only 43 degrees of loop margin at ss_cold.
* The 100 pF gate capacitance to vdd holds the current when vdd moves faster than the slow loop.
xpass0 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass1 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass2 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass3 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass4 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass5 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass6 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass7 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass8 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass9 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass10 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass11 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass12 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass13 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass14 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029
xpass15 vdd_osc g_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=50 as=290 ad=290 ps=2029 pd=2029

* DIVIDER
* Equal halves with equal capacitors across them, so the ratio is one half at every frequency. Their time
* constant is about 30 us, so while hold is asserted a matched pair of low resistors sets the ratio, and the
* capacitors follow vdd_osc however the start disturbed them. The two switches sit at the middle node, so
* they see the same gate drive and their small on resistances match. The low resistors are high_po, which
* has no fitted voltage coefficient: a short xhigh_po's turns its resistance negative past about 40 V, and
* Newton's gmin stepping settled on such a point (vdd_osc near 0 V) at tt and at ff and 125 C.
xd_r1 vdd_osc fb vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xd_r2 fb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xd_c1 vdd_osc fb sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 ; 10 pF
xd_c2 fb vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xd_r1h vdd_osc pre1 vss sky130_fd_pr__res_high_po w=0.35 l=12 ; about 11 kOhm
xd_s1h pre1 hold fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd_s2h fb hold pre2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd_r2h pre2 vss vss sky130_fd_pr__res_high_po w=0.35 l=12

* OUTPUT CAPACITOR
* About 190 pF of gate capacitance holds vdd_osc above the loop's crossover and against the ring's edges.
xcout0 vss vdd_osc vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 as=290 ad=290 ps=2058 pd=2058
xcout1 vss vdd_osc vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 as=290 ad=290 ps=2058 pd=2058
xcout2 vss vdd_osc vss vss sky130_fd_pr__nfet_01v8 w=400 l=10 nf=40 as=116 ad=116 ps=823.2 pd=823.2

.ends vreg


.subckt pfd vdd vss ref fb up upb dn dnb

* REF INPUT BUFFER
* Minimum first inverter so ref and fb each present one small, identical gate load
XMREF1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMREF2 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMREF3 ref_clock ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives four flop gates
XMREF4 ref_clock ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four flop gates

* REF MASTER, AOI21 WITH KEEPER
* master = not(reset or (clock and master_b)), set while the clock is low, held while it is high
XMREF5 ref_master reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset pull-down, single device
XMREF6 ref_master ref_clock ref_hold_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked hold path, widened
XMREF7 ref_hold_n ref_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked hold path, widened
XMREF8 ref_set_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with every pull-up
XMREF9 ref_master ref_clock ref_set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set while the clock is low
XMREF10 ref_master ref_master_b ref_set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the set state
XMREF11 ref_master_b ref_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper inverter, minimum
XMREF12 ref_master_b ref_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper inverter, minimum

* REF SLAVE, OAI21 WITH KEEPER
* slave_b = not(master and (clock or q)), so q rises on the clock edge and falls once the master is reset
XMREF13 ref_slave_b ref_master ref_slave_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked, sets the clock-to-q delay
XMREF14 ref_slave_n ref_clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked, sets the clock-to-q delay
XMREF15 ref_slave_n ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; holds q high
XMREF16 ref_slave_b ref_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset path, single device
XMREF17 ref_slave_p ref_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q low
XMREF18 ref_slave_b ref_q ref_slave_p vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q low
XMREF19 ref_q ref_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback and reset gate only
XMREF20 ref_q ref_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; feedback and reset gate only
* The outputs get their own inverter so that the reset NAND's Miller kick on the later q never
* delays its up or dn edge, which would bend the transfer curve by about 5 ps near lock.
XMREF21 ref_q_out ref_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives both output paths
XMREF22 ref_q_out ref_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives both output paths

* REF MATCHED OUTPUTS
* The true output goes through two inverters and the complement through a pass gate and an inverter.
* Each path has one PMOS and one NMOS stage on every edge, and their strengths move apart with process
* and temperature. The widths were fitted with the pump as load at all five corners, so that up and
* upb cross within 4 ps and equal ref and fb edges leave the pump within 4 ps of phase of no net
* charge. They differ from the other output pair's because up and upb drive the lvt PMOS steering switches.
XMREF23 ref_drive ref_q_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMREF24 ref_drive ref_q_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMREF25 up ref_drive vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMREF26 up ref_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15 nf=1 ad=0.8323 as=0.8323 pd=6.32 ps=6.32
XMREF27 ref_q_out vdd ref_pass vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pass gate, always on
XMREF28 ref_q_out vss ref_pass vdd sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 nf=1 ad=0.5887 as=0.5887 pd=4.64 ps=4.64 ; pass gate, always on
XMREF29 upb ref_pass vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMREF30 upb ref_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* FB INPUT BUFFER
* Minimum first inverter so ref and fb each present one small, identical gate load
XMFB1 fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFB2 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB3 fb_clock fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives four flop gates
XMFB4 fb_clock fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four flop gates

* FB MASTER, AOI21 WITH KEEPER
* master = not(reset or (clock and master_b)), set while the clock is low, held while it is high
XMFB5 fb_master reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset pull-down, single device
XMFB6 fb_master fb_clock fb_hold_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked hold path, widened
XMFB7 fb_hold_n fb_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked hold path, widened
XMFB8 fb_set_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with every pull-up
XMFB9 fb_master fb_clock fb_set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; set while the clock is low
XMFB10 fb_master fb_master_b fb_set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the set state
XMFB11 fb_master_b fb_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper inverter, minimum
XMFB12 fb_master_b fb_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper inverter, minimum

* FB SLAVE, OAI21 WITH KEEPER
* slave_b = not(master and (clock or q)), so q rises on the clock edge and falls once the master is reset
XMFB13 fb_slave_b fb_master fb_slave_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked, sets the clock-to-q delay
XMFB14 fb_slave_n fb_clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stacked, sets the clock-to-q delay
XMFB15 fb_slave_n fb_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; holds q high
XMFB16 fb_slave_b fb_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset path, single device
XMFB17 fb_slave_p fb_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q low
XMFB18 fb_slave_b fb_q fb_slave_p vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q low
XMFB19 fb_q fb_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback and reset gate only
XMFB20 fb_q fb_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; feedback and reset gate only
* The outputs get their own inverter so that the reset NAND's Miller kick on the later q never
* delays its up or dn edge, which would bend the transfer curve by about 5 ps near lock.
XMFB21 fb_q_out fb_slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives both output paths
XMFB22 fb_q_out fb_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives both output paths

* FB MATCHED OUTPUTS
* The true output goes through two inverters and the complement through a pass gate and an inverter.
* Each path has one PMOS and one NMOS stage on every edge, and their strengths move apart with process
* and temperature. The widths were fitted with the pump as load at all five corners, so that dn and
* dnb cross within 4 ps and equal ref and fb edges leave the pump within 4 ps of phase of no net
* charge. They differ from the other output pair's because dn and dnb drive the NMOS steering switches.
XMFB23 fb_drive fb_q_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFB24 fb_drive fb_q_out vdd vdd sky130_fd_pr__pfet_01v8 w=4.22 l=0.15 nf=1 ad=1.2238 as=1.2238 pd=9.02 ps=9.02
XMFB25 dn fb_drive vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 nf=1 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
XMFB26 dn fb_drive vdd vdd sky130_fd_pr__pfet_01v8 w=4.09 l=0.15 nf=1 ad=1.1861 as=1.1861 pd=8.76 ps=8.76
XMFB27 fb_q_out vdd fb_pass vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 nf=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 ; pass gate, always on
XMFB28 fb_q_out vss fb_pass vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 ; pass gate, always on
XMFB29 dnb fb_pass vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMFB30 dnb fb_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* RESET AND
* The NAND is built as two stacks in opposite order so that ref_q and fb_q see the same delay and load.
* Its delay together with the master and slave reset sets the lock pulse to about 270 ps at typical.
XMR1 reset_b ref_q reset_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack with ref_q on top
XMR2 reset_n1 fb_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack with ref_q on top
XMR3 reset_b fb_q reset_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack with fb_q on top
XMR4 reset_n2 ref_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack with fb_q on top
XMR5 reset_b ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR6 reset_b fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR7 reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives both masters
XMR8 reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; narrow, sets the reset delay

.ends

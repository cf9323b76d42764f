.subckt cpump vdd vss up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl

* CONTROL LOGIC
* Every leg is enabled by its trim bit and by hold low. A disabled leg has its cascode gate tied to
* the rail, so the mirror device keeps its gate line and only the cascode turns off. With hold high
* every leg is off and the pump puts no current into vctrl, whatever up and dn do.
* static gates, minimum size
XLHP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLHN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim0 enable
XLT0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO0P1 nor0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO0P2 en0 hold nor0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO0N1 en0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO0N2 en0 hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLE0P enb0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE0N enb0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim1 enable
XLT1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO1P1 nor1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO1P2 en1 hold nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO1N1 en1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO1N2 en1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLE1P enb1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE1N enb1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim2 enable
XLT2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO2P1 nor2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2P2 en2 hold nor2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2N1 en2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO2N2 en2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLE2P enb2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE2N enb2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim3 enable
XLT3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO3P1 nor3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO3P2 en3 hold nor3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO3N1 en3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLO3N2 en3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLE3P enb3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE3N enb3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE GATE SWITCHES
* static, minimum size, each a gate switch to vcasp or vcasn and a clamp to the rail
* base leg
XGUbaseN gup_base holdb vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUbaseP gup_base hold vcasp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUbaseR gup_base holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDbaseN gdn_base holdb vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDbaseP gdn_base hold vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDbaseR gdn_base hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t0 leg
XGUt0N gup_t0 en0 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt0P gup_t0 enb0 vcasp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt0R gup_t0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt0N gdn_t0 en0 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt0P gdn_t0 enb0 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt0R gdn_t0 enb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t1 leg
XGUt1N gup_t1 en1 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt1P gup_t1 enb1 vcasp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt1R gup_t1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt1N gdn_t1 en1 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt1P gdn_t1 enb1 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt1R gdn_t1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t2 leg
XGUt2N gup_t2 en2 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt2P gup_t2 enb2 vcasp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt2R gup_t2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt2N gdn_t2 en2 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt2P gdn_t2 enb2 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt2R gdn_t2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t3 leg
XGUt3N gup_t3 en3 vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt3P gup_t3 enb3 vcasp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGUt3R gup_t3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt3N gdn_t3 en3 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt3P gdn_t3 enb3 vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDt3R gdn_t3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UP SOURCE
* Unit pairs copy the bias's PMOS reference exactly (mirror w=2 l=2, cascode w=2 l=0.5, 1.5 uA).
* The units of a leg are the fingers of one device, each finger the reference's size.
* base leg, 8 units
XUMbase upm_base ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XUCbase nup gup_base upm_base vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* t0 leg, 1 unit
XUMt0 upm_t0 ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUCt0 nup gup_t0 upm_t0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* t1 leg, 2 units
XUMt1 upm_t1 ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XUCt1 nup gup_t1 upm_t1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* t2 leg, 4 units
XUMt2 upm_t2 ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XUCt2 nup gup_t2 upm_t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* t3 leg, 8 units
XUMt3 upm_t3 ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XUCt3 nup gup_t3 upm_t3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* DOWN SINK
* NMOS unit pairs (mirror w=1 l=2, cascode w=1 l=0.5) whose common gate ngate is set by the replica loop.
* base leg, 8 units
XDMbase dnm_base ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XDCbase ndn gdn_base dnm_base vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* t0 leg, 1 unit
XDMt0 dnm_t0 ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDCt0 ndn gdn_t0 dnm_t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t1 leg, 2 units
XDMt1 dnm_t1 ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDCt1 ndn gdn_t1 dnm_t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* t2 leg, 4 units
XDMt2 dnm_t2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XDCt2 ndn gdn_t2 dnm_t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* t3 leg, 8 units
XDMt3 dnm_t3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XDCt3 ndn gdn_t3 dnm_t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* STEERING SWITCHES
* The two switches of a pair must match, because their threshold difference moves nup or ndn at every
* switching and so adds charge. Hence l above minimum, and lvt up switches, which stay near triode
* and leave the up cascode its 0.25 V at vctrl = 1.2 V and 1.71 V. The down width balances the
* switching charge of the up pair.
XSUV vctrl upb nup vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; up into vctrl
XSUD dummy up nup vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; up into dummy
XSDV vctrl dn ndn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; down from vctrl
XSDD dummy dnb ndn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; down from dummy

* REPLICA
* Eight always-on units each way in series, with on copies of the steering switches.
XRUM rupm ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRUC rup vcasp rupm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRSU vrep vss rup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the steering switch, same drop at trim 8
XRSD vrep vdd rdn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRDC rdn vcasn rdnm vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XRDM rdnm ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* AMPLIFIER BIAS
XBPM bpm ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one more unit copy
XBPC nbias vcasp bpm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNT ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPT ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide so the tails need little headroom
XBNL pload nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPL pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY BUFFER
* Two-stage follower that holds dummy at vctrl. It sources the down current and sinks the up current
* while the other branch is in vctrl, up to 34.5 uA either way. Its offset moves nup and ndn at every
* switching, about 3 ps of phase offset per mV, so the input pair and its loads are large.
XDBT db_tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 3 uA
XDB1 db_a dummy db_tail db_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt pair, body to source, so 1.2 V at 1.71 V fits. Large for offset, see above
XDB2 db_o vctrl db_tail db_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDB3 db_a db_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long loads for offset
XDB4 db_o db_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB5 dummy db_o vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
XDB6 dummy pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 ; 45 uA
XDBC db_o dummy sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; Miller, 0.5 pF
XDBL dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF keeps dummy still at switching

* REPLICA AMPLIFIER
* Drives ngate so that vrep follows vctrl. The replica sink is its second stage.
XRAT ra_tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 3 uA
XRA1 ra_a vrep ra_tail ra_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt pair as in the dummy buffer
XRA2 ngate vctrl ra_tail ra_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA3 ra_a ra_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA4 ngate ra_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAC ngate vrep sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; Miller, 2 pF, splits the ngate and vrep poles

* HOLD BUFFER
* Follower of vmid onto vctrl, powered only while hold is high. The filter shorts its zero resistor
* during hold, so the load is all 62 pF, and that load is the dominant pole of this current-mirror
* amplifier. A Miller-compensated follower rang into it, and with more Miller capacitance it recovered
* from slewing too slowly to settle within the bias wait at ss_cold.
* The bias comes from its own resistor, not from ilsb_p, because at power-up the bias starts with hold
* already high and ilsb_p takes about 700 ns to slew the pump's mirror gates.
* The output devices sit behind off switches when hold is low, so vctrl sees stacked off devices only.
XHBRD hb_pref hb_pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XHBRR hb_pref hb_rs vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.8 ; about 60 kOhm
XHBRS hb_rs hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference switch
XHBT hb_tail hb_pref hb_ts vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; 4 times the reference
XHBTS hb_ts holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail switch
XHB1 hb_a vctrl hb_tail hb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; lvt pair, input from 0 V, wide for gm at a low current
XHB2 hb_b vmid hb_tail hb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XHB3 hb_a hb_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; long mirrors for the output's gain
XHB4 hb_b hb_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* source side, ten times XHB3 through a PMOS mirror
* lvt, so that hb_p sits near vctrl and the mirrors' drains see about the voltages of their diodes. With
* standard PMOS the source side ran 8% short and left vctrl 6 mV low.
XHB7 hb_p hb_a vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XHB8 hb_p hb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XHB6 vctrl hb_p hb_ps vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; 40 times the tail at most, slews 62 pF
XHB6S hb_ps holdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; output switch
* sink side, ten times XHB4
XHB5 vctrl hb_b hb_ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XHB5S hb_ns hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 ; output switch
* gates held off while hold is low
XHBOA hb_a holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHBOB hb_b holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHBOP hb_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XHB6 is lvt and leaked 65 nA into vctrl at ff_hot through the off switch above it. Its source is
* therefore pulled to vss, which leaves its gate a whole supply above both its ends.
XHBOS hb_ps holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cpump

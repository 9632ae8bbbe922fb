* CML to CMOS converter
.subckt cml2cmos INP INN EN OUT VBN VDD VSS

* tail, 0.3 mA from VBN
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair
* 4 um steers 84% (ss_cold) to 92% (tt) of the tail on 0.4 V, with the on side in triode
XMA DA INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB DB INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos diode loads
* 8 um keeps the on side's drain 70 mV above the tail node at ss_cold, where the diode drops 1.24 V
XMLA DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirrors
* The pull-up takes 2.25 x the pair current against 3 x in the pull-down path, so X crosses the
* inverter's high trip point sooner on a falling OUT edge. At 1.5 x the late crossing made that
* edge follow the input swing, which rides the supply through the toggle's tails.
XMUA X DA VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMUB DC DB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos mirror, 2 x
* The pull-down path has one mirror more than the pull-up, so it gets twice the
* current, which shortens the rising OUT edge and cuts its supply sensitivity by a fifth.
XMDC DC DC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDX X DC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park X high and DC low while EN is low
* With the tail off, X is set only by leakage and OUT would rest high. DC held low keeps the 2 x
* mirror off, which otherwise drew 2.6 uA through X at ff, 1.98 V and 85 C. Each 0.5 um device adds
* about 1 fF.
XMIENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPARK X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPARKDC DC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter
* PMOS-heavy so its trip point follows VDD like the falling X node, which trims
* the rising edge's supply sensitivity at ss_cold
XMON OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads until the block is drawn
Cw_tail TAIL VSS 2f
Cw_da DA VSS 2f
Cw_db DB VSS 2f
Cw_dc DC VSS 2f
Cw_x X VSS 2f
Cw_enb ENB VSS 1f
Cw_out OUT VSS 3f
.ends cml2cmos

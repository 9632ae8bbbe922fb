* Output retiming flip-flop
.subckt retime B4 B0P B0N EN OUT VBN VDD VSS

* B4 complement
* small, since B4 only moves once in 16 B0 periods and the pair below needs no drive
XMINVP B4B B4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN B4B B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* B4 level shift, 0.2 mA from VBN
* as in mode_buf: 2 um devices steer the whole tail on rail-to-rail gates, and two load
* units in series give the 0.4 V data swing on half a latch's current
XMLT SHIFT_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLP DN B4 SHIFT_TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN DP B4B SHIFT_TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDP1 VDD MIDDP1 DPTOP VSS cml_load
XLDP2 DPTOP MIDDP2 DP VSS cml_load
XLDN1 VDD MIDDN1 DNTOP VSS cml_load
XLDN2 DNTOP MIDDN2 DN VSS cml_load

* B0 clock level shift, 0.3 mA from VBN
* the toggle's buffer: 4 um steers the tail on the 0.4 V B0 swing and adds little load to B0P/B0N,
* and the 1.33 kohm common-mode drop (one unit, then three in parallel) puts the clock at
* VDD - 0.4 V and VDD - 0.7 V, high enough for the latch tails' headroom at 1.62 V
XMCT CLOCK_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMCP KN B0P CLOCK_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN KP B0N CLOCK_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLKP CLOCK_TOP MIDKP KP VSS cml_load
XLKN CLOCK_TOP MIDKN KN VSS cml_load
XCM1 VDD MIDC1 CLOCK_TOPC VSS cml_load
XCM2 CLOCK_TOPC MIDC2 CLOCK_TOP VSS cml_load
XCM3 CLOCK_TOPC MIDC3 CLOCK_TOP VSS cml_load
XCM4 CLOCK_TOPC MIDC4 CLOCK_TOP VSS cml_load

* flip-flop on B0's falling edge
* B4 moves 0.6 to 1.3 ns after the B0 falling edge that launches it, so the master closes on the
* next falling edge, 8 input periods later. That leaves the whole B0 period less the counter's
* delay as setup time at 3 GHz, and the counter's delay as hold time at the fast corner.
XMASTER DP DN KP KN MP MN VBN VDD VSS cml_latch
XSLAVE MP MN KN KP QP QN VBN VDD VSS cml_latch

* output converter
XCONV QP QN EN OUT VBN VDD VSS cml2cmos

* estimated wire loads until the block is drawn
Cw_b4b B4B VSS 1f
Cw_shift_tail SHIFT_TAIL VSS 2f
Cw_dptop DPTOP VSS 1f
Cw_dntop DNTOP VSS 1f
Cw_dp DP VSS 3f
Cw_dn DN VSS 3f
Cw_clock_tail CLOCK_TAIL VSS 2f
Cw_kp KP VSS 5f
Cw_kn KN VSS 5f
Cw_clock_top CLOCK_TOP VSS 2f
Cw_clock_topc CLOCK_TOPC VSS 1f
* latch outputs with the latches' own 4 fF a side, as in the toggle
Cw_mp MP VSS 7f
Cw_mn MN VSS 7f
Cw_qp QP VSS 7f
Cw_qn QN VSS 7f
.ends retime

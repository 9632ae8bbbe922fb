* Output retiming behind the counter chain
.param fcp=750e6 tedge=40p

* supply, with the retiming block on its own ammeter
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5
Vretime VDD VDD_RETIME 0

* bias
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Q2 from a CML driver stage at a quarter of a 3 GHz input, CP high at the start
Vdp DPS VDD pulse(0 -0.4 {0.5/fcp} {tedge} {tedge} {0.5/fcp-tedge} {1/fcp})
Vdn DNS VDD pulse(-0.4 0 {0.5/fcp} {tedge} {tedge} {0.5/fcp-tedge} {1/fcp})
Rdp DPS DP 100
Rdn DNS DN 100
XMDT DTAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMDP CN DP DTAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDN CP DN DTAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLDP VDD MIDDP CP 0 cml_load
XLDN VDD MIDDN CN 0 cml_load

* modulus control high
Vmc MCS 0 {vdd}
Rmc MCS MC 1k

* counter chain and retiming
.include cells/toggle.spice
.include cells/async16.spice
.include cells/retime.spice
XTOGGLE CP CN B0P B0N VBN VDD 0 toggle
XCONV B0P B0N VDD B0 VBN VDD 0 cml2cmos
XCOUNT B0 MC VDD M MN B4 VDD 0 async16
XRETIME B4 B0P B0N VDD_RETIME OUT VBN VDD_RETIME 0 retime

* loads: mode buffer and a flip-flop clock pin
XMODE M MN MB VBN VDD 0 mode_buf
XLOAD OUT 0 0 0 VDD VDD QLOAD sky130_fd_sc_hd__dfxtp_1

* start with B0 low, B1 to B4 at 0, 1, 1, 1 and OUT high, so that B4 falls at the second
* B0 falling edge and rises at the tenth
.ic v(B0P)={vdd-0.4} v(B0N)={vdd} v(xtoggle.mp)={vdd} v(xtoggle.mn)={vdd-0.4}
.ic v(xcount.b1)=0 v(xcount.b1n)={vdd} v(xcount.xff1.a_1108_47)=0 v(xcount.xff1.a_1283_21)={vdd} v(xcount.xff1.a_1847_47)=0 v(xcount.xff1.a_761_289)=0 v(xcount.xff1.a_543_47)={vdd}
.ic v(xcount.b2)={vdd} v(xcount.b2n)=0 v(xcount.xff2.a_1108_47)={vdd} v(xcount.xff2.a_1283_21)=0 v(xcount.xff2.a_1847_47)={vdd} v(xcount.xff2.a_761_289)={vdd} v(xcount.xff2.a_543_47)=0
.ic v(xcount.b3)={vdd} v(xcount.b3n)=0 v(xcount.xff3.a_1108_47)={vdd} v(xcount.xff3.a_1283_21)=0 v(xcount.xff3.a_1847_47)={vdd} v(xcount.xff3.a_761_289)=0 v(xcount.xff3.a_543_47)={vdd}
.ic v(xcount.b4)={vdd} v(xcount.b4n)=0 v(xcount.xff4.a_1108_47)={vdd} v(xcount.xff4.a_1283_21)=0 v(xcount.xff4.a_1847_47)={vdd} v(xcount.xff4.a_761_289)={vdd} v(xcount.xff4.a_543_47)=0
.ic v(xretime.mp)={vdd} v(xretime.mn)={vdd-0.4} v(xretime.qp)={vdd} v(xretime.qn)={vdd-0.4} v(OUT)={vdd}

.csparam vddc={vdd}
.csparam fcpc={fcp}
.save v(B0P) v(B0N) v(B4) v(OUT) v(xretime.kp) v(xretime.kn) v(xretime.dp) v(xretime.dn) i(Vretime)
.tran 2p 31n

.control
echo "retime_tt: running 31 ns"
run
let thr = vddc/2
let clock = v(xretime.kp)-v(xretime.kn)
let data = v(xretime.dp)-v(xretime.dn)

* B4 falls after the second B0 falling edge and rises after the tenth
meas tran launch_fall when clock=0 fall=2
meas tran capture_fall when clock=0 fall=3
meas tran data_fall when data=0 fall=1
meas tran launch_rise when clock=0 fall=10
meas tran capture_rise when clock=0 fall=11
meas tran data_rise when data=0 rise=1

* margins at the master's inputs
let setup_fall_ps = (capture_fall-data_fall)*1e12
let hold_fall_ps = (data_fall-launch_fall)*1e12
let setup_rise_ps = (capture_rise-data_rise)*1e12
let hold_rise_ps = (data_rise-launch_rise)*1e12
let setup_margin_ps = min(setup_fall_ps, setup_rise_ps)
let hold_margin_ps = min(hold_fall_ps, hold_rise_ps)
echo "setup_fall_ps = $&setup_fall_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"

* OUT must follow the capturing edge
let b0 = v(b0p)-v(b0n)
meas tran b0_fall3 when b0=0 fall=3
meas tran b0_fall11 when b0=0 fall=11
meas tran out_fall when v(out)=$&thr fall=1
meas tran out_rise when v(out)=$&thr rise=1
let b0_out_fall_ps = (out_fall-b0_fall3)*1e12
let b0_out_rise_ps = (out_rise-b0_fall11)*1e12
echo "b0_out_fall_ps = $&b0_out_fall_ps"
echo "b0_out_rise_ps = $&b0_out_rise_ps"

* supply current of the block between the OUT edges
meas tran iretime avg i(vretime) from=$&out_fall to=$&out_rise
let retime_ma = iretime*1000
echo "retime_ma = $&retime_ma"
.endc
.end

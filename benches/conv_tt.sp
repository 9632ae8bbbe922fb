* Counter chain at typical: toggle, converter and ripple counter
.param fcp=625e6 tedge=40p

* supply, one ammeter per block
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5
Vtoggle VDD VDD_TOGGLE 0
Vconv VDD VDD_CONV 0
Vasync VDD VDD_ASYNC 0

* bias
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Q2 from a CML driver stage, CP high at the start
Vdp DPS VDD pulse(0 -0.4 {0.5/fcp} {tedge} {tedge} {0.5/fcp-tedge} {1/fcp})
Vdn DNS VDD pulse(-0.4 0 {0.5/fcp} {tedge} {tedge} {0.5/fcp-tedge} {1/fcp})
Rdp DPS DP 100
Rdn DNS DN 100
XMDT DTAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMDP CN DP DTAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDN CP DN DTAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLDP VDD MIDDP CP 0 cml_load
XLDN VDD MIDDN CN 0 cml_load

* mode control, low for the first swallow state and high for the second
Vmc MCS 0 pulse(0 {vdd} 30n 100p 100p 1 2)
Rmc MCS MC 1k

* counter chain
.include cells/toggle.spice
.include cells/async16.spice
XTOGGLE CP CN B0P B0N VBN VDD_TOGGLE 0 toggle
XCONV B0P B0N VDD_CONV B0 VBN VDD_CONV 0 cml2cmos
XCOUNT B0 MC VDD_ASYNC M MN OUT VDD_ASYNC 0 async16

* loads: mode buffer and a flip-flop clock pin
XMODE M MN MB VBN VDD 0 mode_buf
XLOAD OUT 0 0 0 VDD VDD QLOAD sky130_fd_sc_hd__dfxtp_1

* start with B0 low and B1..B4 = 0111, two core cycles ahead of the swallow state
.ic v(B0P)={vdd-0.4} v(B0N)={vdd} v(xtoggle.mp)={vdd} v(xtoggle.mn)={vdd-0.4}
.ic v(xcount.b1)=0 v(xcount.b1n)={vdd} v(xcount.xff1.a_1108_47)=0 v(xcount.xff1.a_1283_21)={vdd} v(xcount.xff1.a_1847_47)=0 v(xcount.xff1.a_761_289)=0 v(xcount.xff1.a_543_47)={vdd}
.ic v(xcount.b2)={vdd} v(xcount.b2n)=0 v(xcount.xff2.a_1108_47)={vdd} v(xcount.xff2.a_1283_21)=0 v(xcount.xff2.a_1847_47)={vdd} v(xcount.xff2.a_761_289)={vdd} v(xcount.xff2.a_543_47)=0
.ic v(xcount.b3)={vdd} v(xcount.b3n)=0 v(xcount.xff3.a_1108_47)={vdd} v(xcount.xff3.a_1283_21)=0 v(xcount.xff3.a_1847_47)={vdd} v(xcount.xff3.a_761_289)=0 v(xcount.xff3.a_543_47)={vdd}
* the last flip-flop is clocked from B0N, which is high here
.ic v(xcount.b4)={vdd} v(xcount.b4n)=0 v(xcount.xff4.a_1108_47)={vdd} v(xcount.xff4.a_1283_21)=0 v(xcount.xff4.a_1847_47)={vdd} v(xcount.xff4.a_761_289)={vdd} v(xcount.xff4.a_543_47)=0

.csparam vddc={vdd}
.csparam fcpc={fcp}
.save v(CP) v(CN) v(B0) v(M) v(MN) v(OUT) i(Vtoggle) i(Vconv) i(Vasync)
.tran 2p 64n

.control
echo "conv_tt: running 64 ns"
run
let thr = vddc/2
let vcp = v(cp)-v(cn)

* count OUT against CP
meas tran tout1 when v(out)=$&thr fall=1
meas tran tout2 when v(out)=$&thr fall=2
let count = (tout2-tout1)*fcpc
echo "count = $&count"

* CP falling to the converter's edges
meas tran cp_b0_rise trig vcp val=0 fall=5 targ v(b0) val=$&thr rise=3
meas tran cp_b0_fall trig vcp val=0 fall=6 targ v(b0) val=$&thr fall=3
let cp_b0_rise_ps = cp_b0_rise*1e12
let cp_b0_fall_ps = cp_b0_fall*1e12
echo "cp_b0_rise_ps = $&cp_b0_rise_ps"
echo "cp_b0_fall_ps = $&cp_b0_fall_ps"

* B0 into the swallow state, M rises and MN falls
meas tran b0_m_rise trig v(b0) val=$&thr rise=2 targ v(m) val=$&thr rise=1
meas tran b0_mn_fall trig v(b0) val=$&thr rise=2 targ v(mn) val=$&thr fall=1
meas tran b0_m_fall trig v(b0) val=$&thr fall=2 targ v(m) val=$&thr fall=1
meas tran b0_mn_rise trig v(b0) val=$&thr fall=2 targ v(mn) val=$&thr rise=1
let b0_m_rise_ps = b0_m_rise*1e12
let b0_mn_fall_ps = b0_mn_fall*1e12
let b0_m_fall_ps = b0_m_fall*1e12
let b0_mn_rise_ps = b0_mn_rise*1e12
echo "b0_m_rise_ps = $&b0_m_rise_ps"
echo "b0_mn_fall_ps = $&b0_mn_fall_ps"
echo "b0_m_fall_ps = $&b0_m_fall_ps"
echo "b0_mn_rise_ps = $&b0_mn_rise_ps"

* MC high holds M low through the second swallow state
let from = tout2-4e-9
meas tran m_max_mc_high max v(m) from=$&from to=$&tout2
echo "m_max_mc_high_v = $&m_max_mc_high"

* supply current of each block over one OUT period
meas tran itoggle avg i(vtoggle) from=$&tout1 to=$&tout2
meas tran iconv avg i(vconv) from=$&tout1 to=$&tout2
meas tran iasync avg i(vasync) from=$&tout1 to=$&tout2
let toggle_ma = itoggle*1000
let conv_ma = iconv*1000
let async_ma = iasync*1000
echo "toggle_ma = $&toggle_ma"
echo "cml2cmos_ma = $&conv_ma"
echo "async16_ma = $&async_ma"
.endc
.end

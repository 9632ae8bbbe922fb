* Supply ripple on the whole prescaler
.param fin=2.5e9 vin_pp=0.5
.param tstop=63n

* clean supply and rippled supply, each through 0.5 ohm
* The ripple is 50 mVpp at 100 MHz with 0.5 ns edges, from 2 ns on.
Vclean VSUPC 0 {vdd}
Rclean VSUPC VDDC 0.5
Vsupply VSUPR 0 {vdd}
Vripple VSUPX VSUPR pulse(-25m 25m 2n 0.5n 0.5n 4.5n 10n)
Rripple VSUPX VDDR 0.5

* references of each copy, VREF taken from its VDD pin
IrefC IREFC 0 20u
RrefC IREFC 0 1meg
VrefC VDDC VREFC 0.4
IrefR IREFR 0 20u
RrefR IREFR 0 1meg
VrefR VDDR VREFR 0.4

* calibration idle, the same code on both copies
RcalC CALC 0 1k
RclkC CLKC 0 1k
RcalR CALR 0 1k
RclkR CLKR 0 1k
Vcode CODEV 0 0
Bc4 C4S 0 V = {vdd}*(floor((V(CODEV)+0.5)/16) - 2*floor((V(CODEV)+0.5)/32))
Bc3 C3S 0 V = {vdd}*(floor((V(CODEV)+0.5)/8) - 2*floor((V(CODEV)+0.5)/16))
Bc2 C2S 0 V = {vdd}*(floor((V(CODEV)+0.5)/4) - 2*floor((V(CODEV)+0.5)/8))
Bc1 C1S 0 V = {vdd}*(floor((V(CODEV)+0.5)/2) - 2*floor((V(CODEV)+0.5)/4))
Bc0 C0S 0 V = {vdd}*(floor(V(CODEV)+0.5) - 2*floor((V(CODEV)+0.5)/2))
Rc4C C4S C4C 1k
Rc3C C3S C3C 1k
Rc2C C2S C2C 1k
Rc1C C1S C1C 1k
Rc0C C0S C0C 1k
Rc4R C4S C4R 1k
Rc3R C3S C3R 1k
Rc2R C2S C2R 1k
Rc1R C1S C1R 1k
Rc0R C0S C0R 1k

* one differential sine, through 100 ohm a side into each copy
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
RinpC INPS INPC 100
RinnC INNS INNC 100
RinpR INPS INPR 100
RinnR INNS INNR 100

* modulus control high
Vmc MCS 0 {vdd}
RmcC MCS MCC 1k
RmcR MCS MCR 1k

.include cells/core45.spice
.include cells/toggle.spice
.include cells/async16.spice
.include cells/retime.spice
.include cells/prescaler.spice
Xclean INPC INNC MCC VDDC OUTC IREFC VREFC CLKC CALC CMPC C4C C3C C2C C1C C0C VDDC 0 prescaler
Xripple INPR INNR MCR VDDR OUTR IREFR VREFR CLKR CALR CMPR C4R C3R C2R C1R C0R VDDR 0 prescaler

* output loads, one flip-flop clock pin each
XLOADC OUTC LOADDC 0 0 VDDC VDDC LOADQC sky130_fd_sc_hd__dfxtp_1
RloaddC LOADDC 0 1k
XLOADR OUTR LOADDR 0 0 VDDR VDDR LOADQR sky130_fd_sc_hd__dfxtp_1
RloaddR LOADDR 0 1k

* start the core in state 000, the toggle at B0 = 0, the counter at 01110 and OUT low,
* so that B4 rises two core cycles in and OUT one B0 period later
.ic v(xclean.xcore.q1p)={vdd-0.4} v(xclean.xcore.q1n)={vdd} v(xclean.q2p)={vdd-0.4} v(xclean.q2n)={vdd}
+ v(xclean.xcore.q3p)={vdd-0.4} v(xclean.xcore.q3n)={vdd}
+ v(xclean.xcore.m1p)={vdd} v(xclean.xcore.m1n)={vdd-0.4} v(xclean.xcore.m2p)={vdd-0.4} v(xclean.xcore.m2n)={vdd}
+ v(xclean.xcore.m3p)={vdd-0.4} v(xclean.xcore.m3n)={vdd}
.ic v(xclean.b0p)={vdd-0.4} v(xclean.b0n)={vdd} v(xclean.xtog.mp)={vdd-0.4} v(xclean.xtog.mn)={vdd} v(xclean.b0)=0
.ic v(xclean.xcnt.b1)={vdd} v(xclean.xcnt.b1n)=0 v(xclean.xcnt.xff1.a_1108_47)={vdd} v(xclean.xcnt.xff1.a_1847_47)={vdd}
+ v(xclean.xcnt.xff1.a_1283_21)=0 v(xclean.xcnt.xff1.a_761_289)={vdd} v(xclean.xcnt.xff1.a_543_47)=0
.ic v(xclean.xcnt.b2)={vdd} v(xclean.xcnt.b2n)=0 v(xclean.xcnt.xff2.a_1108_47)={vdd} v(xclean.xcnt.xff2.a_1847_47)={vdd}
+ v(xclean.xcnt.xff2.a_1283_21)=0 v(xclean.xcnt.xff2.a_761_289)=0 v(xclean.xcnt.xff2.a_543_47)={vdd}
.ic v(xclean.xcnt.b3)={vdd} v(xclean.xcnt.b3n)=0 v(xclean.xcnt.xff3.a_1108_47)={vdd} v(xclean.xcnt.xff3.a_1847_47)={vdd}
+ v(xclean.xcnt.xff3.a_1283_21)=0 v(xclean.xcnt.xff3.a_761_289)=0 v(xclean.xcnt.xff3.a_543_47)={vdd}
.ic v(xclean.xcnt.b4)=0 v(xclean.xcnt.b4n)={vdd} v(xclean.xcnt.xff4.a_1108_47)=0 v(xclean.xcnt.xff4.a_1847_47)=0
+ v(xclean.xcnt.xff4.a_1283_21)={vdd} v(xclean.xcnt.xff4.a_761_289)=0 v(xclean.xcnt.xff4.a_543_47)={vdd}
.ic v(xclean.xretime.mp)={vdd-0.4} v(xclean.xretime.mn)={vdd} v(xclean.xretime.qp)={vdd-0.4} v(xclean.xretime.qn)={vdd} v(OUTC)=0
.ic v(xripple.xcore.q1p)={vdd-0.4} v(xripple.xcore.q1n)={vdd} v(xripple.q2p)={vdd-0.4} v(xripple.q2n)={vdd}
+ v(xripple.xcore.q3p)={vdd-0.4} v(xripple.xcore.q3n)={vdd}
+ v(xripple.xcore.m1p)={vdd} v(xripple.xcore.m1n)={vdd-0.4} v(xripple.xcore.m2p)={vdd-0.4} v(xripple.xcore.m2n)={vdd}
+ v(xripple.xcore.m3p)={vdd-0.4} v(xripple.xcore.m3n)={vdd}
.ic v(xripple.b0p)={vdd-0.4} v(xripple.b0n)={vdd} v(xripple.xtog.mp)={vdd-0.4} v(xripple.xtog.mn)={vdd} v(xripple.b0)=0
.ic v(xripple.xcnt.b1)={vdd} v(xripple.xcnt.b1n)=0 v(xripple.xcnt.xff1.a_1108_47)={vdd} v(xripple.xcnt.xff1.a_1847_47)={vdd}
+ v(xripple.xcnt.xff1.a_1283_21)=0 v(xripple.xcnt.xff1.a_761_289)={vdd} v(xripple.xcnt.xff1.a_543_47)=0
.ic v(xripple.xcnt.b2)={vdd} v(xripple.xcnt.b2n)=0 v(xripple.xcnt.xff2.a_1108_47)={vdd} v(xripple.xcnt.xff2.a_1847_47)={vdd}
+ v(xripple.xcnt.xff2.a_1283_21)=0 v(xripple.xcnt.xff2.a_761_289)=0 v(xripple.xcnt.xff2.a_543_47)={vdd}
.ic v(xripple.xcnt.b3)={vdd} v(xripple.xcnt.b3n)=0 v(xripple.xcnt.xff3.a_1108_47)={vdd} v(xripple.xcnt.xff3.a_1847_47)={vdd}
+ v(xripple.xcnt.xff3.a_1283_21)=0 v(xripple.xcnt.xff3.a_761_289)=0 v(xripple.xcnt.xff3.a_543_47)={vdd}
.ic v(xripple.xcnt.b4)=0 v(xripple.xcnt.b4n)={vdd} v(xripple.xcnt.xff4.a_1108_47)=0 v(xripple.xcnt.xff4.a_1847_47)=0
+ v(xripple.xcnt.xff4.a_1283_21)={vdd} v(xripple.xcnt.xff4.a_761_289)=0 v(xripple.xcnt.xff4.a_543_47)={vdd}
.ic v(xripple.xretime.mp)={vdd-0.4} v(xripple.xretime.mn)={vdd} v(xripple.xretime.qp)={vdd-0.4} v(xripple.xretime.qn)={vdd} v(OUTR)=0

* the same state as node sets, so that the trim sweep's operating points converge
.nodeset v(xclean.xcore.q1p)={vdd-0.4} v(xclean.xcore.q1n)={vdd} v(xclean.q2p)={vdd-0.4} v(xclean.q2n)={vdd}
+ v(xclean.xcore.q3p)={vdd-0.4} v(xclean.xcore.q3n)={vdd}
+ v(xclean.xcore.m1p)={vdd} v(xclean.xcore.m1n)={vdd-0.4} v(xclean.xcore.m2p)={vdd-0.4} v(xclean.xcore.m2n)={vdd}
+ v(xclean.xcore.m3p)={vdd-0.4} v(xclean.xcore.m3n)={vdd}
.nodeset v(xclean.b0p)={vdd-0.4} v(xclean.b0n)={vdd} v(xclean.xtog.mp)={vdd-0.4} v(xclean.xtog.mn)={vdd} v(xclean.b0)=0
.nodeset v(xclean.xcnt.b1)={vdd} v(xclean.xcnt.b1n)=0 v(xclean.xcnt.xff1.a_1108_47)={vdd} v(xclean.xcnt.xff1.a_1847_47)={vdd}
+ v(xclean.xcnt.xff1.a_1283_21)=0 v(xclean.xcnt.xff1.a_761_289)={vdd} v(xclean.xcnt.xff1.a_543_47)=0
.nodeset v(xclean.xcnt.b2)={vdd} v(xclean.xcnt.b2n)=0 v(xclean.xcnt.xff2.a_1108_47)={vdd} v(xclean.xcnt.xff2.a_1847_47)={vdd}
+ v(xclean.xcnt.xff2.a_1283_21)=0 v(xclean.xcnt.xff2.a_761_289)=0 v(xclean.xcnt.xff2.a_543_47)={vdd}
.nodeset v(xclean.xcnt.b3)={vdd} v(xclean.xcnt.b3n)=0 v(xclean.xcnt.xff3.a_1108_47)={vdd} v(xclean.xcnt.xff3.a_1847_47)={vdd}
+ v(xclean.xcnt.xff3.a_1283_21)=0 v(xclean.xcnt.xff3.a_761_289)=0 v(xclean.xcnt.xff3.a_543_47)={vdd}
.nodeset v(xclean.xcnt.b4)=0 v(xclean.xcnt.b4n)={vdd} v(xclean.xcnt.xff4.a_1108_47)=0 v(xclean.xcnt.xff4.a_1847_47)=0
+ v(xclean.xcnt.xff4.a_1283_21)={vdd} v(xclean.xcnt.xff4.a_761_289)=0 v(xclean.xcnt.xff4.a_543_47)={vdd}
.nodeset v(xclean.xretime.mp)={vdd-0.4} v(xclean.xretime.mn)={vdd} v(xclean.xretime.qp)={vdd-0.4} v(xclean.xretime.qn)={vdd} v(OUTC)=0
.nodeset v(xripple.xcore.q1p)={vdd-0.4} v(xripple.xcore.q1n)={vdd} v(xripple.q2p)={vdd-0.4} v(xripple.q2n)={vdd}
+ v(xripple.xcore.q3p)={vdd-0.4} v(xripple.xcore.q3n)={vdd}
+ v(xripple.xcore.m1p)={vdd} v(xripple.xcore.m1n)={vdd-0.4} v(xripple.xcore.m2p)={vdd-0.4} v(xripple.xcore.m2n)={vdd}
+ v(xripple.xcore.m3p)={vdd-0.4} v(xripple.xcore.m3n)={vdd}
.nodeset v(xripple.b0p)={vdd-0.4} v(xripple.b0n)={vdd} v(xripple.xtog.mp)={vdd-0.4} v(xripple.xtog.mn)={vdd} v(xripple.b0)=0
.nodeset v(xripple.xcnt.b1)={vdd} v(xripple.xcnt.b1n)=0 v(xripple.xcnt.xff1.a_1108_47)={vdd} v(xripple.xcnt.xff1.a_1847_47)={vdd}
+ v(xripple.xcnt.xff1.a_1283_21)=0 v(xripple.xcnt.xff1.a_761_289)={vdd} v(xripple.xcnt.xff1.a_543_47)=0
.nodeset v(xripple.xcnt.b2)={vdd} v(xripple.xcnt.b2n)=0 v(xripple.xcnt.xff2.a_1108_47)={vdd} v(xripple.xcnt.xff2.a_1847_47)={vdd}
+ v(xripple.xcnt.xff2.a_1283_21)=0 v(xripple.xcnt.xff2.a_761_289)=0 v(xripple.xcnt.xff2.a_543_47)={vdd}
.nodeset v(xripple.xcnt.b3)={vdd} v(xripple.xcnt.b3n)=0 v(xripple.xcnt.xff3.a_1108_47)={vdd} v(xripple.xcnt.xff3.a_1847_47)={vdd}
+ v(xripple.xcnt.xff3.a_1283_21)=0 v(xripple.xcnt.xff3.a_761_289)=0 v(xripple.xcnt.xff3.a_543_47)={vdd}
.nodeset v(xripple.xcnt.b4)=0 v(xripple.xcnt.b4n)={vdd} v(xripple.xcnt.xff4.a_1108_47)=0 v(xripple.xcnt.xff4.a_1847_47)=0
+ v(xripple.xcnt.xff4.a_1283_21)={vdd} v(xripple.xcnt.xff4.a_761_289)=0 v(xripple.xcnt.xff4.a_543_47)={vdd}
.nodeset v(xripple.xretime.mp)={vdd-0.4} v(xripple.xretime.mn)={vdd} v(xripple.xretime.qp)={vdd-0.4} v(xripple.xretime.qn)={vdd} v(OUTR)=0

.csparam vdd_c={vdd}
.csparam tstop_c={tstop}
.save v(VDDC) v(VDDR) v(xclean.b0) v(xripple.b0) v(OUTC) v(OUTR) v(CMPC) v(xclean.vrep) v(xripple.vbn)

.control
* find the replica swing nearest 400 mV
* Each code's operating point is the start of a short transient, whose initial conditions hold the
* latches in a defined state. A plain operating point or DC sweep of the whole circuit leaves every
* latch at the clock's crossing and failed to converge at ss_cold.
* The swing rises with code through 400 mV and stays well above it at higher codes (at ss_hot it
* peaks near 520 mV at code 26), so a bisection for the lowest code at or above 400 mV ends with
* that code and the one below it measured, and the nearer of the two is the nearest code. A tie
* goes to the lower code, as in a sweep upwards.
set low = 0
set high = 32
while $low < $high
  let middle = floor(($low + $high)/2)
  set code = "$&middle"
  alter vcode dc = $code
  tran 1p 2p
  let swing = v(VDDC)[0] - v(xclean.vrep)[0]
  let error = abs(swing - 0.4)
  if swing < 0.4
    let next = $code + 1
    set low = "$&next"
    set error_below = "$&error"
  else
    set high = "$code"
    set error_above = "$&error"
  end
end
set best = "$low"
if $low eq 32
  set best = 31
end
if $low gt 0
  if $low lt 32
    if $error_below le $error_above
      let below = $low - 1
      set best = "$&below"
    end
  end
end
echo "trim_code = $best"

* apply the code and run
* KLU is kept out of the search, because its 2 ps transients stop on a timestep too small at some
* codes. A 10 ps step limit keeps edge_pp_ps within 0.1 ps of a 5 ps one at ss_hot.
option klu
alter vcode dc = $best
tran 2p $&tstop_c 0 10p

* read VBN's ripple after the start
meas tran vbn_max MAX v(xripple.vbn) FROM=5n TO=$&tstop_c
meas tran vbn_min MIN v(xripple.vbn) FROM=5n TO=$&tstop_c
meas tran supply_max MAX v(VDDR) FROM=5n TO=$&tstop_c
meas tran supply_min MIN v(VDDR) FROM=5n TO=$&tstop_c
let vbn_ripple_mv = (vbn_max - vbn_min)*1000
let supply_ripple_mv = (supply_max - supply_min)*1000
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "supply_ripple_mv = $&supply_ripple_mv"

* comparator output with CAL low
let cmp_start_v = v(CMPC)[0]
echo "cmp_start_v = $&cmp_start_v"

* write both converters' outputs for the edge measurement
let b0_clean = v(xclean.b0)
let out_clean = v(OUTC)
let vdd_clean = v(VDDC)
let b0_ripple = v(xripple.b0)
let out_ripple = v(OUTR)
let vdd_ripple = v(VDDR)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple.txt b0_clean out_clean vdd_clean b0_ripple out_ripple vdd_ripple
.endc
.end

* Whole prescaler with no input
.param tstop=90n
.csparam tstop_c={tstop}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references, VREF taken from the VDD pin
Iref IREF 0 20u
Rref IREF 0 1meg
Vref VDD VREF 0.4

* calibration idle, code from the sweep
Rcal CAL 0 1k
Rclk CAL_CLK 0 1k
Vcode CODEV 0 0
Bc4 C4S 0 V = {vdd}*(floor((V(CODEV)+0.5)/16) - 2*floor((V(CODEV)+0.5)/32))
Bc3 C3S 0 V = {vdd}*(floor((V(CODEV)+0.5)/8) - 2*floor((V(CODEV)+0.5)/16))
Bc2 C2S 0 V = {vdd}*(floor((V(CODEV)+0.5)/4) - 2*floor((V(CODEV)+0.5)/8))
Bc1 C1S 0 V = {vdd}*(floor((V(CODEV)+0.5)/2) - 2*floor((V(CODEV)+0.5)/4))
Bc0 C0S 0 V = {vdd}*(floor(V(CODEV)+0.5) - 2*floor((V(CODEV)+0.5)/2))
Rc4 C4S CODE4 1k
Rc3 C3S CODE3 1k
Rc2 C2S CODE2 1k
Rc1 C1S CODE1 1k
Rc0 C0S CODE0 1k

* inputs terminated, no signal
Vinp INPS 0 0
Vinn INNS 0 0
Rinp INPS INP 100
Rinn INNS INN 100

* modulus control high
Vmc MCS 0 {vdd}
Rmc MCS MC 1k

* enable held high
Ven ENS 0 {vdd}
Ren ENS EN 1k

.include cells/core45.spice
.include cells/toggle.spice
.include cells/async16.spice
.include cells/retime.spice
.include cells/prescaler.spice
XDUT INP INN MC EN OUT IREF VREF CAL_CLK CAL CMP CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0 prescaler

* output load, one flip-flop clock pin
XLOAD OUT LOADD 0 0 VDD VDD LOADQ sky130_fd_sc_hd__dfxtp_1
Rloadd LOADD 0 1k

* start the core in state 000, the toggle at B0 = 0, the counter at 01110 and OUT low
.ic v(xdut.xcore.q1p)={vdd-0.4} v(xdut.xcore.q1n)={vdd} v(xdut.q2p)={vdd-0.4} v(xdut.q2n)={vdd}
+ v(xdut.xcore.q3p)={vdd-0.4} v(xdut.xcore.q3n)={vdd}
+ v(xdut.xcore.m1p)={vdd} v(xdut.xcore.m1n)={vdd-0.4} v(xdut.xcore.m2p)={vdd-0.4} v(xdut.xcore.m2n)={vdd}
+ v(xdut.xcore.m3p)={vdd-0.4} v(xdut.xcore.m3n)={vdd}
.ic v(xdut.b0p)={vdd-0.4} v(xdut.b0n)={vdd} v(xdut.xtog.mp)={vdd-0.4} v(xdut.xtog.mn)={vdd} v(xdut.b0)=0
.ic v(xdut.xcnt.b1)={vdd} v(xdut.xcnt.b1n)=0 v(xdut.xcnt.xff1.a_1108_47)={vdd} v(xdut.xcnt.xff1.a_1847_47)={vdd}
+ v(xdut.xcnt.xff1.a_1283_21)=0 v(xdut.xcnt.xff1.a_761_289)={vdd} v(xdut.xcnt.xff1.a_543_47)=0
.ic v(xdut.xcnt.b2)={vdd} v(xdut.xcnt.b2n)=0 v(xdut.xcnt.xff2.a_1108_47)={vdd} v(xdut.xcnt.xff2.a_1847_47)={vdd}
+ v(xdut.xcnt.xff2.a_1283_21)=0 v(xdut.xcnt.xff2.a_761_289)=0 v(xdut.xcnt.xff2.a_543_47)={vdd}
.ic v(xdut.xcnt.b3)={vdd} v(xdut.xcnt.b3n)=0 v(xdut.xcnt.xff3.a_1108_47)={vdd} v(xdut.xcnt.xff3.a_1847_47)={vdd}
+ v(xdut.xcnt.xff3.a_1283_21)=0 v(xdut.xcnt.xff3.a_761_289)=0 v(xdut.xcnt.xff3.a_543_47)={vdd}
.ic v(xdut.xcnt.b4)=0 v(xdut.xcnt.b4n)={vdd} v(xdut.xcnt.xff4.a_1108_47)=0 v(xdut.xcnt.xff4.a_1847_47)=0
+ v(xdut.xcnt.xff4.a_1283_21)={vdd} v(xdut.xcnt.xff4.a_761_289)=0 v(xdut.xcnt.xff4.a_543_47)={vdd}
.ic v(xdut.xretime.mp)={vdd-0.4} v(xdut.xretime.mn)={vdd} v(xdut.xretime.qp)={vdd-0.4} v(xdut.xretime.qn)={vdd} v(OUT)=0

* the same state as node sets, so that the trim sweep's operating points converge
.nodeset v(xdut.xcore.q1p)={vdd-0.4} v(xdut.xcore.q1n)={vdd} v(xdut.q2p)={vdd-0.4} v(xdut.q2n)={vdd}
+ v(xdut.xcore.q3p)={vdd-0.4} v(xdut.xcore.q3n)={vdd}
+ v(xdut.xcore.m1p)={vdd} v(xdut.xcore.m1n)={vdd-0.4} v(xdut.xcore.m2p)={vdd-0.4} v(xdut.xcore.m2n)={vdd}
+ v(xdut.xcore.m3p)={vdd-0.4} v(xdut.xcore.m3n)={vdd}
.nodeset v(xdut.b0p)={vdd-0.4} v(xdut.b0n)={vdd} v(xdut.xtog.mp)={vdd-0.4} v(xdut.xtog.mn)={vdd} v(xdut.b0)=0
.nodeset v(xdut.xcnt.b1)={vdd} v(xdut.xcnt.b1n)=0 v(xdut.xcnt.xff1.a_1108_47)={vdd} v(xdut.xcnt.xff1.a_1847_47)={vdd}
+ v(xdut.xcnt.xff1.a_1283_21)=0 v(xdut.xcnt.xff1.a_761_289)={vdd} v(xdut.xcnt.xff1.a_543_47)=0
.nodeset v(xdut.xcnt.b2)={vdd} v(xdut.xcnt.b2n)=0 v(xdut.xcnt.xff2.a_1108_47)={vdd} v(xdut.xcnt.xff2.a_1847_47)={vdd}
+ v(xdut.xcnt.xff2.a_1283_21)=0 v(xdut.xcnt.xff2.a_761_289)=0 v(xdut.xcnt.xff2.a_543_47)={vdd}
.nodeset v(xdut.xcnt.b3)={vdd} v(xdut.xcnt.b3n)=0 v(xdut.xcnt.xff3.a_1108_47)={vdd} v(xdut.xcnt.xff3.a_1847_47)={vdd}
+ v(xdut.xcnt.xff3.a_1283_21)=0 v(xdut.xcnt.xff3.a_761_289)=0 v(xdut.xcnt.xff3.a_543_47)={vdd}
.nodeset v(xdut.xcnt.b4)=0 v(xdut.xcnt.b4n)={vdd} v(xdut.xcnt.xff4.a_1108_47)=0 v(xdut.xcnt.xff4.a_1847_47)=0
+ v(xdut.xcnt.xff4.a_1283_21)={vdd} v(xdut.xcnt.xff4.a_761_289)=0 v(xdut.xcnt.xff4.a_543_47)={vdd}
.nodeset v(xdut.xretime.mp)={vdd-0.4} v(xdut.xretime.mn)={vdd} v(xdut.xretime.qp)={vdd-0.4} v(xdut.xretime.qn)={vdd} v(OUT)=0

.save v(VDD) v(OUT) v(xdut.vrep) v(xdut.q2p) v(xdut.q2n) v(xdut.ckp) v(xdut.ckn)

.control
* sweep the code for the replica swing nearest 400 mV
set best = 0
set besterror = 1
set code = 0
repeat 32
  alter vcode dc = $code
  tran 1p 2p
  let error = abs(v(VDD)[0] - v(xdut.vrep)[0] - 0.4)
  if error < $besterror
    set besterror = "$&error"
    set best = "$code"
  end
  let next = $code + 1
  set code = "$&next"
end
echo "trim_code = $best"

* apply the code and run with the inputs at rest
alter vcode dc = $best
echo "noinput: running $&tstop_c s"
tran 5p $&tstop_c 0 5p

* count Q2 and OUT crossings after the first 5 ns
let window = tstop_c - 5n
let late = time gt 5n
let count = length(time)
let last = count - 1
let before = count - 2
let later = late[1,last]
let q2 = v(xdut.q2p) - v(xdut.q2n)
let q2_high = q2 gt 0
let q2_steps = abs(q2_high[1,last] - q2_high[0,before])*later
let q2_toggles = mean(q2_steps)*length(q2_steps)
let out_high = v(OUT) gt v(VDD)/2
let out_steps = abs(out_high[1,last] - out_high[0,before])*later
let out_toggles = mean(out_steps)*length(out_steps)
echo "q2_toggles = $&q2_toggles"
echo "out_toggles = $&out_toggles"

* free-running frequencies, OUT from Q2 over the /32 counter
let q2_mhz = q2_toggles/2/window/1e6
let out_mhz = q2_mhz/32
echo "q2_mhz = $&q2_mhz"
echo "out_mhz = $&out_mhz"

* resting clock difference
let clock = v(xdut.ckp) - v(xdut.ckn)
meas tran clock_rest AVG clock FROM=5n TO=$&tstop_c
let clock_rest_mv = clock_rest*1000
echo "clock_rest_mv = $&clock_rest_mv"

* OUT's own period, from its first two rising edges after 5 ns
let half = v(VDD)[0]/2
meas tran out_rise1 WHEN v(OUT)=$&half RISE=1 TD=5n
meas tran out_rise2 WHEN v(OUT)=$&half RISE=2 TD=5n
let out_period_mhz = 1/(out_rise2 - out_rise1)/1e6
echo "out_period_mhz = $&out_period_mhz"
.endc
.end

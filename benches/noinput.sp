* Input buffer and 4/5 core with no input, and the hold margin
.param b4=0 b3=0 b2=0 b1=0 b0=0 cal=1
.param tidle=205n tslow=260n
.csparam tidle_c={tidle}
.csparam tslow_c={tslow}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references
Iref IREF 0 20u
Rref IREF 0 1meg

* trim code and CAL through 1 kohm
Vcal CALS 0 {vdd*cal}
Rcal CALS CAL 1k
Vc4 C4S 0 {vdd*b4}
Vc3 C3S 0 {vdd*b3}
Vc2 C2S 0 {vdd*b2}
Vc1 C1S 0 {vdd*b1}
Vc0 C0S 0 {vdd*b0}
Rc4 C4S CODE4 1k
Rc3 C3S CODE3 1k
Rc2 C2S CODE2 1k
Rc1 C1S CODE1 1k
Rc0 C0S CODE0 1k

* inputs terminated in 100 ohm, quiet until tidle, then a slow parabola that pulls GP towards GN
* Behind the coupling's high-pass a parabola gives the gates a ramp of 2*ramp_c*tau (about
* 0.15 mV/ns), slow against the time that a core near its threshold takes to start.
.param ramp_c=2.14e12
Binp INPS 0 V = {-0.5*ramp_c}*(time-{tidle})*(time-{tidle})*u(time-{tidle})
Binn INNS 0 V = {0.5*ramp_c}*(time-{tidle})*(time-{tidle})*u(time-{tidle})
Rinp INPS INP 100
Rinn INNS INN 100

* mode control high
Vm MS 0 {vdd}
Vmn MNS 0 0
Rm MS M 1k
Rmn MNS MN 1k

.include cells/core45.spice
.include cells/toggle.spice
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VBN VMID VREP VDD 0 bias
XIN INP INN CKP CKN VBN VDD 0 inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle
XCONV B0P B0N B0 VBN VDD 0 cml2cmos

* start the core in state 000 with FF1's master set
.ic v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}
.nodeset v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}

.save v(VDD) v(VREP) v(Q2P) v(Q2N) v(CKP) v(CKN) v(xin.gp) v(xin.gn)

.control
* search the code whose replica swing, with CAL high, is nearest 400 mV
set code = 0
set bit = 16
while $bit >= 1
  let trial = $code + $bit
  let on = floor(trial/16)
  alterparam b4 = $&on
  let on = floor(trial/8) - 2*floor(trial/16)
  alterparam b3 = $&on
  let on = floor(trial/4) - 2*floor(trial/8)
  alterparam b2 = $&on
  let on = floor(trial/2) - 2*floor(trial/4)
  alterparam b1 = $&on
  let on = trial - 2*floor(trial/2)
  alterparam b0 = $&on
  reset
  tran 1p 2p
  let swing = v(VDD)[0] - v(VREP)[0]
  if swing < 0.4
    set code = "$&trial"
  end
  let half = $bit/2
  set bit = "$&half"
end
echo "trim_code = $code"

* apply the code with CAL low
let code = $code
let on = floor(code/16)
alterparam b4 = $&on
let on = floor(code/8) - 2*floor(code/16)
alterparam b3 = $&on
let on = floor(code/4) - 2*floor(code/8)
alterparam b2 = $&on
let on = floor(code/2) - 2*floor(code/4)
alterparam b1 = $&on
let on = code - 2*floor(code/2)
alterparam b0 = $&on
alterparam cal = 0
reset
let tstop = tidle_c + tslow_c
echo "idle: quiet to $&tidle_c s, then the slow input"
tran 10p $&tstop 0 20p

* count Q2 crossings from 5 ns to the end of the quiet part
let q2 = v(Q2P) - v(Q2N)
let count = length(time)
let last = count - 1
let before = count - 2
let quiet = (time gt 5n)*(time le tidle_c)
let q2_high = q2 gt 0
let q2_steps = abs(q2_high[1,last] - q2_high[0,before])*quiet[1,last]
let q2_toggles = mean(q2_steps)*length(q2_steps)
echo "q2_toggles = $&q2_toggles"

* resting offsets at the gates and at the clock
let gates = v(xin.gp) - v(xin.gn)
let clock = v(CKP) - v(CKN)
meas tran gate_rest AVG gates FROM=5n TO=$&tidle_c
meas tran clock_rest AVG clock FROM=5n TO=$&tidle_c
let gate_offset_mv = gate_rest*1000
let clock_rest_mv = clock_rest*1000
echo "gate_offset_mv = $&gate_offset_mv"
echo "clock_rest_mv = $&clock_rest_mv"

* gate and clock offsets at the first Q2 crossing of the slow input
meas tran start_time WHEN q2=0 CROSS=1 TD=$&tidle_c
meas tran gate_start FIND gates AT=start_time
meas tran clock_start FIND clock AT=start_time
let gate_start_mv = gate_start*1000
let clock_start_mv = clock_start*1000
let hold_margin_mv = gate_offset_mv - gate_start_mv
echo "gate_start_mv = $&gate_start_mv"
echo "clock_start_mv = $&clock_start_mv"
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end

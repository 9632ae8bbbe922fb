* Input buffer and 4/5 core on the trimmed bias, for the sensitivity sweep
.param fin=2.5e9 vin_pp=0.5
.param b4=0 b3=0 b2=0 b1=0 b0=0 cal=1
.param tper={1/fin}
.param tstop={52*tper}
.csparam tpc={tper}
.csparam finc={fin}
.csparam tstop_c={tstop}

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

* input, differential sine through 100 ohm a side
Vinp INPS 0 sin({vdd/2} {vin_pp/4} {fin})
Vinn INNS 0 sin({vdd/2} {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* mode control, low for the first 24 periods, then high
Vm MS 0 pulse(0 {vdd} {24*tper} 100p 100p 1 2)
Vmn MNS 0 pulse({vdd} 0 {24*tper} 100p 100p 1 2)
Rm MS M 1k
Rmn MNS MN 1k

.include cells/core45.spice
.include cells/toggle.spice
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VDD VBN VMID VREP VDD 0 bias
XIN INP INN CKP CKN VDD VBN VDD 0 inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle
XCONV B0P B0N VDD B0 VBN VDD 0 cml2cmos

* start the core in state 000 with FF1's master set
.ic v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}

.save v(VDD) v(VREP) v(CKP) v(CKN) v(Q2P) v(Q2N)

.control
* Set one thread before the first analysis: ngspice reads num_threads at circuit setup and
* takes two when it is unset.
set num_threads=1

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
tran 2p $&tstop_c

* read the clock amplitude a side
let td1 = 6*tpc
let td2 = 30*tpc
meas tran ckpmax MAX v(CKP) FROM=$&td1 TO=$&tstop_c
meas tran ckpmin MIN v(CKP) FROM=$&td1 TO=$&tstop_c
let clock_amp = (ckpmax-ckpmin)/2
echo "clock_amp_v = $&clock_amp"

* count Q2's rising crossings after each mode's start
* A core that stops dividing leaves fewer than four, and the period measures below are
* then skipped, since a failed measure voids the run.
let q2d = v(Q2P)-v(Q2N)
let count = length(time)
let last = count - 1
let before = count - 2
let q2_high = q2d gt 0
let q2_rises = (q2_high[1,last] - q2_high[0,before]) gt 0.5
let after_low = time[1,last] gt td1
let after_high = time[1,last] gt td2
let rises = q2_rises*after_low
let rises_m_low = mean(rises)*length(rises)
let rises = q2_rises*after_high
let rises_m_high = mean(rises)*length(rises)
echo "q2_rises_m_low = $&rises_m_low"
echo "q2_rises_m_high = $&rises_m_high"

* measure Q2's period with M low, then high, in input periods
if rises_m_low >= 4
  meas tran tl1 WHEN q2d=0 RISE=1 TD=$&td1
  meas tran tl2 WHEN q2d=0 RISE=4 TD=$&td1
  let ratio_m_low = (tl2-tl1)/3*finc
  echo "ratio_m_low = $&ratio_m_low"
end
if rises_m_high >= 4
  meas tran th1 WHEN q2d=0 RISE=1 TD=$&td2
  meas tran th2 WHEN q2d=0 RISE=4 TD=$&td2
  let ratio_m_high = (th2-th1)/3*finc
  echo "ratio_m_high = $&ratio_m_high"
end
.endc
.end

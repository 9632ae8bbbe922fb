* 4/5 core with input buffer
.param fin=2.5e9 vin_pp=0.5 ibias=0.5m
.param tper={1/fin}

* supply, with ammeters for each block
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Vicore VDD VDDC 0
Viin VDD VDDI 0

* VBN from a bench current into the diode
* Set ibias per corner to stand in for the trim code, since this bench has no calibration.
Iref VDD VBN {ibias}
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB1 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VMID from a load unit's midpoint at 0.4 mA
XLM VDD VMID VMBOT 0 cml_load
Imid VMBOT 0 0.4m
XCM VDD VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

XIN INP INN CKP CKN VDDI VBN VDDI 0 inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDDC 0 core45

* toggle stage input buffer
Cq2p Q2P 0 20f
Cq2n Q2N 0 20f

* start in state 000 with FF1's master set
.ic v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}

.csparam tpc={tper}
.csparam finc={fin}
.csparam vddc={vdd}
.save v(CKP) v(CKN) v(Q2P) v(Q2N) i(Vicore) i(Viin)
+ v(xcore.m1p) v(xcore.m1n) v(xcore.q1p) v(xcore.q1n) v(xcore.m2p) v(xcore.m2n)
+ v(xcore.m3p) v(xcore.m3n) v(xcore.q3p) v(xcore.q3n) v(xcore.mb)
+ v(xcore.xf1m.tail) v(xcore.xf1s.tail) v(xcore.xf2m.tail) v(xcore.xf2s.tail) v(xcore.xf3m.tail) v(xcore.xf3s.tail)
.tran 2p {52*tper}

.control
run
let q2d = v(Q2P)-v(Q2N)

* measure Q2's period with M low, then high
let td1 = 6*tpc
let td2 = 30*tpc
meas tran tl1 WHEN q2d=0 RISE=1 TD=$&td1
meas tran tl2 WHEN q2d=0 RISE=4 TD=$&td1
meas tran th1 WHEN q2d=0 RISE=1 TD=$&td2
meas tran th2 WHEN q2d=0 RISE=4 TD=$&td2
let ratio_m_low = (tl2-tl1)/3*finc
let ratio_m_high = (th2-th1)/3*finc
echo "ratio_m_low = $&ratio_m_low"
echo "ratio_m_high = $&ratio_m_high"

* average each block's supply current
let tw2 = 52*tpc
meas tran icore AVG i(Vicore) FROM=$&td1 TO=$&tw2
meas tran iinbuf AVG i(Viin) FROM=$&td1 TO=$&tw2
let core_ma = icore*1000
let inbuf_ma = iinbuf*1000
echo "core_idd_ma = $&core_ma"
echo "inbuf_idd_ma = $&inbuf_ma"

* read the clock level and amplitude
let ckcm = (v(CKP)+v(CKN))/2
meas tran ckcmavg AVG ckcm FROM=$&td1 TO=$&tw2
meas tran ckpmax MAX v(CKP) FROM=$&td1 TO=$&tw2
meas tran ckpmin MIN v(CKP) FROM=$&td1 TO=$&tw2
let ck_cm_drop = vddc-ckcmavg
let ck_amp = (ckpmax-ckpmin)/2
echo "clock_cm_below_vdd_v = $&ck_cm_drop"
echo "clock_amp_v = $&ck_amp"

* read the mode level while M is high
meas tran mblow AVG v(xcore.mb) FROM=$&td2 TO=$&tw2
let mb_drop = vddc-mblow
echo "mode_low_below_vdd_v = $&mb_drop"

* find the lowest tail voltage of the six latches
meas tran t1m MIN v(xcore.xf1m.tail) FROM=$&td1 TO=$&tw2
meas tran t1s MIN v(xcore.xf1s.tail) FROM=$&td1 TO=$&tw2
meas tran t2m MIN v(xcore.xf2m.tail) FROM=$&td1 TO=$&tw2
meas tran t2s MIN v(xcore.xf2s.tail) FROM=$&td1 TO=$&tw2
meas tran t3m MIN v(xcore.xf3m.tail) FROM=$&td1 TO=$&tw2
meas tran t3s MIN v(xcore.xf3s.tail) FROM=$&td1 TO=$&tw2
let tails = vector(6)
let tails[0] = t1m
let tails[1] = t1s
let tails[2] = t2m
let tails[3] = t2s
let tails[4] = t3m
let tails[5] = t3s
let tail_min = vecmin(tails)
echo "tail_min_v = $&tail_min"

* sample every latch's held swing an eighth of a period before the crossing that ends its hold
let ckd = v(CKP)-v(CKN)
let ds1 = abs(v(xcore.q1p)-v(xcore.q1n))
let ds2 = abs(v(Q2P)-v(Q2N))
let ds3 = abs(v(xcore.q3p)-v(xcore.q3n))
let dm1 = abs(v(xcore.m1p)-v(xcore.m1n))
let dm2 = abs(v(xcore.m2p)-v(xcore.m2n))
let dm3 = abs(v(xcore.m3p)-v(xcore.m3n))
let held = 1
let k = 8
while k < 48
  meas tran xs WHEN ckd=0 RISE=$&k
  meas tran xm WHEN ckd=0 FALL=$&k
  let ts = xs-tpc/8
  let tm = xm-tpc/8
  meas tran s1 FIND ds1 AT=$&ts
  meas tran s2 FIND ds2 AT=$&ts
  meas tran s3 FIND ds3 AT=$&ts
  meas tran m1 FIND dm1 AT=$&tm
  meas tran m2 FIND dm2 AT=$&tm
  meas tran m3 FIND dm3 AT=$&tm
  let sample = vector(6)
  let sample[0] = s1
  let sample[1] = s2
  let sample[2] = s3
  let sample[3] = m1
  let sample[4] = m2
  let sample[5] = m3
  let lowest = vecmin(sample)
  if lowest < held
    let held = lowest
  end
  let k = k + 4
end
let held_mv = held*1000
echo "held_swing_min_mv = $&held_mv"
.endc
.end

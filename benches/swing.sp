* Static latch swing of the 4/5 core after trim
.param b4=0 b3=0 b2=0 b1=0 b0=0
.param cal=1 calrun=1 mrun=0 ckdelay=1
* read_temp above -273 reads the held swing at that temperature, with the code trimmed at the corner's own temperature
.param read_temp=-300
.csparam read_temp_c={read_temp}
.csparam supply={vdd}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references, VREF taken from the VDD pin
Iref IREF 0 20u
Rref IREF 0 1meg
Vref VDD VREF 0.4

* calibration controls through 1 kohm
Vcal CALS 0 {vdd*cal}
Rcal CALS CAL 1k
Vclk CLKS 0 pulse(0 {vdd*calrun} 5n 100p 100p 9.9n 20n)
Rclk CLKS CAL_CLK 1k

* trim code through 1 kohm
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

* bias and comparator
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VDD VBN VMID VREP VDD 0 bias
XCMP VREP VREF CAL_CLK CAL CMP VDD 0 strongarm
XCMPLOAD CAL_CLK CMP 0 0 VDD VDD CMPQ sky130_fd_sc_hd__dfxtp_1

* slow core clock, 2 ns a phase, ckamp a side about the input buffer's common mode, through 100 ohm a side
.param ckamp=0.3 crossing=0
Vphase PHASE 0 pulse(-1 1 {ckdelay} 100p 100p 1.9n 4n)

* rest near the crossing from 0.6 ns to the first edge, where the tails are read
* The clock stays 2% of ckamp short of the crossing, so no edge falls in the rest.
Vopen OPEN 0 pwl(0 1 0.5n 1 0.6n {1-0.98*crossing} {ckdelay} {1-0.98*crossing} {ckdelay+100p} 1)
Bckp CKPS 0 V = 0.5*(v(REFP)+v(REFN)) + {ckamp}*v(PHASE)*v(OPEN)
Bckn CKNS 0 V = 0.5*(v(REFP)+v(REFN)) - {ckamp}*v(PHASE)*v(OPEN)
Rckp CKPS CKP 100
Rckn CKNS CKN 100

* mode control, high for the second half of the swing run
Vm MS 0 pulse(0 {vdd*mrun} 22n 100p 100p 1 2)
Vmn MNS 0 pulse({vdd} {vdd*(1-mrun)} 22n 100p 100p 1 2)
Rm MS M 1k
Rmn MNS MN 1k

* core with its next stage
.include cells/core45.spice
.include cells/toggle.spice
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle
XCONV B0P B0N VDD B0 VBN VDD 0 cml2cmos

* input buffer with no input, whose outputs give the clock's common mode at this corner and code
Vbufin BUFIN 0 {vdd/2}
XREF BUFIN BUFIN REFP REFN VDD VBN VDD 0 inbuf

.save v(VDD) v(VREP) v(VREF) v(CMP) v(VBN) v(xcmp.inp_filtered)
+ v(xcore.m1p) v(xcore.m1n) v(xcore.q1p) v(xcore.q1n) v(xcore.m2p) v(xcore.m2n)
+ v(Q2P) v(Q2N) v(xcore.m3p) v(xcore.m3n) v(xcore.q3p) v(xcore.q3n) v(xcore.mb) v(CKP) v(CKN)
+ v(REFP) v(REFN) v(xcore.xf1m.tail) v(xcore.xf1s.tail) v(xcore.xf2m.tail) v(xcore.xf2s.tail) v(xcore.xf3m.tail) v(xcore.xf3s.tail)

.control
* search the trim through the comparator with CAL high
* The code is set on the sources by alter, because a reset reloads the deck with the kit's models.
* The operating point leaves the toggle, some core latches and the comparator's SR latch balanced,
* and the 20 ps steps decide how they resolve before the edge at 5 ns. Their states move the
* replica against VREF by up to 0.4 mV, so a longer step changes codes near a tie.
* Each trial stops at 7 ns, 1 ns after the kick's latest extreme at the slow corners. CMP is read
* there, because the SR latch holds it through the comparator's reset to the SAR's next edge. The
* tran line keeps its 24 ns end, which sets the step after each breakpoint.
stop when time = 7n
set code = 0
set bit = 16
while $bit >= 1
  let trial = $code + $bit
  let on4 = floor(trial/16)
  let on3 = floor(trial/8) - 2*floor(trial/16)
  let on2 = floor(trial/4) - 2*floor(trial/8)
  let on1 = floor(trial/2) - 2*floor(trial/4)
  let on0 = trial - 2*floor(trial/2)
  let level = supply*on4
  alter vc4 dc = $&level
  let level = supply*on3
  alter vc3 dc = $&level
  let level = supply*on2
  alter vc2 dc = $&level
  let level = supply*on1
  alter vc1 dc = $&level
  let level = supply*on0
  alter vc0 dc = $&level
  tran 20p 24n 0 20p
  meas tran cmp_at FIND v(CMP) AT=7n
  meas tran vdd_at FIND v(VDD) AT=7n

  * read the comparator's kick on VREP and behind its filter
  meas tran vrep_before FIND v(VREP) AT=4.9n
  meas tran vrep_low MIN v(VREP) FROM=5n TO=7n
  meas tran vrep_high MAX v(VREP) FROM=5n TO=7n
  meas tran filtered_before FIND v(xcmp.inp_filtered) AT=4.9n
  meas tran filtered_low MIN v(xcmp.inp_filtered) FROM=5n TO=7n
  meas tran filtered_high MAX v(xcmp.inp_filtered) FROM=5n TO=7n
  let vrep_kick_mv = (vrep_high - vrep_low)*1000
  let filtered_kick_mv = (filtered_high - filtered_low)*1000
  echo "vrep_kick_mv = $&vrep_kick_mv"
  echo "filtered_kick_mv = $&filtered_kick_mv"
  * keep the bit while the replica swing is below 400 mV
  if cmp_at > vdd_at/2
    set code = "$&trial"
  end
  let half = $bit/2
  set bit = "$&half"
end
echo "trim_code = $code"

* clear the stop, and the saves with it, which the reset below restores
delete all

* apply the code, stop calibrating and run the slow clock
let code = $code
let on4 = floor(code/16)
let on3 = floor(code/8) - 2*floor(code/16)
let on2 = floor(code/4) - 2*floor(code/8)
let on1 = floor(code/2) - 2*floor(code/4)
let on0 = code - 2*floor(code/2)
alterparam b4 = $&on4
alterparam b3 = $&on3
alterparam b2 = $&on2
alterparam b1 = $&on1
alterparam b0 = $&on0
alterparam cal = 0
alterparam calrun = 0
alterparam mrun = 1
alterparam ckdelay = 2n
alterparam crossing = 1
reset
* after reset, which restores the corner's temperature and tolerances
* The read runs at a 200 ps step limit with a tight truncation tolerance, which keeps the free
* run at the crossing and the held levels within 0.3 mV of a 20 ps step. The stops put time points
* on the tail window's ends, which MIN reads only where a step falls.
option trtol=0.5
if read_temp_c > -273
  option temp = $&read_temp_c
  echo "read_temp = $&read_temp_c"
end
stop when time = 1n
stop when time = 1.95n
tran 20p 42n 0 200p
resume
resume

* find the lowest core tail while the clock rests at its crossing and the core runs free
meas tran t1m MIN v(xcore.xf1m.tail) FROM=1n TO=1.95n
meas tran t1s MIN v(xcore.xf1s.tail) FROM=1n TO=1.95n
meas tran t2m MIN v(xcore.xf2m.tail) FROM=1n TO=1.95n
meas tran t2s MIN v(xcore.xf2s.tail) FROM=1n TO=1.95n
meas tran t3m MIN v(xcore.xf3m.tail) FROM=1n TO=1.95n
meas tran t3s MIN v(xcore.xf3s.tail) FROM=1n TO=1.95n
let tails = vector(6)
let tails[0] = t1m
let tails[1] = t1s
let tails[2] = t2m
let tails[3] = t2s
let tails[4] = t3m
let tails[5] = t3s
let tail_min = vecmin(tails)
echo "tail_min_v = $&tail_min"
let replica_swing = v(VDD) - v(VREP)
meas tran replica_at FIND replica_swing AT=1.9n
let replica_mv = replica_at*1000
echo "replica_mv = $&replica_mv"
let clock_cm_drop = v(VDD) - 0.5*(v(REFP)+v(REFN))
meas tran cm_drop FIND clock_cm_drop AT=1.9n
echo "clock_cm_below_vdd_v = $&cm_drop"

* write the latch differences for the swing measurement
let ckp = v(CKP)
let ckn = v(CKN)
let vdd = v(VDD)
let mb = v(xcore.mb)
let m1 = v(xcore.m1p) - v(xcore.m1n)
let m2 = v(xcore.m2p) - v(xcore.m2n)
let m3 = v(xcore.m3p) - v(xcore.m3n)
let s1 = v(xcore.q1p) - v(xcore.q1n)
let s2 = v(Q2P) - v(Q2N)
let s3 = v(xcore.q3p) - v(xcore.q3n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata swing.txt ckp ckn vdd mb m1 m2 m3 s1 s2 s3
.endc
.end

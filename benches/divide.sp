* Whole prescaler, 128 then 129
.param fin=2.5e9 vin_pp=0.5
* a code of 0 or more replaces the sweep's, for the supply current against code
.param force_code=-1
.csparam force_code_c={force_code}
.param tper={1/fin}
.param tmc={8n + 128*tper + 10n}
.param tstop={8n + 257*tper + 5n}
.csparam fin_c={fin}
.csparam vdd_c={vdd}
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

* differential sine through 100 ohm a side
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* modulus control, high for the first output period, low after the second rising edge
Vmc MCS 0 pwl(0 {vdd} {tmc} {vdd} {tmc+100p} 0)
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

* start the core in state 000, the toggle at B0 = 0, the counter at 01110 and OUT low,
* so that B4 rises two core cycles in and OUT one B0 period later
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

.save v(VDD) v(OUT) v(CMP) v(xdut.vrep) i(Vsup)

.control
* find the replica swing nearest 400 mV, unless a code is forced
* Each code's operating point is the start of a short transient, whose initial conditions hold the
* latches in a defined state. A plain operating point or DC sweep of the whole circuit leaves every
* latch at the clock's crossing and failed to converge at ss_cold.
* The swing rises with code through 400 mV and stays well above it at higher codes (at ss_hot it
* peaks near 520 mV at code 26), so a bisection for the lowest code at or above 400 mV ends with
* that code and the one below it measured, and the nearer of the two is the nearest code. A tie
* goes to the lower code, as in a sweep upwards.
set best = "$&force_code_c"
if force_code_c < 0
  set low = 0
  set high = 32
  while $low < $high
    let middle = floor(($low + $high)/2)
    set code = "$&middle"
    alter vcode dc = $code
    tran 1p 2p
    let swing = v(VDD)[0] - v(xdut.vrep)[0]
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
end
echo "trim_code = $best"

* apply the code and run
* KLU is kept out of the search, because its 2 ps transients stop on a timestep too small at some
* codes. A 10 ps step limit moves every OUT edge by about 0.5 ps against a 5 ps one, and the edges
* against each other by 0.1 ps at most, which the printed ratios do not show.
option klu
alter vcode dc = $best
tran 2p $&tstop_c 0 10p
let half = v(VDD)*0.5
meas tran vdd_mid AVG half FROM=1n TO=2n
meas tran t_r1 WHEN v(OUT)=$&vdd_mid RISE=1 TD=1n
meas tran t_r2 WHEN v(OUT)=$&vdd_mid RISE=2 TD=1n
meas tran t_r3 WHEN v(OUT)=$&vdd_mid RISE=3 TD=1n
meas tran i_avg AVG i(Vsup) FROM=$&t_r1 TO=$&t_r3
let ratio_high = (t_r2 - t_r1)*fin_c
let ratio_low = (t_r3 - t_r2)*fin_c
let idd_ma = -i_avg*1000
echo "ratio_high = $&ratio_high"
echo "ratio_low = $&ratio_low"
echo "idd_ma = $&idd_ma"

* comparator output with CAL low, at the start and at the end
let cmp_start_v = v(CMP)[0]
meas tran cmp_end_v FIND v(CMP) AT=$&t_r3
echo "cmp_start_v = $&cmp_start_v"
.endc
.end

* Whole prescaler with EN low
.param vin_pp=1.0 fin=2.5e9
* iref_on=1 leaves the reference running while EN is low
.param iref_on=0
.param tstop=200n
.csparam tstop_c={tstop}
.csparam vdd_c={vdd}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references, IREF stopped with EN as the chip's reference is
Iref IREF 0 {20u*iref_on}
Rref IREF 0 1meg
Vref VDD VREF 0.4

* enable low, calibration idle, the SAR's reset code 10000 held
Ren EN 0 1k
Rcal CAL 0 1k
Rclk CAL_CLK 0 1k
Vc4 C4S 0 {vdd}
Rc4 C4S CODE4 1k
Rc3 CODE3 0 1k
Rc2 CODE2 0 1k
Rc1 CODE1 0 1k
Rc0 CODE0 0 1k

* differential sine through 100 ohm a side
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* modulus control high
Vmc MCS 0 {vdd}
Rmc MCS MC 1k

.include cells/core45.spice
.include cells/toggle.spice
.include cells/async16.spice
.include cells/retime.spice
.include cells/prescaler.spice
XDUT INP INN MC EN OUT IREF VREF CAL_CLK CAL CMP CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0 prescaler

* output load, one flip-flop clock pin
XLOAD OUT LOADD 0 0 VDD VDD LOADQ sky130_fd_sc_hd__dfxtp_1
Rloadd LOADD 0 1k

.save v(VDD) v(OUT) v(IREF) v(xdut.b0) v(xdut.q2p) v(xdut.q2n) i(Vsup)

.control
* run with the input at vin_pp
tran 20p $&tstop_c 0 40p
let q2 = abs(v(xdut.q2p) - v(xdut.q2n))
meas tran q2_input MAX q2 FROM=1n TO=$&tstop_c
meas tran b0_input MAX v(xdut.b0) FROM=1n TO=$&tstop_c
meas tran out_input MAX v(OUT) FROM=1n TO=$&tstop_c
meas tran i_input AVG i(Vsup) FROM=1n TO=$&tstop_c
meas tran iref_input AVG v(IREF) FROM=1n TO=$&tstop_c
set q2_input = "$&q2_input"
set b0_input = "$&b0_input"
set out_input = "$&out_input"
set i_input = "$&i_input"

* run again with no input
alterparam vin_pp = 0
reset
tran 100p $&tstop_c
let q2 = abs(v(xdut.q2p) - v(xdut.q2n))
meas tran q2_none MAX q2 FROM=1n TO=$&tstop_c
meas tran b0_none MAX v(xdut.b0) FROM=1n TO=$&tstop_c
meas tran out_none MAX v(OUT) FROM=1n TO=$&tstop_c
meas tran i_none AVG i(Vsup) FROM=1n TO=$&tstop_c
meas tran iref_none AVG v(IREF) FROM=1n TO=$&tstop_c

* largest Q2 difference, highest CMOS level as a share of VDD, and supply current
let idd_input_ua = -$i_input*1e6
let idd_none_ua = -i_none*1e6
let q2_runs = vector(2)
let q2_runs[0] = $q2_input
let q2_runs[1] = q2_none
let q2_max_mv = vecmax(q2_runs)*1000
let levels = vector(4)
let levels[0] = $b0_input
let levels[1] = $out_input
let levels[2] = b0_none
let levels[3] = out_none
let out_max_vdd = vecmax(levels)/vdd_c
let idd_runs = vector(2)
let idd_runs[0] = idd_input_ua
let idd_runs[1] = idd_none_ua
let idd_ua = vecmax(idd_runs)
echo "q2_max_mv = $&q2_max_mv"
echo "out_max_vdd = $&out_max_vdd"
echo "idd_input_ua = $&idd_input_ua"
echo "idd_none_ua = $&idd_none_ua"
echo "idd_ua = $&idd_ua"
echo "iref_pin_v = $&iref_none"
.endc
.end

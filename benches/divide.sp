* Whole prescaler, 128 then 129
.param fin=2.5e9 vin_pp=0.5
.param b4=0 b3=0 b2=0 b1=0 b0=0
.param tper={1/fin}
.param tmc={8n + 128*tper + 10n}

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

* differential sine through 100 ohm a side
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* modulus control, high for the first output period, low after the second rising edge
Vmc MCS 0 pwl(0 {vdd} {tmc} {vdd} {tmc+100p} 0)
Rmc MCS MC 1k

.include cells/core45.spice
.include cells/toggle.spice
.include cells/async16.spice
.include cells/prescaler.spice
XDUT INP INN MC OUT IREF VREF CAL_CLK CAL CMP CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0 prescaler

* output load, one flip-flop clock pin
XLOAD OUT LOADD 0 0 VDD VDD LOADQ sky130_fd_sc_hd__dfxtp_1
Rloadd LOADD 0 1k

IC_LINES

.save v(VDD) v(OUT) v(xdut.vrep) i(Vsup)

.control
* sweep the code for the replica swing nearest 400 mV
let best = 0
let besterr = 1
let code = 0
while code < 32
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
  reset
  op
  let err = abs(v(VDD) - v(xdut.vrep) - 0.4)
  if err < besterr
    let besterr = err
    let best = code
  end
  destroy all
  let code = code + 1
end
echo "trim_code = $&best"

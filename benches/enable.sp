* Turn-on after EN rises, on the bias, input buffer, core, toggle and converter
.param fin=2.5e9 vin_pp=0.5
.param b4=0 b3=0 b2=0 b1=0 b0=0 cal=1 en_run=0
.param t_enable=5n t_after=560n
.param tstop={t_enable + t_after}
.csparam tstop_c={tstop}
.csparam tper_c={1/fin}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* enable through 1 kohm with a 100 ps edge, high for the trim search
Ven ENS 0 pwl(0 {vdd*(1-en_run)} {t_enable} {vdd*(1-en_run)} {t_enable+100p} {vdd})
Ren ENS EN 1k

* reference, started with EN as the chip's reference is
Iref IREF 0 pwl(0 {20u*(1-en_run)} {t_enable} {20u*(1-en_run)} {t_enable+1n} 20u)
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
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* mode control low, cycles of 4
Vm MS 0 0
Vmn MNS 0 {vdd}
Rm MS M 1k
Rmn MNS MN 1k

.include cells/core45.spice
.include cells/toggle.spice
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL EN VBN VMID VREP VDD 0 bias
XIN INP INN CKP CKN EN VBN VDD 0 inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle
XCONV B0P B0N EN B0 VBN VDD 0 cml2cmos

* converter load, a flip-flop clock pin as in async16
XLOAD B0 LOADD 0 0 VDD VDD LOADQ sky130_fd_sc_hd__dfxtp_1
Rloadd LOADD 0 1k

.save v(VDD) v(VREP) v(B0) v(VBN) v(EN)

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

* hold the code with CAL low, start with EN low and raise it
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
alterparam en_run = 1
reset
tran 5p $&tstop_c 0 40p

* write B0 for the period measurement
let b0 = v(B0)
let vdd = v(VDD)
let vbn = v(VBN)
let en = v(EN)
let input_period = 0*time + tper_c
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata enable.txt b0 vdd vbn en input_period
.endc
.end

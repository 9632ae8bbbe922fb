* Model bench: replica and latch swing, current and clock against code
.param code=13
.csparam vdd_c={vdd}
.csparam code_c={code}

* supplies, one for each block read
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5
Vbias VDD VDD_BIAS 0
Vlatch VDD VDD_LATCH 0
Vbuffer VDD VDD_BUFFER 0

* code bits from the sweep source
Vcode CODEV 0 {code}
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

* bias with CAL low
Iref IREF 0 20u
Rref IREF 0 1meg
Rcal CAL 0 1k
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VDD_BIAS VBN VMID VREP VDD_BIAS 0 bias

* input buffer with no input, for the clock's level
Vbufin BUFIN 0 {vdd/2}
XIN BUFIN BUFIN CKP CKN VDD_BUFFER VBN VDD_BUFFER 0 inbuf

* one latch with its tail fully steered by a full-swing input, the clock 0.3 V a side about the buffer's level
* A latch that holds has two operating points at DC, so the sweep reads the same I x R while it tracks.
Btrack TRACK_CK 0 V = 0.5*(v(CKP)+v(CKN)) + 0.3
Bhold HOLD_CK 0 V = 0.5*(v(CKP)+v(CKN)) - 0.3
Vdatap DATAP 0 {vdd}
Vdatan DATAN 0 {vdd-0.4}
XLATCH DATAP DATAN TRACK_CK HOLD_CK LATCHP LATCHN VBN VDD_LATCH 0 cml_latch

* replicas of the latch's pairs on one tail each, for their steering against input
* The clock pair sits at the buffer's level, the data and hold pairs at the latch levels, the OR
* inputs against VMID with the other input low.
Vsteer STEER 0 0
Bclockp CLOCK_P 0 V = 0.5*(v(CKP)+v(CKN)) + 0.5*v(STEER)
Bclockn CLOCK_N 0 V = 0.5*(v(CKP)+v(CKN)) - 0.5*v(STEER)
Bdatap DATA_P 0 V = v(VDD) - 0.2 + 0.5*v(STEER)
Bdatan DATA_N 0 V = v(VDD) - 0.2 - 0.5*v(STEER)
Bora OR_A 0 V = v(VMID) + v(STEER)
Borb OR_B 0 V = v(VMID) - 0.2
Vckl VDD CKL 0
Vckr VDD CKR 0
XCKT1 CK_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XCKT2 CK_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XCKT3 CK_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XCKT4 CK_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XCKL CKL CLOCK_P CK_TAIL 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCKR CKR CLOCK_N CK_TAIL 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Vdl VDD DL 0
Vdr VDD DR 0
XDT1 D_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XDT2 D_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XDT3 D_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XDT4 D_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XDL DL DATA_P D_TAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDR DR DATA_N D_TAIL 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vhl VDD HL 0
Vhr VDD HR 0
XHT1 H_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XHT2 H_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XHT3 H_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XHT4 H_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XHL HL DATA_P H_TAIL 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHR HR DATA_N H_TAIL 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vol VDD OL 0
Vor VDD OR 0
XOT1 O_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XOT2 O_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XOT3 O_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XOT4 O_TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XOA OL OR_A O_TAIL 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOB OL OR_B O_TAIL 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOR OR VMID O_TAIL 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
* sweep the code
dc vcode 0 31 1
let replica_mv = (v(VDD) - v(VREP))*1000
let latch_mv = (v(LATCHP) - v(LATCHN))*1000
let latch_ma = i(Vlatch)*1000
let bias_ma = i(Vbias)*1000
let buffer_ma = i(Vbuffer)*1000
let supply_ma = -i(Vsup)*1000
let offset_mv = (v(CKP) - v(CKN))*1000
let clock_drop = v(VDD) - 0.5*(v(CKP) + v(CKN))
if length(replica_mv) < 32
  echo "model_bias: code sweep failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bias_sweep replica_mv latch_mv latch_ma bias_ma buffer_ma supply_ma offset_mv clock_drop

* the pairs' steering at the given code
alter vcode dc = $&code_c

* steering of each pair against its input at the given code
dc vsteer -0.4 0.4 0.01
let clock_share = i(Vckl)/(i(Vckl) + i(Vckr))
let data_share = i(Vdl)/(i(Vdl) + i(Vdr))
let hold_share = i(Vhl)/(i(Vhl) + i(Vhr))
let or_share = i(Vol)/(i(Vol) + i(Vor))
wrdata bias_steer clock_share data_share hold_share or_share
echo "model_bias done"
quit 0
.endc
.end

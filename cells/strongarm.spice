* StrongARM comparator with input filters
.subckt strongarm INP INN CLK EN OUT VDD VSS

* input filters, 2.6 kohm and 0.8 pF each
* the kit's characterized 1.41 um model, l = 10.15 for the earlier 2.6 kohm
* The 2 ns time constant settles a code step well inside a 20 ns SAR cycle. The kick still moves
* the filtered nodes by 0.1 V in common mode, so a source impedance on one input only (VREP's
* 1 kohm against a stiff VREF) shifts the trip point by about 1.7 mV.
XRFP INP INP_FILTERED VSS sky130_fd_pr__res_high_po_1p41 l=10.15
XCFP INP_FILTERED VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRFN INN INN_FILTERED VSS sky130_fd_pr__res_high_po_1p41 l=10.15
XCFN INN_FILTERED VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clock gate
XGATE CLK EN VSS VSS VDD VDD CLOCK_GATED sky130_fd_sc_hd__and2_1

* tail and input pair
* 8 um2 per input device gives a 2.1 mV offset sigma in 12 mismatch samples, 4 um2 gave 4.6 mV
XMTAIL TAIL CLOCK_GATED VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMINP DRAIN_P INP_FILTERED TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMINN DRAIN_N INN_FILTERED TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled inverters
* 1.2 um2 nfets, which set the first regeneration and add to the offset
XMLNP LATCH_N LATCH_P DRAIN_P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLNN LATCH_P LATCH_N DRAIN_N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPP LATCH_N LATCH_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLPN LATCH_P LATCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
XMRLN LATCH_N CLOCK_GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLP LATCH_P CLOCK_GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDP DRAIN_P CLOCK_GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDN DRAIN_N CLOCK_GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Inverters load both latch nodes alike in every state. A NAND latch on the latch nodes loads
* them by its own state and gave 12 mV of hysteresis.
XBUFN LATCH_N VSS VSS VDD VDD SET sky130_fd_sc_hd__inv_1
XBUFP LATCH_P VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1

* SR latch
* LATCH_N falls when INP wins, SET rises and OUT goes high
XNORQ RESET OUT_B VSS VSS VDD VDD OUT sky130_fd_sc_hd__nor2_1
XNORQB SET OUT VSS VSS VDD VDD OUT_B sky130_fd_sc_hd__nor2_1

* latch reset while disabled
* The comparator is not clocked while EN is low, so SET and RESET both stay low and the latch
* would rest at its metastable point. This pfet pulls OUT_B high, so OUT sits low. At 4 um it
* overpowers the NOR's 0.65 um pull-down at every corner, so the operating point has no second
* solution with OUT high. 1 um lost that fight at ss_cold and left CMP at 1.26 V.
XMRESET OUT_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads until the block is drawn
Cw_inp_filtered INP_FILTERED VSS 2f
Cw_inn_filtered INN_FILTERED VSS 2f
Cw_clock_gated CLOCK_GATED VSS 3f
Cw_tail TAIL VSS 2f
Cw_drain_p DRAIN_P VSS 1f
Cw_drain_n DRAIN_N VSS 1f
Cw_latch_p LATCH_P VSS 2f
Cw_latch_n LATCH_N VSS 2f
Cw_set SET VSS 1f
Cw_reset RESET VSS 1f
Cw_out_b OUT_B VSS 1f
Cw_out OUT VSS 2f
.ends strongarm

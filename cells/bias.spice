* Tail bias DAC with replica latch
.subckt bias IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL EN VBN VMID VREP VDD VSS

* enable inverter
XMIENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* L = 1 at about 1 uA/um keeps the overdrive near 0.2 V and the mirror within 0.1% over the supply
XMREF REF_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=22.7 l=1 ad=6.583 as=6.583 pd=45.98 ps=45.98
* A device in series gives the reference the same drain level as every steered branch, so the
* ratio holds as VDD moves. Its gate at ENB also cuts the reference branch from IREF while EN is low.
XMREFS IREF ENB REF_DRAIN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate bus switch and pull-up
* The bus carries no DC current, so the switch drops nothing. While EN is low the bus sits at VDD.
XMGATEN IREF EN GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATEP IREF ENB GATE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGATEUP GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREF pin held at VSS while EN is low
* A reference left running would otherwise pull the pin to -0.57 V, where the switch's nfet
* turns on and takes the reference's 20 uA from VDD through the bus pull-up.
XMIREFOFF IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror array
* Every branch is made of the same 5.5/1 finger (half an LSB), because the pfet's current per um
* moves by 20% between 4 and 180 um wide devices. Branches are steered to VBN or dumped to VSS,
* never cut off, so no mirror device leaves saturation and a code step does not kick IREF.
* Short switches keep the branch drains below 1.0 V for headroom at 1.62 V.

* fixed branch, 30.5 LSB
XMFIX FIXED_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=335.5 l=1 nf=61 ad=97.295 as=97.295 pd=671.58 ps=671.58
XMFIXS VBN VSS FIXED_DRAIN VDD sky130_fd_pr__pfet_01v8 w=167.75 l=0.15 ad=48.6475 as=48.6475 pd=336.08 ps=336.08

* code inverters
XMICODE0P CODE0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICODE0N CODE0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMICODE1P CODE1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICODE1N CODE1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMICODE2P CODE2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICODE2N CODE2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMICODE3P CODE3B CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICODE3N CODE3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMICODE4P CODE4B CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMICODE4N CODE4B CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary branches, 2 to 32 fingers
XMB0 BIT0_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=1 nf=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB0S VBN CODE0B BIT0_DRAIN VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMB0D VSS CODE0 BIT0_DRAIN VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMB1 BIT1_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=1 nf=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB1S VBN CODE1B BIT1_DRAIN VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB1D VSS CODE1 BIT1_DRAIN VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB2 BIT2_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=1 nf=8 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMB2S VBN CODE2B BIT2_DRAIN VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB2D VSS CODE2 BIT2_DRAIN VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB3 BIT3_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=16 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMB3S VBN CODE3B BIT3_DRAIN VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMB3D VSS CODE3 BIT3_DRAIN VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMB4 BIT4_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=176 l=1 nf=32 ad=51.04 as=51.04 pd=352.58 ps=352.58
XMB4S VBN CODE4B BIT4_DRAIN VDD sky130_fd_pr__pfet_01v8 w=88 l=0.15 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMB4D VSS CODE4 BIT4_DRAIN VDD sky130_fd_pr__pfet_01v8 w=88 l=0.15 ad=25.52 as=25.52 pd=176.58 ps=176.58

* half-LSB branch
* CAL high dumps this finger, so while calibrating, VBN and with it the replica carry half an
* LSB less than the same code gives with CAL low. The SAR keeps a bit while the replica swing is
* below 400 mV, which is then the case up to half an LSB above 400 mV, so it ends on the code
* nearest 400 mV. With CAL low the finger feeds VBN, the fixed branch being half an LSB short, and
* the replica equals a core latch. Taken at VBN the half LSB shrinks with the tails' own step
* where their drain voltage is low, as a fixed current into the replica would not.
XMICALP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMICALN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHALF HALF_DRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMHALFS VBN CAL HALF_DRAIN VDD sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XMHALFD VSS CALB HALF_DRAIN VDD sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08

* VBN diode
* A code trimmed at -40 C and read at 85 C moves the core's swing by the mirror ratio's drift. With
* the diode at the tails' L = 1 the swing rose 10 mV at ss_cold, and at L = 0.5 it fell 18 mV at
* ff_cold. L = 0.75 leaves +4.5 mV at ss_cold and -3.4 mV at ff_cold, and 50 um keeps the codes.
XMDIODE VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58

* VBN pull-down, every tail off while EN is low
XMVBNOFF VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN decoupling, 7 pF
* enough to hold a 50 mV supply step's move under 1%, small enough for a time constant under 4 ns
* with the other blocks' 5 pF of tail gates behind a 4 mS diode
XCVBN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVBN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVBN3 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVBN4 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock high level, VDD - 0.37 V at a 400 mV swing
* The core clock's high side runs from VDD - 0.47 V (0.2 Vpp input) to VDD - 0.21 V (1 Vpp) at
* ss_hot, about a common mode of VDD - 0.64 V. The replica sits near the middle, so the held swing
* errs least over the input range.
* A VBN mirror into poly from VDD makes the level follow VDD and I x R, as the input buffer's
* output common mode does, so the replica's tail sits at a core tail's drain voltage.
* the kit's characterized 1.41 um model, l = 69.5 for the 16.2 kohm of the earlier 1 um strip
XRCLK VDD CLOCK_HIGH VSS sky130_fd_pr__res_high_po_1p41 l=69.5
XMCLK CLOCK_HIGH VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica latch, devices as in cml_latch, the tail in its six drawn fingers
XMREPT1 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPT2 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPT3 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPT4 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPT5 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPT6 REP_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMREPC REP_SOURCE CLOCK_HIGH REP_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMREPD VREP VDD REP_SOURCE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* off side, its gate at the low level as in a latch that holds
XMREPO REP_HIGH VREP REP_SOURCE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* four load units, two in series a side and the sides in parallel, keep the core's resistance at
* four times its area, because the replica's own mismatch shifts every core latch alike
XLREP1 VDD REP_MID1 REP_SERIES1 VSS cml_load
XLREP2 REP_SERIES1 REP_MID2 VREP VSS cml_load
XLREP3 VDD REP_MID3 REP_SERIES2 VSS cml_load
XLREP4 REP_SERIES2 REP_MID4 VREP VSS cml_load
XLREPO VDD REP_HIGH_MID REP_HIGH VSS cml_load

* VMID leg, same stack, unloaded
XMMIDT1 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDT2 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDT3 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDT4 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDT5 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDT6 MID_TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMMIDC MID_SOURCE CLOCK_HIGH MID_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMMIDD MID_BOTTOM VDD MID_SOURCE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLMID VDD VMID MID_BOTTOM VSS cml_load

* VMID decoupling to VDD, 1.8 pF
XCMID VDD VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads until the block is drawn
Cw_iref IREF VSS 5f
Cw_gate GATE VSS 20f
Cw_enb ENB VSS 2f
Cw_ref REF_DRAIN VSS 2f
Cw_fixed FIXED_DRAIN VSS 10f
Cw_bit0 BIT0_DRAIN VSS 2f
Cw_bit1 BIT1_DRAIN VSS 2f
Cw_bit2 BIT2_DRAIN VSS 3f
Cw_bit3 BIT3_DRAIN VSS 4f
Cw_bit4 BIT4_DRAIN VSS 6f
Cw_code0b CODE0B VSS 2f
Cw_code1b CODE1B VSS 2f
Cw_code2b CODE2B VSS 2f
Cw_code3b CODE3B VSS 2f
Cw_code4b CODE4B VSS 2f
Cw_calb CALB VSS 2f
Cw_half HALF_DRAIN VSS 1f
Cw_vbn VBN VSS 30f
Cw_clock CLOCK_HIGH VSS 3f
Cw_rep_tail REP_TAIL VSS 3f
Cw_rep_source REP_SOURCE VSS 2f
Cw_vrep VREP VSS 4f
Cw_rep_high REP_HIGH VSS 4f
Cw_rep_series1 REP_SERIES1 VSS 1f
Cw_rep_series2 REP_SERIES2 VSS 1f
Cw_rep_high_mid REP_HIGH_MID VSS 1f
Cw_mid_tail MID_TAIL VSS 3f
Cw_mid_source MID_SOURCE VSS 2f
Cw_mid_bottom MID_BOTTOM VSS 3f
Cw_vmid VMID VSS 5f
.ends bias

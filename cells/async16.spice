* Ripple counter and swallow decode
.subckt async16 B0 MC EN M MN OUT VDD VSS

* clock for the first bit
XB0N B0 VSS VSS VDD VDD B0N sky130_fd_sc_hd__inv_1

* ripple counter, each bit toggles when the previous bit falls
* EN low holds every bit at 0, so the first OUT period after enable is a whole count. The reset
* flip-flop's slower Q_N only lengthens the ripple, and CARRY and the decode see one stage of it.
XFF1 B0N B1N EN VSS VSS VDD VDD B1 B1N sky130_fd_sc_hd__dfrbp_1
XFF2 B1N B2N EN VSS VSS VDD VDD B2 B2N sky130_fd_sc_hd__dfrbp_1
XFF3 B2N B3N EN VSS VSS VDD VDD B3 B3N sky130_fd_sc_hd__dfrbp_1

* last bit, clocked with the first
* B4 toggles on the B0 falling edge that finds B1 to B3 high, which is the edge that the ripple
* would reach it from, so the count is unchanged. B4 then moves one flip-flop after B0 instead of
* four, which leaves the retiming flip-flop most of a B0 period of setup at 3 GHz.
XCARRY B1 B2 B3 VDD VSS VSS VDD VDD CARRYN sky130_fd_sc_hd__nand4_1
XCARRYI CARRYN VSS VSS VDD VDD CARRY sky130_fd_sc_hd__inv_1
XHOLD4 CARRYN B4 VSS VSS VDD VDD HOLD4N sky130_fd_sc_hd__nand2_1
XFLIP4 CARRY B4N VSS VSS VDD VDD FLIP4N sky130_fd_sc_hd__nand2_1
XNEXT4 HOLD4N FLIP4N VSS VSS VDD VDD D4 sky130_fd_sc_hd__nand2_1
XFF4 B0N D4 EN VSS VSS VDD VDD B4 B4N sky130_fd_sc_hd__dfrbp_1

* output buffer
* buf_2 drives the wire to the retiming block
XOUT B4 VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2

* swallow decode
* B1 to B4 settle while B0 is low, and B0 enters the last gate on its fast
* input, so only B0 moves M in or out of the all-ones state.
XALL B1 B2 B3 B4 VSS VSS VDD VDD ALLN sky130_fd_sc_hd__nand4_1
XARM ALLN MC VSS VSS VDD VDD ARM sky130_fd_sc_hd__nor2_1
XSW B0 ARM VSS VSS VDD VDD SWN sky130_fd_sc_hd__nand2_4

* mode outputs
* MN comes from its own small NAND in one stage, M from a 4x NAND and an inverter
* in two, so the pair switches within about 40 ps of each other at ss_hot.
XM SWN VSS VSS VDD VDD M sky130_fd_sc_hd__inv_2
XMN B0 ARM VSS VSS VDD VDD MN sky130_fd_sc_hd__nand2_1

* estimated wire loads until the block is drawn
Cw_b0n B0N VSS 2f
Cw_b1 B1 VSS 2f
Cw_b1n B1N VSS 2f
Cw_b2 B2 VSS 2f
Cw_b2n B2N VSS 2f
Cw_b3 B3 VSS 2f
Cw_b3n B3N VSS 2f
Cw_b4 B4 VSS 2f
Cw_b4n B4N VSS 2f
Cw_carryn CARRYN VSS 1f
Cw_carry CARRY VSS 1f
Cw_hold4n HOLD4N VSS 1f
Cw_flip4n FLIP4N VSS 1f
Cw_d4 D4 VSS 1f
Cw_alln ALLN VSS 1f
Cw_arm ARM VSS 1f
Cw_swn SWN VSS 2f
Cw_m M VSS 3f
Cw_mn MN VSS 3f
Cw_out OUT VSS 3f
.ends async16

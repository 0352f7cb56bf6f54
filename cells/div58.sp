* divide-by-5 to 8 counter
.subckt div58 clk mod1 mod0 enable fbclk vdd vss

* logic inputs
Xmod1 vss vdd mod1 mod1_n INVx2_ASAP7_75t_R
Xmod0 vss vdd mod0 mod0_n INVx2_ASAP7_75t_R
Xenable vss vdd enable reset INVx2_ASAP7_75t_R
Nrun_p run reset vdd vdd pmos_lvt l=20n nfin=2
Nrun_n run reset vss vss nmos_lvt l=20n nfin=2

* Clock gate: no clock reaches the flip-flops while reset, and the first d2 rise after
* release is the first count.
Ngate_p1 clock_n clk vdd vdd pmos_lvt l=20n nfin=4
Ngate_p2 clock_n run vdd vdd pmos_lvt l=20n nfin=4
Ngate_n1 clock_n clk gate_stack vss nmos_lvt l=20n nfin=4 $ d2 sees 8 fins
Ngate_n2 gate_stack run vss vss nmos_lvt l=20n nfin=4
Ngate_rest gate_stack reset vss vss nmos_lvt l=20n nfin=1 $ else the stack floats between two off devices
Nclock_p clock clock_n vdd vdd pmos_lvt l=20n nfin=4 $ 18 fins of flip-flop and latch clock each phase
Nclock_n clock clock_n vss vss nmos_lvt l=20n nfin=4

* The count runs up from 3 - mod to 7 and reloads there, so mod is read only at
* the terminal state and a change mid-count takes effect at the next reload.
* Each flip-flop is a static master-slave pair of transmission-gate latches, master
* open while the clock is low; its output is the inverse of its input, so the
* next-state gates give the inverted next state. Reset sets the count to 7.
* Static, not TSPC: a TSPC output dips when it holds a high level through a clock
* edge, which would put a glitch on fbclk.

* bit 0
Nbit0_in_n next0_n clock_n bit0_master vss nmos_lvt l=20n nfin=1 $ 1 fin still counts at 3.5 GHz of d2, ss
Nbit0_in_p next0_n clock bit0_master vdd pmos_lvt l=20n nfin=1
Nbit0_master_n bit0_master_n bit0_master vss vss nmos_lvt l=20n nfin=1
Nbit0_master_p bit0_master_n bit0_master vdd vdd pmos_lvt l=20n nfin=1
Nbit0_hold_n bit0_hold bit0_master_n vss vss nmos_lvt l=20n nfin=1
Nbit0_hold_p bit0_hold bit0_master_n vdd vdd pmos_lvt l=20n nfin=1
Nbit0_loop_n bit0_hold clock bit0_master vss nmos_lvt l=20n nfin=1 $ master loop, closed while the clock is high
Nbit0_loop_p bit0_hold clock_n bit0_master vdd pmos_lvt l=20n nfin=1
Nbit0_pass_n bit0_master_n clock bit0_slave vss nmos_lvt l=20n nfin=1
Nbit0_pass_p bit0_master_n clock_n bit0_slave vdd pmos_lvt l=20n nfin=1
Nbit0_slave_n bit0_n bit0_slave vss vss nmos_lvt l=20n nfin=1
Nbit0_slave_p bit0_n bit0_slave vdd vdd pmos_lvt l=20n nfin=1
Nbit0_drive_n bit0 bit0_n vss vss nmos_lvt l=20n nfin=1
Nbit0_drive_p bit0 bit0_n vdd vdd pmos_lvt l=20n nfin=1
Nbit0_keep_n bit0 clock_n bit0_slave vss nmos_lvt l=20n nfin=1 $ slave loop, closed while the clock is low
Nbit0_keep_p bit0 clock bit0_slave vdd pmos_lvt l=20n nfin=1
Nbit0_set bit0_slave run vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins overpower the slave loop through its gate

* bit 1
Nbit1_in_n next1_n clock_n bit1_master vss nmos_lvt l=20n nfin=1
Nbit1_in_p next1_n clock bit1_master vdd pmos_lvt l=20n nfin=1
Nbit1_master_n bit1_master_n bit1_master vss vss nmos_lvt l=20n nfin=1
Nbit1_master_p bit1_master_n bit1_master vdd vdd pmos_lvt l=20n nfin=1
Nbit1_hold_n bit1_hold bit1_master_n vss vss nmos_lvt l=20n nfin=1
Nbit1_hold_p bit1_hold bit1_master_n vdd vdd pmos_lvt l=20n nfin=1
Nbit1_loop_n bit1_hold clock bit1_master vss nmos_lvt l=20n nfin=1
Nbit1_loop_p bit1_hold clock_n bit1_master vdd pmos_lvt l=20n nfin=1
Nbit1_pass_n bit1_master_n clock bit1_slave vss nmos_lvt l=20n nfin=1
Nbit1_pass_p bit1_master_n clock_n bit1_slave vdd pmos_lvt l=20n nfin=1
Nbit1_slave_n bit1_n bit1_slave vss vss nmos_lvt l=20n nfin=1
Nbit1_slave_p bit1_n bit1_slave vdd vdd pmos_lvt l=20n nfin=1
Nbit1_drive_n bit1 bit1_n vss vss nmos_lvt l=20n nfin=1
Nbit1_drive_p bit1 bit1_n vdd vdd pmos_lvt l=20n nfin=1
Nbit1_keep_n bit1 clock_n bit1_slave vss nmos_lvt l=20n nfin=1
Nbit1_keep_p bit1 clock bit1_slave vdd pmos_lvt l=20n nfin=1
Nbit1_set bit1_slave run vdd vdd pmos_lvt l=20n nfin=2

* bit 2
Nbit2_in_n next2_n clock_n bit2_master vss nmos_lvt l=20n nfin=1
Nbit2_in_p next2_n clock bit2_master vdd pmos_lvt l=20n nfin=1
Nbit2_master_n bit2_master_n bit2_master vss vss nmos_lvt l=20n nfin=1
Nbit2_master_p bit2_master_n bit2_master vdd vdd pmos_lvt l=20n nfin=1
Nbit2_hold_n bit2_hold bit2_master_n vss vss nmos_lvt l=20n nfin=1
Nbit2_hold_p bit2_hold bit2_master_n vdd vdd pmos_lvt l=20n nfin=1
Nbit2_loop_n bit2_hold clock bit2_master vss nmos_lvt l=20n nfin=1
Nbit2_loop_p bit2_hold clock_n bit2_master vdd pmos_lvt l=20n nfin=1
Nbit2_pass_n bit2_master_n clock bit2_slave vss nmos_lvt l=20n nfin=1
Nbit2_pass_p bit2_master_n clock_n bit2_slave vdd pmos_lvt l=20n nfin=1
Nbit2_slave_n bit2_n bit2_slave vss vss nmos_lvt l=20n nfin=1
Nbit2_slave_p bit2_n bit2_slave vdd vdd pmos_lvt l=20n nfin=1
Nbit2_drive_n bit2 bit2_n vss vss nmos_lvt l=20n nfin=1
Nbit2_drive_p bit2 bit2_n vdd vdd pmos_lvt l=20n nfin=1
Nbit2_keep_n bit2 clock_n bit2_slave vss nmos_lvt l=20n nfin=1
Nbit2_keep_p bit2 clock bit2_slave vdd pmos_lvt l=20n nfin=1
Nbit2_set bit2_slave run vdd vdd pmos_lvt l=20n nfin=2

* terminal state 7
Nterminal_p1 terminal_stack1 bit2_n vdd vdd pmos_lvt l=20n nfin=2 $ three in series
Nterminal_p2 terminal_stack2 bit1_n terminal_stack1 vdd pmos_lvt l=20n nfin=2
Nterminal_p3 terminal bit0_n terminal_stack2 vdd pmos_lvt l=20n nfin=2
Nterminal_n1 terminal bit2_n vss vss nmos_lvt l=20n nfin=1
Nterminal_n2 terminal bit1_n vss vss nmos_lvt l=20n nfin=1
Nterminal_n3 terminal bit0_n vss vss nmos_lvt l=20n nfin=1

* carry into bit 2
Ncarry_p1 carry_n bit1 vdd vdd pmos_lvt l=20n nfin=1
Ncarry_p2 carry_n bit0 vdd vdd pmos_lvt l=20n nfin=1
Ncarry_n1 carry_n bit1 carry_stack vss nmos_lvt l=20n nfin=1
Ncarry_n2 carry_stack bit0 vss vss nmos_lvt l=20n nfin=1
Ncarry_inv_p carry carry_n vdd vdd pmos_lvt l=20n nfin=1
Ncarry_inv_n carry carry_n vss vss nmos_lvt l=20n nfin=1

* next bit 0: not bit0, or mod0_n at the terminal state
Nnext0_p1 next0_stack terminal vdd vdd pmos_lvt l=20n nfin=1
Nnext0_p2 next0_stack mod0_n vdd vdd pmos_lvt l=20n nfin=1
Nnext0_p3 next0_n bit0_n next0_stack vdd pmos_lvt l=20n nfin=1
Nnext0_n1 next0_n terminal next0_foot vss nmos_lvt l=20n nfin=1
Nnext0_n2 next0_foot mod0_n vss vss nmos_lvt l=20n nfin=1
Nnext0_n3 next0_n bit0_n vss vss nmos_lvt l=20n nfin=1

* next bit 1: bit1 xor bit0, or mod1_n at the terminal state
Nnext1_p1 next1_stack1 bit1 vdd vdd pmos_lvt l=20n nfin=2 $ three pairs in series
Nnext1_p2 next1_stack1 bit0_n vdd vdd pmos_lvt l=20n nfin=2
Nnext1_p3 next1_stack2 bit1_n next1_stack1 vdd pmos_lvt l=20n nfin=2
Nnext1_p4 next1_stack2 bit0 next1_stack1 vdd pmos_lvt l=20n nfin=2
Nnext1_p5 next1_n terminal next1_stack2 vdd pmos_lvt l=20n nfin=2
Nnext1_p6 next1_n mod1_n next1_stack2 vdd pmos_lvt l=20n nfin=2
Nnext1_n1 next1_n bit1 next1_foot1 vss nmos_lvt l=20n nfin=1
Nnext1_n2 next1_foot1 bit0_n vss vss nmos_lvt l=20n nfin=1
Nnext1_n3 next1_n bit1_n next1_foot2 vss nmos_lvt l=20n nfin=1
Nnext1_n4 next1_foot2 bit0 vss vss nmos_lvt l=20n nfin=1
Nnext1_n5 next1_n terminal next1_foot3 vss nmos_lvt l=20n nfin=1
Nnext1_n6 next1_foot3 mod1_n vss vss nmos_lvt l=20n nfin=1

* next bit 2: bit2 xor carry
Nnext2_p1 next2_stack bit2 vdd vdd pmos_lvt l=20n nfin=1
Nnext2_p2 next2_stack carry_n vdd vdd pmos_lvt l=20n nfin=1
Nnext2_p3 next2_n bit2_n next2_stack vdd pmos_lvt l=20n nfin=1
Nnext2_p4 next2_n carry next2_stack vdd pmos_lvt l=20n nfin=1
Nnext2_n1 next2_n bit2 next2_foot1 vss nmos_lvt l=20n nfin=1
Nnext2_n2 next2_foot1 carry_n vss vss nmos_lvt l=20n nfin=1
Nnext2_n3 next2_n bit2_n next2_foot2 vss nmos_lvt l=20n nfin=1
Nnext2_n4 next2_foot2 carry vss vss nmos_lvt l=20n nfin=1

* fbclk is high half of every feedback period, so the detector, which decides early
* while fbclk is high, has an early region as wide as its late one. The output
* flip-flop rises on the reload edge and stays high for half the count rounded down:
* after the terminal state and the states up to 3 (moduli 5, 6) or 2 (7, 8). The odd
* moduli 5 and 7 add half a d2 cycle through the latch below. mod is read live here,
* so a change mid-count moves only that period's falling edge.
* next_out_n = not (bit2 and carry, or bit2_n and (mod1_n or carry_n))
Nnext_out_n1 next_out_n bit2 next_out_foot1 vss nmos_lvt l=20n nfin=1
Nnext_out_n2 next_out_foot1 carry vss vss nmos_lvt l=20n nfin=1
Nnext_out_n3 next_out_n bit2_n next_out_foot2 vss nmos_lvt l=20n nfin=1
Nnext_out_n4 next_out_foot2 mod1_n vss vss nmos_lvt l=20n nfin=1
Nnext_out_n5 next_out_foot2 carry_n vss vss nmos_lvt l=20n nfin=1
Nnext_out_rest next_out_foot2 reset vss vss nmos_lvt l=20n nfin=1 $ else it floats in reset at N = 14, 16
Nnext_out_p1 next_out_stack1 bit2 vdd vdd pmos_lvt l=20n nfin=2 $ two groups in series
Nnext_out_p2 next_out_stack1 carry vdd vdd pmos_lvt l=20n nfin=2
Nnext_out_p3 next_out_n bit2_n next_out_stack1 vdd pmos_lvt l=20n nfin=2
Nnext_out_p4 next_out_n mod1_n next_out_stack2 vdd pmos_lvt l=20n nfin=2
Nnext_out_p5 next_out_stack2 carry_n next_out_stack1 vdd pmos_lvt l=20n nfin=2
Nout_in_n next_out_n clock_n out_master vss nmos_lvt l=20n nfin=1
Nout_in_p next_out_n clock out_master vdd pmos_lvt l=20n nfin=1
Nout_master_n out_master_n out_master vss vss nmos_lvt l=20n nfin=1
Nout_master_p out_master_n out_master vdd vdd pmos_lvt l=20n nfin=1
Nout_hold_n out_hold out_master_n vss vss nmos_lvt l=20n nfin=1
Nout_hold_p out_hold out_master_n vdd vdd pmos_lvt l=20n nfin=1
Nout_loop_n out_hold clock out_master vss nmos_lvt l=20n nfin=1
Nout_loop_p out_hold clock_n out_master vdd pmos_lvt l=20n nfin=1
Nout_pass_n out_master_n clock out_slave vss nmos_lvt l=20n nfin=1
Nout_pass_p out_master_n clock_n out_slave vdd pmos_lvt l=20n nfin=1
Nout_slave_n out_n out_slave vss vss nmos_lvt l=20n nfin=1
Nout_slave_p out_n out_slave vdd vdd pmos_lvt l=20n nfin=1
Nout_drive_n out out_n vss vss nmos_lvt l=20n nfin=1
Nout_drive_p out out_n vdd vdd pmos_lvt l=20n nfin=1
Nout_keep_n out clock_n out_slave vss nmos_lvt l=20n nfin=1
Nout_keep_p out clock out_slave vdd pmos_lvt l=20n nfin=1
Nout_clear out_slave reset vss vss nmos_lvt l=20n nfin=2 $ fbclk low in reset

* Half-cycle latch, open while the clock is low: tail is out and an odd modulus, half
* a d2 cycle late, and low in reset. mod0 is taken in before the latch, so a change
* after out falls cannot raise fbclk again.
Ntail_nand_p1 tail_in_n out vdd vdd pmos_lvt l=20n nfin=1
Ntail_nand_p2 tail_in_n mod0_n vdd vdd pmos_lvt l=20n nfin=1
Ntail_nand_n1 tail_in_n out tail_nand_foot vss nmos_lvt l=20n nfin=1
Ntail_nand_n2 tail_nand_foot mod0_n vss vss nmos_lvt l=20n nfin=1
Ntail_nand_rest tail_nand_foot reset vss vss nmos_lvt l=20n nfin=1 $ else it floats in reset at even moduli
Ntail_in_n tail_in_n clock_n tail_master vss nmos_lvt l=20n nfin=1
Ntail_in_p tail_in_n clock tail_master vdd pmos_lvt l=20n nfin=1
Ntail_out_n tail tail_master vss vss nmos_lvt l=20n nfin=1
Ntail_out_p tail tail_master vdd vdd pmos_lvt l=20n nfin=1
Ntail_hold_n tail_hold tail vss vss nmos_lvt l=20n nfin=1
Ntail_hold_p tail_hold tail vdd vdd pmos_lvt l=20n nfin=1
Ntail_loop_n tail_hold clock tail_master vss nmos_lvt l=20n nfin=1 $ loop closed while the clock is high
Ntail_loop_p tail_hold clock_n tail_master vdd pmos_lvt l=20n nfin=1

* output buffer: fbclk_n = not (out or tail)
Nbuffer_n fbclk_n out vss vss nmos_lvt l=20n nfin=2 $ fbclk's rising edge, as a plain inverter's
Nbuffer_tail_n fbclk_n tail vss vss nmos_lvt l=20n nfin=2
Nbuffer_p fbclk_n out buffer_stack vdd pmos_lvt l=20n nfin=4 $ in series, so twice the inverter's 2 fins
Nbuffer_tail_p buffer_stack tail vdd vdd pmos_lvt l=20n nfin=4
Ndriver_p fbclk fbclk_n vdd vdd pmos_lvt l=20n nfin=5 $ edges of about 10 ps into the detector's 16-fin input pair and a logic INVx2
Ndriver_n fbclk fbclk_n vss vss nmos_lvt l=20n nfin=5

Cmod1_n mod1_n vss {cwire}
Cmod0_n mod0_n vss {cwire}
Creset reset vss {cwire}
Crun run vss {cwire}
Cclock_n clock_n vss {cwire}
Cgate_stack gate_stack vss {cwire}
Cclock clock vss {cwire}
Cbit0_master bit0_master vss {cwire}
Cbit0_master_n bit0_master_n vss {cwire}
Cbit0_hold bit0_hold vss {cwire}
Cbit0_slave bit0_slave vss {cwire}
Cbit0_n bit0_n vss {cwire}
Cbit0 bit0 vss {cwire}
Cbit1_master bit1_master vss {cwire}
Cbit1_master_n bit1_master_n vss {cwire}
Cbit1_hold bit1_hold vss {cwire}
Cbit1_slave bit1_slave vss {cwire}
Cbit1_n bit1_n vss {cwire}
Cbit1 bit1 vss {cwire}
Cbit2_master bit2_master vss {cwire}
Cbit2_master_n bit2_master_n vss {cwire}
Cbit2_hold bit2_hold vss {cwire}
Cbit2_slave bit2_slave vss {cwire}
Cbit2_n bit2_n vss {cwire}
Cbit2 bit2 vss {cwire}
Cterminal_stack1 terminal_stack1 vss {cwire}
Cterminal_stack2 terminal_stack2 vss {cwire}
Cterminal terminal vss {cwire}
Ccarry_n carry_n vss {cwire}
Ccarry_stack carry_stack vss {cwire}
Ccarry carry vss {cwire}
Cnext0_stack next0_stack vss {cwire}
Cnext0_foot next0_foot vss {cwire}
Cnext0_n next0_n vss {cwire}
Cnext1_stack1 next1_stack1 vss {cwire}
Cnext1_stack2 next1_stack2 vss {cwire}
Cnext1_foot1 next1_foot1 vss {cwire}
Cnext1_foot2 next1_foot2 vss {cwire}
Cnext1_foot3 next1_foot3 vss {cwire}
Cnext1_n next1_n vss {cwire}
Cnext2_stack next2_stack vss {cwire}
Cnext2_foot1 next2_foot1 vss {cwire}
Cnext2_foot2 next2_foot2 vss {cwire}
Cnext2_n next2_n vss {cwire}
Cnext_out_foot1 next_out_foot1 vss {cwire}
Cnext_out_foot2 next_out_foot2 vss {cwire}
Cnext_out_stack1 next_out_stack1 vss {cwire}
Cnext_out_stack2 next_out_stack2 vss {cwire}
Cnext_out_n next_out_n vss {cwire}
Cout_master out_master vss {cwire}
Cout_master_n out_master_n vss {cwire}
Cout_hold out_hold vss {cwire}
Cout_slave out_slave vss {cwire}
Cout_n out_n vss {cwire}
Cout out vss {cwire}
Ctail_in_n tail_in_n vss {cwire}
Ctail_nand_foot tail_nand_foot vss {cwire}
Ctail_master tail_master vss {cwire}
Ctail tail vss {cwire}
Ctail_hold tail_hold vss {cwire}
Cbuffer_stack buffer_stack vss {cwire}
Cfbclk_n fbclk_n vss {cwire}
.ends div58

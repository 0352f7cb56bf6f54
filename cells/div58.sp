* divide-by-5 to 8 counter
.subckt div58 clk mod1 mod0 fbclk vdd vss

* modulus inputs
Xmodinv1 vss vdd mod1 mod1b INVx2_ASAP7_75t_R
Xmodinv0 vss vdd mod0 mod0b INVx2_ASAP7_75t_R

* The count runs up from 3 - mod to 7 and reloads there, so mod is read only
* at the terminal state and a change mid-count takes effect at the next reload.
* A change inside the reload edge's setup window can load a mix of old and new
* bits, so one count may then take any of the four moduli.
* Flip-flops hold the count inverted (QN).
Xbit0 vss vdd clk next0 count0b DFFHQNx1_ASAP7_75t_R $ smallest flip-flop, the loop has slack at 2.5 GHz
Xbit1 vss vdd clk next1 count1b DFFHQNx1_ASAP7_75t_R
Xbit2 vss vdd clk next2 count2b DFFHQNx1_ASAP7_75t_R

* terminal state 7
Xterminal vss vdd count2b count1b count0b terminal NOR3xp33_ASAP7_75t_R

* next state: increment, or load 3 - mod at the terminal state
Xload0 vss vdd terminal mod0b count0b next0 AO21x1_ASAP7_75t_R
Xtoggle1 vss vdd count1b count0b toggle1 XOR2xp5_ASAP7_75t_R
Xload1 vss vdd terminal mod1b toggle1 next1 AO21x1_ASAP7_75t_R
Xcarry vss vdd count1b count0b carry NOR2xp33_ASAP7_75t_R
Xtoggle2 vss vdd count2b carry next2 XNOR2xp5_ASAP7_75t_R

* The output flip-flop rises on the reload edge and stays high from the loaded
* count to 3, so every rising edge sits at the same place in the count.
Xoutdecode vss vdd count2b carry outd NOR2xp33_ASAP7_75t_R
Xout vss vdd clk outd outq DFFHQNx1_ASAP7_75t_R

* output buffer
Xbuffer1 vss vdd outq outqb INVx1_ASAP7_75t_R
Xbuffer2 vss vdd outqb fbclk INVx3_ASAP7_75t_R $ detector's 6-fin input and a logic INVx2

Cmod1b mod1b vss {cwire}
Cmod0b mod0b vss {cwire}
Cnext0 next0 vss {cwire}
Cnext1 next1 vss {cwire}
Cnext2 next2 vss {cwire}
Ccount0b count0b vss {cwire}
Ccount1b count1b vss {cwire}
Ccount2b count2b vss {cwire}
Cterminal terminal vss {cwire}
Ctoggle1 toggle1 vss {cwire}
Ccarry carry vss {cwire}
Coutd outd vss {cwire}
Coutq outq vss {cwire}
Coutqb outqb vss {cwire}
.ends div58

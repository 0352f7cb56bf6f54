* TSPC divide-by-2
.subckt div2 clk d2 vdd vss

* input latch, transparent while clk is low
Nlatchpu vdd q latchmid vdd pmos_lvt l=20n nfin=2 $ series pair, 2 fins to charge first in half a period
Nlatchpc latchmid clk first vdd pmos_lvt l=20n nfin=2
Nlatchpd first q vss vss nmos_lvt l=20n nfin=1 $ nothing to fight, 1 fin

* precharge stage
Nprep second clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: toggles to 14 GHz at ss
Npren second first prefoot vss nmos_lvt l=20n nfin=2
Nprec prefoot clk vss vss nmos_lvt l=20n nfin=2

* output stage
Noutp q second vdd vdd pmos_lvt l=20n nfin=2
Noutc q clk outfoot vss nmos_lvt l=20n nfin=2
Noutn outfoot second vss vss nmos_lvt l=20n nfin=2

* Keeper on q, the node that floats while clk is low: an off device whose leakage
* outweighs the output stage's, so a held clock leaves one DC state, q at vdd and d2
* low. A feedback keeper would hold either level, and gmin stepping then missed the
* held point.
Nkeep q vdd vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins for gmin stepping at -40 C; q low still holds 0.7 ns at ff, 125 C

* output inverter
Nbufp d2 q vdd vdd pmos_lvt l=20n nfin=3 $ drives div58's clock gate
Nbufn d2 q vss vss nmos_lvt l=20n nfin=2

Cfirst first vss {cwire}
Clatchmid latchmid vss {cwire}
Csecond second vss {cwire}
Cprefoot prefoot vss {cwire}
Cq q vss {cwire}
Coutfoot outfoot vss {cwire}
.ends div2

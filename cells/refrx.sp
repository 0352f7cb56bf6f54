* reference clock receiver
.subckt refrx ref_pad refclk vdd vss

* input stage
Ninput_p middle ref_pad vdd vdd pmos_lvt l=20n nfin=6 $ small beside the 20 fF pad
Ninput_n middle ref_pad vss vss nmos_lvt l=20n nfin=6
Cmiddle middle vss {cwire}

* output stage
Noutput_p refclk middle vdd vdd pmos_lvt l=20n nfin=16 $ 7 ps edge into the bbpd clock and a logic inverter
Noutput_n refclk middle vss vss nmos_lvt l=20n nfin=16

.ends refrx

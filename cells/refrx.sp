* reference receiver
.subckt refrx ref_pad refclk vdd vss

* input stage
Nin_p middle ref_pad vdd vdd pmos_lvt l=20n nfin=6
Nin_n middle ref_pad vss vss nmos_lvt l=20n nfin=6
Cmiddle middle vss {cwire}

* output stage
Nout_p refclk middle vdd vdd pmos_lvt l=20n nfin=16
Nout_n refclk middle vss vss nmos_lvt l=20n nfin=16

.ends refrx

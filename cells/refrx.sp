* reference receiver
.subckt refrx ref_pad refclk vdd vss

* input stage
Nin_p mid ref_pad vdd vdd pmos_lvt l=20n nfin=2
Nin_n mid ref_pad vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {cwire}

* output stage
Nout_p refclk mid vdd vdd pmos_lvt l=20n nfin=8
Nout_n refclk mid vss vss nmos_lvt l=20n nfin=8

.ends refrx

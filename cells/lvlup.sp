* level restorer, ring swing to vdd
.subckt lvlup inp inn outp outn vdd vss mm=0

* input pair
Ninp outn inp vss vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)} $ slvt for 0.3 V gate drive
Ninn outp inn vss vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}

* pull-ups gated by the input of their own side
Ngatep pullp inp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ngaten pulln inn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}

* cross-coupled loads
Ncrossp outn outp pullp vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ncrossn outp outn pulln vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}

Cpullp pullp vss {cwire}
Cpulln pulln vss {cwire}
.ends lvlup

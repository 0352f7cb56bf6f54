* level restorer, ring swing to vdd
.subckt lvlup inp inn outp outn vdd vss mm=0

* preamp
Ntail tail vss vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)} $ about 110 uA at tt
Ninp pream_n inp tail vdd pmos_lvt l=20n nfin=48 delvtrand={mm*sigvt1/sqrt(48)*agauss(0,1,1)} $ pmos pair suits the 0.15 V input common mode; 48 fins for 4 mV sigma
Ninn pream_p inn tail vdd pmos_lvt l=20n nfin=48 delvtrand={mm*sigvt1/sqrt(48)*agauss(0,1,1)}
Rloadp pream_p vss {4k*rscale} $ resistors carry no threshold offset
Rloadn pream_n vss {4k*rscale}

* restorer, nmos inputs and cross-coupled pmos loads
Nrestp outn pream_p vss vss nmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nrestn outp pream_n vss vss nmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Ngatep pullp pream_p vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)} $ weakens the pull-up it fights
Ngaten pulln pream_n vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncrossp outn outp pullp vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncrossn outp outn pulln vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}

Ctail tail vss {cwire}
Cpream_p pream_p vss {cwire}
Cpream_n pream_n vss {cwire}
Cpullp pullp vss {cwire}
Cpulln pulln vss {cwire}
.ends lvlup

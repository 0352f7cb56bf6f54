* level restorer, ring swing to vdd
.subckt lvlup inp inn outp outn vdd vss mm=0

* preamp
Ntail tail vss vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Ninp pream_n inp tail vdd pmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)} $ pmos pair for the 0.15 V input common mode; 64 fins for 3.8 mV sigma
Ninn pream_p inn tail vdd pmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Rloadp pream_p vss {2k*rscale} $ no threshold offset in the loads
Rloadn pream_n vss {2k*rscale}

* restorer, nmos inputs and cross-coupled pmos loads
Nrestp outn pream_p vss vss nmos_slvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)} $ slvt switches mid-swing, where pream_p is steepest
Nrestn outp pream_n vss vss nmos_slvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ngatep pullp pream_p vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)} $ weakens the pull-up that its side fights
Ngaten pulln pream_n vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Ncrossp outn outp pullp vdd pmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Ncrossn outp outn pulln vdd pmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}

* The 1 Gohm loads let KLU find the operating point, which it misses at ff without them. They draw under 1 nA.
Rholdp outp vss {1g*rscale}
Rholdn outn vss {1g*rscale}

Ctail tail vss {cwire}
Cpream_p pream_p vss {cwire}
Cpream_n pream_n vss {cwire}
Cpullp pullp vss {cwire}
Cpulln pulln vss {cwire}
.ends lvlup

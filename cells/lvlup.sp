* level restorer, ring swing to vdd
.subckt lvlup inp inn outp outn vdd vss mm=0

* preamp
Ntail tail vss vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ninp pream_n inp tail vdd pmos_lvt l=20n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)} $ pmos pair for the 0.15 V input common mode; 128 fins for 2.7 mV sigma
Ninn pream_p inn tail vdd pmos_lvt l=20n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Rloadp pream_p vss {1k*rscale} $ no threshold offset in the loads
Rloadn pream_n vss {1k*rscale}

* second gain stage
* The restorer switches where a rising input crosses its own threshold, so a slow input turns
* every offset into time. With one stage the ring's slope reached it nearly unamplified, and the
* duty cycle of the outputs moved from -1.7% at tt to -4.3% at ff.
Ntail2 tail2 vss vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Nsecondn pream2_n pream_p tail2 vdd pmos_lvt l=20n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Nsecondp pream2_p pream_n tail2 vdd pmos_lvt l=20n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Rload2p pream2_p vss {1k*rscale}
Rload2n pream2_n vss {1k*rscale}

* restorer, nmos inputs and cross-coupled pmos loads
Nrestp outn pream2_p vss vss nmos_slvt l=20n nfin=48 delvtrand={mm*sigvt1/sqrt(48)*agauss(0,1,1)} $ slvt switches mid-swing, where pream2_p is steepest
Nrestn outp pream2_n vss vss nmos_slvt l=20n nfin=48 delvtrand={mm*sigvt1/sqrt(48)*agauss(0,1,1)}
Ngatep pullp pream2_p vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)} $ weakens the pull-up that its side fights
Ngaten pulln pream2_n vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ncrossp outn outp pullp vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ncrossn outp outn pulln vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}

* The 1 Gohm loads let KLU find the operating point, which it misses at ff without them. They draw under 1 nA.
Rholdp outp vss {1g*rscale}
Rholdn outn vss {1g*rscale}

Ctail tail vss {cwire}
Cpream_p pream_p vss {cwire}
Cpream_n pream_n vss {cwire}
Ctail2 tail2 vss {cwire}
Cpream2_p pream2_p vss {cwire}
Cpream2_n pream2_n vss {cwire}
Cpullp pullp vss {cwire}
Cpulln pulln vss {cwire}
.ends lvlup

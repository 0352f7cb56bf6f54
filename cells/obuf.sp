* output clock buffer
.subckt obuf inp inn clk vdd vss mm=0

* stage 1, true chain from inn so that clk follows inp
Ntrue1p true1 inn vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)} $ 16 fins, the first stage sets most of the offset
Ntrue1n true1 inn vss vss nmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ncomp1p comp1 inp vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ncomp1n comp1 inp vss vss nmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ntie1p comp1 true1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ half strength, pulls the chains' edges together
Ntie1n comp1 true1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ntie1bp true1 comp1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ntie1bn true1 comp1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}

* stage 2
Ntrue2p true2 true1 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ntrue2n true2 true1 vss vss nmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ncomp2p comp2 comp1 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ncomp2n comp2 comp1 vss vss nmos_lvt l=20n nfin=24 delvtrand={mm*sigvt1/sqrt(24)*agauss(0,1,1)}
Ntie2p comp2 true2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ntie2n comp2 true2 vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ntie2bp true2 comp2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ntie2bn true2 comp2 vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}

* output stage
Ndrivep clk true2 vdd vdd pmos_lvt l=20n nfin=56 delvtrand={mm*sigvt1/sqrt(56)*agauss(0,1,1)} $ 56 against 64 evens the edges on this load
Ndriven clk true2 vss vss nmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}

* The output stage's input load, copied on comp2 as a capacitor. A copy of the stage itself
* leaves a node with almost no capacitance, and trap stops on it with a time step too small.
Ccomp2load comp2 vss {10f*cscale}

Ctrue1 true1 vss {cwire}
Ccomp1 comp1 vss {cwire}
Ctrue2 true2 vss {cwire}
Ccomp2 comp2 vss {cwire}
.ends obuf

* output clock buffer, cross-coupled true and complement chains
.subckt obuf inp inn clk vdd vss mm=0

* stage 1
Ntrue1p true1 inp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ntrue1n true1 inp vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ncomp1p comp1 inn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ncomp1n comp1 inn vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ntiet1p comp1 true1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiet1n comp1 true1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiec1p true1 comp1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiec1n true1 comp1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}

* stage 2
Ntrue2p true2 true1 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ntrue2n true2 true1 vss vss nmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncomp2p comp2 comp1 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncomp2n comp2 comp1 vss vss nmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ntiet2p comp2 true2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiet2n comp2 true2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiec2p true2 comp2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntiec2n true2 comp2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}

* stage 3
Ntrue3p true3 true2 vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mm*sigvt1/sqrt(20)*agauss(0,1,1)}
Ntrue3n true3 true2 vss vss nmos_lvt l=20n nfin=20 delvtrand={mm*sigvt1/sqrt(20)*agauss(0,1,1)}
Ncomp3p comp3 comp2 vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mm*sigvt1/sqrt(20)*agauss(0,1,1)}
Ncomp3n comp3 comp2 vss vss nmos_lvt l=20n nfin=20 delvtrand={mm*sigvt1/sqrt(20)*agauss(0,1,1)}
Ntiet3p comp3 true3 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
Ntiet3n comp3 true3 vss vss nmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
Ntiec3p true3 comp3 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
Ntiec3n true3 comp3 vss vss nmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}

* stage 4
Ntrue4p clk true3 vdd vdd pmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Ntrue4n clk true3 vss vss nmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Ncomp4p compout comp3 vdd vdd pmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Ncomp4n compout comp3 vss vss nmos_lvt l=20n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Ntiet4p compout clk vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ntiet4n compout clk vss vss nmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ntiec4p clk compout vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Ntiec4n clk compout vss vss nmos_lvt l=20n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}

* complement load, a copy of the PHY load
Cphycopy compout vss {28f*cscale}

Ctrue1 true1 vss {cwire}
Ctrue2 true2 vss {cwire}
Ctrue3 true3 vss {cwire}
Ccomp1 comp1 vss {cwire}
Ccomp2 comp2 vss {cwire}
Ccomp3 comp3 vss {cwire}
Ccompout compout vss {cwire}
.ends obuf

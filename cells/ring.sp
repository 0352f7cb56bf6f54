* four-stage pseudo-differential ring
.subckt ring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss mm=0

* stage 1
Nmain1p ph5 ph0 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)} $ slvt and 40 fins keep vring near 0.42 V at 4 GHz, ss
Nmain1n ph5 ph0 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)} $ 2x length for flicker
Nmain1bp ph1 ph4 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain1bn ph1 ph4 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nhold1p ph5 ph1 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)} $ 3/8 of main, holds phases complementary
Nhold1n ph5 ph1 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold1bp ph1 ph5 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold1bn ph1 ph5 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}

* stage 2
Nmain2p ph2 ph5 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain2n ph2 ph5 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain2bp ph6 ph1 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain2bn ph6 ph1 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nhold2p ph2 ph6 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold2n ph2 ph6 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold2bp ph6 ph2 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold2bn ph6 ph2 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}

* stage 3
Nmain3p ph7 ph2 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain3n ph7 ph2 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain3bp ph3 ph6 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain3bn ph3 ph6 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nhold3p ph7 ph3 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold3n ph7 ph3 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold3bp ph3 ph7 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold3bn ph3 ph7 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}

* stage 4, crossed back to stage 1
Nmain4p ph4 ph7 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain4n ph4 ph7 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain4bp ph0 ph3 vring vring pmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nmain4bn ph0 ph3 vss vss nmos_slvt l=40n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)}
Nhold4p ph4 ph0 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold4n ph4 ph0 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold4bp ph0 ph4 vring vring pmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}
Nhold4bn ph0 ph4 vss vss nmos_slvt l=40n nfin=15 delvtrand={mm*sigvt1/sqrt(15)*agauss(0,1,1)}

* load for 4 GHz at tt
Cload0 ph0 vss {14f*cscale} $ sets Kvco against self load
Cload1 ph1 vss {14f*cscale}
Cload2 ph2 vss {14f*cscale}
Cload3 ph3 vss {14f*cscale}
Cload4 ph4 vss {14f*cscale}
Cload5 ph5 vss {14f*cscale}
Cload6 ph6 vss {14f*cscale}
Cload7 ph7 vss {14f*cscale}
.ends ring

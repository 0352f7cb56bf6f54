* proportional kick into vring
.subckt kick early trim1 trim0 pbias nbias vring vdd vss mm=0

* logic inputs
Xearly_n vss vdd early early_n INVx2_ASAP7_75t_R
Xearly_b vss vdd early_n early_b INVx2_ASAP7_75t_R
Xtrim1 vss vdd trim1 trim1_n INVx2_ASAP7_75t_R
Xtrim0 vss vdd trim0 trim0_n INVx2_ASAP7_75t_R

* reference, a copy of the bias current
Nreference rgate pbias vdd vdd pmos_lvt l=400n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)} $ about 30 uA at range x1.0; 4% sigma; a longer gate would load pbias
Nreplica rgate rgate rsource vss nmos_slvt l=800n nfin=1024 delvtrand={mm*sigvt1/sqrt(1024)*agauss(0,1,1)} $ slvt keeps rgate low, so the reference stays saturated at range x1.8, ss
Rreplica rsource vss {3.75k*rscale} $ 0.12 V drop at range x1.0, 0.22 V at x1.8

* sink, 300/1024 of the reference
Nsink pgate rgate ssource vss nmos_slvt l=800n nfin=300 delvtrand={mm*sigvt1/sqrt(300)*agauss(0,1,1)} $ 15 times the old sink, for a ring of 0.6 MHz/uA at 4 GHz
Rsink ssource vss {12.8k*rscale} $ the replica's density and drop

* source gate
Ndiode pgate pgate pdiode vdd pmos_lvt l=200n nfin=1024 delvtrand={mm*sigvt1/sqrt(1024)*agauss(0,1,1)} $ 16 times the base leg
Rdiode vdd pdiode {6.4k*rscale} $ 0.06 V drop at range x1.0, 0.11 V at x1.8, what vring leaves at ss

* source legs, the same density and drop as the diode
Nbase source pgate pbase vdd pmos_lvt l=200n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)} $ 64 fins at the diode's density
Rbase vdd pbase {102k*rscale}
Ntrim0 trimdrain0 pgate ptrim0 vdd pmos_lvt l=200n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)} $ a quarter of the base leg
Rtrim0 vdd ptrim0 {410k*rscale}
Ntrimswitch0 source trim0_n trimdrain0 vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ntrim1 trimdrain1 pgate ptrim1 vdd pmos_lvt l=200n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)} $ half the base leg
Rtrim1 vdd ptrim1 {205k*rscale}
Ntrimswitch1 source trim1_n trimdrain1 vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}

* steering, into vring while early is low
Non vring early_b source vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Noff dump early_n source vdd pmos_lvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}

* dump held at vring
* The idle current goes to dump rather than being stopped, so the source's drain never swings
* and its current is the same in both states.
Ndumpin dumpmirror vring dumptail vss nmos_slvt l=40n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)} $ slvt, inputs sit near 0.4 V
Ndumpfeedback dump dump dumptail vss nmos_slvt l=40n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
Ndumpload dumpmirror dumpmirror vdd vdd pmos_lvt l=100n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
Ndumpout dump dumpmirror vdd vdd pmos_lvt l=100n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
Ndumptail dumptail nbias vss vss nmos_lvt l=100n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)} $ about 16 uA, ten times the largest kick, so the dump stays within a few mV of vring
Cdump dump vss {20f*cscale}

* wire loads
Cw1 early_n vss {cwire}
Cw2 early_b vss {cwire}
Cw3 trim1_n vss {cwire}
Cw4 trim0_n vss {cwire}
Cw5 rgate vss {cwire}
Cw6 rsource vss {cwire}
Cw7 ssource vss {cwire}
Cw8 pgate vss {cwire}
Cw9 pdiode vss {cwire}
Cw10 source vss {cwire}
Cw11 pbase vss {cwire}
Cw12 ptrim0 vss {cwire}
Cw13 ptrim1 vss {cwire}
Cw14 trimdrain0 vss {cwire}
Cw15 trimdrain1 vss {cwire}
Cw16 dumpmirror vss {cwire}
Cw17 dumptail vss {cwire}
.ends kick

* beta-multiplier bias with 2-bit range
.subckt bias range1 range0 pbias nbias vdd vss

* range inputs
Xrange1 vss vdd range1 range1_n INVx2_ASAP7_75t_R
Xrange0 vss vdd range0 range0_n INVx2_ASAP7_75t_R
Xrange0b vss vdd range0_n range0_p INVx2_ASAP7_75t_R

* core
Ncore1 ncore ncore vss vss nmos_lvt l=100n nfin=2
Ncore2 pcore ncore ndegen vss nmos_lvt l=100n nfin=8 $ K = 4
Rcore ndegen vss {18k*rscale} $ 1 uA a unit fin at range x1.0, tt
Ncoretop1 ncore pcore vdd vdd pmos_lvt l=100n nfin=4
Ncoretop2 pcore pcore vdd vdd pmos_lvt l=100n nfin=4

* start-up
Nstpull start vss vdd vdd pmos_lvt l=1u nfin=1 $ weak pull-up, leaks while running
Nstsense start ncore vss vss nmos_lvt l=20n nfin=4
Nstkick pcore start ncore vss nmos_lvt l=20n nfin=2

* range x1.0 / x1.8 (range1)
Nmidbase nmid pcore vdd vdd pmos_lvt l=100n nfin=10
Nmidextra nmidsw pcore vdd vdd pmos_lvt l=100n nfin=9 $ 9 not 8, makes up for the switch drop
Nmidswitch nmid range1_n nmidsw vdd pmos_lvt l=20n nfin=8
Nmid nmid nmid vss vss nmos_lvt l=100n nfin=8

* range x0.75 / x1.0 (range0)
Npbbase pbias nmid vss vss nmos_lvt l=100n nfin=24
Npbextra pbias nmid npbsw vss nmos_lvt l=100n nfin=8
Npbswitch npbsw range0_p vss vss nmos_lvt l=20n nfin=16 $ wide, keeps the leg's source near vss

* outputs
Npbdiode pbias pbias vdd vdd pmos_lvt l=100n nfin=40 $ 40 uA, settles pbias in about 1 ns after a range or band step
Nnbleg nbias pbias vdd vdd pmos_lvt l=100n nfin=10
Nnbdiode nbias nbias vss vss nmos_lvt l=100n nfin=10
Cpbias pbias vdd {100f*cscale}
Cnbias nbias vss {100f*cscale}

* wire loads
Cw1 ncore vss {cwire}
Cw2 pcore vss {cwire}
Cw3 ndegen vss {cwire}
Cw4 start vss {cwire}
Cw5 nmid vss {cwire}
Cw6 nmidsw vss {cwire}
Cw7 npbsw vss {cwire}
Cw8 range1_n vss {cwire}
Cw9 range0_n vss {cwire}
Cw10 range0_p vss {cwire}
.ends bias

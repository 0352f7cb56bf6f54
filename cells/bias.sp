* beta-multiplier bias with 2-bit range
.subckt bias range1 range0 pbias nbias vdd vss

* range inputs
Xrange1 vss vdd range1 range1_n INVx2_ASAP7_75t_R
Xrange0 vss vdd range0 range0_n INVx2_ASAP7_75t_R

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
* Each extra leg steers its current, so no node floats when it is off.
Nmidbase nmid pcore vdd vdd pmos_lvt l=100n nfin=10
Nmidextra midleg pcore vdd vdd pmos_lvt l=100n nfin=9 $ 9 not 8, makes up for the switch drop
Nmidon midleg range1_n nmid vdd pmos_slvt l=20n nfin=8
Nmiddump midleg range1_n vss vss nmos_lvt l=20n nfin=2
Nmid nmid nmid vss vss nmos_lvt l=100n nfin=8

* range x0.75 / x1.0 (range0)
Npbbase pbias nmid vss vss nmos_lvt l=100n nfin=120
Npbextra pbleg nmid vss vss nmos_lvt l=100n nfin=40
Npbon pbleg range0_n pbias vdd pmos_slvt l=20n nfin=40 $ source side is pbias, about 0.35 V
Npbdump vdd range0_n pbleg vss nmos_slvt l=20n nfin=10

* outputs
Npbdiode pbias pbias vdd vdd pmos_lvt l=100n nfin=200 $ 200 uA, as the DACs hang 5,500 fins of gate on pbias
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
Cw6 midleg vss {cwire}
Cw7 pbleg vss {cwire}
Cw8 range1_n vss {cwire}
Cw9 range0_n vss {cwire}
.ends bias

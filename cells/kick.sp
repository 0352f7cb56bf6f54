* proportional kick into vring
.subckt kick early acq trim1 trim0 pbias nbias vring vdd vss

* logic inputs
Xacq vss vdd acq acq_n INVx2_ASAP7_75t_R
Xtrim1 vss vdd trim1 trim1_n INVx2_ASAP7_75t_R
Xtrim0 vss vdd trim0 trim0_n INVx2_ASAP7_75t_R

* early and its complement
Xlate vss vdd early late INVx2_ASAP7_75t_R
Xlead vss vdd late lead INVx2_ASAP7_75t_R

* reference, trim units 7 + 2 + 4
* Codes 0 to 3 give 7, 9, 11 and 13 units. Code 1 gives the planned 0.2 MHz at tt and ff, code 2 at ss,
* where the ring gains less for a bias unit.
Nrefbase reference pbias vdd vdd pmos_lvt l=500n nfin=7 $ long gate, about a quarter of a bias unit a fin
Nreflow reflow pbias vdd vdd pmos_lvt l=500n nfin=2
Nrefhigh refhigh pbias vdd vdd pmos_lvt l=500n nfin=4
Nswitchlow reference trim0_n reflow vdd pmos_lvt l=20n nfin=2
Nswitchhigh reference trim1_n refhigh vdd pmos_lvt l=20n nfin=2

* diode, one tenth of it alone in acquisition
Ndiodeacq reference reference vss vss nmos_lvt l=100n nfin=8 $ 8 of 80 fins sets the gear ratio
Ndiodetrack trackdrain reference vss vss nmos_lvt l=100n nfin=72
Nswitchtrack reference acq_n trackdrain vss nmos_lvt l=20n nfin=8 $ wide, little drop at the full reference

* sink and its replica
Nsink sinkdrain reference vss vss nmos_lvt l=100n nfin=1 $ 1/80 of the reference, 26 nA at tt and trim 1
Nreplicasink replicasink reference vss vss nmos_lvt l=100n nfin=1
Nreplicasinkswitch replica vdd replicasink vss nmos_lvt l=20n nfin=1 $ copies the steering drop

* source and its replica
* The servo sets pgate so that the replica source equals the replica sink with both drains at vring,
* so the kick's up and down currents match in every gear and at any vring.
Nsource sourcedrain pgate vdd vdd pmos_lvt l=100n nfin=2
Nreplicasource replicasource pgate vdd vdd pmos_lvt l=100n nfin=2
Nreplicasourceswitch replica vss replicasource vdd pmos_lvt l=20n nfin=1

* servo amplifier
Nservoin servomirror replica servotail vss nmos_slvt l=20n nfin=2 $ slvt, inputs sit near 0.4 V
Nservoref pgate vring servotail vss nmos_slvt l=20n nfin=2
Nservoload servomirror servomirror vdd vdd pmos_lvt l=20n nfin=2
Nservoout pgate servomirror vdd vdd pmos_lvt l=20n nfin=2
Nservotail servotail nbias vss vss nmos_lvt l=100n nfin=2 $ 2 uA, slews pgate within 0.5 ns at a gear change
Rzero pgate pgatezero {100k*rscale} $ zero for the pole at replica
Ccompensation pgatezero vdd {20f*cscale}

* steering
Nsourceon vring lead sourcedrain vdd pmos_lvt l=20n nfin=1
Nsourceoff dump late sourcedrain vdd pmos_lvt l=20n nfin=1
Nsinkon vring lead sinkdrain vss nmos_lvt l=20n nfin=1
Nsinkoff dump late sinkdrain vss nmos_lvt l=20n nfin=1

* dump held at vring
* The idle current goes to dump rather than being stopped, so neither drain node swings
* and no stored charge reaches vring when early changes.
Ndumpin dumpmirror vring dumptail vss nmos_slvt l=20n nfin=2
Ndumpfeedback dump dump dumptail vss nmos_slvt l=20n nfin=2
Ndumpload dumpmirror dumpmirror vdd vdd pmos_lvt l=20n nfin=2
Ndumpout dump dumpmirror vdd vdd pmos_lvt l=20n nfin=2
Ndumptail dumptail nbias vss vss nmos_lvt l=100n nfin=1
Cdump dump vss {20f*cscale} $ takes the idle current's ripple

* wire loads
Cw1 acq_n vss {cwire}
Cw2 trim1_n vss {cwire}
Cw3 trim0_n vss {cwire}
Cw4 late vss {cwire}
Cw5 lead vss {cwire}
Cw6 reference vss {cwire}
Cw7 reflow vss {cwire}
Cw8 refhigh vss {cwire}
Cw9 trackdrain vss {cwire}
Cw10 sinkdrain vss {cwire}
Cw11 replicasink vss {cwire}
Cw12 replica vss {cwire}
Cw13 sourcedrain vss {cwire}
Cw14 replicasource vss {cwire}
Cw15 pgate vss {cwire}
Cw16 pgatezero vss {cwire}
Cw17 servomirror vss {cwire}
Cw18 servotail vss {cwire}
Cw19 dump vss {cwire}
Cw20 dumpmirror vss {cwire}
Cw21 dumptail vss {cwire}
.ends kick

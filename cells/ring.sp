* four-stage pseudo-differential ring
.subckt ring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss mm=0

* enable from the logic
Xenable vss vdd enable enable_n INVx2_ASAP7_75t_R
Xenable_buffer vss vdd enable_n enable_p INVx2_ASAP7_75t_R

* Held, ph0 is pulled low and ph4 high, so every phase pair is complementary and the ring sits
* at one edge. Released from there it runs in its differential mode, never the latched DC state
* of the main loop's eight inversions. Each hold fights a stage-4 main inverter, and with no
* other path the whole DAC current would flow through that fight and lift ph0 off the rail,
* so a diode clamp takes that current while held.
Nstop0 ph0 enable_n vss vss nmos_slvt l=20n nfin=512 delvtrand={mm*sigvt1/sqrt(512)*agauss(0,1,1)} $ 256 fins left the held point to no solver at band 31
Nstop4 ph4 enable_p vdd vdd pmos_slvt l=20n nfin=512 delvtrand={mm*sigvt1/sqrt(512)*agauss(0,1,1)} $ slvt, since its gate drive at ss is small
Nclamp vring vring clamp_foot vss nmos_slvt l=20n nfin=512 $ holds vring near its running level at about 4 mA
Nclamp_on clamp_foot enable_n vss vss nmos_lvt l=20n nfin=512 $ lvt for low leakage while running

* the same off drains on every other phase
Ndummyn1 ph1 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn2 ph2 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn3 ph3 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn4 ph4 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn5 ph5 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn6 ph6 vss vss vss nmos_slvt l=20n nfin=512
Ndummyn7 ph7 vss vss vss nmos_slvt l=20n nfin=512
Ndummyp0 ph0 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp1 ph1 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp2 ph2 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp3 ph3 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp5 ph5 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp6 ph6 vdd vdd vdd pmos_slvt l=20n nfin=512
Ndummyp7 ph7 vdd vdd vdd pmos_slvt l=20n nfin=512

* stage 1
Nmain1p ph5 ph0 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)} $ 640 fins at 80 nm carry the phase's whole load; matching sets the size
Nmain1n ph5 ph0 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)} $ 80 nm keeps vring at 0.29 V at 2.5 GHz and 0.42 V at 4 GHz, ss
Nmain1bp ph1 ph4 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain1bn ph1 ph4 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nhold1p ph5 ph1 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)} $ 3/8 of main, holds phases complementary
Nhold1n ph5 ph1 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold1bp ph1 ph5 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold1bn ph1 ph5 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}

* stage 2
Nmain2p ph2 ph5 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain2n ph2 ph5 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain2bp ph6 ph1 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain2bn ph6 ph1 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nhold2p ph2 ph6 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold2n ph2 ph6 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold2bp ph6 ph2 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold2bn ph6 ph2 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}

* stage 3
Nmain3p ph7 ph2 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain3n ph7 ph2 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain3bp ph3 ph6 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain3bn ph3 ph6 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nhold3p ph7 ph3 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold3n ph7 ph3 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold3bp ph3 ph7 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold3bn ph3 ph7 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}

* stage 4, crossed back to stage 1
Nmain4p ph4 ph7 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain4n ph4 ph7 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain4bp ph0 ph3 vring vring pmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nmain4bn ph0 ph3 vss vss nmos_slvt l=80n nfin=640 delvtrand={mm*sigvt1/sqrt(640)*agauss(0,1,1)}
Nhold4p ph4 ph0 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold4n ph4 ph0 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold4bp ph0 ph4 vring vring pmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}
Nhold4bn ph0 ph4 vss vss nmos_slvt l=80n nfin=240 delvtrand={mm*sigvt1/sqrt(240)*agauss(0,1,1)}

* wire loads
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_enable enable_n vss {cwire}
Cw_enable_p enable_p vss {cwire}
Cw_clamp clamp_foot vss {cwire}
.ends ring

* bang-bang phase detector, sense-amplifier flip-flop
.subckt bbpd refclk fbclk early vdd vss mm=0

* feedback clock pair
Nfb_n_p fb_n fbclk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ delay mismatch here is the largest offset term
Nfb_n_n fb_n fbclk vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Nfb_p_p fb_p fb_n vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Nfb_p_n fb_p fb_n vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ndummy_p dummy fb_p vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ loads fb_p as fb_n is loaded
Ndummy_n dummy fb_p vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Cfb_n fb_n vss {cwire}
Cfb_p fb_p vss {cwire}
Cdummy dummy vss {cwire}
Cdummy_load dummy vss {2f*cscale} $ an end node with only its wire load rang under trap on fbclk's rising edges at ss

* sense stage
Ntail tail refclk vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ integration speed, about 30 ps to early
Ninput_p drain_p fb_p tail vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ input offset
Ninput_n drain_n fb_n tail vss nmos_lvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Nshort drain_p refclk drain_n vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)} $ holds the low side if fbclk moves while refclk is high
Ncross_p_n sense_p sense_n drain_p vss nmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)} $ second offset term after the inputs
Ncross_n_n sense_n sense_p drain_n vss nmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Ncross_p_p sense_p sense_n vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Ncross_n_p sense_n sense_p vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Nprecharge_sense_p sense_p refclk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)} $ resets well inside half a cycle
Nprecharge_sense_n sense_n refclk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nprecharge_drain_p drain_p refclk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nprecharge_drain_n drain_n refclk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nprecharge_tail tail refclk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)} $ no input device holds the tail while refclk is low
Ctail tail vss {cwire}
Cdrain_p drain_p vss {cwire}
Cdrain_n drain_n vss {cwire}
Csense_p sense_p vss {cwire}
Csense_n sense_n vss {cwire}

* output buffers
* The sense nodes drive only these inverters. With the latch on them directly, its
* state-dependent load moved the flip by about 0.9 ps with the previous decision.
Nset_p set sense_p vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)} $ light load on the sense nodes
Nset_n set sense_p vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_p reset sense_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_n reset sense_n vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nset_b_p set_b set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nset_b_n set_b set vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_b_p reset_b reset vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_b_n reset_b reset vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Cset set vss {cwire}
Creset reset vss {cwire}
Cset_b set_b vss {cwire}
Creset_b reset_b vss {cwire}

* set-reset latch
Nearly_set_p early set_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)} $ drives the kick gate and a logic inverter
Nearly_hold_p early late vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nearly_hold_n early late early_stack vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)} $ two in series
Nearly_set_n early_stack set_b vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)} $ on while refclk is low, so the stack node rests at ground
Nlate_reset_p late reset_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nlate_hold_p late early vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nlate_hold_n late early late_stack vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nlate_reset_n late_stack reset_b vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Cearly_stack early_stack vss {cwire}
Clate_stack late_stack vss {cwire}
Clate late vss {cwire}

.ends bbpd

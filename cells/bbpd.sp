* bang-bang detector
.subckt bbpd refclk fbclk early vdd vss mm=0

* fbclk complement
Nfbn_p fbn fbclk vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mm*sigvt1/sqrt(10)*agauss(0,1,1)}
Nfbn_n fbn fbclk vss vss nmos_lvt l=20n nfin=10 delvtrand={mm*sigvt1/sqrt(10)*agauss(0,1,1)}
Nfbp_p fbp fbn vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mm*sigvt1/sqrt(10)*agauss(0,1,1)}
Nfbp_n fbp fbn vss vss nmos_lvt l=20n nfin=10 delvtrand={mm*sigvt1/sqrt(10)*agauss(0,1,1)}
Ndummy_p spare fbp vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)} $ loads fbp like fbn
Ndummy_n spare fbp vss vss nmos_lvt l=20n nfin=5 delvtrand={mm*sigvt1/sqrt(5)*agauss(0,1,1)}
Cfbn fbn vss {cwire}
Cfbp fbp vss {cwire}
Cspare spare vss {cwire}

* sense stage
Ntail tail refclk vss vss nmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nin_p xp fbp tail vss nmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nin_n xn fbn tail vss nmos_lvt l=20n nfin=12 delvtrand={mm*sigvt1/sqrt(12)*agauss(0,1,1)}
Nshort xp refclk xn vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Ncross_np setb resetb xp vss nmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncross_nn resetb setb xn vss nmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncross_pp setb resetb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Ncross_pn resetb setb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mm*sigvt1/sqrt(6)*agauss(0,1,1)}
Npre_sp setb refclk vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Npre_sn resetb refclk vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Npre_xp xp refclk vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Npre_xn xn refclk vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Ctail tail vss {cwire}
Cxp xp vss {cwire}
Cxn xn vss {cwire}
Csetb setb vss {cwire}
Cresetb resetb vss {cwire}

* output buffers
Nset_buffer_p set setb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nset_buffer_n set setb vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nreset_buffer_p reset resetb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nreset_buffer_n reset resetb vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nset_drive_p set_low set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nset_drive_n set_low set vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_drive_p reset_low reset vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_drive_n reset_low reset vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Cset set vss {cwire}
Creset reset vss {cwire}
Cset_low set_low vss {cwire}
Creset_low reset_low vss {cwire}

* set-reset latch
Nset_p1 early set_low vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nset_p2 early late vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nset_n1 early set_low set_mid vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nset_n2 set_mid late vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nreset_p1 late reset_low vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_p2 late early vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nreset_n1 late reset_low reset_mid vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Nreset_n2 reset_mid early vss vss nmos_lvt l=20n nfin=3 delvtrand={mm*sigvt1/sqrt(3)*agauss(0,1,1)}
Cset_mid set_mid vss {cwire}
Creset_mid reset_mid vss {cwire}
Clate late vss {cwire}

.ends bbpd

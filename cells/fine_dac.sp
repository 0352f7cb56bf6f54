* 6-bit fine current DAC into vring, fine5 and fine4 as three thermometer units
.subckt fine_dac fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd vss mm=0

* fine inputs
Xfine5 vss vdd fine5 fine5_n INVx2_ASAP7_75t_R
Xfine4 vss vdd fine4 fine4_n INVx2_ASAP7_75t_R
Xfine3 vss vdd fine3 fine3_n INVx2_ASAP7_75t_R
Xfine2 vss vdd fine2 fine2_n INVx2_ASAP7_75t_R
Xfine1 vss vdd fine1 fine1_n INVx2_ASAP7_75t_R
Xfine0 vss vdd fine0 fine0_n INVx2_ASAP7_75t_R

* thermometer from fine5 and fine4
Xeither vss vdd fine5_n fine4_n either NAND2xp33_ASAP7_75t_R
Xboth vss vdd fine5_n fine4_n both NOR2xp33_ASAP7_75t_R

* unit gate from a degenerated replica
Nrefsource fgate pbias vdd vdd pmos_lvt l=200n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)} $ 2 bias units a LSB, long and wide for matching
Nreplica fgate fgate sref vss nmos_lvt l=500n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
Rreplica sref vss {18.75k*rscale}

* units, 8 fins and 75k a LSB of 2 uA
* Degeneration drops 0.15 V, so a unit matches about three times better than its fins alone.
* Each unit steers between fsum and vdd, so its source and fgate stay still when the code moves.
Nunit_keep fsum fgate s_keep vss nmos_lvt l=500n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)} $ always on, keeps fsum alive at code 0
Rdegen_keep s_keep vss {37.5k*rscale}
Nunit_bit0 d_bit0 fgate s_bit0 vss nmos_lvt l=500n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ long gate for a low current density
Rdegen_bit0 s_bit0 vss {75k*rscale}
Non_bit0 d_bit0 fine0_n fsum vdd pmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ndump_bit0 vdd fine0_n d_bit0 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)} $ NMOS dump holds the drain near fsum
Nunit_bit1 d_bit1 fgate s_bit1 vss nmos_lvt l=500n nfin=16 delvtrand={mm*sigvt1/sqrt(16)*agauss(0,1,1)}
Rdegen_bit1 s_bit1 vss {37.5k*rscale}
Non_bit1 d_bit1 fine1_n fsum vdd pmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ndump_bit1 vdd fine1_n d_bit1 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nunit_bit2 d_bit2 fgate s_bit2 vss nmos_lvt l=500n nfin=32 delvtrand={mm*sigvt1/sqrt(32)*agauss(0,1,1)}
Rdegen_bit2 s_bit2 vss {18.75k*rscale}
Non_bit2 d_bit2 fine2_n fsum vdd pmos_slvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ndump_bit2 vdd fine2_n d_bit2 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nunit_bit3 d_bit3 fgate s_bit3 vss nmos_lvt l=500n nfin=64 delvtrand={mm*sigvt1/sqrt(64)*agauss(0,1,1)}
Rdegen_bit3 s_bit3 vss {9.375k*rscale}
Non_bit3 d_bit3 fine3_n fsum vdd pmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Ndump_bit3 vdd fine3_n d_bit3 vss nmos_slvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nunit_either d_either fgate s_either vss nmos_lvt l=500n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Rdegen_either s_either vss {4.6875k*rscale}
Non_either fsum either d_either vss nmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ active-high units switch with the opposite pair
Ndump_either d_either either vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Nunit_upper d_upper fgate s_upper vss nmos_lvt l=500n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Rdegen_upper s_upper vss {4.6875k*rscale}
Non_upper d_upper fine5_n fsum vdd pmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ndump_upper vdd fine5_n d_upper vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Nunit_both d_both fgate s_both vss nmos_lvt l=500n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)}
Rdegen_both s_both vss {4.6875k*rscale}
Non_both fsum both d_both vss nmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ndump_both d_both both vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}

* output mirror, slvt for fsum headroom, long for matching
Nsumdiode fsum fsum vdd vdd pmos_slvt l=200n nfin=256 delvtrand={mm*sigvt1/sqrt(256)*agauss(0,1,1)}
Noutput vring fsum vdd vdd pmos_slvt l=200n nfin=40 delvtrand={mm*sigvt1/sqrt(40)*agauss(0,1,1)} $ 40/256 sets the LSB to 0.31 bias unit

* wire loads
Cw1 fgate vss {cwire}
Cw2 sref vss {cwire}
Cw3 fsum vss {cwire}
Cw4 s_keep vss {cwire}
Cw5 either vss {cwire}
Cw6 both vss {cwire}
Cw7 s_bit0 vss {cwire}
Cw8 d_bit0 vss {cwire}
Cw9 s_bit1 vss {cwire}
Cw10 d_bit1 vss {cwire}
Cw11 s_bit2 vss {cwire}
Cw12 d_bit2 vss {cwire}
Cw13 s_bit3 vss {cwire}
Cw14 d_bit3 vss {cwire}
Cw15 s_either vss {cwire}
Cw16 d_either vss {cwire}
Cw17 s_upper vss {cwire}
Cw18 d_upper vss {cwire}
Cw19 s_both vss {cwire}
Cw20 d_both vss {cwire}
Cw21 fine5_n vss {cwire}
Cw22 fine4_n vss {cwire}
Cw23 fine3_n vss {cwire}
Cw24 fine2_n vss {cwire}
Cw25 fine1_n vss {cwire}
Cw26 fine0_n vss {cwire}
.ends fine_dac

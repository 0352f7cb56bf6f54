* 6-bit fine current DAC into vring, fine5 and fine4 as three thermometer units
.subckt fine_dac fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd vss mm=0

* fine inputs
Xfine5 vss vdd fine5 fine5_n INVx2_ASAP7_75t_R
Xfine4 vss vdd fine4 fine4_n INVx2_ASAP7_75t_R
Xfine3 vss vdd fine3 fine3_n INVx2_ASAP7_75t_R
Xfine2 vss vdd fine2 fine2_n INVx2_ASAP7_75t_R
Xfine1 vss vdd fine1 fine1_n INVx2_ASAP7_75t_R
Xfine0 vss vdd fine0 fine0_n INVx2_ASAP7_75t_R

* active-low thermometer from fine5 and fine4, one gate from the pins as fineN_n
Xeither vss vdd fine5 fine4 either_n NOR2xp33_ASAP7_75t_R
Xboth vss vdd fine5 fine4 both_n NAND2xp33_ASAP7_75t_R

* unit gate from a degenerated replica
Nrefsource fgate pbias vdd vdd pmos_lvt l=400n nfin=128 delvtrand={mm*sigvt1/sqrt(128)*agauss(0,1,1)} $ 16 LSB units; fins, not length, set its offset in weak inversion
Nreplica fgate fgate sref vss nmos_slvt l=150n nfin=768 delvtrand={mm*sigvt1/sqrt(768)*agauss(0,1,1)} $ 16 units in one device
Rreplica sref vss {3.75k*rscale}

* units, 48 fins and 60k a LSB of 2 uA
* Degeneration drops about 0.1 V at ff and 0.25 V at ss on range 3. At ff the units run in
* weak inversion, where an undegenerated unit would see its whole offset over n*kT/q.
* Each unit switches into fsum through a PMOS and is dumped by an NMOS follower from vdd, so its
* drain stays near fsum in both states and its source and fgate stay still when the code moves.
Nunit_keep fsum fgate s_keep vss nmos_slvt l=150n nfin=96 delvtrand={mm*sigvt1/sqrt(96)*agauss(0,1,1)} $ always on, keeps fsum alive at code 0
Rdegen_keep s_keep vss {30k*rscale}
Nunit_bit0 d_bit0 fgate s_bit0 vss nmos_slvt l=150n nfin=48 delvtrand={mm*sigvt1/sqrt(48)*agauss(0,1,1)} $ short gate keeps the load on fgate small
Rdegen_bit0 s_bit0 vss {60k*rscale}
Non_bit0 d_bit0 fine0_n fsum vdd pmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ndump_bit0 vdd fine0_n d_bit0 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)} $ NMOS dump holds the drain near fsum
Nunit_bit1 d_bit1 fgate s_bit1 vss nmos_slvt l=150n nfin=96 delvtrand={mm*sigvt1/sqrt(96)*agauss(0,1,1)}
Rdegen_bit1 s_bit1 vss {30k*rscale}
Non_bit1 d_bit1 fine1_n fsum vdd pmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Ndump_bit1 vdd fine1_n d_bit1 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nunit_bit2 d_bit2 fgate s_bit2 vss nmos_slvt l=150n nfin=192 delvtrand={mm*sigvt1/sqrt(192)*agauss(0,1,1)}
Rdegen_bit2 s_bit2 vss {15k*rscale}
Non_bit2 d_bit2 fine2_n fsum vdd pmos_slvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Ndump_bit2 vdd fine2_n d_bit2 vss nmos_slvt l=20n nfin=1 delvtrand={mm*sigvt1/sqrt(1)*agauss(0,1,1)}
Nunit_bit3 d_bit3 fgate s_bit3 vss nmos_slvt l=150n nfin=384 delvtrand={mm*sigvt1/sqrt(384)*agauss(0,1,1)}
Rdegen_bit3 s_bit3 vss {7.5k*rscale}
Non_bit3 d_bit3 fine3_n fsum vdd pmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Ndump_bit3 vdd fine3_n d_bit3 vss nmos_slvt l=20n nfin=2 delvtrand={mm*sigvt1/sqrt(2)*agauss(0,1,1)}
Nunit_either d_either fgate s_either vss nmos_slvt l=150n nfin=768 delvtrand={mm*sigvt1/sqrt(768)*agauss(0,1,1)}
Rdegen_either s_either vss {3.75k*rscale}
Non_either d_either either_n fsum vdd pmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ as upper, same unit current
Ndump_either vdd either_n d_either vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)} $ as upper
Nunit_upper d_upper fgate s_upper vss nmos_slvt l=150n nfin=768 delvtrand={mm*sigvt1/sqrt(768)*agauss(0,1,1)}
Rdegen_upper s_upper vss {3.75k*rscale}
Non_upper d_upper fine5_n fsum vdd pmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)}
Ndump_upper vdd fine5_n d_upper vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)}
Nunit_both d_both fgate s_both vss nmos_slvt l=150n nfin=768 delvtrand={mm*sigvt1/sqrt(768)*agauss(0,1,1)}
Rdegen_both s_both vss {3.75k*rscale}
Non_both d_both both_n fsum vdd pmos_slvt l=20n nfin=8 delvtrand={mm*sigvt1/sqrt(8)*agauss(0,1,1)} $ as upper
Ndump_both vdd both_n d_both vss nmos_slvt l=20n nfin=4 delvtrand={mm*sigvt1/sqrt(4)*agauss(0,1,1)} $ as upper

* output mirror, degenerated against its offset in weak inversion
* Rsum drops about 30 mV at full scale at ff and 70 mV on ss range 3, within the units' headroom.
Nsumdiode fsum fsum sumsource vdd pmos_slvt l=100n nfin=1024 delvtrand={mm*sigvt1/sqrt(1024)*agauss(0,1,1)} $ slvt and wide for fsum headroom
Rsum vdd sumsource {250*rscale}
Noutput vring fsum outsource vdd pmos_slvt l=100n nfin=1976 delvtrand={mm*sigvt1/sqrt(1976)*agauss(0,1,1)} $ 1976/1024 of the 2-unit inner LSB, two band steps over 63 codes
Routput vdd outsource {130*rscale} $ same drop as Rsum at 1976/1024 of its current

* wire loads
Cw1 fgate vss {cwire}
Cw2 sref vss {cwire}
Cw3 fsum vss {cwire}
Cw4 s_keep vss {cwire}
Cw5 either_n vss {cwire}
Cw6 both_n vss {cwire}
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
Cw27 sumsource vss {cwire}
Cw28 outsource vss {cwire}
.ends fine_dac

* 5-bit band current DAC into vring
.subckt band_dac band4 band3 band2 band1 band0 pbias vring vdd vss

* band inputs
Xband4 vss vdd band4 band4_n INVx2_ASAP7_75t_R
Xband3 vss vdd band3 band3_n INVx2_ASAP7_75t_R
Xband2 vss vdd band2 band2_n INVx2_ASAP7_75t_R
Xband1 vss vdd band1 band1_n INVx2_ASAP7_75t_R
Xband0 vss vdd band0 band0_n INVx2_ASAP7_75t_R

* base, puts band 0 near 2.1 GHz
Nbase vring pbias vdd vdd pmos_lvt l=100n nfin=940 $ long gate, fin-count mirror of the bias unit

* binary steps, 134 unit fins a step
Nsource4 drain4 pbias vdd vdd pmos_lvt l=100n nfin=2144
Nsource3 drain3 pbias vdd vdd pmos_lvt l=100n nfin=1072
Nsource2 drain2 pbias vdd vdd pmos_lvt l=100n nfin=536
Nsource1 drain1 pbias vdd vdd pmos_lvt l=100n nfin=268
Nsource0 drain0 pbias vdd vdd pmos_lvt l=100n nfin=134
Nswitch4 vring band4_n drain4 vdd pmos_slvt l=20n nfin=768 $ slvt and wide, its source sits near vring
Nswitch3 vring band3_n drain3 vdd pmos_slvt l=20n nfin=384
Nswitch2 vring band2_n drain2 vdd pmos_slvt l=20n nfin=192
Nswitch1 vring band1_n drain1 vdd pmos_slvt l=20n nfin=96
Nswitch0 vring band0_n drain0 vdd pmos_slvt l=20n nfin=48

* wire loads
Cw1 band4_n vss {cwire}
Cw2 band3_n vss {cwire}
Cw3 band2_n vss {cwire}
Cw4 band1_n vss {cwire}
Cw5 band0_n vss {cwire}
Cw6 drain4 vss {cwire}
Cw7 drain3 vss {cwire}
Cw8 drain2 vss {cwire}
Cw9 drain1 vss {cwire}
Cw10 drain0 vss {cwire}
.ends band_dac

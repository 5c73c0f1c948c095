* CML divide-by-2
.subckt div2_cml ck_p ck_n q_p q_n nbias vcml vdd vss

* clock level shift
xq_shift_p vcml ck_p shift_p vss npn13G2 Nx=1 ; one Vbe drop puts the clock pair under the data pairs
xq_shift_n vcml ck_n shift_n vss npn13G2 Nx=1 ; one Vbe drop puts the clock pair under the data pairs
xr_shift_p shift_p vss vss rppd w=0.5u l=20u ; 0.15 mA follower load
xr_shift_n shift_n vss vss rppd w=0.5u l=20u ; 0.15 mA follower load

* master latch, transparent on ck_p high
xq_master_dp master_n q_n master_sense vss npn13G2 Nx=1 ; 0.4 mA, well below the fT peak, tables/npn13g2.csv
xq_master_dn master_p q_p master_sense vss npn13G2 Nx=1
xq_master_hp master_n master_p master_hold vss npn13G2 Nx=1
xq_master_hn master_p master_n master_hold vss npn13G2 Nx=1
xq_master_cp master_sense shift_p master_tail vss npn13G2 Nx=1
xq_master_cn master_hold shift_n master_tail vss npn13G2 Nx=1
xr_master_p vcml master_p vss rppd w=0.5u l=1.18u ; 750 ohm for 300 mV at 0.4 mA
* Make the master loads differ by 2 % so the divider leaves the symmetric DC point in a noiseless run
xr_master_n vcml master_n vss rppd w=0.5u l=1.21u ; 765 ohm, start-up offset
xm_master_tail master_tail nbias vss vss sg13_lv_nmos w=34u l=1u ng=4 ; 0.4 mA, drain near 0.8 V, tables/mos_lv_nmos.csv

* slave latch, transparent on ck_n high
xq_slave_dp q_n master_p slave_sense vss npn13G2 Nx=1
xq_slave_dn q_p master_n slave_sense vss npn13G2 Nx=1
xq_slave_hp q_n q_p slave_hold vss npn13G2 Nx=1
xq_slave_hn q_p q_n slave_hold vss npn13G2 Nx=1
xq_slave_cp slave_sense shift_n slave_tail vss npn13G2 Nx=1
xq_slave_cn slave_hold shift_p slave_tail vss npn13G2 Nx=1
xr_slave_p vcml q_p vss rppd w=0.5u l=1.18u ; 750 ohm for 300 mV at 0.4 mA
xr_slave_n vcml q_n vss rppd w=0.5u l=1.18u ; 750 ohm for 300 mV at 0.4 mA
xm_slave_tail slave_tail nbias vss vss sg13_lv_nmos w=34u l=1u ng=4 ; 0.4 mA, drain near 0.8 V, tables/mos_lv_nmos.csv

* wire
* Each latch's switched emitters meet only transistor terminals. With their junctions alone, a clock edge
* sent the trapezoidal rule's Newton steps on the tails to -40 V and the npn13G2 temperatures to NaN.
cwire_master_sense master_sense vss 5f ; local net of the data pair's emitters and the clock collector
cwire_master_hold master_hold vss 5f
cwire_slave_sense slave_sense vss 5f
cwire_slave_hold slave_hold vss 5f
cwire_p q_p vss 5f
cwire_n q_n vss 5f
.ends div2_cml

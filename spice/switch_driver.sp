* switch_driver: drive of one group of tuning units
.subckt switch_driver enable gate bias vdd vss wnb1=0.6u wnb2=0.3u wng1=0.15u wng2=0.3u wpb=0.6u wpg=0.6u wag=0.6u wab=0.3u wlk=1u
* shaping of enable
xr1 enable e1 vss rppd w=0.5u l=190u b=0
xc1 e1 vss cap_cmim w=11.5u l=11.5u
xr2 e1 en vss rppd w=0.5u l=190u b=0
xc2 en vss cap_cmim w=11.5u l=11.5u
xlen1 en vss vss vss sg13_lv_nmos w={wlk} l=0.13u
xlen2 en vdd vdd vdd sg13_lv_pmos w={wlk} l=0.13u
* en_n
xpi en_raw_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni en_raw_n en vss vss sg13_lv_nmos w=0.15u l=0.13u
xr3 en_raw_n e2 vss rppd w=0.5u l=190u b=0
xc3 e2 vss cap_cmim w=11.5u l=11.5u
xr4 e2 en_n vss rppd w=0.5u l=190u b=0
xc4 en_n vss cap_cmim w=11.5u l=11.5u
xlenn1 en_n vss vss vss sg13_lv_nmos w={wlk} l=0.13u
xlenn2 en_n vdd vdd vdd sg13_lv_pmos w={wlk} l=0.13u
* bias = nor(en, gate_sense), gate_sense on top
xpb2 pb gate_sense vdd vdd sg13_lv_pmos w={wpb} l=0.13u
xpb1 bias en pb vdd sg13_lv_pmos w={wpb} l=0.13u
xnb1 bias en vss vss sg13_lv_nmos w={wnb1} l=0.13u
xnb2 bias gate_sense vss vss sg13_lv_nmos w={wnb2} l=0.13u
* gate = nor(en_n, bias_sense), bias_sense on top
xpg2 pg bias_sense vdd vdd sg13_lv_pmos w={wpg} l=0.13u
xpg1 gate en_n pg vdd sg13_lv_pmos w={wpg} l=0.13u
xng1 gate en_n vss vss sg13_lv_nmos w={wng1} l=0.13u
xng2 gate bias_sense vss vss sg13_lv_nmos w={wng2} l=0.13u
* assists
xag vdd en gate vss sg13_lv_nmos w={wag} l=0.13u
xab vdd en_n bias vss sg13_lv_nmos w={wab} l=0.13u
* sensing
xr5 gate s1 vss rppd w=0.5u l=190u b=0
xc5 s1 vss cap_cmim w=11.5u l=11.5u
xr6 s1 gate_sense vss rppd w=0.5u l=190u b=0
xc6 gate_sense vss cap_cmim w=11.5u l=11.5u
xlgs1 gate_sense vss vss vss sg13_lv_nmos w={wlk} l=0.13u
xlgs2 gate_sense vdd vdd vdd sg13_lv_pmos w={wlk} l=0.13u
xr7 bias s2 vss rppd w=0.5u l=190u b=0
xc7 s2 vss cap_cmim w=11.5u l=11.5u
xr8 s2 bias_sense vss rppd w=0.5u l=190u b=0
xc8 bias_sense vss cap_cmim w=11.5u l=11.5u
xlbs1 bias_sense vss vss vss sg13_lv_nmos w={wlk} l=0.13u
xlbs2 bias_sense vdd vdd vdd sg13_lv_pmos w={wlk} l=0.13u
.ends switch_driver

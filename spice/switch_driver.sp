* switch_driver: break-before-make drive of one group of tuning units
.subckt switch_driver enable gate bias vbp vbn vdd vss

* INPUT SHAPING
xre1 enable en_mid vss rppd w=0.5u l=116u b=0 $ 60 kohm
xce1 en_mid vss cap_cmim w=11.5u l=11.5u $ 200 fF
xre2 en_mid en vss rppd w=0.5u l=116u b=0
xce2 en vss cap_cmim w=11.5u l=11.5u

* COMPLEMENT
xpi en_raw_n en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni en_raw_n en vss vss sg13_lv_nmos w=0.15u l=0.13u
xrn1 en_raw_n en_n_mid vss rppd w=0.5u l=116u b=0
xcn1 en_n_mid vss cap_cmim w=11.5u l=11.5u
xrn2 en_n_mid en_n vss rppd w=0.5u l=116u b=0
xcn2 en_n vss cap_cmim w=11.5u l=11.5u

* BIAS STAGE
* bias = !(en | gate_sense). gate_sense sits at the vdd end of the stack because it is the
* input that is held low while bias falls. Whenever gate_sense turns xpb2 off, xhb ties pb
* to bias, which is then low, so pb is never left between two off devices.
xpb2 pb gate_sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak, so the bleeds set the off level
xpb1 bias en pb vdd sg13_lv_pmos w=0.3u l=0.13u
xnb1 bias en vss vss sg13_lv_nmos w=0.3u l=0.13u $ stack fall rate, half the gate assist
xnb2 bias gate_sense vss vss sg13_lv_nmos w=0.3u l=0.13u
xhb pb gate_sense bias vss sg13_lv_nmos w=0.15u l=0.13u

* GATE STAGE
* gate = !(en_n | bias_sense), bias_sense at the vdd end and xhg holding pg, as above
xpg2 pg bias_sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpg1 gate en_n pg vdd sg13_lv_pmos w=0.5u l=0.13u
xng1 gate en_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ gate fall rate, half the bias assist
xng2 gate bias_sense vss vss sg13_lv_nmos w=0.3u l=0.13u
xhg pg bias_sense gate vss sg13_lv_nmos w=0.15u l=0.13u

* ASSISTS
* While one output moves, the other is held at its rail, and the gate-to-channel charge
* of the switches would pull it past the rail through their resistors. Each follower
* supplies that charge from vdd. It shares its gate with the stage that moves the other
* output, so that both start in the same instant.
xag vdd en gate vss sg13_lv_nmos w=0.6u l=0.13u $ twice the bias fall device
xab vdd en_n bias vss sg13_lv_nmos w=0.6u l=0.13u $ twice the gate fall device

* SENSE
xrs1 gate gs_mid vss rppd w=0.5u l=116u b=0
xcs1 gs_mid vss cap_cmim w=11.5u l=11.5u
xrs2 gs_mid gate_sense vss rppd w=0.5u l=116u b=0
xcs2 gate_sense vss cap_cmim w=11.5u l=11.5u
xrs3 bias bs_mid vss rppd w=0.5u l=116u b=0
xcs3 bs_mid vss cap_cmim w=11.5u l=11.5u
xrs4 bs_mid bias_sense vss rppd w=0.5u l=116u b=0
xcs4 bias_sense vss cap_cmim w=11.5u l=11.5u

* BLEED REFERENCE
* A node held at a rail is still kicked past it by the charge that its neighbours return,
* and off devices leak too little at -40 C to hold it back. The bleeds below therefore run
* on purpose, each mirrored from the reference string in band_decoder, whose vbp and vbn
* arrive here as ports.

* BLEEDS
* Every node gets a sink for its high state and a source for its low state, so one of each
* pair conducts in any code state. Four sinks hold an on gate and an off bias 0.25 mV or
* more below vdd at ss and -40 C, which is what an off unit's Ct needs while the ring taps
* dip as other groups turn on. A falling line of another group still reaches an off gate or
* an on bias through the bank's riser crossings, and one source left it 16 uV below vss at
* ss and -40 C. Four sources, like the sinks, hold those lines above vss.
xsink_en_n en_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_en_n en_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_gate gate vbn vss vss sg13_lv_nmos w=0.6u l=10u ng=4
xsource_gate gate vbp vdd vdd sg13_lv_pmos w=0.6u l=10u ng=4
xsink_bias bias vbn vss vss sg13_lv_nmos w=0.6u l=10u ng=4
xsource_bias bias vbp vdd vdd sg13_lv_pmos w=0.6u l=10u ng=4
xsink_pb pb vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_pb pb vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_pg pg vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_pg pg vbp vdd vdd sg13_lv_pmos w=0.15u l=10u

* WIRE LOADS
xwen_mid en_mid vss cparasitic c=2f
xwen en vss cparasitic c=2f
xwen_raw_n en_raw_n vss cparasitic c=2f
xwen_n_mid en_n_mid vss cparasitic c=2f
xwen_n en_n vss cparasitic c=2f
xwpb pb vss cparasitic c=2f
xwgate_sense gate_sense vss cparasitic c=2f
xwpg pg vss cparasitic c=2f
xwbias_sense bias_sense vss cparasitic c=2f
xwgs_mid gs_mid vss cparasitic c=2f
xwbs_mid bs_mid vss cparasitic c=2f
xwvbp vbp vss cparasitic c=2f
xwvbn vbn vss cparasitic c=2f
.ends switch_driver

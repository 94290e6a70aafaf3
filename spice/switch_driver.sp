* switch_driver: break-before-make drive of one group of tuning units
.subckt switch_driver enable gate bias vdd vss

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
* input that is held low while bias falls.
xpb2 pb gate_sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ weak, so the bleed below sets the off level
xpb1 bias en pb vdd sg13_lv_pmos w=0.6u l=0.13u
xnb1 bias en vss vss sg13_lv_nmos w=0.3u l=0.13u $ stack fall rate, half the gate assist
xnb2 bias gate_sense vss vss sg13_lv_nmos w=0.3u l=0.13u

* GATE STAGE
* gate = !(en_n | bias_sense), bias_sense at the vdd end for the same reason
xpg2 pg bias_sense vdd vdd sg13_lv_pmos w=1u l=0.13u $ gate rise well inside the settling budget at ss_cold
xpg1 gate en_n pg vdd sg13_lv_pmos w=1u l=0.13u
xng1 gate en_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ gate fall rate, half the bias assist
xng2 gate bias_sense vss vss sg13_lv_nmos w=0.3u l=0.13u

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

* LEAKERS
* Off devices that hold a node a fraction of a millivolt inside the rails, against the
* charge that the stages return to it at ff and 85 C.
xlen en vss vss vss sg13_lv_nmos w=2u l=0.13u
xlep en vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlnn en_n vss vss vss sg13_lv_nmos w=2u l=0.13u
xlnp en_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlgn gate_sense vss vss vss sg13_lv_nmos w=2u l=0.13u
xlgp gate_sense vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn bias_sense vss vss vss sg13_lv_nmos w=2u l=0.13u
xlbp bias_sense vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpb pb vss vss vss sg13_lv_nmos w=4u l=0.13u
xlpg pg vss vss vss sg13_lv_nmos w=4u l=0.13u
* The bleed holds an off group's bias about 0.5 mV below vdd at ff and 85 C. The ring
* taps dip when other groups turn on, and an off unit's Ct would otherwise see the dip
* on top of a full vdd.
xlbias bias vss vss vss sg13_lv_nmos w=20u l=0.13u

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
.ends switch_driver

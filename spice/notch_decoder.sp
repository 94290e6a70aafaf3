* notch_decoder: code filters and two-bit decode of the notch code
.subckt notch_decoder ncode0 ncode1 enable_a enable_b enable_c enable_off vbp vbn vdd vss

* DECODE
* enable_a = c1 | c0, enable_b = c1, enable_c = !(c1 | c0), enable_off = c1 & c0 (ncode1 is
* the MSB). The a and off terms are the band decoder's a and w terms. Both code pins see the
* same three poles, so in 01 to 10 and back c0 and c1 cross mid-rail together, the NOR under a
* stays near vss and the NAND under off near vdd, and no group is switched on and off again.
* enable_c is taken from the shaped a term, not from a NOR of its own on c0 and c1. A second
* NOR there doubled the charge that falling outputs return to the held pin, which left c0
* 0.11 mV below vss at ss and -40 C in 00 to 10, and its output rose 53 mV at ff in 01 to 10.

* CODE FILTERS
* Three poles give the first gates a soft start, so that no gate output is lifted past a
* rail by its own input. The 1 pF end holds the charge that the decode stacks return to
* c0 and c1 well inside the margin that the bleeds give.
xr0a ncode0 c0a vss rppd w=0.5u l=78u b=0 $ 40 kohm
xc0a c0a vss cap_cmim w=12.9u l=12.9u $ 250 fF
xr0b c0a c0b vss rppd w=0.5u l=58u b=0 $ 30 kohm
xc0b c0b vss cap_cmim w=12.9u l=12.9u
xr0c c0b c0 vss rppd w=0.5u l=39u b=0 $ 20 kohm
xc0c c0 vss cap_cmim w=25.8u l=25.8u $ 1 pF
xr1a ncode1 c1a vss rppd w=0.5u l=78u b=0
xc1a c1a vss cap_cmim w=12.9u l=12.9u
xr1b c1a c1b vss rppd w=0.5u l=58u b=0
xc1b c1b vss cap_cmim w=12.9u l=12.9u
xr1c c1b c1 vss rppd w=0.5u l=39u b=0
xc1c c1 vss cap_cmim w=25.8u l=25.8u

* LITERAL
* The inverter output is shaped by two 60 kohm, 200 fF poles before it reaches a gate.
xp1i c1_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn1i c1_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1d c1_raw_n c1d vss rppd w=0.5u l=116u b=0 $ 60 kohm
xc1d c1d vss cap_cmim w=11.5u l=11.5u $ 200 fF
xr1e c1d c1_n vss rppd w=0.5u l=116u b=0
xc1e c1_n vss cap_cmim w=11.5u l=11.5u

* TERMS
* Minimum devices throughout, because the charge that a gate returns to its held inputs
* scales with width. In each stack the rail-end input also drives a hold device that ties
* the inner stack node to the output whenever that input turns its own device off, so no
* stack node is left between two off devices.
* a_raw_n = !(c1 | c0)
xpa1 pa c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpa2 a_raw_n c0 pa vdd sg13_lv_pmos w=0.15u l=0.13u
xna1 a_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xna2 a_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xha pa c1 a_raw_n vss sg13_lv_nmos w=0.15u l=0.13u
* off_raw_n = !(c1 & c0)
xpf1 off_raw_n c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpf2 off_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnf1 off_raw_n c1 nf vss sg13_lv_nmos w=0.15u l=0.13u
xnf2 nf c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhf nf c0 off_raw_n vdd sg13_lv_pmos w=0.15u l=0.13u

* OUTPUTS
xrao a_raw_n ad vss rppd w=0.5u l=116u b=0
xcao ad vss cap_cmim w=11.5u l=11.5u
xrap ad a_n vss rppd w=0.5u l=116u b=0
xcap a_n vss cap_cmim w=11.5u l=11.5u
xpao enable_a a_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnao enable_a a_n vss vss sg13_lv_nmos w=0.15u l=0.13u

xpbo enable_b c1_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnbo enable_b c1_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* enable_c follows a_n through a shaped complement of its own
xpci c_raw_n a_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnci c_raw_n a_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xrco c_raw_n cd vss rppd w=0.5u l=116u b=0
xcco cd vss cap_cmim w=11.5u l=11.5u
xrcp cd c_n vss rppd w=0.5u l=116u b=0
xccp c_n vss cap_cmim w=11.5u l=11.5u
xpco enable_c c_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnco enable_c c_n vss vss sg13_lv_nmos w=0.15u l=0.13u

xrfo off_raw_n fd vss rppd w=0.5u l=116u b=0
xcfo fd vss cap_cmim w=11.5u l=11.5u
xrfp fd off_n vss rppd w=0.5u l=116u b=0
xcfp off_n vss cap_cmim w=11.5u l=11.5u
xpfo enable_off off_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnfo enable_off off_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* BLEED REFERENCE
* A node held at a rail is still kicked past it by the charge that its neighbours return,
* and off devices leak too little at -40 C to hold it back. The bleeds of the decoder and of
* the four drivers therefore run on purpose, each mirrored from this string as in the band
* decoder: one 10 um device between two diodes of ten fingers, with no inner node.
xrefp vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=10 $ 10 times a bleed
xref vbn vss vbp vdd sg13_lv_pmos w=0.15u l=10u $ 10 um is the longest the model covers
xrefn vbn vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=10

* BLEEDS
* A sink for each node's high state and a source for its low state, on the pin filters, the
* shaped nodes, the inner stack nodes and the outputs. Shaped nodes pass the offset back to
* the gate output that drives them.
xsink_c0 c0 vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c0 c0 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c1 c1 vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c1 c1 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c1_n c1_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c1_n c1_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_a_n a_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_a_n a_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c_n c_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c_n c_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_off_n off_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_off_n off_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_pa pa vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_pa pa vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_nf nf vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_nf nf vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_a enable_a vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_a enable_a vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_b enable_b vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_b enable_b vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_c enable_c vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_c enable_c vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_off enable_off vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_off enable_off vbp vdd vdd sg13_lv_pmos w=0.15u l=10u

* WIRE LOADS
xwc0a c0a vss cparasitic c=2f
xwc0b c0b vss cparasitic c=2f
xwc0 c0 vss cparasitic c=2f
xwc1a c1a vss cparasitic c=2f
xwc1b c1b vss cparasitic c=2f
xwc1 c1 vss cparasitic c=2f
xwc1_raw_n c1_raw_n vss cparasitic c=2f
xwc1d c1d vss cparasitic c=2f
xwc1_n c1_n vss cparasitic c=2f
xwpa pa vss cparasitic c=2f
xwa_raw_n a_raw_n vss cparasitic c=2f
xwoff_raw_n off_raw_n vss cparasitic c=2f
xwnf nf vss cparasitic c=2f
xwad ad vss cparasitic c=2f
xwa_n a_n vss cparasitic c=2f
xwc_raw_n c_raw_n vss cparasitic c=2f
xwcd cd vss cparasitic c=2f
xwc_n c_n vss cparasitic c=2f
xwfd fd vss cparasitic c=2f
xwoff_n off_n vss cparasitic c=2f
xwvbp vbp vss cparasitic c=2f
xwvbn vbn vss cparasitic c=2f
.ends notch_decoder

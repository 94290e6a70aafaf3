* band_decoder: code filters and two-bit band decode
.subckt band_decoder code0 code1 enable_a enable_b enable_w vbp vbn vdd vss

* DECODE
* enable_a = c1 | c0, enable_b = c1 & !c0, enable_w = c1 & c0 (code1 is the MSB).
* Each enable is one gate of filtered literals. The b term uses early and late copies of
* its literals so that it stays low while both bits move (00 to 11 and back): its c1 side
* rises late and falls early, its c0 side clears late. Any other table maps onto the same
* literals: c0, c1, c0_n, c1_n, c0_late, c1_late.

* CODE FILTERS
* Three poles give the first gates a soft start, so that no gate output is lifted past a
* rail by its own input. The 1 pF end holds the charge that the decode stacks return to
* c0 and c1 well inside the margin that the bleeds give.
xr0a code0 c0a vss rppd w=0.5u l=78u b=0 $ 40 kohm
xc0a c0a vss cap_cmim w=12.9u l=12.9u $ 250 fF
xr0b c0a c0b vss rppd w=0.5u l=58u b=0 $ 30 kohm
xc0b c0b vss cap_cmim w=12.9u l=12.9u
xr0c c0b c0 vss rppd w=0.5u l=39u b=0 $ 20 kohm
xc0c c0 vss cap_cmim w=25.8u l=25.8u $ 1 pF
xr1a code1 c1a vss rppd w=0.5u l=78u b=0
xc1a c1a vss cap_cmim w=12.9u l=12.9u
xr1b c1a c1b vss rppd w=0.5u l=58u b=0
xc1b c1b vss cap_cmim w=12.9u l=12.9u
xr1c c1b c1 vss rppd w=0.5u l=39u b=0
xc1c c1 vss cap_cmim w=25.8u l=25.8u

* LITERALS
* Each inverter output is shaped by two 60 kohm, 200 fF poles before it reaches a gate.
xp0i c0_raw_n c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn0i c0_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0d c0_raw_n c0d vss rppd w=0.5u l=116u b=0 $ 60 kohm
xc0d c0d vss cap_cmim w=11.5u l=11.5u $ 200 fF
xr0e c0d c0_n vss rppd w=0.5u l=116u b=0
xc0e c0_n vss cap_cmim w=11.5u l=11.5u

xp1i c1_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn1i c1_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1d c1_raw_n c1d vss rppd w=0.5u l=116u b=0
xc1d c1d vss cap_cmim w=11.5u l=11.5u
xr1e c1d c1_n vss rppd w=0.5u l=116u b=0
xc1e c1_n vss cap_cmim w=11.5u l=11.5u

xp1l c1_raw_late c1_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn1l c1_raw_late c1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1f c1_raw_late c1f vss rppd w=0.5u l=116u b=0
xc1f c1f vss cap_cmim w=11.5u l=11.5u
xr1g c1f c1_late vss rppd w=0.5u l=116u b=0
xc1g c1_late vss cap_cmim w=11.5u l=11.5u

* c0_late ends in 1 pF like c0, because it is held under the b gate while that output falls
xp0l c0_raw_late c0_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn0l c0_raw_late c0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0f c0_raw_late c0f vss rppd w=0.5u l=78u b=0
xc0f c0f vss cap_cmim w=12.9u l=12.9u
xr0g c0f c0_late vss rppd w=0.5u l=39u b=0
xc0g c0_late vss cap_cmim w=25.8u l=25.8u

* TERMS
* Minimum devices throughout, because the charge that a gate returns to its held inputs
* scales with width. In each stack, the input that is held while the output moves away
* from its rail sits at the rail end. The rail-end input also drives a hold device that
* ties the inner stack node to the output whenever that input turns its own device off, so
* no stack node is left between two off devices.
* a_raw_n = !(c1 | c0)
xpa1 pa c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpa2 a_raw_n c0 pa vdd sg13_lv_pmos w=0.15u l=0.13u
xna1 a_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xna2 a_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xha pa c1 a_raw_n vss sg13_lv_nmos w=0.15u l=0.13u
* w_raw_n = !(c1 & c0)
xpw1 w_raw_n c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpw2 w_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnw1 w_raw_n c1 nw vss sg13_lv_nmos w=0.15u l=0.13u
xnw2 nw c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhw nw c0 w_raw_n vdd sg13_lv_pmos w=0.15u l=0.13u
* y_raw = !(c1 & c1_late), c1 on top because it is the input that moves when y rises
xpy1 y_raw c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpy2 y_raw c1_late vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xny1 y_raw c1 ny vss sg13_lv_nmos w=0.15u l=0.13u
xny2 ny c1_late vss vss sg13_lv_nmos w=0.15u l=0.13u
xhy ny c1_late y_raw vdd sg13_lv_pmos w=0.15u l=0.13u
xryo y_raw yd vss rppd w=0.5u l=116u b=0
xcyo yd vss cap_cmim w=11.5u l=11.5u
xryp yd y vss rppd w=0.5u l=116u b=0
xcyp y vss cap_cmim w=11.5u l=11.5u

* OUTPUTS
xrao a_raw_n ad vss rppd w=0.5u l=116u b=0
xcao ad vss cap_cmim w=11.5u l=11.5u
xrap ad a_n vss rppd w=0.5u l=116u b=0
xcap a_n vss cap_cmim w=11.5u l=11.5u
xpao enable_a a_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnao enable_a a_n vss vss sg13_lv_nmos w=0.15u l=0.13u

xrwo w_raw_n wd vss rppd w=0.5u l=116u b=0
xcwo wd vss cap_cmim w=11.5u l=11.5u
xrwp wd w_n vss rppd w=0.5u l=116u b=0
xcwp w_n vss cap_cmim w=11.5u l=11.5u
xpwo enable_w w_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnwo enable_w w_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* enable_b = !(y | c0_late)
xpbo pbo y vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpbp enable_b c0_late pbo vdd sg13_lv_pmos w=0.15u l=0.13u
xnbo enable_b y vss vss sg13_lv_nmos w=0.15u l=0.13u
xnbp enable_b c0_late vss vss sg13_lv_nmos w=0.15u l=0.13u
xhbo pbo y enable_b vss sg13_lv_nmos w=0.15u l=0.13u

* BLEED REFERENCE
* A node held at a rail is still kicked past it by the charge that its neighbours return,
* and off devices leak too little at -40 C to hold it back. The bleeds of the decoder and of
* the three drivers therefore run on purpose, each mirrored from this string at 2 to 31 nA
* (a minimum sink) over the corners and the ends of the supply and temperature ranges.
* The string is one 10 um device between two diodes of ten fingers, so it has no inner node
* and draws 19 to 290 nA. A chain of ten 10 um devices at a tenth of that current gives the
* same bleeds within 1%, but its nine inner nodes are held only by devices that are off where
* ngspice starts its operating point, and one such chain in each of four blocks made the
* operating point retry its gmin steps and once fall back to a transient.
xrefp vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=10 $ 10 times a bleed
xref vbn vss vbp vdd sg13_lv_pmos w=0.15u l=10u $ 10 um is the longest the model covers
xrefn vbn vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=10

* BLEEDS
* A sink for each node's high state and a source for its low state, on the pin filters, the
* shaped literals, the inner stack nodes and the outputs. Shaped nodes pass the offset back
* to the gate output that drives them.
xsink_c0 c0 vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c0 c0 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c1 c1 vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c1 c1 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c0_n c0_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c0_n c0_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c1_n c1_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c1_n c1_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c1_late c1_late vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c1_late c1_late vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_c0_late c0_late vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_c0_late c0_late vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_y y vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_y y vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_a_n a_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_a_n a_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_w_n w_n vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_w_n w_n vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_pa pa vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_pa pa vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_nw nw vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_nw nw vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_ny ny vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_ny ny vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_pbo pbo vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_pbo pbo vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_a enable_a vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_a enable_a vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_w enable_w vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_w enable_w vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xsink_enable_b enable_b vbn vss vss sg13_lv_nmos w=0.15u l=10u
xsource_enable_b enable_b vbp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=2 $ held low by two devices in parallel

* WIRE LOADS
xwc0a c0a vss cparasitic c=2f
xwc0b c0b vss cparasitic c=2f
xwc0 c0 vss cparasitic c=2f
xwc1a c1a vss cparasitic c=2f
xwc1b c1b vss cparasitic c=2f
xwc1 c1 vss cparasitic c=2f
xwc0_raw_n c0_raw_n vss cparasitic c=2f
xwc0d c0d vss cparasitic c=2f
xwc0_n c0_n vss cparasitic c=2f
xwc1_raw_n c1_raw_n vss cparasitic c=2f
xwc1d c1d vss cparasitic c=2f
xwc1_n c1_n vss cparasitic c=2f
xwc1_raw_late c1_raw_late vss cparasitic c=2f
xwc1f c1f vss cparasitic c=2f
xwc1_late c1_late vss cparasitic c=2f
xwc0_raw_late c0_raw_late vss cparasitic c=2f
xwc0f c0f vss cparasitic c=2f
xwc0_late c0_late vss cparasitic c=2f
xwpa pa vss cparasitic c=2f
xwa_raw_n a_raw_n vss cparasitic c=2f
xww_raw_n w_raw_n vss cparasitic c=2f
xwnw nw vss cparasitic c=2f
xwy_raw y_raw vss cparasitic c=2f
xwny ny vss cparasitic c=2f
xwyd yd vss cparasitic c=2f
xwy y vss cparasitic c=2f
xwad ad vss cparasitic c=2f
xwa_n a_n vss cparasitic c=2f
xwwd wd vss cparasitic c=2f
xww_n w_n vss cparasitic c=2f
xwpbo pbo vss cparasitic c=2f
xwvbp vbp vss cparasitic c=2f
xwvbn vbn vss cparasitic c=2f
.ends band_decoder

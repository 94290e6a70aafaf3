* band_decoder: code filters and 2-bit band decode
.subckt band_decoder code0 code1 enable_a enable_b enable_w vdd vss

* CODE FILTERS
xr0a code0 c0a vss rppd w=0.5u l=190u b=0
xc0a c0a vss cap_cmim w=11.5u l=11.5u
xr0b c0a c0b vss rppd w=0.5u l=190u b=0
xc0b c0b vss cap_cmim w=11.5u l=11.5u
xr0c c0b c0 vss rppd w=0.5u l=190u b=0
xc0c c0 vss cap_cmim w=11.5u l=11.5u
xl0n c0 vss vss vss sg13_lv_nmos w=1u l=0.13u
xl0p c0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

xr1a code1 c1a vss rppd w=0.5u l=190u b=0
xc1a c1a vss cap_cmim w=11.5u l=11.5u
xr1b c1a c1b vss rppd w=0.5u l=190u b=0
xc1b c1b vss cap_cmim w=11.5u l=11.5u
xr1c c1b c1 vss rppd w=0.5u l=190u b=0
xc1c c1 vss cap_cmim w=11.5u l=11.5u
xl1n c1 vss vss vss sg13_lv_nmos w=1u l=0.13u
xl1p c1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

* COMPLEMENTS
xp0i c0_raw_n c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn0i c0_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0d c0_raw_n c0d vss rppd w=0.5u l=190u b=0
xc0d c0d vss cap_cmim w=11.5u l=11.5u
xr0e c0d c0_n vss rppd w=0.5u l=190u b=0
xc0e c0_n vss cap_cmim w=11.5u l=11.5u
xl0nn c0_n vss vss vss sg13_lv_nmos w=1u l=0.13u
xl0np c0_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

xp1i c1_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn1i c1_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1d c1_raw_n c1d vss rppd w=0.5u l=190u b=0
xc1d c1d vss cap_cmim w=11.5u l=11.5u
xr1e c1d c1_n vss rppd w=0.5u l=190u b=0
xc1e c1_n vss cap_cmim w=11.5u l=11.5u
xl1nn c1_n vss vss vss sg13_lv_nmos w=1u l=0.13u
xl1np c1_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

* late c0 for the b term
xp0l c0_raw_late c0_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn0l c0_raw_late c0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0f c0_raw_late c0f vss rppd w=0.5u l=190u b=0
xc0f c0f vss cap_cmim w=11.5u l=11.5u
xr0g c0f c0_late vss rppd w=0.5u l=190u b=0
xc0g c0_late vss cap_cmim w=11.5u l=11.5u
xl0ln c0_late vss vss vss sg13_lv_nmos w=1u l=0.13u
xl0lp c0_late vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

* TERMS
* a = c0 | c1
xpa1 pa c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpa2 a_raw_n c0 pa vdd sg13_lv_pmos w=0.3u l=0.13u
xna1 a_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xna2 a_raw_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xca a_raw_n vss cap_cmim w=8u l=8u
* w = c0 & c1
xpw1 w_raw_n c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpw2 w_raw_n c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnw1 w_raw_n c1 nw vss sg13_lv_nmos w=0.3u l=0.13u
xnw2 nw c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcw w_raw_n vss cap_cmim w=8u l=8u
* b = c1 & !c0 & !c0_late
xpb1 pb1 c0_late vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpb2 pb2 c0 pb1 vdd sg13_lv_pmos w=0.45u l=0.13u
xpb3 b_raw_n c1_n pb2 vdd sg13_lv_pmos w=0.45u l=0.13u
xnb1 b_raw_n c1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb2 b_raw_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb3 b_raw_n c0_late vss vss sg13_lv_nmos w=0.15u l=0.13u
xcb b_raw_n vss cap_cmim w=8u l=8u

* OUTPUTS
xrao a_raw_n ad vss rppd w=0.5u l=190u b=0
xcao ad vss cap_cmim w=11.5u l=11.5u
xrap ad a_n vss rppd w=0.5u l=190u b=0
xcap a_n vss cap_cmim w=11.5u l=11.5u
xlan a_n vss vss vss sg13_lv_nmos w=1u l=0.13u
xlap a_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpao enable_a a_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnao enable_a a_n vss vss sg13_lv_nmos w=0.15u l=0.13u

xrwo w_raw_n wd vss rppd w=0.5u l=190u b=0
xcwo wd vss cap_cmim w=11.5u l=11.5u
xrwp wd w_n vss rppd w=0.5u l=190u b=0
xcwp w_n vss cap_cmim w=11.5u l=11.5u
xlwn w_n vss vss vss sg13_lv_nmos w=1u l=0.13u
xlwp w_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpwo enable_w w_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnwo enable_w w_n vss vss sg13_lv_nmos w=0.15u l=0.13u

xrbo b_raw_n bd vss rppd w=0.5u l=190u b=0
xcbo bd vss cap_cmim w=11.5u l=11.5u
xrbp bd b_n vss rppd w=0.5u l=190u b=0
xcbp b_n vss cap_cmim w=11.5u l=11.5u
xlbn b_n vss vss vss sg13_lv_nmos w=1u l=0.13u
xlbp b_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpbo enable_b b_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnbo enable_b b_n vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends band_decoder

* tline_section: one lumped section of a lossy microstrip line
.subckt tline_section a b vss l=10p r=1 c=4f
* The lines are electromagnetically characterised parts outside the core, so this
* section is their model (series L and R of Q = 20 at 150 GHz, shunt C split over
* both ends) and holds no kit device. It is fixed across corners.
c1 a vss {c/2}
l1 a middle {l}
r1 middle b {r}
c2 b vss {c/2}
.ends tline_section

* notch_hybrid: two-section branch-line 3-dB hybrid of the notch path
.subckt notch_hybrid port1 port2 port3 port4 vss

* DIRECT LINE, port1 to port2
xseries1 port1 top vss hybrid_series
xseries2 top port2 vss hybrid_series

* COUPLED LINE, port4 to port3
xseries3 port4 bottom vss hybrid_series
xseries4 bottom port3 vss hybrid_series

* BRANCHES
xouter1 port1 port4 vss hybrid_outer
xmiddle top bottom vss hybrid_middle
xouter2 port2 port3 vss hybrid_outer

* WIRE LOADS
* Every junction carries one, the ports included, so that both mirror symmetries hold. The arms
* are shortened by the synthesis to absorb them.
xwport1 port1 vss cparasitic c=2f
xwport2 port2 vss cparasitic c=2f
xwport3 port3 vss cparasitic c=2f
xwport4 port4 vss cparasitic c=2f
xwtop top vss cparasitic c=2f
xwbottom bottom vss cparasitic c=2f
.ends notch_hybrid

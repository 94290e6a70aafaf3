* bias_network: stack-node bias resistors of one tuning unit
.subckt bias_network bias drain middle source vss rt_l=20u rm_l=20u rb_l=20u

xrt bias drain vss rppd w=0.5u l={rt_l} b=0
xrm bias middle vss rppd w=0.5u l={rm_l} b=0
xrb bias source vss rppd w=0.5u l={rb_l} b=0
.ends bias_network
